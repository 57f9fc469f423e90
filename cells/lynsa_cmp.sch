v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=PKO}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=THR}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=CMPCK}
C {devices/opin.sym} 0 -80 0 0 {name=p4 lab=CMPO}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=VDRV}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=VSS}
T {PKO and THR each drive a pfet source follower. The latch's kickback then lands on a low-impedance} 0 -620 0 0 0.25 0.25 {}
T {node and reaches the detector's hold capacitor only through the follower's small gate-source capacitance.} 0 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -450 0 0 {name=RFPKO L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l1 lab=VDRV}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l2 lab=FOLLOW_PKO}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MFPKO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=PKO}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l6 lab=FOLLOW_PKO}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l7 lab=FOLLOW_PKO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -300 0 0 {name=CFPKO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -330 0 0 {name=l8 lab=FOLLOW_PKO}
C {devices/lab_pin.sym} 350 -270 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -450 0 0 {name=RFTHR L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -480 0 0 {name=l10 lab=VDRV}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l11 lab=FOLLOW_THR}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MFTHR L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=THR}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l15 lab=FOLLOW_THR}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=FOLLOW_THR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -300 0 0 {name=CFTHR model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l17 lab=FOLLOW_THR}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l18 lab=VSS}
T {7.3 kohm, 45 to 65 uA: each follower settles a THR step within the strobe's low phase.} 260 -520 0 0 0.25 0.25 {}
T {Own wells tied to the sources. 50 fF on each output soaks up the latch's kick.} 260 -380 0 0 0.25 0.25 {}
T {With 72 fF the follower is too slow for a 1 mV step at ss_cold.} 260 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 470 -300 0 0 {name=MCANCELPKO L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 490 -330 0 0 {name=l113 lab=CANCEL_PKO}
C {devices/lab_pin.sym} 450 -300 0 0 {name=l114 lab=FOLLOW_PKO}
C {devices/lab_pin.sym} 490 -270 0 0 {name=l115 lab=CANCEL_PKO}
C {devices/lab_pin.sym} 490 -300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 470 -450 0 0 {name=RCANCELPKO L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 -480 0 0 {name=l117 lab=CMPCK}
C {devices/lab_pin.sym} 470 -420 0 0 {name=l118 lab=CANCEL_PKO}
C {devices/lab_pin.sym} 450 -450 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 870 -300 0 0 {name=MCANCELTHR L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 890 -330 0 0 {name=l120 lab=CANCEL_THR}
C {devices/lab_pin.sym} 850 -300 0 0 {name=l121 lab=FOLLOW_THR}
C {devices/lab_pin.sym} 890 -270 0 0 {name=l122 lab=CANCEL_THR}
C {devices/lab_pin.sym} 890 -300 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 870 -450 0 0 {name=RCANCELTHR L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 870 -480 0 0 {name=l124 lab=CMPCK}
C {devices/lab_pin.sym} 870 -420 0 0 {name=l125 lab=CANCEL_THR}
C {devices/lab_pin.sym} 850 -450 0 0 {name=l126 lab=VSS}
T {Cancelling pair, channels on while the strobe is low. They let go of about the charge that the input pair} 960 -340 0 0 0.25 0.25 {}
T {draws when the strobe rises and take it back when it falls, so the followers and PKO see little net kick.} 960 -320 0 0 0.25 0.25 {}
T {3.5 um, mid-range of the sizes that decide 1 mV right at every corner. At 4.5 um ss_cold errs.} 960 -300 0 0 0.25 0.25 {}
T {8.4 kohm slows their edge to the pace of the tail and drains. Straight on the strobe they acted ahead} 960 -480 0 0 0.25 0.25 {}
T {of the input pair, kicked PKO by 16 mV at ff_hot, and 8 decisions of 20 failed there.} 960 -460 0 0 0.25 0.25 {}
T {Both outputs are high in reset. OUT_PKO falls when PKO is above THR and sets CMPO.} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MTAIL L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l20 lab=CMPCK}
C {devices/lab_pin.sym} 420 430 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MINP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l23 lab=DRAIN_PKO}
C {devices/lab_pin.sym} 280 250 0 0 {name=l24 lab=FOLLOW_PKO}
C {devices/lab_pin.sym} 320 280 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 320 250 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MINT L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=DRAIN_THR}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 lab=FOLLOW_THR}
C {devices/lab_pin.sym} 620 280 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 620 250 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MLATN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l31 lab=OUT_PKO}
C {devices/lab_pin.sym} 280 100 0 0 {name=l32 lab=OUT_THR}
C {devices/lab_pin.sym} 320 130 0 0 {name=l33 lab=DRAIN_PKO}
C {devices/lab_pin.sym} 320 100 0 0 {name=l34 lab=VSS}
T {Low-threshold latch pair: the outputs park near 0.8 V before they part, where a standard nfet has little gain at ss_cold.} 360 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MLATN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l35 lab=OUT_THR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l36 lab=OUT_PKO}
C {devices/lab_pin.sym} 620 130 0 0 {name=l37 lab=DRAIN_THR}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=MLATP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l39 lab=OUT_PKO}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l40 lab=OUT_THR}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l41 lab=VDRV}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l42 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MLATP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l43 lab=OUT_THR}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l44 lab=OUT_PKO}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l45 lab=VDRV}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l46 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MPRECHARGE[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l47 lab=DRAIN_PKO,DRAIN_THR,OUT_PKO,OUT_THR}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l48 lab=CMPCK}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l49 lab=VDRV}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l50 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -80 0 0 {name=MEQUAL[1:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l51 lab=OUT_PKO,DRAIN_PKO}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l52 lab=CMPCK}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l53 lab=OUT_THR,DRAIN_THR}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l54 lab=VDRV}
T {Equalizers: without them the last loser starts the next strobe a few tens of mV low, and the latch keeps its decision.} 1160 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MBUFP[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l55 lab=SET,RESET}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l56 lab=OUT_PKO,OUT_THR}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l57 lab=VDRV}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l58 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=MBUFN[1:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l59 lab=SET,RESET}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l60 lab=OUT_PKO,OUT_THR}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l62 lab=VSS}
T {Inverters first: a set-reset gate's input load follows its state and would give the latch a memory.} 1250 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -300 0 0 {name=MSETP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -270 0 0 {name=l63 lab=NOR_SET}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l64 lab=SET}
C {devices/lab_pin.sym} 1570 -330 0 0 {name=l65 lab=VDRV}
C {devices/lab_pin.sym} 1570 -300 0 0 {name=l66 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -150 0 0 {name=MSETP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -120 0 0 {name=l67 lab=Q_BAR}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l68 lab=Q}
C {devices/lab_pin.sym} 1570 -180 0 0 {name=l69 lab=NOR_SET}
C {devices/lab_pin.sym} 1570 -150 0 0 {name=l70 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1550 50 0 0 {name=MSETN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 20 0 0 {name=l71 lab=Q_BAR}
C {devices/lab_pin.sym} 1530 50 0 0 {name=l72 lab=SET}
C {devices/lab_pin.sym} 1570 80 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1570 50 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MSETN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 170 0 0 {name=l75 lab=Q_BAR}
C {devices/lab_pin.sym} 1530 200 0 0 {name=l76 lab=Q}
C {devices/lab_pin.sym} 1570 230 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1570 200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=MRESETP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -270 0 0 {name=l79 lab=NOR_RESET}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l80 lab=RESET}
C {devices/lab_pin.sym} 1870 -330 0 0 {name=l81 lab=VDRV}
C {devices/lab_pin.sym} 1870 -300 0 0 {name=l82 lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -150 0 0 {name=MRESETP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -120 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 1830 -150 0 0 {name=l84 lab=Q_BAR}
C {devices/lab_pin.sym} 1870 -180 0 0 {name=l85 lab=NOR_RESET}
C {devices/lab_pin.sym} 1870 -150 0 0 {name=l86 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1850 50 0 0 {name=MRESETN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 20 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 1830 50 0 0 {name=l88 lab=RESET}
C {devices/lab_pin.sym} 1870 80 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1870 50 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 200 0 0 {name=MRESETN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 170 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1830 200 0 0 {name=l92 lab=Q_BAR}
C {devices/lab_pin.sym} 1870 230 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1870 200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MOUTP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l95 lab=CMPO}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l96 lab=Q_BAR}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l97 lab=VDRV}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l98 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MOUTN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l99 lab=CMPO}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l100 lab=Q_BAR}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MOUTFAST L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l103 lab=CMPO}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l104 lab=RESET}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l106 lab=VSS}
T {Pulls CMPO low straight from RESET. Q_BAR rises through two series pfets and would miss the strobe at ss_cold.} 2360 60 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 650 0 0 {name=CWOUT[1:0] value=1f m=1}
C {devices/lab_pin.sym} 400 620 0 0 {name=l107 lab=OUT_PKO,OUT_THR}
C {devices/lab_pin.sym} 400 680 0 0 {name=l108 lab=VSS}
T {Estimated wiring: 1 fF on each latch output, 2 fF on each follower and on the strobe.} 460 610 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 650 0 0 {name=CWFOLLOW[1:0] value=2f m=1}
C {devices/lab_pin.sym} 600 620 0 0 {name=l109 lab=FOLLOW_PKO,FOLLOW_THR}
C {devices/lab_pin.sym} 600 680 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 800 650 0 0 {name=CWCLOCK value=2f m=1}
C {devices/lab_pin.sym} 800 620 0 0 {name=l111 lab=CMPCK}
C {devices/lab_pin.sym} 800 680 0 0 {name=l112 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=HI}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=GN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=GP}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=GV}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VDRV}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
T {Flip-flop clock.} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MCBP L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 30 0 0 {name=l2 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VDRV}
T {3.5 um, clock_bar rises fast, since GV's turn-off runs through it} 40 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCBN L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1.5 um, clock_bar falls sooner after CK rises, which widens the masters' write window at the slow corners} 200 45 0 0 0.15 0.15 {}
T {EN and HI flip-flops: capture on the falling edge, so the held bits change only while the plate} 0 20 0 0 0.25 0.25 {}
T {is grounded. HI is held inverted, the only polarity the logic uses. The masters' input stages are} 0 40 0 0 0.25 0.25 {}
T {1.5/1 um and their inverters 1/0.6 um, because each drives a slave's wide inputs within CK's high} 0 60 0 0 0.25 0.25 {}
T {phase. With 0.42 um masters a bit held high from power-up was never overwritten. The slaves} 0 80 0 0 0.25 0.25 {}
T {are 3/2 um on data and 2/1.2 um on the clock: at ss_cold clock_bar rises about 100 ps after CK falls,} 0 100 0 0 0.25 0.25 {}
T {so the slaves have about 90 ps to write, and a 0.42 um slave left the held bits at mid level.} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 180 0 0 {name=MENMP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 150 0 0 {name=l9 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 210 0 0 {name=l10 sig_type=std_logic lab=enm_up}
C {devices/lab_pin.sym} 20 180 0 0 {name=l11 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 60 180 0 0 {name=l12 sig_type=std_logic lab=VDRV}
T {1.5 um master, overwrites a power-up state} 40 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MENMP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 sig_type=std_logic lab=enm_up}
C {devices/lab_pin.sym} 220 210 0 0 {name=l14 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 180 180 0 0 {name=l15 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 180 0 0 {name=l16 sig_type=std_logic lab=VDRV}
T {1.5 um} 200 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MENMN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l17 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 380 210 0 0 {name=l18 sig_type=std_logic lab=enm_down}
C {devices/lab_pin.sym} 340 180 0 0 {name=l19 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 180 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 um} 360 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MENMN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 0 {name=l21 sig_type=std_logic lab=enm_down}
C {devices/lab_pin.sym} 540 210 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 180 0 0 {name=l23 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 180 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1 um} 520 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 180 0 0 {name=MENIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 150 0 0 {name=l25 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 700 210 0 0 {name=l26 sig_type=std_logic lab=enable_master}
C {devices/lab_pin.sym} 660 180 0 0 {name=l27 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 700 180 0 0 {name=l28 sig_type=std_logic lab=VDRV}
T {1 um, master inverter drives the slave's wide inputs} 680 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 0 {name=MENIN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 0 {name=l29 sig_type=std_logic lab=enable_master}
C {devices/lab_pin.sym} 860 210 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 180 0 0 {name=l31 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 860 180 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.6 um} 840 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MENKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l33 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l34 sig_type=std_logic lab=enk_up}
C {devices/lab_pin.sym} 980 180 0 0 {name=l35 sig_type=std_logic lab=enable_master}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l36 sig_type=std_logic lab=VDRV}
T {0.42 um master keeper} 1000 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 180 0 0 {name=MENKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l37 sig_type=std_logic lab=enk_up}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l38 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l39 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l40 sig_type=std_logic lab=VDRV}
T {0.42 um} 1160 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=MENKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l41 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 1340 210 0 0 {name=l42 sig_type=std_logic lab=enk_down}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l43 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1340 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {0.42 um} 1320 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 0 {name=MENKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l45 sig_type=std_logic lab=enk_down}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l47 sig_type=std_logic lab=enable_master}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {0.42 um} 1480 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 180 0 0 {name=MENSP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l49 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1660 210 0 0 {name=l50 sig_type=std_logic lab=ens_up}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l51 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l52 sig_type=std_logic lab=VDRV}
T {3 um slave data, writes within CK's short low phase} 1640 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=MENSP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l53 sig_type=std_logic lab=ens_up}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l54 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l55 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l56 sig_type=std_logic lab=VDRV}
T {2 um slave clock} 1800 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 180 0 0 {name=MENSN2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l57 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l58 sig_type=std_logic lab=ens_down}
C {devices/lab_pin.sym} 1940 180 0 0 {name=l59 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1.2 um slave clock} 1960 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 180 0 0 {name=MENSN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 150 0 0 {name=l61 sig_type=std_logic lab=ens_down}
C {devices/lab_pin.sym} 2140 210 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 180 0 0 {name=l63 sig_type=std_logic lab=enable_master_bar}
C {devices/lab_pin.sym} 2140 180 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {2 um slave data} 2120 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 180 0 0 {name=MHIMP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l65 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 2300 210 0 0 {name=l66 sig_type=std_logic lab=him_up}
C {devices/lab_pin.sym} 2260 180 0 0 {name=l67 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l68 sig_type=std_logic lab=VDRV}
T {1.5 um master} 2280 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 180 0 0 {name=MHIMP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 150 0 0 {name=l69 sig_type=std_logic lab=him_up}
C {devices/lab_pin.sym} 2460 210 0 0 {name=l70 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l71 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 2460 180 0 0 {name=l72 sig_type=std_logic lab=VDRV}
T {1.5 um} 2440 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 180 0 0 {name=MHIMN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l73 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 2620 210 0 0 {name=l74 sig_type=std_logic lab=him_down}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l75 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {1 um} 2600 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 180 0 0 {name=MHIMN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l77 sig_type=std_logic lab=him_down}
C {devices/lab_pin.sym} 2780 210 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l79 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {1 um} 2760 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 180 0 0 {name=MHIIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 150 0 0 {name=l81 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 2940 210 0 0 {name=l82 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 2900 180 0 0 {name=l83 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 2940 180 0 0 {name=l84 sig_type=std_logic lab=VDRV}
T {1 um master inverter} 2920 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 180 0 0 {name=MHIIN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 150 0 0 {name=l85 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 3100 210 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 180 0 0 {name=l87 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 3100 180 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {0.6 um} 3080 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 180 0 0 {name=MHIKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 150 0 0 {name=l89 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 3260 210 0 0 {name=l90 sig_type=std_logic lab=hik_up}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l91 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 3260 180 0 0 {name=l92 sig_type=std_logic lab=VDRV}
T {0.42 um master keeper} 3240 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 180 0 0 {name=MHIKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 150 0 0 {name=l93 sig_type=std_logic lab=hik_up}
C {devices/lab_pin.sym} 3420 210 0 0 {name=l94 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 3380 180 0 0 {name=l95 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 3420 180 0 0 {name=l96 sig_type=std_logic lab=VDRV}
T {0.42 um} 3400 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 180 0 0 {name=MHIKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l97 sig_type=std_logic lab=high_master_bar}
C {devices/lab_pin.sym} 3580 210 0 0 {name=l98 sig_type=std_logic lab=hik_down}
C {devices/lab_pin.sym} 3540 180 0 0 {name=l99 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {0.42 um} 3560 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 180 0 0 {name=MHIKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3740 150 0 0 {name=l101 sig_type=std_logic lab=hik_down}
C {devices/lab_pin.sym} 3740 210 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 180 0 0 {name=l103 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 3740 180 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {0.42 um} 3720 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 180 0 0 {name=MHISP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3900 150 0 0 {name=l105 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 3900 210 0 0 {name=l106 sig_type=std_logic lab=his_up}
C {devices/lab_pin.sym} 3860 180 0 0 {name=l107 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 3900 180 0 0 {name=l108 sig_type=std_logic lab=VDRV}
T {3 um slave data} 3880 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4040 180 0 0 {name=MHISP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4060 150 0 0 {name=l109 sig_type=std_logic lab=his_up}
C {devices/lab_pin.sym} 4060 210 0 0 {name=l110 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 4020 180 0 0 {name=l111 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 4060 180 0 0 {name=l112 sig_type=std_logic lab=VDRV}
T {2 um slave clock} 4040 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 180 0 0 {name=MHISN2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l113 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 4220 210 0 0 {name=l114 sig_type=std_logic lab=his_down}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l115 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 4220 180 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {1.2 um slave clock} 4200 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 180 0 0 {name=MHISN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 150 0 0 {name=l117 sig_type=std_logic lab=his_down}
C {devices/lab_pin.sym} 4380 210 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 180 0 0 {name=l119 sig_type=std_logic lab=high_master}
C {devices/lab_pin.sym} 4380 180 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {2 um slave data} 4360 225 0 0 0.15 0.15 {}
T {Held-bit keepers, 0.42 um, on while CK is high, when the slaves float. Without them a held bit} 0 360 0 0 0.25 0.25 {}
T {drifts while CK is high and the slave has to start over at every low phase. Each keeper has its own} 0 380 0 0 0.25 0.25 {}
T {small inverter: fed from the loaded high_held it lagged and pulled a half-written bit back.} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 460 0 0 {name=MEHP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 430 0 0 {name=l121 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 490 0 0 {name=l122 sig_type=std_logic lab=enable_held_bar}
C {devices/lab_pin.sym} 20 460 0 0 {name=l123 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 60 460 0 0 {name=l124 sig_type=std_logic lab=VDRV}
T {0.42 um keeper inverter} 40 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MEHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l125 sig_type=std_logic lab=enable_held_bar}
C {devices/lab_pin.sym} 220 490 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 460 0 0 {name=l127 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 220 460 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {0.42 um} 200 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 460 0 0 {name=MEKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 430 0 0 {name=l129 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 380 490 0 0 {name=l130 sig_type=std_logic lab=ek_up}
C {devices/lab_pin.sym} 340 460 0 0 {name=l131 sig_type=std_logic lab=enable_held_bar}
C {devices/lab_pin.sym} 380 460 0 0 {name=l132 sig_type=std_logic lab=VDRV}
T {0.42 um held-bit keeper} 360 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=MEKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l133 sig_type=std_logic lab=ek_up}
C {devices/lab_pin.sym} 540 490 0 0 {name=l134 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 500 460 0 0 {name=l135 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 540 460 0 0 {name=l136 sig_type=std_logic lab=VDRV}
T {0.42 um} 520 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 460 0 0 {name=MEKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 430 0 0 {name=l137 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 700 490 0 0 {name=l138 sig_type=std_logic lab=ek_down}
C {devices/lab_pin.sym} 660 460 0 0 {name=l139 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 700 460 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {0.42 um} 680 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=MEKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l141 sig_type=std_logic lab=ek_down}
C {devices/lab_pin.sym} 860 490 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 460 0 0 {name=l143 sig_type=std_logic lab=enable_held_bar}
C {devices/lab_pin.sym} 860 460 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {0.42 um} 840 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 460 0 0 {name=MHFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l145 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l146 sig_type=std_logic lab=high_feedback}
C {devices/lab_pin.sym} 980 460 0 0 {name=l147 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l148 sig_type=std_logic lab=VDRV}
T {0.42 um keeper inverter of its own} 1000 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 460 0 0 {name=MHFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l149 sig_type=std_logic lab=high_feedback}
C {devices/lab_pin.sym} 1180 490 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l151 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {0.42 um} 1160 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 460 0 0 {name=MHKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l153 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1340 490 0 0 {name=l154 sig_type=std_logic lab=hk_up}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l155 sig_type=std_logic lab=high_feedback}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l156 sig_type=std_logic lab=VDRV}
T {0.42 um held-bit keeper} 1320 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 460 0 0 {name=MHKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l157 sig_type=std_logic lab=hk_up}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l158 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l159 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l160 sig_type=std_logic lab=VDRV}
T {0.42 um} 1480 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=MHKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 430 0 0 {name=l161 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 1660 490 0 0 {name=l162 sig_type=std_logic lab=hk_down}
C {devices/lab_pin.sym} 1620 460 0 0 {name=l163 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1660 460 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {0.42 um} 1640 505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MHKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l165 sig_type=std_logic lab=hk_down}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l167 sig_type=std_logic lab=high_feedback}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {0.42 um} 1800 505 0 0 0.15 0.15 {}
T {Gated clock.} 0 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 680 0 0 {name=MRBP1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 650 0 0 {name=l169 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 710 0 0 {name=l170 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 20 680 0 0 {name=l171 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 60 680 0 0 {name=l172 sig_type=std_logic lab=VDRV}
T {2.5 um, run_bar rises fast at CK's fall} 40 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=MRBP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l173 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 220 710 0 0 {name=l174 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 180 680 0 0 {name=l175 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 220 680 0 0 {name=l176 sig_type=std_logic lab=VDRV}
T {0.42 um, enable held static} 200 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 680 0 0 {name=MRBN1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l177 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 710 0 0 {name=l178 sig_type=std_logic lab=rb_1}
C {devices/lab_pin.sym} 340 680 0 0 {name=l179 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 680 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {1.2 um in series} 360 725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 680 0 0 {name=MRBN2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 650 0 0 {name=l181 sig_type=std_logic lab=rb_1}
C {devices/lab_pin.sym} 540 710 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 680 0 0 {name=l183 sig_type=std_logic lab=enable_held}
C {devices/lab_pin.sym} 540 680 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {1.2 um} 520 725 0 0 0.15 0.15 {}
T {Ground. The narrow nfets delay run's fall, so GN turns on after GP has risen past the VDD2} 0 720 0 0 0.25 0.25 {}
T {pull-up's threshold, then fast through its wide pfet. In VDD mode the second nfet is off, and GN turns on} 0 740 0 0 0.25 0.25 {}
T {later by about as much as a VDD2 plate's larger swing delays its own fall. GN turns off fast through its nfet.} 0 760 0 0 0.25 0.25 {}
T {run_n 0.72 um sets when GN turns on in VDD mode. At 0.62 um GN is a runt at ss_cold.} 0 780 0 0 0.25 0.25 {}
T {high_held drives the 10 um pfet of mid_clock, so HH is 1.5/0.8 um.} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 860 0 0 {name=MHHP L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 830 0 0 {name=l185 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 890 0 0 {name=l186 sig_type=std_logic lab=high_held}
C {devices/lab_pin.sym} 20 860 0 0 {name=l187 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 60 860 0 0 {name=l188 sig_type=std_logic lab=VDRV}
T {1.5 um, drives mid_clock's 10 um pfet} 40 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MHHN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l189 sig_type=std_logic lab=high_held}
C {devices/lab_pin.sym} 220 890 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 860 0 0 {name=l191 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 220 860 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {0.8 um} 200 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 860 0 0 {name=MRNP L=0.15 W=1.95 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 830 0 0 {name=l193 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 380 890 0 0 {name=l194 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 340 860 0 0 {name=l195 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 860 0 0 {name=l196 sig_type=std_logic lab=VDRV}
T {1.95 um, run rises and turns GN off} 360 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 860 0 0 {name=MRNN L=0.15 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 830 0 0 {name=l197 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 540 890 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 860 0 0 {name=l199 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 540 860 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {0.72 um, slow fall delays GN's turn-on, at 0.62 um GN is a runt at ss_cold} 520 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 860 0 0 {name=MRNF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 830 0 0 {name=l201 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 700 890 0 0 {name=l202 sig_type=std_logic lab=run_fast}
C {devices/lab_pin.sym} 660 860 0 0 {name=l203 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 700 860 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {0.42 um, speeds run's fall in VDD2 mode only} 680 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=MRNH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 0 {name=l205 sig_type=std_logic lab=run_fast}
C {devices/lab_pin.sym} 860 890 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 860 0 0 {name=l207 sig_type=std_logic lab=high_held}
C {devices/lab_pin.sym} 860 860 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {0.42 um, the VDD2 mode's switch} 840 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 860 0 0 {name=MGNP L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l209 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1020 890 0 0 {name=l210 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 980 860 0 0 {name=l211 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l212 sig_type=std_logic lab=VDRV}
T {5 um, GN rises fully within the low phase at ss_cold into four ground switches and their extracted wiring} 1000 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 860 0 0 {name=MGNN L=0.15 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l213 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1180 890 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l215 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {3.2 um, GN falls fast} 1160 905 0 0 0.15 0.15 {}
T {VDD2. The series pfets of high_drive turn GP on after GN is off. high_blocked keeps GP off in VDD} 0 1000 0 0 0.25 0.25 {}
T {mode and while GV is above an nfet threshold, whatever level high_held_bar has. At a change from VDD} 0 1020 0 0 0.25 0.25 {}
T {to VDD2 the last GV pulse ends about as the next run window opens, so HA and HB are wide: a slow} 0 1040 0 0 0.25 0.25 {}
T {release of high_blocked inside the window gave a short GP pulse.} 0 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1120 0 0 {name=MHAP1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1090 0 0 {name=l217 sig_type=std_logic lab=ha_1}
C {devices/lab_pin.sym} 60 1150 0 0 {name=l218 sig_type=std_logic lab=high_allowed}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l219 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 60 1120 0 0 {name=l220 sig_type=std_logic lab=VDRV}
T {4 um, releases GP quickly at a VDD to VDD2 change} 40 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MHAP2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l221 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l222 sig_type=std_logic lab=ha_1}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l223 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l224 sig_type=std_logic lab=VDRV}
T {4 um} 200 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1120 0 0 {name=MHAN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1090 0 0 {name=l225 sig_type=std_logic lab=high_allowed}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l227 sig_type=std_logic lab=high_held_bar}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {1 um} 360 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MHAN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l229 sig_type=std_logic lab=high_allowed}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1120 0 0 {name=l231 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {1 um} 520 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1120 0 0 {name=MHBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l233 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 700 1150 0 0 {name=l234 sig_type=std_logic lab=high_blocked}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l235 sig_type=std_logic lab=high_allowed}
C {devices/lab_pin.sym} 700 1120 0 0 {name=l236 sig_type=std_logic lab=VDRV}
T {2 um} 680 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1120 0 0 {name=MHBN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l237 sig_type=std_logic lab=high_blocked}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l239 sig_type=std_logic lab=high_allowed}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {3 um, high_blocked falls fast} 840 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MHDP1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l241 sig_type=std_logic lab=hd_1}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l242 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l243 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l244 sig_type=std_logic lab=VDRV}
T {2.5 um, run_bar side of the GP request} 1000 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1120 0 0 {name=MHDP2 L=0.15 W=7.8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1090 0 0 {name=l245 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l246 sig_type=std_logic lab=hd_1}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=l247 sig_type=std_logic lab=high_blocked}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l248 sig_type=std_logic lab=VDRV}
T {7.8 um, in series with the block} 1160 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1120 0 0 {name=MHDN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1090 0 0 {name=l249 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1340 1150 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l251 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {1.5 um, turns GP off late, close to GN's rise, since a loaded plate falls once its pull-up is off} 1320 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1120 0 0 {name=MHDN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1090 0 0 {name=l253 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1500 1150 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1120 0 0 {name=l255 sig_type=std_logic lab=high_blocked}
C {devices/lab_pin.sym} 1500 1120 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {1.5 um} 1480 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1120 0 0 {name=MGPP L=0.15 W=7.8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1090 0 0 {name=l257 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1660 1150 0 0 {name=l258 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l259 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l260 sig_type=std_logic lab=VDRV}
T {7.8 um, GP rises fast and turns the pfet off} 1640 1165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MGPN L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l261 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l263 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {4.5 um, GP reaches ground at ss_cold into four pfet gates and their extracted wiring} 1800 1165 0 0 0.15 0.15 {}
T {VDD. mid_clock is CK delayed by two stages, like run, in VDD mode only. It turns GV off at the} 0 1220 0 0 0.25 0.25 {}
T {falling edge ahead of GN, and run turns GV on after GN is off. GP in the request keeps GV off while the} 0 1240 0 0 0.25 0.25 {}
T {VDD2 pull-up conducts. In VDD2 mode mid_clock is held low and the request's nfet stack floats.} 0 1260 0 0 0.25 0.25 {}
T {high_held_bar stays out of the request: mid_clock already carries the mode, and the extra nfet} 0 1280 0 0 0.25 0.25 {}
T {loaded the HI slave so much that it could not finish within CK's low phase.} 0 1300 0 0 0.25 0.25 {}
T {The VDD path is skewed: clock_bar's pfet, mid_clock's nfet and GV's nfet are wide for a fast} 2000 1220 0 0 0.25 0.25 {}
T {turn-off, the request's stack and GV's pfet for a fast turn-on, so the VDD plate's edges meet the VDD2 plate's.} 2000 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1360 0 0 {name=MMCP1 L=0.15 W=2.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1330 0 0 {name=l265 sig_type=std_logic lab=mc_1}
C {devices/lab_pin.sym} 60 1390 0 0 {name=l266 sig_type=std_logic lab=mid_clock}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l267 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 60 1360 0 0 {name=l268 sig_type=std_logic lab=VDRV}
T {2.5 um, holds mid_clock's rise back from clock_bar's early fall, so the VDD plate stays on the VDD2 plate's centre} 40 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1360 0 0 {name=MMCP2 L=0.15 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l269 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l270 sig_type=std_logic lab=mc_1}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l271 sig_type=std_logic lab=high_held}
C {devices/lab_pin.sym} 220 1360 0 0 {name=l272 sig_type=std_logic lab=VDRV}
T {10 um, in series with high_held} 200 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1360 0 0 {name=MMCN1 L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1330 0 0 {name=l273 sig_type=std_logic lab=mid_clock}
C {devices/lab_pin.sym} 380 1390 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l275 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {3.5 um, mid_clock falls fast} 360 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1360 0 0 {name=MMCN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l277 sig_type=std_logic lab=mid_clock}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l279 sig_type=std_logic lab=high_held}
C {devices/lab_pin.sym} 540 1360 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {0.42 um} 520 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1360 0 0 {name=MMDP1 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1330 0 0 {name=l281 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 700 1390 0 0 {name=l282 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 660 1360 0 0 {name=l283 sig_type=std_logic lab=mid_clock}
C {devices/lab_pin.sym} 700 1360 0 0 {name=l284 sig_type=std_logic lab=VDRV}
T {6 um, GV's request ends later and closer to GN's rise, so the VDD plate floats for less time under load} 680 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1360 0 0 {name=MMDP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l285 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 860 1390 0 0 {name=l286 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l287 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 860 1360 0 0 {name=l288 sig_type=std_logic lab=VDRV}
T {0.42 um} 840 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1360 0 0 {name=MMDP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l289 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l290 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 980 1360 0 0 {name=l291 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1020 1360 0 0 {name=l292 sig_type=std_logic lab=VDRV}
T {0.42 um} 1000 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1360 0 0 {name=MMDN1 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1330 0 0 {name=l293 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1180 1390 0 0 {name=l294 sig_type=std_logic lab=md_1}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l295 sig_type=std_logic lab=mid_clock}
C {devices/lab_pin.sym} 1180 1360 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {7.5 um in series, GV's request starts within a stage of GN's turn-off} 1160 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1360 0 0 {name=MMDN2 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1330 0 0 {name=l297 sig_type=std_logic lab=md_1}
C {devices/lab_pin.sym} 1340 1390 0 0 {name=l298 sig_type=std_logic lab=md_2}
C {devices/lab_pin.sym} 1300 1360 0 0 {name=l299 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1340 1360 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {7.5 um} 1320 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1360 0 0 {name=MMDN3 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l301 sig_type=std_logic lab=md_2}
C {devices/lab_pin.sym} 1500 1390 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1360 0 0 {name=l303 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1500 1360 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {7.5 um} 1480 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1360 0 0 {name=MGVP L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1330 0 0 {name=l305 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1660 1390 0 0 {name=l306 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l307 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1660 1360 0 0 {name=l308 sig_type=std_logic lab=VDRV}
T {20 um, GV rises fast into four lvt gates and sets the VDD duty} 1640 1405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1360 0 0 {name=MGVN L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l309 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1360 0 0 {name=l311 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1820 1360 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {6 um, GV falls fast} 1800 1405 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Seven equal slices, bit 2 is slices 6 to 3, bit 1 is slices 2 and 1, bit 0 is slice 0.} 0 -320 0 0 0.25 0.25 {}
T {An open slice still adds 0.3 of its capacitor, because 1.8 V switches let its plate swing only 0.7 of TOP.} 0 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=TRIM[2:0]}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=VDRV}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CM[6:0] model=cap_mim_m3_1 W=5.8 L=5.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l2 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
T {5.8 um square, 71 fF: a step of 50 fF once the plate divider takes its share. The range of 0.35 pF lets the power peak be reached at the high cap corner with a step to spare.} 260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CF[6:0] model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l3 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 200 130 0 0 {name=l4 lab=VSS}
T {With the switch's own junction it holds an open plate to 0.58 of the TOP swing, which peaks at 1.8 V at ff_hot.} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS[6:0] L=0.15 W=42 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VSS}
T {42 um: Q of 45 at tt and above 30 at every corner with 71 fF on.} 660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=RB[6:0] L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l10 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l11 lab=VSS}
T {About 250 kohm: an open plate sits at VDD, so it swings from 0 V to 1.9 V at ff_hot.} 660 -190 0 0 0.25 0.25 {}
T {A closed slice draws 3.6 uA from VDD through it.} 660 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN1[2:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l12 lab=TRIM_BAR[2:0]}
C {devices/lab_pin.sym} 980 100 0 0 {name=l13 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP1[2:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l16 lab=TRIM_BAR[2:0]}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l17 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l18 lab=VDRV}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l19 lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2[6:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l20 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l21 lab=TRIM_BAR[2]*4,TRIM_BAR[1]*2,TRIM_BAR[0]}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l23 lab=VSS}
T {3 um holds an open switch's gate within tens of mV while its plate swings 1 V.} 1360 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP2[6:0] L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l24 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l25 lab=TRIM_BAR[2]*4,TRIM_BAR[1]*2,TRIM_BAR[0]}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l26 lab=VDRV}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l27 lab=VDRV}
C {devices/capa.sym} 200 300 0 0 {name=CWTOP value=10f m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l28 lab=TOP}
C {devices/lab_pin.sym} 200 330 0 0 {name=l29 lab=VSS}
T {Estimated wiring: 10 fF on TOP, 3 fF a plate, 3 fF a gate net.} 260 260 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 300 0 0 {name=CWPLATE[6:0] value=3f m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l30 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 400 330 0 0 {name=l31 lab=VSS}
C {devices/capa.sym} 600 300 0 0 {name=CWGATE[2:0] value=3f m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l32 lab=GATE2,GATE1,GATE0}
C {devices/lab_pin.sym} 600 330 0 0 {name=l33 lab=VSS}

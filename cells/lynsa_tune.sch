v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Seven equal slices, bit 2 is slices 6 to 3, bit 1 is slices 2 and 1, bit 0 is slice 0.} 0 -320 0 0 0.25 0.25 {}
T {An open slice still adds a quarter of its capacitor through the switch's junction and overlap, which hold its plate to 0.75 of the TUNE swing.} 0 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=TUNE}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=TRIM[2:0]}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=VDRV}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CM[6:0] model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l1 lab=TUNE}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l2 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
T {14 um square, 400 fF: a step of 296 fF at tt. The best code moves from about 1.5 at the high cap corner to about 5.3 at the low one, because the bank's own MIM moves with the array's, so the range has about a step to spare at each end.} 260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS[6:0] L=0.15 W=250 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VSS}
T {250 um: Q of 48 at tt and 34 at ss_hot with every slice closed.} 660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=RB[6:0] L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l10 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l11 lab=VSS}
T {About 250 kohm: an open plate sits at VDD, so it swings from 0.1 V to 1.75 V with 1.1 V on TUNE.} 660 -190 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2[6:0] L=0.15 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l20 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l21 lab=TRIM_BAR[2]*4,TRIM_BAR[1]*2,TRIM_BAR[0]}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l23 lab=VSS}
T {60 um holds an open switch's gate within 15 mV. At 10 um the gate's bounce through the switch's overlap halved the open bank's Q.} 1360 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP2[6:0] L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l24 lab=GATE2*4,GATE1*2,GATE0}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l25 lab=TRIM_BAR[2]*4,TRIM_BAR[1]*2,TRIM_BAR[0]}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l26 lab=VDRV}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l27 lab=VDRV}
C {devices/capa.sym} 200 300 0 0 {name=CWTUNE value=10f m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l28 lab=TUNE}
C {devices/lab_pin.sym} 200 330 0 0 {name=l29 lab=VSS}
T {Estimated wiring: 10 fF on TUNE, 5 fF a plate, 5 fF a gate net.} 260 260 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 300 0 0 {name=CWPLATE[6:0] value=5f m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l30 lab=PLATE6,PLATE5,PLATE4,PLATE3,PLATE2,PLATE1,PLATE0}
C {devices/lab_pin.sym} 400 330 0 0 {name=l31 lab=VSS}
C {devices/capa.sym} 600 300 0 0 {name=CWGATE[2:0] value=5f m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l32 lab=GATE2,GATE1,GATE0}
C {devices/lab_pin.sym} 600 330 0 0 {name=l33 lab=VSS}

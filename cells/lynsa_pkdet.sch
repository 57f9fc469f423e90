v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=RFSNS}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=PDRST}
C {devices/opin.sym} 0 -120 0 0 {name=p3 lab=PKO}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -40 0 0 {name=p5 lab=VDRV}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=VSS}
T {The tap rests at the replica's gate voltage, so the detector conducts only near the positive peak.} 0 -330 0 0 0.25 0.25 {}
T {PKO settles on the diode's peak current against the bleed, about 0.42 times the RFSNS amplitude above a fixed offset.} 0 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CT model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l1 lab=TAP}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l2 lab=RFSNS}
T {50 fF: 1.3 kohm across the 50 ohm node.} 260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CP model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l3 lab=TAP}
C {devices/lab_pin.sym} 200 130 0 0 {name=l4 lab=VSS}
T {13 fF with the diode's own load: the tap carries 0.7 of RFSNS.} 260 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=RTAP L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 lab=BIAS}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 lab=TAP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l7 lab=VSS}
T {3 kohm restores the tap's level within a carrier cycle.} 460 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=RREF L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l9 lab=BIAS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=VSS}
T {About 25 uA from VDD, 20 uW.} 660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MR L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l11 lab=BIAS}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l12 lab=BIAS}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l14 lab=VSS}
T {Replica of the detector at a low current density: the tap rests just above its threshold at every corner.} 660 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l15 lab=BIAS}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l16 lab=VSS}
T {100 fF holds the bias while the hold capacitor charges.} 860 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=TAP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=TAP}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=PKO}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CH model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l21 lab=PKO}
C {devices/lab_pin.sym} 800 180 0 0 {name=l22 lab=VSS}
T {33 fF. With the bleed it trades settling time against ripple, and their product stays near n Vt T.} 860 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 150 0 0 {name=RBL L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l23 lab=PKO}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 0 {name=l25 lab=VSS}
T {100 kohm, 4 uA at full code.} 1060 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l26 lab=PKO}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l27 lab=PDRST}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l29 lab=VSS}
C {devices/capa.sym} 200 300 0 0 {name=CWTAP value=2f m=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l30 lab=TAP}
C {devices/lab_pin.sym} 200 330 0 0 {name=l31 lab=VSS}
T {Estimated wiring: 2 fF on the tap, 4 fF on PKO.} 260 260 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 300 0 0 {name=CWPKO value=4f m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l32 lab=PKO}
C {devices/lab_pin.sym} 400 330 0 0 {name=l33 lab=VSS}

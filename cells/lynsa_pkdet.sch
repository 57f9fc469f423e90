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
T {The tap rests at the replica's gate voltage, so the diode conducts only near the positive peak.} 0 -350 0 0 0.25 0.25 {}
T {Every charge that the diode puts on PKO comes out of CT, and RTAP returns it between peaks.} 0 -330 0 0 0.25 0.25 {}
T {PKO rises 0.34 to 0.42 V per volt of RFSNS amplitude above a fixed offset, and settles within 3 mV 2.1 ns after reset at tt.} 0 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CT model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l1 lab=TAP}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l2 lab=RFSNS}
T {50 fF: 1.3 kohm across the 50 ohm node.} 260 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=RTAP L=2.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l5 lab=BIAS}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l6 lab=TAP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l7 lab=VSS}
T {3.5 kohm. With the first 11 kohm bias, at 3 kohm more of the tap's swing reached the replica and the slope fell under 0.3 at ff_hot.} 460 -140 0 0 0.25 0.25 {}
T {At 4 kohm the tap recovered too slowly after each charge and PKO was 3.3 mV short at ss_hot.} 460 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=RREF L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l9 lab=BIAS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=VSS}
T {5.9 kohm, 42 uA at tt and 56 uA at ff_hot, all of the detector's VDD draw. The replica's gm keeps RF off the bias,} 660 -340 0 0 0.25 0.25 {}
T {so the bias falls less with the envelope and the tap rests high enough at every crossing of the corners.} 660 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MR L=0.15 W=4.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l11 lab=BIAS}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l12 lab=BIAS}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l14 lab=VSS}
T {Replica at a standard threshold, so the tap rests near the diode's threshold at every corner.} 660 -190 0 0 0.25 0.25 {}
T {It rectifies the RF that reaches it through RTAP, and the bias falls with the envelope, by up to about 110 mV.} 660 -170 0 0 0.25 0.25 {}
T {That fall follows the envelope within a cycle and shortens PKO's last approach. A linear bias settled 0.6 ns later.} 660 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=CB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l15 lab=BIAS}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l16 lab=VSS}
T {27 fF. The faster bias takes back the settling that the stronger replica costs. At 34 fF PKO is 2.6 mV short at ss_hot} 860 -110 0 0 0.25 0.25 {}
T {against 2.3 mV now, and at 23 fF the tap falls to -0.291 V with ff devices at 0 C and high passives.} 860 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MD L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=TAP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=TAP}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=PKO}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
T {Diode-connected, gate and drain on the tap. The low threshold against the replica's lifts PKO by about 60 mV,} 660 40 0 0 0.25 0.25 {}
T {into the comparator's range. Wider couples more of the tap's swing into PKO and makes the strobe phase matter more.} 660 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CH model=cap_mim_m3_1 W=1.75 L=1.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l21 lab=PKO}
C {devices/lab_pin.sym} 800 180 0 0 {name=l22 lab=VSS}
T {7 fF, about 17 fF with the diode, bleed, switch, comparator and wiring: a third of CT, so one peak closes most of a step.} 860 100 0 0 0.25 0.25 {}
T {With no MIM the comparator's first strobe leaves PKO 4 mV off at ff_hot. More leaves PKO short at ss_hot.} 860 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 150 0 0 {name=RBL L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l23 lab=PKO}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 980 150 0 0 {name=l25 lab=VSS}
T {71 kohm, 4 to 7 uA. The ripple of 120 to 200 mV that it gives is what lets the diode follow the envelope.} 1060 160 0 0 0.25 0.25 {}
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

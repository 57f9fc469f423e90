v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cell 62 is B0, cells 61 and 60 are B1, cells 59 down to 0 are U14 down to U0 (unit bit 2 + cell/4).} 0 -260 0 0 0.3 0.3 {}
T {Cu 15.1 fF: 63 Cu (0.95 pF) behind the series inductor, tuned at the L-match's shunt node by the bank.} 0 -200 0 0 0.25 0.25 {}
T {VDD2 pull-up 6 um in 2 fingers: a VDD2 plate then keeps the same share of its swing under the tank current as a VDD plate, so a VDD2 cell counts twice a VDD cell at tt. Cut from 7.2 um to reduce gate and plate charge.} 300 -170 0 0 0.25 0.25 {}
T {Ground switch 2 um: over the 5 ohm budget at ss_cold, but gate and plate charge on every cycle cost more than its resistance. Cut from 3 um with the pull-ups.} 300 60 0 0 0.25 0.25 {}
T {VDD pull-up is the low-threshold nfet with its body at VSS. The standard nfet_01v8 reaches} 600 -170 0 0 0.25 0.25 {}
T {41 kohm um on the last 50 mV at ss_cold, the lvt 7.9 kohm um. 6 um in 2 fingers: with 4 um the VDD plate lost its edges at ss_cold behind the extracted gate wiring.} 600 -150 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} 0 -60 0 0 {name=p2 lab=GN[16:0]}
C {devices/ipin.sym} 0 -20 0 0 {name=p3 lab=GP[16:0]}
C {devices/ipin.sym} 0 20 0 0 {name=p4 lab=GV[16:0]}
C {devices/iopin.sym} 0 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=VDD2}
C {devices/iopin.sym} 0 140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CU[62:0] model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=P[62:0]}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MHI[62:0] L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l3 lab=VDD2}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l4 lab=VDD2}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l5 lab=P[62:0]}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=GP[0],GP[1]*2,GP[16]*4,GP[15]*4,GP[14]*4,GP[13]*4,GP[12]*4,GP[11]*4,GP[10]*4,GP[9]*4,GP[8]*4,GP[7]*4,GP[6]*4,GP[5]*4,GP[4]*4,GP[3]*4,GP[2]*4}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MLO[62:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l7 lab=P[62:0]}
C {devices/lab_pin.sym} 420 120 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 380 120 0 0 {name=l10 lab=GN[0],GN[1]*2,GN[16]*4,GN[15]*4,GN[14]*4,GN[13]*4,GN[12]*4,GN[11]*4,GN[10]*4,GN[9]*4,GN[8]*4,GN[7]*4,GN[6]*4,GN[5]*4,GN[4]*4,GN[3]*4,GN[2]*4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MMID[62:0] L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l13 lab=P[62:0]}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=GV[0],GV[1]*2,GV[16]*4,GV[15]*4,GV[14]*4,GV[13]*4,GV[12]*4,GV[11]*4,GV[10]*4,GV[9]*4,GV[8]*4,GV[7]*4,GV[6]*4,GV[5]*4,GV[4]*4,GV[3]*4,GV[2]*4}

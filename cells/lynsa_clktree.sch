v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CKIN}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=CK[16:0]}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VDRV}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
T {Trunk 14/7 um: seventeen slice inputs and the local wire at fanout 5.} 0 -80 0 0 0.25 0.25 {}
T {The slices sit together at the middle of the predriver row, so the trunk wire is short (5 fF).} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MTRUNKP L=0.15 W=14 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 30 0 0 {name=l2 sig_type=std_logic lab=trunk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=CKIN}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MTRUNKN L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=trunk}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=CKIN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 0 0 0 {name=CWTRUNK value=5f m=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 sig_type=std_logic lab=trunk}
C {devices/lab_pin.sym} 360 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {One slice a unit, all alike, 4/2 um: 15 fF of branch and about 20 fF of predriver clock input.} 0 120 0 0 0.25 0.25 {}
T {Each branch runs up to 100 um of metal 2 to its predriver, matched in length, estimated at 15 fF.} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MSLICEP[16:0] L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 0 {name=l11 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 60 230 0 0 {name=l12 sig_type=std_logic lab=CK[16:0]}
C {devices/lab_pin.sym} 20 200 0 0 {name=l13 sig_type=std_logic lab=trunk}
C {devices/lab_pin.sym} 60 200 0 0 {name=l14 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSLICEN[16:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l15 sig_type=std_logic lab=CK[16:0]}
C {devices/lab_pin.sym} 220 230 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=trunk}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 200 0 0 {name=CWBRANCH[16:0] value=15f m=1}
C {devices/lab_pin.sym} 360 170 0 0 {name=l19 sig_type=std_logic lab=CK[16:0]}
C {devices/lab_pin.sym} 360 230 0 0 {name=l20 sig_type=std_logic lab=VSS}

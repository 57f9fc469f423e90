v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=HI}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=GN}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=GP}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=GV}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VDRV}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
T {Flip-flop clock pair} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDRV}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=clock_bar}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDRV}
T {2 um, clock_bar drives eight clocked gates and ck_int} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MCKBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=clock_bar}
C {devices/lab_pin.sym} 180 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
T {1 um, half the pfet} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MCKIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l9 lab=VDRV}
C {devices/lab_pin.sym} 340 30 0 0 {name=l10 lab=ck_int}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 lab=clock_bar}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=VDRV}
T {1 um, ck_int is the flops' own CK, so CK itself sees two gates} 320 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MCKIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=ck_int}
C {devices/lab_pin.sym} 500 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 lab=clock_bar}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=VSS}
T {0.5 um, half the pfet} 480 50 0 0 0.2 0.2 {}
T {EN flip-flop: the master samples EN while CK is high, the slave passes it while CK is low, so the held bit changes only while the plate is grounded} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MENM1P L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=VDRV}
C {devices/lab_pin.sym} 20 330 0 0 {name=l18 lab=enable_master_up}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VDRV}
T {0.6 um master, one buffer load on EN} 0 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 300 0 0 {name=MENM2P L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 0 {name=l21 lab=enable_master_up}
C {devices/lab_pin.sym} 180 330 0 0 {name=l22 lab=enable_master_bar}
C {devices/lab_pin.sym} 140 300 0 0 {name=l23 lab=clock_bar}
C {devices/lab_pin.sym} 180 300 0 0 {name=l24 lab=VDRV}
T {0.6 um} 160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MENM2N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l25 lab=enable_master_bar}
C {devices/lab_pin.sym} 340 330 0 0 {name=l26 lab=enable_master_down}
C {devices/lab_pin.sym} 300 300 0 0 {name=l27 lab=ck_int}
C {devices/lab_pin.sym} 340 300 0 0 {name=l28 lab=VSS}
T {0.6 um} 320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MENM1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l29 lab=enable_master_down}
C {devices/lab_pin.sym} 500 330 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l31 lab=EN}
C {devices/lab_pin.sym} 500 300 0 0 {name=l32 lab=VSS}
T {0.6 um} 480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MENS1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 0 {name=l33 lab=VDRV}
C {devices/lab_pin.sym} 660 330 0 0 {name=l34 lab=enable_slave_up}
C {devices/lab_pin.sym} 620 300 0 0 {name=l35 lab=enable_master_bar}
C {devices/lab_pin.sym} 660 300 0 0 {name=l36 lab=VDRV}
T {2 um slave, writes the bit in CK's short low phase at ss_cold} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MENS2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l37 lab=enable_slave_up}
C {devices/lab_pin.sym} 820 330 0 0 {name=l38 lab=enable}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 lab=ck_int}
C {devices/lab_pin.sym} 820 300 0 0 {name=l40 lab=VDRV}
T {2 um} 800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MENS2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l41 lab=enable}
C {devices/lab_pin.sym} 980 330 0 0 {name=l42 lab=enable_slave_down}
C {devices/lab_pin.sym} 940 300 0 0 {name=l43 lab=clock_bar}
C {devices/lab_pin.sym} 980 300 0 0 {name=l44 lab=VSS}
T {1 um} 960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=MENS1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l45 lab=enable_slave_down}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l47 lab=enable_master_bar}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l48 lab=VSS}
T {1 um} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MENIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l49 lab=VDRV}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l50 lab=enable_bar}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l51 lab=enable}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l52 lab=VDRV}
T {0.42 um, keeper inverter} 1280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MENIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l53 lab=enable_bar}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l55 lab=enable}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l56 lab=VSS}
T {0.42 um} 1440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MENK1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l57 lab=VDRV}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l58 lab=enable_keep_up}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l59 lab=enable_bar}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l60 lab=VDRV}
T {0.42 um keeper, on while CK is high, when the slave floats} 1600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=MENK2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l61 lab=enable_keep_up}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l62 lab=enable}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l63 lab=clock_bar}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l64 lab=VDRV}
T {0.42 um} 1760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=MENK2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l65 lab=enable}
C {devices/lab_pin.sym} 1940 330 0 0 {name=l66 lab=enable_keep_down}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l67 lab=ck_int}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l68 lab=VSS}
T {0.42 um} 1920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=MENK1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l69 lab=enable_keep_down}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l71 lab=enable_bar}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l72 lab=VSS}
T {0.42 um} 2080 350 0 0 0.2 0.2 {}
T {HI flip-flop, as the EN flip-flop} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MHIM1P L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=VDRV}
C {devices/lab_pin.sym} 20 630 0 0 {name=l74 lab=high_master_up}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 lab=HI}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=VDRV}
T {0.6 um master} 0 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 600 0 0 {name=MHIM2P L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 0 {name=l77 lab=high_master_up}
C {devices/lab_pin.sym} 180 630 0 0 {name=l78 lab=high_master_bar}
C {devices/lab_pin.sym} 140 600 0 0 {name=l79 lab=clock_bar}
C {devices/lab_pin.sym} 180 600 0 0 {name=l80 lab=VDRV}
T {0.6 um} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MHIM2N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=l81 lab=high_master_bar}
C {devices/lab_pin.sym} 340 630 0 0 {name=l82 lab=high_master_down}
C {devices/lab_pin.sym} 300 600 0 0 {name=l83 lab=ck_int}
C {devices/lab_pin.sym} 340 600 0 0 {name=l84 lab=VSS}
T {0.6 um} 320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MHIM1N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l85 lab=high_master_down}
C {devices/lab_pin.sym} 500 630 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 460 600 0 0 {name=l87 lab=HI}
C {devices/lab_pin.sym} 500 600 0 0 {name=l88 lab=VSS}
T {0.6 um} 480 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=MHIS1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 0 {name=l89 lab=VDRV}
C {devices/lab_pin.sym} 660 630 0 0 {name=l90 lab=high_slave_up}
C {devices/lab_pin.sym} 620 600 0 0 {name=l91 lab=high_master_bar}
C {devices/lab_pin.sym} 660 600 0 0 {name=l92 lab=VDRV}
T {2 um slave} 640 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MHIS2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l93 lab=high_slave_up}
C {devices/lab_pin.sym} 820 630 0 0 {name=l94 lab=high}
C {devices/lab_pin.sym} 780 600 0 0 {name=l95 lab=ck_int}
C {devices/lab_pin.sym} 820 600 0 0 {name=l96 lab=VDRV}
T {2 um} 800 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MHIS2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l97 lab=high}
C {devices/lab_pin.sym} 980 630 0 0 {name=l98 lab=high_slave_down}
C {devices/lab_pin.sym} 940 600 0 0 {name=l99 lab=clock_bar}
C {devices/lab_pin.sym} 980 600 0 0 {name=l100 lab=VSS}
T {1 um} 960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MHIS1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l101 lab=high_slave_down}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l103 lab=high_master_bar}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l104 lab=VSS}
T {1 um} 1120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=MHIIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l105 lab=VDRV}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l106 lab=high_bar}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l107 lab=high}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l108 lab=VDRV}
T {0.42 um, keeper inverter} 1280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MHIIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l109 lab=high_bar}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l111 lab=high}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l112 lab=VSS}
T {0.42 um} 1440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MHIK1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l113 lab=VDRV}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l114 lab=high_keep_up}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l115 lab=high_bar}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l116 lab=VDRV}
T {0.42 um keeper} 1600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MHIK2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l117 lab=high_keep_up}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l118 lab=high}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l119 lab=clock_bar}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l120 lab=VDRV}
T {0.42 um} 1760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=MHIK2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l121 lab=high}
C {devices/lab_pin.sym} 1940 630 0 0 {name=l122 lab=high_keep_down}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l123 lab=ck_int}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l124 lab=VSS}
T {0.42 um} 1920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MHIK1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l125 lab=high_keep_down}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l127 lab=high_bar}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l128 lab=VSS}
T {0.42 um} 2080 650 0 0 0.2 0.2 {}
T {Run and ground. run_bar is low while CK is high on an enabled unit. GN follows it through two inverters} 0 800 0 0 0.3 0.3 {}
T {whose first stage is skewed, so GN falls early and rises late and overlaps each pull-up's edge by about 25 ps.} 0 830 0 0 0.3 0.3 {}
T {Overlap costs some crowbar current, but a floating plate moves with the tank current and its edges then follow the amplitude.} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MRUNP1 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l129 lab=VDRV}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l130 lab=run_bar}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l131 lab=CK}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l132 lab=VDRV}
T {4.5 um, a slower rise of run_bar stretches the plate's high phase} 0 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1000 0 0 {name=MRUNP2 L=0.15 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 970 0 0 {name=l133 lab=VDRV}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l134 lab=run_bar}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l135 lab=enable}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l136 lab=VDRV}
T {4.5 um} 160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=MRUNN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 0 {name=l137 lab=run_bar}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l138 lab=run_down}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l139 lab=CK}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l140 lab=VSS}
T {4 um, run_bar drives three gates} 320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=MRUNN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 0 {name=l141 lab=run_down}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l143 lab=enable}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l144 lab=VSS}
T {4 um} 480 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1000 0 0 {name=MGDP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 0 {name=l145 lab=VDRV}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l146 lab=ground_off}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l147 lab=run_bar}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l148 lab=VDRV}
T {3 um, strong, GN turns off early} 640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MGDN L=0.15 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l149 lab=ground_off}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l151 lab=run_bar}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l152 lab=VSS}
T {1.1 um, weak, GN turns on late} 800 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MGNP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 0 {name=l153 lab=VDRV}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l154 lab=GN}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l155 lab=ground_off}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l156 lab=VDRV}
T {6 um, GN rises in about 90 ps into four ground switches and their wiring} 960 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1000 0 0 {name=MGNN L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l157 lab=GN}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l159 lab=ground_off}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l160 lab=VSS}
T {2.5 um} 1120 1050 0 0 0.2 0.2 {}
T {VDD2. high_request_bar is static while the mode holds. It keeps GP off while GV is still on, so the two pull-ups} 0 1200 0 0 0.3 0.3 {}
T {never conduct together when a mode change meets a clock edge. high_drive is a NOR: its slow rise delays GP's turn-on.} 0 1230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MHRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l161 lab=VDRV}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l162 lab=high_request_bar}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l163 lab=high}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l164 lab=VDRV}
T {1 um, static in steady operation, settles within CK's low phase after a mode change} 0 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1400 0 0 {name=MHRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1370 0 0 {name=l165 lab=VDRV}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l166 lab=high_request_bar}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l167 lab=mid_drive_bar}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l168 lab=VDRV}
T {1 um} 160 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=MHRN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l169 lab=high_request_bar}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l170 lab=high_request_down}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l171 lab=high}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l172 lab=VSS}
T {1.5 um in series, drives a 6 um NOR input} 320 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1400 0 0 {name=MHRN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l173 lab=high_request_down}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l175 lab=mid_drive_bar}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l176 lab=VSS}
T {1.5 um} 480 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=MHDP1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l177 lab=VDRV}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l178 lab=high_drive_up}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l179 lab=run_bar}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l180 lab=VDRV}
T {6 um in series, sets GP's turn-on 25 ps after GN's turn-off} 640 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MHDP2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l181 lab=high_drive_up}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l182 lab=high_drive}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l183 lab=high_request_bar}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l184 lab=VDRV}
T {6 um} 800 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=MHDN1 L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l185 lab=high_drive}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l187 lab=run_bar}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l188 lab=VSS}
T {3.5 um, GP turns off early} 960 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=MHDN2 L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1370 0 0 {name=l189 lab=high_drive}
C {devices/lab_pin.sym} 1140 1430 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l191 lab=high_request_bar}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l192 lab=VSS}
T {3.5 um} 1120 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1400 0 0 {name=MGPP L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l193 lab=VDRV}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l194 lab=GP}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l195 lab=high_drive}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l196 lab=VDRV}
T {7 um, GP rises ahead of GN's turn-on} 1280 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=MGPN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l197 lab=GP}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l199 lab=high_drive}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l200 lab=VSS}
T {4 um, GP falls in about 80 ps into four 6 um pfets and their wiring} 1440 1470 0 0 0.2 0.2 {}
T {VDD. mid_request_bar keeps GV off while GP is low. The extra inverter puts GV's edges about 10 ps after GP's would be,} 0 1600 0 0 0.3 0.3 {}
T {because a VDD2 plate swings twice as far through its switches and crosses its midpoint later.} 0 1630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MMRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l201 lab=VDRV}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l202 lab=mid_request_bar}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l203 lab=high_bar}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l204 lab=VDRV}
T {1 um, as high_request_bar} 0 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1800 0 0 {name=MMRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1770 0 0 {name=l205 lab=VDRV}
C {devices/lab_pin.sym} 180 1830 0 0 {name=l206 lab=mid_request_bar}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l207 lab=GP}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l208 lab=VDRV}
T {1 um} 160 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=MMRN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l209 lab=mid_request_bar}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l210 lab=mid_request_down}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l211 lab=high_bar}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l212 lab=VSS}
T {1.5 um in series} 320 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1800 0 0 {name=MMRN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l213 lab=mid_request_down}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 460 1800 0 0 {name=l215 lab=GP}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l216 lab=VSS}
T {1.5 um} 480 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1800 0 0 {name=MMDP1 L=0.15 W=5.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l217 lab=VDRV}
C {devices/lab_pin.sym} 660 1830 0 0 {name=l218 lab=mid_drive_up}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l219 lab=run_bar}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l220 lab=VDRV}
T {5.5 um in series} 640 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MMDP2 L=0.15 W=5.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l221 lab=mid_drive_up}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l222 lab=mid_drive}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l223 lab=mid_request_bar}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l224 lab=VDRV}
T {5.5 um} 800 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=MMDN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l225 lab=mid_drive}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l227 lab=run_bar}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l228 lab=VSS}
T {1.5 um} 960 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MMDN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=l229 lab=mid_drive}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l231 lab=mid_request_bar}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l232 lab=VSS}
T {1.5 um} 1120 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1800 0 0 {name=MMBP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l233 lab=VDRV}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l234 lab=mid_drive_bar}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l235 lab=mid_drive}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l236 lab=VDRV}
T {3 um} 1280 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1800 0 0 {name=MMBN L=0.15 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l237 lab=mid_drive_bar}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l239 lab=mid_drive}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l240 lab=VSS}
T {2.2 um, sets GV's turn-on} 1440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MGVP L=0.15 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l241 lab=VDRV}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l242 lab=GV}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l243 lab=mid_drive_bar}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l244 lab=VDRV}
T {9 um, GV rises in about 80 ps into four 4 um lvt nfets and their wiring} 1600 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1800 0 0 {name=MGVN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 0 0 {name=l245 lab=GV}
C {devices/lab_pin.sym} 1780 1830 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l247 lab=mid_drive_bar}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l248 lab=VSS}
T {3 um} 1760 1850 0 0 0.2 0.2 {}

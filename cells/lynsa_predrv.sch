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
T {Clocks. clock_bar 4/2 um drives the flip-flops' clocked devices and clock_late.} 0 -80 0 0 0.25 0.25 {}
T {clock_late 4/3 um: its fast fall turns GV off well before GN turns on.} 0 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MCBP L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 0 {name=l1 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l2 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCBN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MCLP L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l9 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l10 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MCLN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l13 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 540 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {EN flip-flop of clocked inverters, race-free on both clock overlaps: it captures on the falling edge,} 0 80 0 0 0.25 0.25 {}
T {regenerates while CK is low and holds while CK is high. Master 1/0.6 um, keeper 0.42 um so the master overrides it,} 0 100 0 0 0.25 0.25 {}
T {slave 1.5/1 um into the next gate.} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 180 0 0 {name=MENMP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 210 0 0 {name=l17 sig_type=std_logic lab=en_master_pull_up}
C {devices/lab_pin.sym} 60 150 0 0 {name=l18 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 180 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 60 180 0 0 {name=l20 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MENMP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l21 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 220 150 0 0 {name=l22 sig_type=std_logic lab=en_master_pull_up}
C {devices/lab_pin.sym} 180 180 0 0 {name=l23 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 180 0 0 {name=l24 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MENMN2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l25 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 380 210 0 0 {name=l26 sig_type=std_logic lab=en_master_pull_down}
C {devices/lab_pin.sym} 340 180 0 0 {name=l27 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 180 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 180 0 0 {name=MENMN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 0 {name=l29 sig_type=std_logic lab=en_master_pull_down}
C {devices/lab_pin.sym} 540 210 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 180 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 180 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 180 0 0 {name=MENMIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 0 {name=l33 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 700 150 0 0 {name=l34 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 180 0 0 {name=l35 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 700 180 0 0 {name=l36 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 0 {name=MENMIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 0 {name=l37 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 860 210 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 180 0 0 {name=l39 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 860 180 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 180 0 0 {name=MENKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l41 sig_type=std_logic lab=en_keeper_pull_up}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l42 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 180 0 0 {name=l43 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l44 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1160 180 0 0 {name=MENKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 210 0 0 {name=l45 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l46 sig_type=std_logic lab=en_keeper_pull_up}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l47 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l48 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=MENKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l49 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1340 210 0 0 {name=l50 sig_type=std_logic lab=en_keeper_pull_down}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l51 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1340 180 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 0 {name=MENKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l53 sig_type=std_logic lab=en_keeper_pull_down}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l55 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 180 0 0 {name=MENSP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 210 0 0 {name=l57 sig_type=std_logic lab=en_slave_pull_up}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l58 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l59 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l60 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=MENSP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l61 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l62 sig_type=std_logic lab=en_slave_pull_up}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l63 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l64 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1960 180 0 0 {name=MENSN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l65 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 1980 210 0 0 {name=l66 sig_type=std_logic lab=en_slave_pull_down}
C {devices/lab_pin.sym} 1940 180 0 0 {name=l67 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1980 180 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 180 0 0 {name=MENSN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 150 0 0 {name=l69 sig_type=std_logic lab=en_slave_pull_down}
C {devices/lab_pin.sym} 2140 210 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 180 0 0 {name=l71 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 2140 180 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {HI flip-flop of clocked inverters, race-free on both clock overlaps: it captures on the falling edge,} 0 260 0 0 0.25 0.25 {}
T {regenerates while CK is low and holds while CK is high. Master 1/0.6 um, keeper 0.42 um so the master overrides it,} 0 280 0 0 0.25 0.25 {}
T {slave 1.5/1 um into the next gate.} 0 300 0 0 0.25 0.25 {}
T {hi_held_bar 2/1 um feeds both pull-up requests.} 0 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 380 0 0 {name=MHIMP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 410 0 0 {name=l73 sig_type=std_logic lab=hi_master_pull_up}
C {devices/lab_pin.sym} 60 350 0 0 {name=l74 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 380 0 0 {name=l75 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 60 380 0 0 {name=l76 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MHIMP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l77 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 220 350 0 0 {name=l78 sig_type=std_logic lab=hi_master_pull_up}
C {devices/lab_pin.sym} 180 380 0 0 {name=l79 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 380 0 0 {name=l80 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 380 0 0 {name=MHIMN2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l81 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 380 410 0 0 {name=l82 sig_type=std_logic lab=hi_master_pull_down}
C {devices/lab_pin.sym} 340 380 0 0 {name=l83 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 380 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 380 0 0 {name=MHIMN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 0 {name=l85 sig_type=std_logic lab=hi_master_pull_down}
C {devices/lab_pin.sym} 540 410 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 380 0 0 {name=l87 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 540 380 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 380 0 0 {name=MHIMIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 0 {name=l89 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 700 350 0 0 {name=l90 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 380 0 0 {name=l91 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 700 380 0 0 {name=l92 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 380 0 0 {name=MHIMIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 0 {name=l93 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 860 410 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 380 0 0 {name=l95 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 860 380 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 380 0 0 {name=MHIKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l97 sig_type=std_logic lab=hi_keeper_pull_up}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l98 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 380 0 0 {name=l99 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l100 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1160 380 0 0 {name=MHIKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 410 0 0 {name=l101 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l102 sig_type=std_logic lab=hi_keeper_pull_up}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l103 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l104 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1320 380 0 0 {name=MHIKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l105 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1340 410 0 0 {name=l106 sig_type=std_logic lab=hi_keeper_pull_down}
C {devices/lab_pin.sym} 1300 380 0 0 {name=l107 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 380 0 0 {name=MHIKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l109 sig_type=std_logic lab=hi_keeper_pull_down}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l111 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 380 0 0 {name=MHISP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 410 0 0 {name=l113 sig_type=std_logic lab=hi_slave_pull_up}
C {devices/lab_pin.sym} 1660 350 0 0 {name=l114 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l115 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l116 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=MHISP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l117 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l118 sig_type=std_logic lab=hi_slave_pull_up}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l119 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l120 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1960 380 0 0 {name=MHISN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l121 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 1980 410 0 0 {name=l122 sig_type=std_logic lab=hi_slave_pull_down}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l123 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 380 0 0 {name=MHISN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l125 sig_type=std_logic lab=hi_slave_pull_down}
C {devices/lab_pin.sym} 2140 410 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 380 0 0 {name=l127 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 380 0 0 {name=MHIBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 410 0 0 {name=l129 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l130 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 2260 380 0 0 {name=l131 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 2300 380 0 0 {name=l132 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 2440 380 0 0 {name=MHIBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 350 0 0 {name=l133 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 2460 410 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l135 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 2460 380 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Gated clock. The 4 um pfet on CK gives the fast rise that turns the pull-ups off; 3 um series nfets.} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 600 0 0 {name=MRBP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 630 0 0 {name=l137 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 60 570 0 0 {name=l138 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 600 0 0 {name=l139 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 60 600 0 0 {name=l140 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MRBP2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l141 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 220 570 0 0 {name=l142 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 180 600 0 0 {name=l143 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 600 0 0 {name=l144 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=MRBN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 0 {name=l145 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 630 0 0 {name=l146 sig_type=std_logic lab=run_bar_stack1}
C {devices/lab_pin.sym} 340 600 0 0 {name=l147 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 380 600 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MRBN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l149 sig_type=std_logic lab=run_bar_stack1}
C {devices/lab_pin.sym} 540 630 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 600 0 0 {name=l151 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 540 600 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {Ground. The 4 um pfet turns GN off early; the 0.8 um nfet turns it on late, once the pull-ups are off.} 0 660 0 0 0.25 0.25 {}
T {The 0.42 um wide, 0.3 um long pair adds pull-down while HI is held, so a VDD2 plate, which has twice as far to fall,} 0 680 0 0 0.25 0.25 {}
T {is grounded about 20 ps before a VDD plate and both cross 50% together. GN 6/2.5 um into 4 ground switches.} 0 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 760 0 0 {name=MXNP L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 790 0 0 {name=l153 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 60 730 0 0 {name=l154 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 760 0 0 {name=l155 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 60 760 0 0 {name=l156 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=MXNN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l157 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 220 790 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 760 0 0 {name=l159 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 220 760 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 760 0 0 {name=MXNF L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 730 0 0 {name=l161 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 380 790 0 0 {name=l162 sig_type=std_logic lab=ground_fast}
C {devices/lab_pin.sym} 340 760 0 0 {name=l163 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 760 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=MXNS L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 730 0 0 {name=l165 sig_type=std_logic lab=ground_fast}
C {devices/lab_pin.sym} 540 790 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 760 0 0 {name=l167 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 540 760 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 760 0 0 {name=MGNP L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 790 0 0 {name=l169 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 700 730 0 0 {name=l170 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 760 0 0 {name=l171 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 700 760 0 0 {name=l172 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 760 0 0 {name=MGNN L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 0 {name=l173 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 790 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 760 0 0 {name=l175 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 860 760 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {VDD2. GV sits in the request, so GP cannot turn on while the VDD pull-up conducts, whatever level hi_held_bar has.} 0 880 0 0 0.25 0.25 {}
T {The 9 um series pfets set the late turn-on after GN is off; GP 10/4 um into 4 VDD2 pull-ups.} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 960 0 0 {name=MXPP1 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 990 0 0 {name=l177 sig_type=std_logic lab=high_drive_stack1}
C {devices/lab_pin.sym} 60 930 0 0 {name=l178 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 960 0 0 {name=l179 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 60 960 0 0 {name=l180 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MXPP2 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 0 {name=l181 sig_type=std_logic lab=high_drive_stack2}
C {devices/lab_pin.sym} 220 930 0 0 {name=l182 sig_type=std_logic lab=high_drive_stack1}
C {devices/lab_pin.sym} 180 960 0 0 {name=l183 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 220 960 0 0 {name=l184 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=MXPP3 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 0 {name=l185 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 380 930 0 0 {name=l186 sig_type=std_logic lab=high_drive_stack2}
C {devices/lab_pin.sym} 340 960 0 0 {name=l187 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 960 0 0 {name=l188 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MXPN1 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 0 {name=l189 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 540 990 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 960 0 0 {name=l191 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 540 960 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=MXPN2 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 930 0 0 {name=l193 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 700 990 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 960 0 0 {name=l195 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 700 960 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MXPN3 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 0 {name=l197 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 860 990 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 960 0 0 {name=l199 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 860 960 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MGPP L=0.15 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l201 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l202 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 960 0 0 {name=l203 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l204 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MGPN L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l205 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1180 990 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l207 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {VDD. GV turns on only with GP off and ground_drive high (GN off), the other half of the interlock;} 0 1040 0 0 0.25 0.25 {}
T {clock_late's 8 um pfet turns it off early. The 8.5 um series nfets set the turn-on so that the plate's 50% crossings} 0 1060 0 0 0.25 0.25 {}
T {centre on those of a VDD2 unit. GV 10/7 um into 4 VDD pull-ups.} 0 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1140 0 0 {name=MXVP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1170 0 0 {name=l209 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 60 1110 0 0 {name=l210 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l211 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 60 1140 0 0 {name=l212 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MXVP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l213 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l214 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l215 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l216 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 360 1140 0 0 {name=MXVP3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l217 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l218 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l219 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l220 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 520 1140 0 0 {name=MXVP4 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l221 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l222 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 500 1140 0 0 {name=l223 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l224 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 680 1140 0 0 {name=MXVN1 L=0.15 W=8.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1110 0 0 {name=l225 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l226 sig_type=std_logic lab=mid_drive_bar_stack1}
C {devices/lab_pin.sym} 660 1140 0 0 {name=l227 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1140 0 0 {name=MXVN2 L=0.15 W=8.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l229 sig_type=std_logic lab=mid_drive_bar_stack1}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l230 sig_type=std_logic lab=mid_drive_bar_stack2}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l231 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 1140 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1140 0 0 {name=MXVN3 L=0.15 W=8.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1110 0 0 {name=l233 sig_type=std_logic lab=mid_drive_bar_stack2}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l234 sig_type=std_logic lab=mid_drive_bar_stack3}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l235 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 1020 1140 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1140 0 0 {name=MXVN4 L=0.15 W=8.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1110 0 0 {name=l237 sig_type=std_logic lab=mid_drive_bar_stack3}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1140 0 0 {name=l239 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1140 0 0 {name=MGVP L=0.15 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l241 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1340 1110 0 0 {name=l242 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1300 1140 0 0 {name=l243 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1340 1140 0 0 {name=l244 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1140 0 0 {name=MGVN L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1110 0 0 {name=l245 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 1140 0 0 {name=l247 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1500 1140 0 0 {name=l248 sig_type=std_logic lab=VSS}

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
T {Clocks} 0 -60 0 0 0.25 0.25 {}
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
T {EN flip-flop: clocked inverters capture on the falling edge and hold while CK is high} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 160 0 0 {name=MENMP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 190 0 0 {name=l17 sig_type=std_logic lab=enm_up}
C {devices/lab_pin.sym} 60 130 0 0 {name=l18 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 160 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 60 160 0 0 {name=l20 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MENMP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l21 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 220 130 0 0 {name=l22 sig_type=std_logic lab=enm_up}
C {devices/lab_pin.sym} 180 160 0 0 {name=l23 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 160 0 0 {name=l24 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 160 0 0 {name=MENMN2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 130 0 0 {name=l25 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 380 190 0 0 {name=l26 sig_type=std_logic lab=enm_down}
C {devices/lab_pin.sym} 340 160 0 0 {name=l27 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MENMN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l29 sig_type=std_logic lab=enm_down}
C {devices/lab_pin.sym} 540 190 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 160 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=MENMIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 0 {name=l33 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 700 130 0 0 {name=l34 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 160 0 0 {name=l35 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 700 160 0 0 {name=l36 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=MENMIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 0 {name=l37 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 860 190 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 160 0 0 {name=l39 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 860 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MENKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l41 sig_type=std_logic lab=enk_up}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l42 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 160 0 0 {name=l43 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l44 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1160 160 0 0 {name=MENKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l45 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l46 sig_type=std_logic lab=enk_up}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l47 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l48 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=MENKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l49 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1340 190 0 0 {name=l50 sig_type=std_logic lab=enk_down}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l51 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=MENKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l53 sig_type=std_logic lab=enk_down}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l55 sig_type=std_logic lab=en_master_out}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 160 0 0 {name=MENSP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 190 0 0 {name=l57 sig_type=std_logic lab=ens_up}
C {devices/lab_pin.sym} 1660 130 0 0 {name=l58 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l59 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l60 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MENSP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l61 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l62 sig_type=std_logic lab=ens_up}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l63 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l64 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1960 160 0 0 {name=MENSN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 130 0 0 {name=l65 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 1980 190 0 0 {name=l66 sig_type=std_logic lab=ens_down}
C {devices/lab_pin.sym} 1940 160 0 0 {name=l67 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 160 0 0 {name=MENSN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 130 0 0 {name=l69 sig_type=std_logic lab=ens_down}
C {devices/lab_pin.sym} 2140 190 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l71 sig_type=std_logic lab=en_master}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {HI flip-flop: clocked inverters capture on the falling edge and hold while CK is high} 0 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 320 0 0 {name=MHIMP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 350 0 0 {name=l73 sig_type=std_logic lab=him_up}
C {devices/lab_pin.sym} 60 290 0 0 {name=l74 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 320 0 0 {name=l75 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 60 320 0 0 {name=l76 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MHIMP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l77 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 220 290 0 0 {name=l78 sig_type=std_logic lab=him_up}
C {devices/lab_pin.sym} 180 320 0 0 {name=l79 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 220 320 0 0 {name=l80 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MHIMN2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 0 {name=l81 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 380 350 0 0 {name=l82 sig_type=std_logic lab=him_down}
C {devices/lab_pin.sym} 340 320 0 0 {name=l83 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 320 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MHIMN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l85 sig_type=std_logic lab=him_down}
C {devices/lab_pin.sym} 540 350 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 320 0 0 {name=l87 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 540 320 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 320 0 0 {name=MHIMIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 350 0 0 {name=l89 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 700 290 0 0 {name=l90 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 320 0 0 {name=l91 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 700 320 0 0 {name=l92 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MHIMIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 290 0 0 {name=l93 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 860 350 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 320 0 0 {name=l95 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 860 320 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MHIKP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l97 sig_type=std_logic lab=hik_up}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l98 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 320 0 0 {name=l99 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l100 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1160 320 0 0 {name=MHIKP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l101 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l102 sig_type=std_logic lab=hik_up}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l103 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l104 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=MHIKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l105 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l106 sig_type=std_logic lab=hik_down}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l107 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 320 0 0 {name=MHIKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l109 sig_type=std_logic lab=hik_down}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l111 sig_type=std_logic lab=hi_master_out}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 320 0 0 {name=MHISP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 350 0 0 {name=l113 sig_type=std_logic lab=his_up}
C {devices/lab_pin.sym} 1660 290 0 0 {name=l114 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l115 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l116 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=MHISP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l117 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l118 sig_type=std_logic lab=his_up}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l119 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l120 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1960 320 0 0 {name=MHISN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 290 0 0 {name=l121 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l122 sig_type=std_logic lab=his_down}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l123 sig_type=std_logic lab=clock_bar}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 320 0 0 {name=MHISN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 290 0 0 {name=l125 sig_type=std_logic lab=his_down}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l127 sig_type=std_logic lab=hi_master}
C {devices/lab_pin.sym} 2140 320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2280 320 0 0 {name=MHIBP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l129 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 2300 290 0 0 {name=l130 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l131 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 2300 320 0 0 {name=l132 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 2440 320 0 0 {name=MHIBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 290 0 0 {name=l133 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 2460 350 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l135 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Gated clock} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 480 0 0 {name=MRBP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 510 0 0 {name=l137 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 60 450 0 0 {name=l138 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 480 0 0 {name=l139 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 60 480 0 0 {name=l140 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MRBP2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l141 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 220 450 0 0 {name=l142 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 180 480 0 0 {name=l143 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 220 480 0 0 {name=l144 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=MRBN1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l145 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 510 0 0 {name=l146 sig_type=std_logic lab=run_bar_n1}
C {devices/lab_pin.sym} 340 480 0 0 {name=l147 sig_type=std_logic lab=en_held}
C {devices/lab_pin.sym} 380 480 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MRBN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 0 {name=l149 sig_type=std_logic lab=run_bar_n1}
C {devices/lab_pin.sym} 540 510 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 480 0 0 {name=l151 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 540 480 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {Ground: off early, on late, and later still on VDD} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 640 0 0 {name=MXNP L=0.15 W=5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 670 0 0 {name=l153 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 60 610 0 0 {name=l154 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 640 0 0 {name=l155 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 60 640 0 0 {name=l156 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MXNN L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 0 {name=l157 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 220 670 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 640 0 0 {name=l159 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 220 640 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MXNF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 0 {name=l161 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 380 670 0 0 {name=l162 sig_type=std_logic lab=ground_fast}
C {devices/lab_pin.sym} 340 640 0 0 {name=l163 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 640 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MXNS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 0 {name=l165 sig_type=std_logic lab=ground_fast}
C {devices/lab_pin.sym} 540 670 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 640 0 0 {name=l167 sig_type=std_logic lab=hi_held}
C {devices/lab_pin.sym} 540 640 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=MGNP L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l169 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 700 610 0 0 {name=l170 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 660 640 0 0 {name=l171 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 700 640 0 0 {name=l172 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MGNN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 610 0 0 {name=l173 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 670 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 640 0 0 {name=l175 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 860 640 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {VDD2: waits for GV to fall} 0 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 800 0 0 {name=MXPP1 L=0.15 W=8.91 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 830 0 0 {name=l177 sig_type=std_logic lab=high_drive_p1}
C {devices/lab_pin.sym} 60 770 0 0 {name=l178 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 800 0 0 {name=l179 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 60 800 0 0 {name=l180 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MXPP2 L=0.15 W=8.91 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l181 sig_type=std_logic lab=high_drive_p2}
C {devices/lab_pin.sym} 220 770 0 0 {name=l182 sig_type=std_logic lab=high_drive_p1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l183 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 220 800 0 0 {name=l184 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=MXPP3 L=0.15 W=8.91 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 830 0 0 {name=l185 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 380 770 0 0 {name=l186 sig_type=std_logic lab=high_drive_p2}
C {devices/lab_pin.sym} 340 800 0 0 {name=l187 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 380 800 0 0 {name=l188 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MXPN1 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l189 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 540 830 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 800 0 0 {name=l191 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 540 800 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 800 0 0 {name=MXPN2 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 0 {name=l193 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 700 830 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 800 0 0 {name=l195 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 700 800 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MXPN3 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l197 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 860 830 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l199 sig_type=std_logic lab=run_bar}
C {devices/lab_pin.sym} 860 800 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MGPP L=0.15 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l201 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l202 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 980 800 0 0 {name=l203 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l204 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1160 800 0 0 {name=MGPN L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l205 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l207 sig_type=std_logic lab=high_drive}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {VDD: waits for GP to rise and GN to fall} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 960 0 0 {name=MXVP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 990 0 0 {name=l209 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 60 930 0 0 {name=l210 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 20 960 0 0 {name=l211 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 60 960 0 0 {name=l212 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MXVP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 0 {name=l213 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 220 930 0 0 {name=l214 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 180 960 0 0 {name=l215 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 960 0 0 {name=l216 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=MXVP3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 0 {name=l217 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 380 930 0 0 {name=l218 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 340 960 0 0 {name=l219 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 380 960 0 0 {name=l220 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MXVP4 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 990 0 0 {name=l221 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 540 930 0 0 {name=l222 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 500 960 0 0 {name=l223 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 540 960 0 0 {name=l224 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 680 960 0 0 {name=MXVN1 L=0.15 W=6.71 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 930 0 0 {name=l225 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 700 990 0 0 {name=l226 sig_type=std_logic lab=mid_drive_bar_n1}
C {devices/lab_pin.sym} 660 960 0 0 {name=l227 sig_type=std_logic lab=hi_held_bar}
C {devices/lab_pin.sym} 700 960 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MXVN2 L=0.15 W=6.71 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 930 0 0 {name=l229 sig_type=std_logic lab=mid_drive_bar_n1}
C {devices/lab_pin.sym} 860 990 0 0 {name=l230 sig_type=std_logic lab=mid_drive_bar_n2}
C {devices/lab_pin.sym} 820 960 0 0 {name=l231 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 960 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MXVN3 L=0.15 W=6.71 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l233 sig_type=std_logic lab=mid_drive_bar_n2}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l234 sig_type=std_logic lab=mid_drive_bar_n3}
C {devices/lab_pin.sym} 980 960 0 0 {name=l235 sig_type=std_logic lab=ground_drive}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 960 0 0 {name=MXVN4 L=0.15 W=6.71 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l237 sig_type=std_logic lab=mid_drive_bar_n3}
C {devices/lab_pin.sym} 1180 990 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l239 sig_type=std_logic lab=clock_late}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 960 0 0 {name=MGVP L=0.15 W=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 990 0 0 {name=l241 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1340 930 0 0 {name=l242 sig_type=std_logic lab=VDRV}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l243 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1340 960 0 0 {name=l244 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=MGVN L=0.15 W=7 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l245 sig_type=std_logic lab=GV}
C {devices/lab_pin.sym} 1500 990 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l247 sig_type=std_logic lab=mid_drive_bar}
C {devices/lab_pin.sym} 1500 960 0 0 {name=l248 sig_type=std_logic lab=VSS}

* Lynsa macro: every analog block, connected
.subckt lynsa_pa EN16 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ HI16 HI15 HI14 HI13 HI12 HI11 HI10 HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0
+ CKIN TRIM2 TRIM1 TRIM0 PDRST CMPCK THR CMPO TOP TUNE RFSNS VDD VDD2 VDRV VSS

* phase clock
xclock CKIN ck16 ck15 ck14 ck13 ck12 ck11 ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 VDRV VSS lynsa_clktree

* one predriver a unit
xdrive16 ck16 EN16 HI16 gn16 gp16 gv16 VDRV VSS lynsa_predrv
xdrive15 ck15 EN15 HI15 gn15 gp15 gv15 VDRV VSS lynsa_predrv
xdrive14 ck14 EN14 HI14 gn14 gp14 gv14 VDRV VSS lynsa_predrv
xdrive13 ck13 EN13 HI13 gn13 gp13 gv13 VDRV VSS lynsa_predrv
xdrive12 ck12 EN12 HI12 gn12 gp12 gv12 VDRV VSS lynsa_predrv
xdrive11 ck11 EN11 HI11 gn11 gp11 gv11 VDRV VSS lynsa_predrv
xdrive10 ck10 EN10 HI10 gn10 gp10 gv10 VDRV VSS lynsa_predrv
xdrive9 ck9 EN9 HI9 gn9 gp9 gv9 VDRV VSS lynsa_predrv
xdrive8 ck8 EN8 HI8 gn8 gp8 gv8 VDRV VSS lynsa_predrv
xdrive7 ck7 EN7 HI7 gn7 gp7 gv7 VDRV VSS lynsa_predrv
xdrive6 ck6 EN6 HI6 gn6 gp6 gv6 VDRV VSS lynsa_predrv
xdrive5 ck5 EN5 HI5 gn5 gp5 gv5 VDRV VSS lynsa_predrv
xdrive4 ck4 EN4 HI4 gn4 gp4 gv4 VDRV VSS lynsa_predrv
xdrive3 ck3 EN3 HI3 gn3 gp3 gv3 VDRV VSS lynsa_predrv
xdrive2 ck2 EN2 HI2 gn2 gp2 gv2 VDRV VSS lynsa_predrv
xdrive1 ck1 EN1 HI1 gn1 gp1 gv1 VDRV VSS lynsa_predrv
xdrive0 ck0 EN0 HI0 gn0 gp0 gv0 VDRV VSS lynsa_predrv

* array and output switches
xcore TOP gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ gp16 gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ gv16 gv15 gv14 gv13 gv12 gv11 gv10 gv9 gv8 gv7 gv6 gv5 gv4 gv3 gv2 gv1 gv0 VDD VDD2 VSS lynsa_core

* tuning bank
xtune TUNE TRIM2 TRIM1 TRIM0 VDD VDRV VSS lynsa_tune

* trim detector
xdetector RFSNS PDRST peak VDD VDRV VSS lynsa_pkdet
xcomparator peak THR CMPCK CMPO VDRV VSS lynsa_cmp
.ends lynsa_pa

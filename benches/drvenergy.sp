Lynsa VDRV energy at full code: clock tree, every predriver and the real core
.options num_threads=1 klu
.include $ROOT/spice/lynsa_load.spice
.param period=416.667p

* supplies, with one VDRV source each for the tree, unit U0's predriver and the other sixteen
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vtree vdrv_tree 0 {vdrv}
vunit vdrv_unit 0 {vdrv}
vrest vdrv_rest 0 {vdrv}
vlogic vdrv_logic 0 {vdrv}

* phase clock into the tree
vclock clock_source 0 pulse(0 {vdrv} 100p 25p 25p {period/2-25p} {period})
rclock clock_source ckin 100
xtree ckin ck16 ck15 ck14 ck13 ck12 ck11 ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdrv_tree 0 lynsa_clktree

* full code: every unit enabled on VDD2, from the decoder's buffers
xenable vdrv_logic 0 0 vdrv_logic vdrv_logic enable sky130_fd_sc_hd__buf_2
xhigh vdrv_logic 0 0 vdrv_logic vdrv_logic high sky130_fd_sc_hd__buf_2
xdrive16 ck16 enable high gn16 gp16 gv16 vdrv_rest 0 lynsa_predrv
xdrive15 ck15 enable high gn15 gp15 gv15 vdrv_rest 0 lynsa_predrv
xdrive14 ck14 enable high gn14 gp14 gv14 vdrv_rest 0 lynsa_predrv
xdrive13 ck13 enable high gn13 gp13 gv13 vdrv_rest 0 lynsa_predrv
xdrive12 ck12 enable high gn12 gp12 gv12 vdrv_rest 0 lynsa_predrv
xdrive11 ck11 enable high gn11 gp11 gv11 vdrv_rest 0 lynsa_predrv
xdrive10 ck10 enable high gn10 gp10 gv10 vdrv_rest 0 lynsa_predrv
xdrive9 ck9 enable high gn9 gp9 gv9 vdrv_rest 0 lynsa_predrv
xdrive8 ck8 enable high gn8 gp8 gv8 vdrv_rest 0 lynsa_predrv
xdrive7 ck7 enable high gn7 gp7 gv7 vdrv_rest 0 lynsa_predrv
xdrive6 ck6 enable high gn6 gp6 gv6 vdrv_rest 0 lynsa_predrv
xdrive5 ck5 enable high gn5 gp5 gv5 vdrv_rest 0 lynsa_predrv
xdrive4 ck4 enable high gn4 gp4 gv4 vdrv_rest 0 lynsa_predrv
xdrive3 ck3 enable high gn3 gp3 gv3 vdrv_rest 0 lynsa_predrv
xdrive2 ck2 enable high gn2 gp2 gv2 vdrv_unit 0 lynsa_predrv
xdrive1 ck1 enable high gn1 gp1 gv1 vdrv_rest 0 lynsa_predrv
xdrive0 ck0 enable high gn0 gp0 gv0 vdrv_rest 0 lynsa_predrv

xcore top
+ gn16 gn15 gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ gp16 gp15 gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ gv16 gv15 gv14 gv13 gv12 gv11 gv10 gv9 gv8 gv7 gv6 gv5 gv4 gv3 gv2 gv1 gv0
+ vdd vdd2 0 lynsa_core
xload top out 0 lynsa_load

.control
set num_threads=1
save vtree#branch vunit#branch vrest#branch vdrv_tree
tran 1p 3.3333n
rusage time

* charge over the last four carrier cycles, after the start-up
meas tran tree_charge integ vtree#branch from=1.6667n to=3.3333n > /dev/null
meas tran unit_charge integ vunit#branch from=1.6667n to=3.3333n > /dev/null
meas tran rest_charge integ vrest#branch from=1.6667n to=3.3333n > /dev/null
let volts = v(vdrv_tree)[0]
let cycles = 4
let tree_pf = -tree_charge/cycles/volts*1e12
let unit_pf = -unit_charge/cycles/volts*1e12
let vdrv_pf = -(tree_charge + unit_charge + rest_charge)/cycles/volts*1e12
let vdrv_mw = vdrv_pf*1e-12*volts*volts*2.4e9*1e3
print vdrv_pf vdrv_mw tree_pf unit_pf
.endc
.end

Lynsa output switches: on-resistance, plate capacitance and gate charge of all 63 cells
.options num_threads=1
.param period=416.667p lo_on=0 hi_on=0 mid_on=0 switching=0 hi_switching=0 mid_switching=0 rtie=1e9

* the whole array with every cell in the same mode
xcore top gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gn gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gp gv gv gv gv gv gv gv gv gv gv gv gv gv gv gv gv gv vdd vdd2 0 lynsa_core

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* gate waves: ground switch off for half a period, pull-up on 25 ps inside it
vgnwave gnwave 0 pulse(1 0 0 15p 15p {period/2-15p} {period})
vpuwave puwave 0 pulse(0 1 25p 15p 15p {period/2-65p} {period})

* gate drives, each through an ammeter and 1 ohm
bgn gnx 0 v = {vdrv}*({lo_on} + {switching}*v(gnwave))
bgp gpx 0 v = {vdd2}*(1 - {hi_on} - {switching*hi_switching}*v(puwave))
bgv gvx 0 v = {vdrv}*({mid_on} + {switching*mid_switching}*v(puwave))
vagn gnx gnsrc 0
vagp gpx gpsrc 0
vagv gvx gvsrc 0
rgn gnsrc gn 1
rgp gpsrc gp 1
rgv gvsrc gv 1

* top plate: AC probe, or tied to ground for the switching runs
rtop top 0 1meg
itop 0 top dc 0 ac 1
vtie tie 0 0
rtie top tie {rtie}

.control
set num_threads=1

* on-resistance of each path from the real part at the carrier
alterparam hi_on = 1
reset
ac lin 1 2.4e9 2.4e9
let r_hi_ohm = real(v(top))
print r_hi_ohm
alterparam hi_on = 0
alterparam lo_on = 1
reset
ac lin 1 2.4e9 2.4e9
let r_lo_ohm = real(v(top))
print r_lo_ohm
alterparam lo_on = 0
alterparam mid_on = 1
reset
ac lin 1 2.4e9 2.4e9
let r_mid_ohm = real(v(top))
print r_mid_ohm

* switching on VDD2 with the top plate held at ground
* Charges are read from the start of the fourth cycle to 150 ps, where the
* plate has settled and the pull-up is still on, and over each gate's rising edge.
alterparam mid_on = 0
alterparam switching = 1
alterparam hi_switching = 1
alterparam rtie = 0.01
reset
save vdd2 vvdd2#branch vtie#branch vagn#branch vagp#branch
tran 1p 1.7n
meas tran q_high integ vvdd2#branch from=1.25n to=1.40n
meas tran q_top integ vtie#branch from=1.25n to=1.40n
meas tran q_gn integ vagn#branch from=1.445n to=1.51n
meas tran q_gp integ vagp#branch from=1.42n to=1.456n
meas tran v_high avg v(vdd2) from=1.25n to=1.40n
let array_pf = abs(q_top)/v_high*1e12
let plate_pf = abs(q_high)/v_high*1e12 - array_pf
let gate_high_pf = (abs(q_gn) + abs(q_gp))/v_high*1e12
print array_pf plate_pf gate_high_pf

* switching on VDD
alterparam hi_switching = 0
alterparam mid_switching = 1
reset
save vdd gnx vvdd#branch vtie#branch vagn#branch vagv#branch
tran 1p 1.7n
meas tran q_mid integ vvdd#branch from=1.25n to=1.40n
meas tran q_top_mid integ vtie#branch from=1.25n to=1.40n
meas tran q_gn_mid integ vagn#branch from=1.445n to=1.51n
meas tran q_gv integ vagv#branch from=1.27n to=1.31n
meas tran v_mid avg v(vdd) from=1.25n to=1.40n
meas tran v_drive max v(gnx) from=1.25n to=1.70n
let plate_mid_pf = abs(q_mid)/v_mid*1e12 - abs(q_top_mid)/v_mid*1e12
let gate_mid_pf = (abs(q_gn_mid) + abs(q_gv))/v_drive*1e12
print plate_mid_pf gate_mid_pf
.endc
.end

Lynsa plate-edge alignment of a VDD unit against a VDD2 unit
.options num_threads=1 klu
.include $ROOT/spice/lynsa_load.spice
.param period=416.667p

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vvdrv vdrv 0 {vdrv}

* phase clock through the tree
vclock clock_source 0 pulse(0 {vdrv} 100p 25p 25p {period/2-25p} {period})
rclock clock_source ckin 100
xtree ckin ck16 ck15 ck14 ck13 ck12 ck11 ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdrv 0 lynsa_clktree

* U0 on VDD2 and U1 on VDD, held through the decoder's buffers
xenable vdrv 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_2
xhigh vdrv 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
xdrive2 ck2 enable high gn2 gp2 gv2 vdrv 0 lynsa_predrv
xdrive3 ck3 enable low gn3 gp3 gv3 vdrv 0 lynsa_predrv

* every other unit idle: ground on, pull-ups off
vidlegn idle_gn_source 0 {vdrv}
ridlegn idle_gn_source gnidle 100
vidlegp idle_gp_source 0 {vdd2}
ridlegp idle_gp_source gpidle 100
ridlegv gvidle 0 100

xcore top
+ gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gn3 gn2 gnidle gnidle
+ gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gp3 gp2 gpidle gpidle
+ gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gv3 gv2 gvidle gvidle
+ vdd vdd2 0 lynsa_core
xload top out 0 lynsa_load

.control
set num_threads=1
save ckin vdd vdd2 vdrv xcore.p[0] xcore.p[4] gn2 gp2 gv3
tran 1p 5n
rusage time

* the VDD2 plate's pulse that follows the eighth clock edge, and the VDD plate's pulse that
* starts within half a period of it. The path delay can reach a period at ss_cold, so both
* plates are taken from the same pulse rather than from the same window after the clock.
let half_clock = v(vdrv)[0]/2
let half_high = v(vdd2)[0]/2
let half_mid = v(vdd)[0]/2
meas tran clock_edge when v(ckin)=$&half_clock rise=8 > /dev/null
meas tran clock_next when v(ckin)=$&half_clock rise=9 > /dev/null
let period_s = clock_next - clock_edge
meas tran high_rise when v(xcore.p[0])=$&half_high rise=1 td=$&clock_edge > /dev/null
meas tran high_fall when v(xcore.p[0])=$&half_high fall=1 td=$&high_rise > /dev/null
let mid_window = high_rise - period_s/2
meas tran mid_rise when v(xcore.p[4])=$&half_mid rise=1 td=$&mid_window > /dev/null
meas tran mid_fall when v(xcore.p[4])=$&half_mid fall=1 td=$&mid_rise > /dev/null

let centre_vdd2_ps = ((high_rise + high_fall)/2 - clock_edge)*1e12
let centre_vdd_ps = ((mid_rise + mid_fall)/2 - clock_edge)*1e12
let offset_ps = abs(centre_vdd_ps - centre_vdd2_ps)
let duty_vdd2_pct = (high_fall - high_rise)/period_s*100
let duty_vdd_pct = (mid_fall - mid_rise)/period_s*100

* 20-80% turn-on edges of the last gates, any edge after the eighth clock edge
let low_gate = 0.2*v(vdrv)[0]
let high_gate = 0.8*v(vdrv)[0]
meas tran gp_start when v(gp2)=$&high_gate fall=1 td=$&clock_edge > /dev/null
meas tran gp_end when v(gp2)=$&low_gate fall=1 td=$&gp_start > /dev/null
meas tran gn_start when v(gn2)=$&low_gate rise=1 td=$&clock_edge > /dev/null
meas tran gn_end when v(gn2)=$&high_gate rise=1 td=$&gn_start > /dev/null
meas tran gv_start when v(gv3)=$&low_gate rise=1 td=$&clock_edge > /dev/null
meas tran gv_end when v(gv3)=$&high_gate rise=1 td=$&gv_start > /dev/null
let gp_edge_ps = (gp_end - gp_start)*1e12
let gn_edge_ps = (gn_end - gn_start)*1e12
let gv_edge_ps = (gv_end - gv_start)*1e12
print gp_edge_ps gn_edge_ps gv_edge_ps
print centre_vdd2_ps centre_vdd_ps offset_ps duty_vdd2_pct duty_vdd_pct
.endc
.end

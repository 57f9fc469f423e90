Lynsa mode changes of one unit at twelve phases of the carrier
.options num_threads=1 klu
.include $ROOT/spice/lynsa_load.spice
.param period=416.667p edge=60p

* Change k lands at start + k*(3 + 1/12) periods, so the twelve changes step
* through the carrier period a twelfth at a time, three cycles apart. The first
* waits five periods: at ss_cold the unit's first pulses after power-up are short.
.param start={5*period} step={3*period + period/12}
.param t1={start} t2={start+step} t3={start+2*step} t4={start+3*step}
.param t5={start+4*step} t6={start+5*step} t7={start+6*step} t8={start+7*step}
.param t9={start+8*step} t10={start+9*step} t11={start+10*step} t12={start+11*step}

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vvdrv vdrv 0 {vdrv}

* phase clock through the tree
vclock clock_source 0 pulse(0 {vdrv} 100p 25p 25p {period/2-25p} {period})
rclock clock_source ckin 100
xtree ckin ck16 ck15 ck14 ck13 ck12 ck11 ck10 ck9 ck8 ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 vdrv 0 lynsa_clktree

* EN and HI from the decoder's buffers. Sequence from VDD2:
* 1 HI down, 2 EN down, 3 EN up, 4 HI up, 5 EN down, 6 EN up,
* 7 HI down, 8 HI up, 9 EN down, 10 EN up with HI down, 11 HI up, 12 EN down with HI down
venable enable_source 0 pwl(0 {vdrv}
+ {t2} {vdrv} {t2+edge} 0 {t3} 0 {t3+edge} {vdrv}
+ {t5} {vdrv} {t5+edge} 0 {t6} 0 {t6+edge} {vdrv}
+ {t9} {vdrv} {t9+edge} 0 {t10} 0 {t10+edge} {vdrv}
+ {t12} {vdrv} {t12+edge} 0)
vhigh high_source 0 pwl(0 {vdrv}
+ {t1} {vdrv} {t1+edge} 0 {t4} 0 {t4+edge} {vdrv}
+ {t7} {vdrv} {t7+edge} 0 {t8} 0 {t8+edge} {vdrv}
+ {t10} {vdrv} {t10+edge} 0 {t11} 0 {t11+edge} {vdrv}
+ {t12} {vdrv} {t12+edge} 0)
xenable enable_source 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_2
xhigh high_source 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
xdrive ck2 enable high gn gp gv vdrv 0 lynsa_predrv

* every other unit idle: ground on, pull-ups off
vidlegn idle_gn_source 0 {vdrv}
ridlegn idle_gn_source gnidle 100
vidlegp idle_gp_source 0 {vdd2}
ridlegp idle_gp_source gpidle 100
ridlegv gvidle 0 100

xcore top
+ gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gnidle gn gnidle gnidle
+ gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gpidle gp gpidle gpidle
+ gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gvidle gv gvidle gvidle
+ vdd vdd2 0 lynsa_core
xload top out 0 lynsa_load

.control
set num_threads=1
save vdd vdd2 vdrv enable_source high_source xcore.p[0] gn gp gv vvdd#branch vvdd2#branch
tran 1p 17.5n
rusage time
set wr_singlescale
set wr_vecnames
wrdata modechange.txt vdd vdd2 vdrv enable_source high_source "xcore.p[0]" gn gp gv vvdd#branch vvdd2#branch
.endc
.end

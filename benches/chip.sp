Lynsa whole circuit: an envelope of 12 codes through the decoder
.options num_threads=1 klu
.param carrier=416.667p code_period={8*carrier}
.include $ROOT/benches/harness_digital.spice
.include $ROOT/spice/lynsa_pa.spice
.include $ROOT/spice/lynsa_load.spice

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vvdrv vdrv 0 {vdrv}

* phase clock through 50 ohm
vcarrier carrier_source 0 pulse(0 {vdrv} 0 25p 25p {carrier/2-25p} {carrier})
rcarrier carrier_source ckin 50

* code clock at a quarter of the carrier's phase after the carrier
* The first edge, under reset, is an early extra pulse so that the first code
* arrives after 0.6 ns and not after a whole code period.
vcode_clock code_clock_periodic 0 pulse(0 {vdrv} 0.6n 100p 100p {code_period/2-100p} {code_period})
vreset_clock code_clock_source code_clock_periodic pwl(0 0 0.1n 0 0.2n {vdrv} 0.3n {vdrv} 0.4n 0)
rcode_clock code_clock_source clkc 50
vreset reset_source 0 pwl(0 0 0.4n 0 0.5n {vdrv})
rreset reset_source rstn 50

* decoder
xplayer clkc rstn en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vdrv 0 lynsa_play_chip

* tester pins idle, trim at mid range
vtrim trim_source 0 {vdrv}
rtrim2 0 trim2 1k
rtrim1 trim_source trim1 1k
rtrim0 trim_source trim0 1k
vdetector_reset pdrst_source 0 {vdrv}
rdetector_reset pdrst_source pdrst 1k
rstrobe 0 cmpck 1k
vthreshold thr_source 0 0.6
rthreshold thr_source thr 1k

* macro and output network
xpa en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ ckin trim2 trim1 trim0 pdrst cmpck thr cmpo top out out vdd vdd2 vdrv 0 lynsa_pa
xload top out 0 lynsa_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vdrv
tran 1p 4.1667e-08 0 5p
rusage
wrdata chip.txt v(out) v(en16) v(en15) v(en14) v(en13) v(en12) v(en11) v(en10) v(en9) v(en8) v(en7) v(en6) v(en5) v(en4) v(en3) v(en2) v(en1) v(en0) v(hi16) v(hi15) v(hi14) v(hi13) v(hi12) v(hi11) v(hi10) v(hi9) v(hi8) v(hi7) v(hi6) v(hi5) v(hi4) v(hi3) v(hi2) v(hi1) v(hi0) v(vdrv)
.endc
.end

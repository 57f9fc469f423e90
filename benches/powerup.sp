Lynsa power-up: VDD and VDD2 with the driver rail absent, and the driver rail first
.options num_threads=1
.include $ROOT/spice/lynsa_pa.spice
.include $ROOT/spice/lynsa_load.spice
.param driver_first=0

* VDD current is read as supplied, so a path from VDD2 into VDD shows as a
* negative minimum.

* Ramps of 100 ns. With the driver rail absent it stays at 0 V; otherwise it
* comes up first and VDD and VDD2 follow.
vvdd vdd 0 pwl(0 0 {100n+100n*driver_first} 0 {200n+100n*driver_first} {vdd})
vvdd2 vdd2 0 pwl(0 0 {100n+100n*driver_first} 0 {200n+100n*driver_first} {vdd2})
vvdrv vdrv 0 pwl(0 0 100n 0 200n {vdrv*driver_first})

* every input low through 10 kohm, the phase clock stopped
ren16 en16 0 10k
ren15 en15 0 10k
ren14 en14 0 10k
ren13 en13 0 10k
ren12 en12 0 10k
ren11 en11 0 10k
ren10 en10 0 10k
ren9 en9 0 10k
ren8 en8 0 10k
ren7 en7 0 10k
ren6 en6 0 10k
ren5 en5 0 10k
ren4 en4 0 10k
ren3 en3 0 10k
ren2 en2 0 10k
ren1 en1 0 10k
ren0 en0 0 10k
rhi16 hi16 0 10k
rhi15 hi15 0 10k
rhi14 hi14 0 10k
rhi13 hi13 0 10k
rhi12 hi12 0 10k
rhi11 hi11 0 10k
rhi10 hi10 0 10k
rhi9 hi9 0 10k
rhi8 hi8 0 10k
rhi7 hi7 0 10k
rhi6 hi6 0 10k
rhi5 hi5 0 10k
rhi4 hi4 0 10k
rhi3 hi3 0 10k
rhi2 hi2 0 10k
rhi1 hi1 0 10k
rhi0 hi0 0 10k
rckin ckin 0 50
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
rpdrst pdrst 0 10k
rcmpck cmpck 0 10k
rthr thr 0 10k

* macro and output network
xpa en16 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ hi16 hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ ckin trim2 trim1 trim0 pdrst cmpck thr cmpo top out out vdd vdd2 vdrv 0 lynsa_pa
xload top out 0 lynsa_load

.control
set num_threads=1
save vvdd#branch vvdd2#branch

* driver rail absent
tran 1n 300n
let drawn = -1e6*vvdd2#branch
let supplied = -1e6*vvdd#branch
meas tran vdd2_absent_ua max drawn from=250n to=300n
meas tran vdd_absent_ua min supplied from=250n to=300n

* driver rail first
alterparam driver_first=1
reset
tran 1n 400n
let drawn = -1e6*vvdd2#branch
let supplied = -1e6*vvdd#branch
meas tran vdd2_first_ua max drawn from=350n to=400n
meas tran vdd_first_ua min supplied from=350n to=400n
.endc
.end

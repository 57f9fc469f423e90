Lynsa peak detector: tap level, output, slope and settling after reset
.options num_threads=1

* supplies, reset for the first 0.5 ns, comparator idle
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdrv}
vreset reset_source 0 pwl(0 {vdrv} 0.45n {vdrv} 0.5n 0)
rreset reset_source pdrst 100
vthreshold threshold_source 0 0.3
vstrobe strobe 0 0

* RFSNS at 5 dBm and at full code, each through 25 ohm, each loaded by a comparator
vlow low_source 0 sin(0 0.56 2.4g)
rlow low_source rfsns_low 25
xlow rfsns_low pdrst pko_low vdd vdrv 0 lynsa_pkdet
rthreshold_low threshold_source threshold_low 1k
xcompare_low pko_low threshold_low strobe decision_low vdrv 0 lynsa_cmp

vhigh high_source 0 sin(0 0.9 2.4g)
rhigh high_source rfsns_high 25
xhigh rfsns_high pdrst pko_high vdd vdrv 0 lynsa_pkdet
rthreshold_high threshold_source threshold_high 1k
xcompare_high pko_high threshold_high strobe decision_high vdrv 0 lynsa_cmp

.save v(pko_low) v(pko_high) v(xlow.tap) v(xhigh.tap) i(vdd)

.control
set num_threads=1
tran 2p 10.5n
rusage
linearize

* tap floor
let tap_min_v = vecmin(v(xlow.tap))
let high_floor = vecmin(v(xhigh.tap))
if high_floor lt tap_min_v
  let tap_min_v = high_floor
end

* mean over one carrier cycle, trailing
let spacing = time[1] - time[0]
let points = floor(1/(2.4e9*spacing) + 0.5)
let last = length(time) - 1
let first = last - points
let window_end = time[$&points,$&last]
let low_area = integ(v(pko_low))
let high_area = integ(v(pko_high))
let low_mean = (low_area[$&points,$&last] - low_area[0,$&first])/(points*spacing)
let high_mean = (high_area[$&points,$&last] - high_area[0,$&first])/(points*spacing)
let pko_low_v = low_mean[length(low_mean) - 1]
let pko_high_v = high_mean[length(high_mean) - 1]
let slope = (pko_high_v - pko_low_v)/(0.9 - 0.56)

* settling to 2 mV of the final cycle mean, from the fall of PDRST
let low_late = vecmax((abs(low_mean - pko_low_v) gt 0.002)*window_end)
let high_late = vecmax((abs(high_mean - pko_high_v) gt 0.002)*window_end)
let settle_ns = 1e9*((low_late + high_late + abs(low_late - high_late))/2 - 0.5e-9)

* ripple over the last cycle at full code
let tail = v(pko_high)[$&first,$&last]
let ripple_mv = 1e3*(vecmax(tail) - vecmin(tail))

* supply draw of one detector with its comparator, for the log only
let supply_ua = -1e6*mean(i(vdd)[$&first,$&last])/2
echo VDD draw per detector $&supply_ua uA

print tap_min_v pko_low_v pko_high_v slope settle_ns ripple_mv
.endc
.end

Lynsa peak detector: settling at the strobe phase, slope and tap level
.options num_threads=1

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdrv}

* tester timing of the trim procedure: reset for one carrier period, strobes from the seventh, every second period
.param period=416.6667p
vreset reset_source 0 pwl(0 {vdrv} {period} {vdrv} {period + 30p} 0)
rreset reset_source pdrst 50
vstrobe strobe_source 0 pulse(0 {vdrv} {7*period} 30p 30p {period - 30p} {2*period})
rstrobe strobe_source cmpck 50
vthreshold threshold_source 0 0.36

* RFSNS envelope rises like the loaded tank from the fall of PDRST. Its peak comes
* 90 ps after each strobe edge, the middle of the 77 to 104 ps that the macro
* showed over the trim codes at tt.
.param rise=0.4n peak_delay=90p
.func envelope(a) {a*(1 - exp(-max(time - period, 0)/rise))*cos(2*3.14159265*2.4e9*(time - peak_delay))}

* five amplitudes, each through 25 ohm into a detector and its comparator
b1 source1 0 v = envelope(0.6)
r1 source1 rfsns1 25
xdetector1 rfsns1 pdrst pko1 vdd vdrv 0 lynsa_pkdet
rthreshold1 threshold_source threshold1 200
xcomparator1 pko1 threshold1 cmpck decision1 vdrv 0 lynsa_cmp

b2 source2 0 v = envelope(0.7)
r2 source2 rfsns2 25
xdetector2 rfsns2 pdrst pko2 vdd vdrv 0 lynsa_pkdet
rthreshold2 threshold_source threshold2 200
xcomparator2 pko2 threshold2 cmpck decision2 vdrv 0 lynsa_cmp

b3 source3 0 v = envelope(0.8)
r3 source3 rfsns3 25
xdetector3 rfsns3 pdrst pko3 vdd vdrv 0 lynsa_pkdet
rthreshold3 threshold_source threshold3 200
xcomparator3 pko3 threshold3 cmpck decision3 vdrv 0 lynsa_cmp

b4 source4 0 v = envelope(0.9)
r4 source4 rfsns4 25
xdetector4 rfsns4 pdrst pko4 vdd vdrv 0 lynsa_pkdet
rthreshold4 threshold_source threshold4 200
xcomparator4 pko4 threshold4 cmpck decision4 vdrv 0 lynsa_cmp

b5 source5 0 v = envelope(1.0)
r5 source5 rfsns5 25
xdetector5 rfsns5 pdrst pko5 vdd vdrv 0 lynsa_pkdet
rthreshold5 threshold_source threshold5 200
xcomparator5 pko5 threshold5 cmpck decision5 vdrv 0 lynsa_cmp

.save v(pko1) v(pko2) v(pko3) v(pko4) v(pko5)
+ v(xdetector1.tap) v(xdetector2.tap) v(xdetector3.tap) v(xdetector4.tap) v(xdetector5.tap) i(vdd)

.control
set num_threads=1
tran 1p 15.8333n 0 2p
rusage time
linearize

* PKO is read where CMPCK crosses half its swing, 15 ps after each strobe edge
let period = 1/2.4e9
let spacing = time[1] - time[0]
let strobe_delay = 15e-12
let reset_end = period
let amplitudes = vector(5)*0.1 + 0.6
let late = vector(5)
let settle_ns = 0
let error_mv = 0
let tap_min_v = 10

foreach index 1 2 3 4 5
  let wave = v(pko$index)

  * late values after 15 ns, one for the strobe periods and one for those between
  let strobe_late = wave[floor((37*period + strobe_delay)/spacing + 0.5)]
  let between_late = wave[floor((36*period + strobe_delay)/spacing + 0.5)]
  let late[$index - 1] = strobe_late

  * last period whose sample is 3 mV or more off its late value
  let last_off = 0
  let off_error = 0
  let next_error = 0
  let k = 2
  while k le 36
    let sample = wave[floor((k*period + strobe_delay)/spacing + 0.5)]
    let reference = strobe_late
    if k - 2*floor(k/2) eq 0
      let reference = between_late
    end
    let sample_error = abs(sample - reference)
    if k eq 7
      let error_mv = max(error_mv, 1e3*sample_error)
    end
    if sample_error ge 0.003
      let last_off = k
      let off_error = sample_error
      let next_error = 0
    end
    if k eq last_off + 1
      let next_error = max(sample_error, 1e-5)
    end
    let k = k + 1
  end

  * crossing of 3 mV, interpolated on the exponential tail between the two samples
  let crossing = 36*period
  if last_off lt 36
    let crossing = last_off*period + period*ln(off_error/0.003)/ln(off_error/next_error)
  end
  let settle_ns = max(settle_ns, 1e9*(crossing + strobe_delay - reset_end))

  let tap_min_v = min(tap_min_v, vecmin(v(xdetector{$index}.tap)))
end

* slope between neighbouring amplitudes, the smallest, so a fall shows as negative
let slope = 10
let pair = 0
while pair lt 4
  let slope = min(slope, (late[pair + 1] - late[pair])/(amplitudes[pair + 1] - amplitudes[pair]))
  let pair = pair + 1
end
let pko_low_v = late[0]
let pko_high_v = late[4]

* ripple over the last period and strobe-phase sensitivity, at full amplitude
let last = length(time) - 1
let cycle_points = floor(period/spacing + 0.5)
let tail = v(pko5)[$&last - $&cycle_points,$&last]
let ripple_mv = 1e3*(vecmax(tail) - vecmin(tail))
let phase_step = floor(period/(36*spacing) + 0.5)
let centre = floor((37*period + strobe_delay)/spacing + 0.5)
let phase_mv_deg = 1e3*(v(pko5)[centre + phase_step] - v(pko5)[centre - phase_step])/20

* VDD draw of one detector over the last two periods
let supply_ua = -1e6*mean(i(vdd)[$&last - 2*$&cycle_points,$&last])/5

print settle_ns error_mv slope tap_min_v pko_low_v pko_high_v ripple_mv phase_mv_deg supply_ua
.endc
.end

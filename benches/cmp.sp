Lynsa comparator: decisions at 2 mV, clock-to-output delay and kickback
.options num_threads=1

* supplies and strobe, 1.2 GHz through 100 ohm
vdrv vdrv 0 {vdrv}
vclock clock_source 0 pulse(0 {vdrv} 0.5n 30p 30p 0.3867n 0.8333n)
rclock clock_source cmpck 100

* THR steps between +2 mV and -2 mV while the strobe is low
vpattern pattern 0 pwl(0 2m 0.95n 2m 0.97n -2m 1.783n -2m 1.803n -2m 2.617n -2m 2.637n 2m)
+ 3.45n 2m 3.47n 2m 4.283n 2m 4.303n 2m 5.117n 2m 5.136n -2m 5.95n -2m 5.97n 2m 6.783n 2m 6.803n -2m 7.616n -2m 7.636n -2m

* PKO from the bleed resistance onto the detector's hold capacitor and its 4 fF wiring
* estimate, at both ends of its range. The detector's junctions are left out, so the
* kickback is read on less capacitance than the detector gives it.
vpko_low pko_low_source 0 0.25
rpko_low pko_low_source pko_low 71k
xhold_low pko_low 0 sky130_fd_pr__cap_mim_m3_1 W=1.75 L=1.75 m=1
cwire_low pko_low 0 4f
vthr_low thr_low_source pattern 0.25
rthr_low thr_low_source thr_low 1k
xcmp_low pko_low thr_low cmpck cmpo_low vdrv 0 lynsa_cmp
cload_low cmpo_low 0 10f

vpko_high pko_high_source 0 0.5
rpko_high pko_high_source pko_high 71k
xhold_high pko_high 0 sky130_fd_pr__cap_mim_m3_1 W=1.75 L=1.75 m=1
cwire_high pko_high 0 4f
vthr_high thr_high_source pattern 0.5
rthr_high thr_high_source thr_high 1k
xcmp_high pko_high thr_high cmpck cmpo_high vdrv 0 lynsa_cmp
cload_high cmpo_high 0 10f

.save v(cmpck) v(vdrv) v(cmpo_low) v(cmpo_high) v(pko_low) v(pko_high) i(vdrv)

.control
set num_threads=1
tran 1p 8.933n
rusage
linearize
compose expected values 0 1 1 0 0 0 1 0 1 1
let half = v(vdrv)[0]/2
let spacing = time[1] - time[0]
let errors = 0
let delay = 0

* sample each decision at the end of the strobe's high phase
foreach name low high
  let output = v(cmpo_{$name})
  let previous = -1
  foreach k 0 1 2 3 4 5 6 7 8 9
    let rise = 5e-10 + $k*8.333e-10 + 15e-12
    let first = floor(rise/spacing)
    let sample = floor((rise + 4.1665e-10)/spacing)
    let decision = output[sample] gt half
    let errors = errors + (decision ne expected[$k])
    if previous ge 0
      if decision ne previous
        let window = output[$&first,$&sample]
        let window_time = time[$&first,$&sample]
        if decision eq 1
          let crossing = vecmin(window_time + (window lt half))
        else
          let crossing = vecmin(window_time + (window gt half))
        end
        let delay = (delay + crossing - rise + abs(delay - crossing + rise))/2
      end
    end
    let previous = decision
  end
end

* kickback, largest excursion of PKO from its source after the first strobe
let settled = floor(5e-10/spacing)
let last = length(time) - 1
let low_kick = vecmax(abs(v(pko_low)[$&settled,$&last] - 0.25))
let high_kick = vecmax(abs(v(pko_high)[$&settled,$&last] - 0.5))
let kickback_mv = 1e3*(low_kick + high_kick + abs(low_kick - high_kick))/2
let delay_ps = 1e12*delay

* supply draw of one comparator, for the log only
let supply_ua = -1e6*mean(i(vdrv))/2
echo VDRV draw per comparator $&supply_ua uA
print errors delay_ps kickback_mv
.endc
.end

Lynsa tuning bank: capacitance, Q and switch stress at every trim code
.options num_threads=1

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdrv}

* One bank for each trim code. TUNE swings 1.1 V through 2 ohm at every corner,
* above the 1.02 V that OUT reaches at full code at ff_hot. TRIM comes from a VDRV
* logic level through 100 ohm.
vsource0 source0 0 sin(0 1.1 2.4g)
rsource0 source0 probe0 2
vprobe0 probe0 tune0 0
rtrim0_0 0 trim0_0 100
rtrim0_1 0 trim0_1 100
rtrim0_2 0 trim0_2 100
xbank0 tune0 trim0_2 trim0_1 trim0_0 vdd vdrv 0 lynsa_tune

vsource1 source1 0 sin(0 1.1 2.4g)
rsource1 source1 probe1 2
vprobe1 probe1 tune1 0
rtrim1_0 vdrv trim1_0 100
rtrim1_1 0 trim1_1 100
rtrim1_2 0 trim1_2 100
xbank1 tune1 trim1_2 trim1_1 trim1_0 vdd vdrv 0 lynsa_tune

vsource2 source2 0 sin(0 1.1 2.4g)
rsource2 source2 probe2 2
vprobe2 probe2 tune2 0
rtrim2_0 0 trim2_0 100
rtrim2_1 vdrv trim2_1 100
rtrim2_2 0 trim2_2 100
xbank2 tune2 trim2_2 trim2_1 trim2_0 vdd vdrv 0 lynsa_tune

vsource3 source3 0 sin(0 1.1 2.4g)
rsource3 source3 probe3 2
vprobe3 probe3 tune3 0
rtrim3_0 vdrv trim3_0 100
rtrim3_1 vdrv trim3_1 100
rtrim3_2 0 trim3_2 100
xbank3 tune3 trim3_2 trim3_1 trim3_0 vdd vdrv 0 lynsa_tune

vsource4 source4 0 sin(0 1.1 2.4g)
rsource4 source4 probe4 2
vprobe4 probe4 tune4 0
rtrim4_0 0 trim4_0 100
rtrim4_1 0 trim4_1 100
rtrim4_2 vdrv trim4_2 100
xbank4 tune4 trim4_2 trim4_1 trim4_0 vdd vdrv 0 lynsa_tune

vsource5 source5 0 sin(0 1.1 2.4g)
rsource5 source5 probe5 2
vprobe5 probe5 tune5 0
rtrim5_0 vdrv trim5_0 100
rtrim5_1 0 trim5_1 100
rtrim5_2 vdrv trim5_2 100
xbank5 tune5 trim5_2 trim5_1 trim5_0 vdd vdrv 0 lynsa_tune

vsource6 source6 0 sin(0 1.1 2.4g)
rsource6 source6 probe6 2
vprobe6 probe6 tune6 0
rtrim6_0 0 trim6_0 100
rtrim6_1 vdrv trim6_1 100
rtrim6_2 vdrv trim6_2 100
xbank6 tune6 trim6_2 trim6_1 trim6_0 vdd vdrv 0 lynsa_tune

vsource7 source7 0 sin(0 1.1 2.4g)
rsource7 source7 probe7 2
vprobe7 probe7 tune7 0
rtrim7_0 vdrv trim7_0 100
rtrim7_1 vdrv trim7_1 100
rtrim7_2 vdrv trim7_2 100
xbank7 tune7 trim7_2 trim7_1 trim7_0 vdd vdrv 0 lynsa_tune

.save v(tune0) i(vprobe0) v(tune1) i(vprobe1) v(tune2) i(vprobe2) v(tune3) i(vprobe3) v(tune4) i(vprobe4) v(tune5) i(vprobe5) v(tune6) i(vprobe6) v(tune7) i(vprobe7)
.save v(xbank0.plate0) v(xbank0.plate1) v(xbank0.plate2) v(xbank0.plate3) v(xbank0.plate4) v(xbank0.plate5) v(xbank0.plate6) v(xbank0.gate0) v(xbank0.gate1) v(xbank0.gate2)
.save v(xbank1.plate0) v(xbank1.plate1) v(xbank1.plate2) v(xbank1.plate3) v(xbank1.plate4) v(xbank1.plate5) v(xbank1.plate6) v(xbank1.gate0) v(xbank1.gate1) v(xbank1.gate2)
.save v(xbank2.plate0) v(xbank2.plate1) v(xbank2.plate2) v(xbank2.plate3) v(xbank2.plate4) v(xbank2.plate5) v(xbank2.plate6) v(xbank2.gate0) v(xbank2.gate1) v(xbank2.gate2)
.save v(xbank3.plate0) v(xbank3.plate1) v(xbank3.plate2) v(xbank3.plate3) v(xbank3.plate4) v(xbank3.plate5) v(xbank3.plate6) v(xbank3.gate0) v(xbank3.gate1) v(xbank3.gate2)
.save v(xbank4.plate0) v(xbank4.plate1) v(xbank4.plate2) v(xbank4.plate3) v(xbank4.plate4) v(xbank4.plate5) v(xbank4.plate6) v(xbank4.gate0) v(xbank4.gate1) v(xbank4.gate2)
.save v(xbank5.plate0) v(xbank5.plate1) v(xbank5.plate2) v(xbank5.plate3) v(xbank5.plate4) v(xbank5.plate5) v(xbank5.plate6) v(xbank5.gate0) v(xbank5.gate1) v(xbank5.gate2)
.save v(xbank6.plate0) v(xbank6.plate1) v(xbank6.plate2) v(xbank6.plate3) v(xbank6.plate4) v(xbank6.plate5) v(xbank6.plate6) v(xbank6.gate0) v(xbank6.gate1) v(xbank6.gate2)
.save v(xbank7.plate0) v(xbank7.plate1) v(xbank7.plate2) v(xbank7.plate3) v(xbank7.plate4) v(xbank7.plate5) v(xbank7.plate6) v(xbank7.gate0) v(xbank7.gate1) v(xbank7.gate2)

.control
set num_threads=1
tran 2p 1.6667n 0.4167n
rusage
linearize
let omega = 2*pi*2.4e9
let cosine = cos(omega*time)
let sine = sin(omega*time)
let capacitance = vector(8)
let quality = vector(8)
let node_min = 10
let node_max = -10
let stress = 0

* fundamental admittance of each code over three carrier cycles
foreach k 0 1 2 3 4 5 6 7
  let v_real = 2*mean(v(tune{$k})*cosine)
  let v_imag = -2*mean(v(tune{$k})*sine)
  let i_real = 2*mean(i(vprobe{$k})*cosine)
  let i_imag = -2*mean(i(vprobe{$k})*sine)
  let magnitude = v_real^2 + v_imag^2
  let conductance = (i_real*v_real + i_imag*v_imag)/magnitude
  let susceptance = (i_imag*v_real - i_real*v_imag)/magnitude
  let capacitance[$k] = susceptance/omega
  let quality[$k] = susceptance/conductance
  let femtofarad = 1e15*capacitance[$k]
  let code_quality = quality[$k]
  echo code $k: $&femtofarad fF, Q $&code_quality
end

* plate swing and switch stress, slices 6 to 3 on gate 2, slices 2 and 1 on gate 1
foreach k 0 1 2 3 4 5 6 7
  foreach j 0 1 2 3 4 5 6
    let plate = v(xbank{$k}.plate{$j})
    let gate = v(xbank{$k}.gate0)
    if $j gt 0
      let gate = v(xbank{$k}.gate1)
    end
    if $j gt 2
      let gate = v(xbank{$k}.gate2)
    end
    let node_min = (node_min + vecmin(plate) - abs(node_min - vecmin(plate)))/2
    let node_max = (node_max + vecmax(plate) + abs(node_max - vecmax(plate)))/2
    let drain_gate = vecmax(abs(gate - plate))
    let drain_source = vecmax(abs(plate))
    let gate_source = vecmax(abs(gate))
    let worst = (drain_gate + drain_source + abs(drain_gate - drain_source))/2
    let worst = (worst + gate_source + abs(worst - gate_source))/2
    let stress = (stress + worst + abs(stress - worst))/2
  end
end

let steps = capacitance[1,7] - capacitance[0,6]
let c0_ff = 1e15*capacitance[0]
let step_ff = 1e15*(capacitance[7] - capacitance[0])/7
let step_min_ff = 1e15*vecmin(steps)
let step_max_ff = 1e15*vecmax(steps)
let q_min = vecmin(quality)
let node_min_v = node_min
let node_max_v = node_max
let stress_v = stress
print c0_ff step_ff step_min_ff step_max_ff q_min node_min_v node_max_v stress_v
.endc
.end

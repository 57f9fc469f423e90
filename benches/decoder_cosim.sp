Lynsa decoder in d_cosim, staircase at CLKC 300 MHz
.options num_threads=1
.param vdrv=1.8
.include $ROOT/benches/harness_digital.spice

* Supplies, code clock and reset
vdrv VDRV 0 {vdrv}
vclock clock_source 0 pulse(0 {vdrv} 0.71n 100p 100p 1.5667n 3.3333n)
rclock clock_source CLKC 50
vreset reset_source 0 pwl(0 0 2.3n 0 2.4n {vdrv})
rreset reset_source RSTN 50

* Decoder
xdecoder CLKC RSTN EN[16] EN[15] EN[14] EN[13] EN[12] EN[11] EN[10] EN[9] EN[8] EN[7] EN[6] EN[5]
+ EN[4] EN[3] EN[2] EN[1] EN[0] HI[16] HI[15] HI[14] HI[13] HI[12] HI[11] HI[10] HI[9] HI[8] HI[7]
+ HI[6] HI[5] HI[4] HI[3] HI[2] HI[1] HI[0] VDRV 0 lynsa_play_staircase

* Unit latch inputs
* An inv_1 input stands in for each unit latch's data input until the predriver is in.
xen_latch16 EN[16] 0 0 VDRV VDRV en_held16 sky130_fd_sc_hd__inv_1
xen_latch15 EN[15] 0 0 VDRV VDRV en_held15 sky130_fd_sc_hd__inv_1
xen_latch14 EN[14] 0 0 VDRV VDRV en_held14 sky130_fd_sc_hd__inv_1
xen_latch13 EN[13] 0 0 VDRV VDRV en_held13 sky130_fd_sc_hd__inv_1
xen_latch12 EN[12] 0 0 VDRV VDRV en_held12 sky130_fd_sc_hd__inv_1
xen_latch11 EN[11] 0 0 VDRV VDRV en_held11 sky130_fd_sc_hd__inv_1
xen_latch10 EN[10] 0 0 VDRV VDRV en_held10 sky130_fd_sc_hd__inv_1
xen_latch9 EN[9] 0 0 VDRV VDRV en_held9 sky130_fd_sc_hd__inv_1
xen_latch8 EN[8] 0 0 VDRV VDRV en_held8 sky130_fd_sc_hd__inv_1
xen_latch7 EN[7] 0 0 VDRV VDRV en_held7 sky130_fd_sc_hd__inv_1
xen_latch6 EN[6] 0 0 VDRV VDRV en_held6 sky130_fd_sc_hd__inv_1
xen_latch5 EN[5] 0 0 VDRV VDRV en_held5 sky130_fd_sc_hd__inv_1
xen_latch4 EN[4] 0 0 VDRV VDRV en_held4 sky130_fd_sc_hd__inv_1
xen_latch3 EN[3] 0 0 VDRV VDRV en_held3 sky130_fd_sc_hd__inv_1
xen_latch2 EN[2] 0 0 VDRV VDRV en_held2 sky130_fd_sc_hd__inv_1
xen_latch1 EN[1] 0 0 VDRV VDRV en_held1 sky130_fd_sc_hd__inv_1
xen_latch0 EN[0] 0 0 VDRV VDRV en_held0 sky130_fd_sc_hd__inv_1
xhi_latch16 HI[16] 0 0 VDRV VDRV hi_held16 sky130_fd_sc_hd__inv_1
xhi_latch15 HI[15] 0 0 VDRV VDRV hi_held15 sky130_fd_sc_hd__inv_1
xhi_latch14 HI[14] 0 0 VDRV VDRV hi_held14 sky130_fd_sc_hd__inv_1
xhi_latch13 HI[13] 0 0 VDRV VDRV hi_held13 sky130_fd_sc_hd__inv_1
xhi_latch12 HI[12] 0 0 VDRV VDRV hi_held12 sky130_fd_sc_hd__inv_1
xhi_latch11 HI[11] 0 0 VDRV VDRV hi_held11 sky130_fd_sc_hd__inv_1
xhi_latch10 HI[10] 0 0 VDRV VDRV hi_held10 sky130_fd_sc_hd__inv_1
xhi_latch9 HI[9] 0 0 VDRV VDRV hi_held9 sky130_fd_sc_hd__inv_1
xhi_latch8 HI[8] 0 0 VDRV VDRV hi_held8 sky130_fd_sc_hd__inv_1
xhi_latch7 HI[7] 0 0 VDRV VDRV hi_held7 sky130_fd_sc_hd__inv_1
xhi_latch6 HI[6] 0 0 VDRV VDRV hi_held6 sky130_fd_sc_hd__inv_1
xhi_latch5 HI[5] 0 0 VDRV VDRV hi_held5 sky130_fd_sc_hd__inv_1
xhi_latch4 HI[4] 0 0 VDRV VDRV hi_held4 sky130_fd_sc_hd__inv_1
xhi_latch3 HI[3] 0 0 VDRV VDRV hi_held3 sky130_fd_sc_hd__inv_1
xhi_latch2 HI[2] 0 0 VDRV VDRV hi_held2 sky130_fd_sc_hd__inv_1
xhi_latch1 HI[1] 0 0 VDRV VDRV hi_held1 sky130_fd_sc_hd__inv_1
xhi_latch0 HI[0] 0 0 VDRV VDRV hi_held0 sky130_fd_sc_hd__inv_1

.save v(EN[16]) v(EN[15]) v(EN[14]) v(EN[13]) v(EN[12]) v(EN[11]) v(EN[10]) v(EN[9]) v(EN[8])
+ v(EN[7]) v(EN[6]) v(EN[5]) v(EN[4]) v(EN[3]) v(EN[2]) v(EN[1]) v(EN[0]) v(HI[16]) v(HI[15])
+ v(HI[14]) v(HI[13]) v(HI[12]) v(HI[11]) v(HI[10]) v(HI[9]) v(HI[8]) v(HI[7]) v(HI[6]) v(HI[5])
+ v(HI[4]) v(HI[3]) v(HI[2]) v(HI[1]) v(HI[0]) v(VDRV)

.control
set num_threads=1
tran 10p 57n
rusage

* Each word has a bit set for every output that is settled at that level
let rail = v(vdrv)
let en_high = 1*(v("en[0]") gt 0.9*rail) + 2*(v("en[1]") gt 0.9*rail) + 4*(v("en[2]") gt 0.9*rail) + 8*(v("en[3]") gt 0.9*rail) + 16*(v("en[4]") gt 0.9*rail) + 32*(v("en[5]") gt 0.9*rail) + 64*(v("en[6]") gt 0.9*rail) + 128*(v("en[7]") gt 0.9*rail) + 256*(v("en[8]") gt 0.9*rail) + 512*(v("en[9]") gt 0.9*rail) + 1024*(v("en[10]") gt 0.9*rail) + 2048*(v("en[11]") gt 0.9*rail) + 4096*(v("en[12]") gt 0.9*rail) + 8192*(v("en[13]") gt 0.9*rail) + 16384*(v("en[14]") gt 0.9*rail) + 32768*(v("en[15]") gt 0.9*rail) + 65536*(v("en[16]") gt 0.9*rail)
let en_low = 1*(v("en[0]") lt 0.1*rail) + 2*(v("en[1]") lt 0.1*rail) + 4*(v("en[2]") lt 0.1*rail) + 8*(v("en[3]") lt 0.1*rail) + 16*(v("en[4]") lt 0.1*rail) + 32*(v("en[5]") lt 0.1*rail) + 64*(v("en[6]") lt 0.1*rail) + 128*(v("en[7]") lt 0.1*rail) + 256*(v("en[8]") lt 0.1*rail) + 512*(v("en[9]") lt 0.1*rail) + 1024*(v("en[10]") lt 0.1*rail) + 2048*(v("en[11]") lt 0.1*rail) + 4096*(v("en[12]") lt 0.1*rail) + 8192*(v("en[13]") lt 0.1*rail) + 16384*(v("en[14]") lt 0.1*rail) + 32768*(v("en[15]") lt 0.1*rail) + 65536*(v("en[16]") lt 0.1*rail)
let hi_high = 1*(v("hi[0]") gt 0.9*rail) + 2*(v("hi[1]") gt 0.9*rail) + 4*(v("hi[2]") gt 0.9*rail) + 8*(v("hi[3]") gt 0.9*rail) + 16*(v("hi[4]") gt 0.9*rail) + 32*(v("hi[5]") gt 0.9*rail) + 64*(v("hi[6]") gt 0.9*rail) + 128*(v("hi[7]") gt 0.9*rail) + 256*(v("hi[8]") gt 0.9*rail) + 512*(v("hi[9]") gt 0.9*rail) + 1024*(v("hi[10]") gt 0.9*rail) + 2048*(v("hi[11]") gt 0.9*rail) + 4096*(v("hi[12]") gt 0.9*rail) + 8192*(v("hi[13]") gt 0.9*rail) + 16384*(v("hi[14]") gt 0.9*rail) + 32768*(v("hi[15]") gt 0.9*rail) + 65536*(v("hi[16]") gt 0.9*rail)
let hi_low = 1*(v("hi[0]") lt 0.1*rail) + 2*(v("hi[1]") lt 0.1*rail) + 4*(v("hi[2]") lt 0.1*rail) + 8*(v("hi[3]") lt 0.1*rail) + 16*(v("hi[4]") lt 0.1*rail) + 32*(v("hi[5]") lt 0.1*rail) + 64*(v("hi[6]") lt 0.1*rail) + 128*(v("hi[7]") lt 0.1*rail) + 256*(v("hi[8]") lt 0.1*rail) + 512*(v("hi[9]") lt 0.1*rail) + 1024*(v("hi[10]") lt 0.1*rail) + 2048*(v("hi[11]") lt 0.1*rail) + 4096*(v("hi[12]") lt 0.1*rail) + 8192*(v("hi[13]") lt 0.1*rail) + 16384*(v("hi[14]") lt 0.1*rail) + 32768*(v("hi[15]") lt 0.1*rail) + 65536*(v("hi[16]") lt 0.1*rail)
linearize en_high en_low hi_high hi_low
* linearize leaves rounding error in the words, so they are compared within half a unit.

* Expected words, period 0 in reset and then codes 56 to 71 (code 55 stands for reset)
let step = 10p
let period = 3.3333n
let first_edge = 0.76n
let all_units = 131071
let mismatches = 0
let k = 0
while k lt 17
  let code = 55 + k
  let en_expected = 0
  let hi_expected = 0
  if code gt 63
    let above = code - 63
    let en_expected = all_units
    let hi_expected = above - 4*floor(above/4) + 4*(2^floor(above/4) - 1)
  else
    if k gt 0
      let en_expected = code - 4*floor(code/4) + 4*(2^floor(code/4) - 1)
    end
  end
  let index = floor((first_edge + k*period + period/2)/step + 0.5)
  let wrong = abs(en_high[index] - en_expected) + abs(en_low[index] + en_expected - all_units)
  let wrong = wrong + abs(hi_high[index] - hi_expected) + abs(hi_low[index] + hi_expected - all_units)
  if wrong gt 0.5
    let mismatches = mismatches + 1
    echo "period $&k does not match code $&code"
  end
  let k = k + 1
end
echo "mismatches = $&mismatches"
.endc
.end

# Lynsa

Lynsa is a 7-bit class-G switched-capacitor power amplifier macro on SKY130 for the 2.4 GHz radio of a wearable health monitor. An array of 63 unit capacitors drives the output node TOP. Each unit's bottom plate switches at the carrier between ground and either VDD (0.9 V) or VDD2 (1.8 V), so 63 units give 127 amplitude levels. The envelope decoder uses the improved class-G sequence, in which VDD and VDD2 cells run at the same time above 6 dB back-off. That keeps drain efficiency up through the top 6 dB of the envelope, which is the point of the design.

```
 CODE[6:0] --> lynsa_decoder --EN[16:0], HI[16:0]--+
 CLKC, RSTN    (sky130_fd_sc_hd)                      |
                                                      v
 CKIN --> lynsa_clktree --CK[16:0]--> 17 x lynsa_predrv --GN, GP, GV--> lynsa_core --TOP--> Ls --+-- OUT (50 ohm)
                                                                     63 Cu, switches   |         |
                                          TRIM[2:0] --> lynsa_tune ---------------------+        Cm
 RFSNS --> lynsa_pkdet --PKO--> lynsa_cmp --> CMPO
 PDRST                            THR, CMPCK
```

The series inductor and the L-match to 50 ohm (spice/lynsa_load.spice) are a lumped model with a Q of 15 outside the macro.

## Results

The table gives the worst figure over the corners that each row covers (tt, ss_cold, ss_hot and ff_hot, with three mismatch samples where the row asks), on the schematic of every block. The figures come from the sign-off run of continuous integration (`signoff run signoff/lynsa.toml`, run by `.ci/run` on a clean clone on 2026-12-20), which ended in SIGNOFF OPEN. The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Full-code output power (pout_full) | at least 5 dBm | 5.28 dBm | ss_hot | met on the schematic, extracted core not built |
| Full-code drain efficiency (de_full) | at least 22% | 35.75% | ff_hot | met on the schematic, extracted core not built |
| Efficiency ratio at 3 dB back-off (de_ratio_3db) | at least 0.7 | 0.961 | ss_cold | met |
| Efficiency ratio at 6 dB back-off (de_ratio_6db) | at least 0.7 | 1.185 | ss_cold | met |
| AM-PM from 1/8 scale to full scale (ampm) | at most 10 deg | 18.84 deg | tt | missed |
| Trim loss (trim_loss) | at most 1 dB | 0 dB | all | met |
| Trim loss with mismatch (trim_loss_mismatch) | at most 1 dB | 0.151 dB | tt sample 1 | met |
| Total power at full code (power_total) | at most 40 mW | 36.34 mW | tt | met |
| Staircase falls, codes 56 to 71 (staircase_monotonic) | 0 | 0 | all | met |
| Envelope order errors (chip_function) | 0 | 0 | tt | met |
| Decoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | met |
| Model INL, model falls, model agreement | | | | model not built |
| Decoder flow violations and slack | | | | flow not built |
| Stretch: full-code power 10 dBm | at least 10 dBm | 5.28 dBm | ss_hot | missed |
| Stretch: efficiency ratios 0.85 | at least 0.85 | 0.961 and 1.185 | ss_cold | met |

In the same run the full code gives 7.7 dBm at 42.5% drain efficiency at tt. The picked trim code is 0 at every corner, because each step of the tuning bank lowers the output (second review round, case 1, in doc/design_review.rst). The project's own rows for the design review's findings and the block benches are met except the switch resistances, the plate capacitance, the driver capacitance, the mode changes at the slow corners and the bank's peak, which are all on the pending list.

Open rows and their reasons are listed in signoff/pending.

## Blocks

| Block | Source | Contents |
|---|---|---|
| lynsa_decoder | rtl/lynsa_decoder.sv | Registered code to per-unit enable EN and supply select HI, code 127 saturated to 126, every output straight from a flip-flop |
| lynsa_clktree | cells/lynsa_clktree.sch | Phase clock CKIN to 17 matched outputs |
| lynsa_predrv | cells/lynsa_predrv.sch | One a unit: captures EN and HI on the falling clock edge, drives the unit's three gate nets with break-before-make |
| lynsa_core | cells/lynsa_core.sch | 63 cap_mim_m3_1 units of 15 fF, each with a VDD2 pfet, a ground nfet and a low-threshold VDD nfet |
| lynsa_tune | cells/lynsa_tune.sch | 3-bit switched-capacitor bank from TOP to ground |
| lynsa_pkdet | cells/lynsa_pkdet.sch | Biased capacitive tap of RFSNS, diode-connected nfet onto a hold capacitor, bleed and reset |
| lynsa_cmp | cells/lynsa_cmp.sch | StrongARM comparator behind pfet source followers, with a pair that cancels the strobe kickback, and an SR latch |
| lynsa_pa | spice/lynsa_pa.spice | Connects the analog blocks |

Unit bits are B0 (bit 0, one Cu), B1 (bit 1, two Cu) and the unary units U0 to U14 (bits 2 to 16, four Cu each).

## Ports

| Port | Direction | Description |
|---|---|---|
| CODE[6:0], CLKC, RSTN | in | Envelope code, code clock (up to 300 MHz), active-low synchronous reset |
| CKIN | in | Phase clock, 2.4 GHz, 1.8 V CMOS |
| TRIM[2:0] | in | Tuning bank code |
| PDRST, CMPCK | in | Detector reset and comparator strobe, from the tester |
| THR | in, analog | Comparator threshold from the tester |
| CMPO | out | Comparator decision, high when the detector is above THR |
| TOP | out, RF | Array top plate, to the series inductor |
| RFSNS | in, RF | Sense tap of the 50 ohm node |
| VDD, VDD2, VDRV, VSS | supply | 0.9 V, 1.8 V, 1.8 V for drivers and clock, ground |

## Building and testing

The project needs the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice, Icarus Verilog, Yosys and the SKY130 kit under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | Netlists every cell from its schematic and builds the decoder images for ngspice |
| `make test` | The test command: unit tests of the measurement code, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/lynsa.toml BENCH --corner tt` | One bench at one corner while designing |

Continuous integration runs `.ci/run`, which installs what it uses, builds everything from source and calls `make test`.

Items not met yet, and parts not built yet, are listed in signoff/pending with their measured figure and reason. The design review's findings and their status are in doc/design_review.rst, and design failures in doc/failures.md.

## Simulation cost

Every bench keeps to a budget of carrier cycles. The pa bench runs 126 cycles at tt and 110 at the other corners, the staircase 135 and the chip bench 100. With about 1,600 transistors in the macro and the 34 buffer cells that carry the decoder's outputs, the whole circuit costs about 10 CPU seconds a carrier cycle in ngspice on one thread. The pa bench timed its runs at 9.8 s a cycle at tt and 11 to 11.6 s at the other corners (pa bench, `signoff sim`, schematic). The whole of `.ci/run` took 46.5 minutes on 8 cores, with 303 CPU minutes, which is well over the 30 minutes that continuous integration aims at.

# Lynsa

Lynsa is a 7-bit class-G switched-capacitor power amplifier macro on SKY130 for the 2.4 GHz radio of a wearable health monitor. An array of 63 unit capacitors drives the output node TOP. Each unit's bottom plate switches at the carrier between ground and either VDD (0.9 V) or VDD2 (1.8 V), so 63 units give 127 amplitude levels. The envelope decoder uses the improved class-G sequence, in which VDD and VDD2 cells run at the same time above 6 dB back-off. That keeps drain efficiency up through the top 6 dB of the envelope, which is the point of the design.

```
 CODE[6:0] --> lynsa_decoder --EN[16:0], HI[16:0]--+
 CLKC, RSTN    (sky130_fd_sc_hd)                      |
                                                      v
 CKIN --> lynsa_clktree --CK[16:0]--> 17 x lynsa_predrv --GN, GP, GV--> lynsa_core --TOP--> Ls --+-- OUT (50 ohm)
                                                                     63 Cu, switches            |
                                                                                                +-- Cm
                                              TRIM[2:0] --> lynsa_tune --TUNE-------------------+
 RFSNS --> lynsa_pkdet --PKO--> lynsa_cmp --> CMPO
 PDRST                            THR, CMPCK
```

The series inductor (6.1 nH) and the L-match's shunt capacitor Cm on the 50 ohm node OUT (spice/lynsa_load.spice) are a lumped model with a Q of 15 outside the macro. The tuning bank supplies most of the match's shunt capacitance through the pin TUNE, tied to OUT, where each step moves the power peak instead of dividing the array's voltage.

## Results

The table gives the worst figure over the corners that each row covers (tt, ss_cold, ss_hot and ff_hot, with three mismatch samples where the row asks). In every transistor run the core is simulated from its extracted layout (lynsa_core, drawn by layout/lynsa_core.tcl) and every other block from its schematic, which the Source column calls "schematic, extracted core". The figures come from the sign-off run `signoff run signoff/lynsa.toml` of continuous integration: `.ci/run` on a clean clone of commit adee83a with an empty HOME on 2026-12-20, which ended in SIGNOFF OPEN because every row that fails is on signoff/pending.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| Full-code output power (pout_full) | at least 5 dBm | 5.59 dBm | ss_hot | schematic, extracted core | met |
| Full-code drain efficiency (de_full) | at least 22% | 44.8% | ff_hot | schematic, extracted core | met |
| Efficiency ratio at 3 dB back-off (de_ratio_3db) | at least 0.7 | 0.845 | ss_hot | schematic, extracted core | met |
| Efficiency ratio at 6 dB back-off (de_ratio_6db) | at least 0.7 | 1.055 | ss_hot | schematic, extracted core | met |
| AM-PM from 1/8 scale to full scale (ampm) | at most 10 deg | 26.7 deg | tt | schematic, extracted core | missed |
| Trim loss (trim_loss) | at most 1 dB | 0.056 dB | ff_hot | schematic, extracted core | met |
| Trim loss with mismatch (trim_loss_mismatch) | at most 1 dB | 0.020 dB | tt | schematic, extracted core | met |
| Total power at full code (power_total) | at most 40 mW | 39.6 mW | tt | schematic, extracted core | met |
| Staircase falls, codes 56 to 71 (staircase_monotonic) | 0 | 2 | ss_cold, ss_hot | schematic, extracted core | missed at ss_cold (2) and ss_hot (2) |
| Envelope order errors (chip_function) | 0 | 0 | tt | schematic, extracted core | met |
| Decoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | logic simulation | met |
| Model INL, model falls, model agreement | | | | | model not built |
| Decoder flow violations and slack | | | | | flow not built |
| Stretch: full-code power 10 dBm | at least 10 dBm | 5.59 dBm | ss_hot | schematic, extracted core | missed |
| Stretch: efficiency ratios 0.85 | at least 0.85 | 0.845 and 1.055 | ss_hot | schematic, extracted core | 3 dB ratio missed |

At tt the full code gives 8.35 dBm at 50.2% drain efficiency, and 9.54 dBm at 44.8% at ff_hot. The array is not yet linear. Its largest amplitude INL against the line through full code is 2.3 LSB at tt, 5.2 LSB at ss_cold, 6.1 LSB at ss_hot and 1.3 LSB at ff_hot (pa bench, codes 16 to 89), and a VDD2 cell delivers 9 to 12% less than twice a VDD cell at the slow corners. The predriver's VDD path is skewed so that the VDD plate's edges meet the VDD2 plate's within 3 ps at every corner (edges bench), which took the slow corners' INL from 15 and 9 LSB and AM-PM at tt from 38 degrees, at five points of drain efficiency (doc/failures.md, skewed VDD path). The project's own rows for the design review's findings and the block benches are met except those on the pending list.

Open rows and their reasons are listed in signoff/pending.

## Blocks

| Block | Source | Contents |
|---|---|---|
| lynsa_decoder | rtl/lynsa_decoder.sv | Registered code to per-unit enable EN and supply select HI, code 127 saturated to 126, every output straight from a flip-flop |
| lynsa_clktree | cells/lynsa_clktree.sch | Phase clock CKIN to 17 matched outputs |
| lynsa_predrv | cells/lynsa_predrv.sch | One a unit: captures EN and HI on the falling clock edge, drives the unit's three gate nets with break-before-make |
| lynsa_core | cells/lynsa_core.sch, layout/lynsa_core.tcl | 63 cap_mim_m3_1 units of 15 fF, each with a VDD2 pfet, a ground nfet and a low-threshold VDD nfet, drawn as 8 by 8 sites with point-symmetric unary quads |
| lynsa_tune | cells/lynsa_tune.sch | 3-bit switched-capacitor bank from TUNE to ground |
| lynsa_pkdet | cells/lynsa_pkdet.sch | Biased capacitive tap of RFSNS, diode-connected nfet onto a hold capacitor, bleed and reset |
| lynsa_cmp | cells/lynsa_cmp.sch | StrongARM comparator behind pfet source followers, with a pair that cancels the strobe kickback, and an SR latch |
| lynsa_pa | spice/lynsa_pa.spice | Connects the analog blocks |

Unit bits are B0 (bit 0, one Cu), B1 (bit 1, two Cu) and the unary units U0 to U14 (bits 2 to 16, four Cu each). A picture of the drawn core is in doc/lynsa_core.png.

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
| TUNE | in, RF | Tuning bank, to the L-match's shunt node |
| RFSNS | in, RF | Sense tap of the 50 ohm node |
| VDD, VDD2, VDRV, VSS | supply | 0.9 V, 1.8 V, 1.8 V for drivers and clock, ground |

## Building and testing

The project needs the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs xschem, ngspice, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout and the SKY130 kit under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | Netlists every cell from its schematic, draws the core with Magic and builds the decoder images for ngspice |
| `make test` | The test command: Verilator lint of the decoder and the model, unit tests of the measurement code and the model, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make lint` | Verilator lint (`-Wall`) of the decoder and of the model |
| `make model` | Builds the model's sweep bench in Icarus and in Verilator |
| `make flow` | Runs the decoder's stock OpenROAD flow on sky130hd into build/flow, repairing at the slow and fast corners (about 2.5 minutes) |
| `make datasheet` | Tables of every row in build/datasheet/table.md and the plots in doc/datasheet/, from the last sign-off run |
| `make ofdm` | Plays an OFDM-like envelope through the decoder and the model in Icarus and scores it against the pa bench at tt |
| `make picture` | Draws doc/lynsa_core.png from the core's layout with KLayout |
| `make crossed` | Runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.md (about 40 minutes, outside CI) |
| `signoff sim signoff/lynsa.toml BENCH --corner tt` | One bench at one corner while designing |

Continuous integration runs `.ci/run`, which installs what it uses, builds everything from source and calls `make test`. signoff/core.toml judges the drawn core alone (DRC, LVS and its array capacitance) and signoff/lynsa.toml the whole macro.

Items not met yet, and parts not built yet, are listed in signoff/pending with their measured figure and reason. The design review's findings and their status are in doc/design_review.rst, design failures in doc/failures.md, and the crossed corners in doc/crossed_corners.md.

## Simulation cost

The pa bench loads the whole macro once a run into the ngspice library and changes the trim code, the envelope code and the tester's ladder between analyses. A run spends about 15 CPU seconds on set-up, then 6.3 to 7.0 CPU seconds a carrier cycle with KLU on an idle machine, and holds 1.8 GB. The nominal run at each corner takes the eight trim runs and the code runs (122 to 137 carrier cycles), and the three seeded runs at tt, which judge only the trim loss, take the trim runs alone (85 to 95 cycles). Every deck of the whole macro and the edges and drvenergy decks use KLU, which halved the staircase's time at tt (1,117 against 2,325 CPU seconds, same step amplitudes).

That `.ci/run` took 34.5 minutes of wall time and 204 CPU-minutes on 8 cores (GNU time over the whole script, user and system time). It shared the machine with `make crossed` (two ngspice processes) for most of its run, so its times are inflated. We therefore ran `signoff run signoff/lynsa.toml` again in the same clone of adee83a with the machine otherwise idle. That run took 26.7 minutes of wall time and 190 CPU-minutes (GNU time), of which the benches took 1,515 s and the planted faults 84 s, and its benches' analyses add up to 177 CPU-minutes, within the 200 CPU-minutes that we aim at. On a 2-core machine the whole of `.ci/run` would need about 100 minutes, within the CI limit of 120.

| Bench | Runs | CPU minutes | Share |
|---|---|---|---|
| pa | 7 | 89.3 | 50.5% |
| staircase | 4 | 52.6 | 29.7% |
| modechange | 4 | 15.5 | 8.7% |
| chip | 1 | 9.6 | 5.4% |
| edges | 4 | 5.2 | 2.9% |
| drvenergy | 1 | 2.4 | 1.4% |
| pkdet | 4 | 1.6 | 0.9% |
| cmp | 4 | 0.4 | 0.2% |
| tune | 4 | 0.3 | 0.2% |

The CPU minutes are the analysis times in each ngspice log and the pa bench's own cpu_seconds, from the build folder of the idle run. The onres, powerup and decoder benches print no CPU time and are not counted.

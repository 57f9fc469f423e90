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

The series inductor (6.8 nH) and the L-match's shunt capacitor Cm (20 fF) on the 50 ohm node OUT (spice/lynsa_load.spice) are a lumped model with a Q of 15 outside the macro. The tuning bank supplies nearly all of the match's shunt capacitance through the pin TUNE, tied to OUT, where each step moves the power peak instead of dividing the array's voltage.

## Results

The table gives the worst figure over the corners that each row covers (tt, ss_cold, ss_hot and ff_hot, with mismatch samples where the row asks, three for the trim loss and eight for the model's INL). In every transistor run the core is simulated from its extracted layout (lynsa_core, drawn by layout/lynsa_core.tcl) and every other block from its schematic, which the Source column calls "schematic, extracted core". The figures come from `signoff run signoff/lynsa.toml`, run by `make signoff` at commit 0b17c23 on 2026-12-21. That run ended in SIGNOFF FAIL only because two rows that it met, staircase_monotonic and review_mode_shoot, still stood on signoff/pending, which was then brought up to date. Every row that fails is on signoff/pending. The model's figures come from the model, whose parameters the model bench takes from the array on transistors at the same corner. The datasheet (doc/datasheet.md) gives every row at every corner, with plots.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| Full-code output power (pout_full) | at least 5 dBm | 6.61 dBm | ss_hot | schematic, extracted core | met |
| Full-code drain efficiency (de_full) | at least 22% | 50.0% | ff_hot | schematic, extracted core | met |
| Efficiency ratio at code 89, 2.6 to 3.0 dB below full code (de_ratio_3db) | at least 0.7 | 0.899 | ss_cold | schematic, extracted core | met |
| Efficiency ratio at code 63, 6.0 to 6.7 dB below full code (de_ratio_6db) | at least 0.7 | 1.173 | ss_hot | schematic, extracted core | met |
| AM-PM from 1/8 scale to full scale (ampm) | at most 10 deg | 26.9 deg | tt | schematic, extracted core | missed |
| Trim loss (trim_loss) | at most 1 dB | 0.378 dB | ff_hot | schematic, extracted core | met |
| Trim loss with mismatch (trim_loss_mismatch) | at most 1 dB | 0.080 dB | tt | schematic, extracted core | met |
| Total power at full code (power_total) | at most 40 mW | 39.3 mW | tt | schematic, extracted core | met |
| Total power at full code on the best trim code (power_total_best_trim) | at most 40 mW | 39.3 mW | tt | schematic, extracted core | met |
| Staircase falls, codes 56 to 71 (staircase_monotonic) | 0 | 0 | every corner | schematic, extracted core | met |
| Envelope order errors (chip_function) | 0 | 0 | tt | schematic, extracted core | met |
| Amplitude INL over all codes with Cu mismatch (model_inl) | at most 1 LSB | 9.24 LSB | ss_cold | model, eight samples a corner | missed at every corner |
| Model falls over all codes (model_monotonic) | 0 | 0 | every corner | model | met |
| Model against transistors at full code (model_agreement) | at most 0.5 dB | 0.192 dB | ss_cold | model against schematic, extracted core | met |
| Model against transistors at code 63 (model_agreement_63) | at most 0.5 dB | 0.172 dB | ss_hot | model against schematic, extracted core | met |
| Decoder bench failures around the model, and unknown outputs after reset | 0 | 0 and 0 | | logic simulation | met |
| Decoder flow: routing and antenna violations | 0 | 0 | | OpenROAD flow on sky130hd | met |
| Decoder flow: worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.1200 and 0.1195 ns | | routed decoder with its parasitics | met |
| Stretch: full-code power 10 dBm | at least 10 dBm | 6.61 dBm | ss_hot | schematic, extracted core | missed |
| Stretch: efficiency ratios 0.85 at codes 89 and 63 | at least 0.85 | 0.899 and 1.173 | ss_cold and ss_hot | schematic, extracted core | met |

The model puts every code between the transistor points. Its INL peaks at codes 92 to 95 at every corner, at 4.7 LSB at tt, 9.2 at ss_cold, 7.5 at ss_hot and 1.9 at ff_hot (trim code 3), and eight Cu mismatch samples move it by 0.02 LSB at most, so the output stage's own nonlinearity sets it, as it sets the transistor INL below.

At tt the full code gives 8.53 dBm at 52.4% drain efficiency, and 9.52 dBm at 50.0% at ff_hot on the code that the procedure picks there. The tester's procedure picks trim code 2 at tt, which is also the best code, and the macro draws 39.27 mW in all, of which the driver rail takes 25.7 mW. Under the tank's current a plate falls as soon as its pull-up turns off, so each pull-up is turned off late, 22 ps (VDD2) and 43 ps (VDD) before the ground switch turns on at tt. That lifted the worst corner's output from 5.6 to 6.6 dBm and moved the power peak into the bank's range at the slow corners, and the longer loop (ls 6.8 nH) keeps total power at tt under 40 mW (failure notes, Later turn-offs with a longer loop). The flip-flops' clock_bar falls early enough that a mode change no longer carries charge from VDD2 into VDD, and the staircase rises at every step at all four corners (failure notes, Masters' window at the slow corners). The array is not yet linear. Its largest amplitude INL against the line through full code is 3.5 LSB at tt, 4.7 LSB at ss_cold, 4.0 LSB at ss_hot and 0.7 LSB at ff_hot (pa bench, codes 16 to 89), with code 89 high and code 63 low at the slow corners, and a VDD2 cell delivers 7 to 8% more than twice a VDD cell there. The predriver's VDD path is skewed so that the VDD plate's edges meet the VDD2 plate's within 2.3 ps at every corner (edges bench), which took the slow corners' INL from 15 and 9 LSB and AM-PM at tt from 38 degrees (failure notes, Skewed VDD path). The project's own rows for the design review's findings and the block benches are met except those on the pending list.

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
| lynsa_model | model/lynsa_model.sv | Real-number model of the array and its load. Each cell's plate takes its path's measured amplitude and phase (idle, VDD below and above code 63, VDD2) at the code's share of the array, its own Cu, the capacitance at TOP and the supply ratio, and the lumped network gives the output's amplitude and phase. benches/model.py measures the tables on transistors at each corner |

Unit bits are B0 (bit 0, one Cu), B1 (bit 1, two Cu) and the unary units U0 to U14 (bits 2 to 16, four Cu each). A picture of the drawn core is in doc/lynsa_core.png.

## Ports

| Port | Direction | Description |
|---|---|---|
| CODE[6:0], CLKC, RSTN | in | Envelope code, code clock (up to 300 MHz), active-low synchronous reset |
| CKIN | in | Phase clock, 2.4 GHz, 1.8 V CMOS, measured at 50% duty with 25 ps edges from 50 ohm |
| TRIM[2:0] | in | Tuning bank code |
| PDRST, CMPCK | in | Detector reset and comparator strobe, from the tester |
| THR | in, analog | Comparator threshold from the tester |
| CMPO | out | Comparator decision, high when the detector is above THR |
| TOP | out, RF | Array top plate, to the series inductor |
| TUNE | in, RF | Tuning bank, to the L-match's shunt node |
| RFSNS | in, RF | Sense tap of the 50 ohm node |
| VDD, VDD2, VDRV, VSS | supply | 0.9 V, 1.8 V, 1.8 V for drivers and clock, ground |

At ss_hot the full-code output follows CKIN's duty, from 5.72 dBm at 48% to 6.93 dBm at 52%, so a 48% clock still meets the full-code output power row there (scratch copies of the pa bench's full-code run).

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

Continuous integration runs `.ci/run`, which installs what it uses, builds everything from source and calls `make test`. Four planted faults, each a patch that sign-off applies to a copy, must be caught: a boundary slip in the decoder (decoder bench), two decimal slips in the predriver's widths (one moves the VDD2 plate so far that the model's amplitude falls above code 63, the other is caught on the VDD2 duty), and a missing plate via in the core's layout (LVS). signoff/core.toml judges the drawn core alone (DRC, LVS and its array capacitance) and signoff/lynsa.toml the whole macro.

Items not met yet, and parts not built yet, are listed in signoff/pending with their measured figure and reason. The design review's findings and their status are in doc/design_review.rst, design failures in doc/failures.md, and the crossed corners in doc/crossed_corners.md.

## Simulation cost

The pa bench loads the whole macro once a run into the ngspice library and changes the trim code, the envelope code and the tester's ladder between analyses. A run spends about 15 CPU seconds on set-up, then 6.3 to 7.0 CPU seconds a carrier cycle with KLU on an idle machine, and holds 1.8 GB. The nominal run at each corner takes the eight trim runs and the code runs (120 to 136 carrier cycles in the sign-off run of c91df9b, and 147 at tt, which also runs full code on the best trim code), and the three seeded runs at tt, which judge only the trim loss, take the trim runs alone (85 to 95 cycles). Every deck of the whole macro and the edges and drvenergy decks use KLU, which halved the staircase's time at tt (1,117 against 2,325 CPU seconds, same step amplitudes).

The model bench runs the array with three predrivers that stand for groups of units, 38 carrier cycles at about 40 CPU seconds a run, at each of the four corners with eight Cu mismatch samples. The agreement bench runs the same characterisation and the whole macro at codes 126 and 63, about 3 CPU-minutes a corner.

`signoff run signoff/lynsa.toml` on a clean clone of commit 2567efe took 33.7 minutes of wall time and 250 CPU-minutes on 8 cores (GNU time, user and system), of which the benches took 1,891 s and the planted faults 131 s. Its benches' analyses add up to 230 CPU-minutes, over the 200 CPU-minutes that we aim at. The model and agreement benches take 45 of them, and the benches that were there before take 185, against 177 in the earlier idle run. On a 2-core machine the whole of `.ci/run` would need about 135 minutes, over the CI limit of 120.

| Bench | Runs | CPU minutes | Share |
|---|---|---|---|
| pa | 7 | 94.2 | 41.0% |
| staircase | 4 | 57.1 | 24.9% |
| model | 36 | 33.5 | 14.6% |
| modechange | 4 | 13.0 | 5.7% |
| agreement | 4 | 11.7 | 5.1% |
| chip | 1 | 10.9 | 4.7% |
| edges | 4 | 4.8 | 2.1% |
| drvenergy | 1 | 2.2 | 1.0% |
| pkdet | 4 | 1.7 | 0.7% |
| cmp | 4 | 0.4 | 0.2% |
| tune | 4 | 0.2 | 0.1% |

The CPU minutes are the analysis times in each ngspice log and the pa, model and agreement benches' own cpu_seconds, from that run's build folder. The onres, powerup, decoder and flow benches print no CPU time and are not counted. The flow took 171 CPU seconds when it was built (GNU time).

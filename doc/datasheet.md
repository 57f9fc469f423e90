# Lynsa datasheet

## Design

Lynsa is a 7-bit class-G switched-capacitor power amplifier macro on SKY130 for the 2.4 GHz radio of a wearable health monitor. An array of 63 unit capacitors of 15 fF drives the output node TOP, which reaches the 50 ohm load through a 6.8 nH series inductor and an L-match outside the macro. Each unit's bottom plate switches at the carrier between ground and either VDD (0.9 V) or VDD2 (1.8 V), so the 63 units give 127 amplitude levels, codes 0 to 126.

The envelope decoder uses the improved class-G sequence. Codes up to 63 enable that many unit capacitors on VDD and leave the others idle on ground. Above code 63 every cell switches, and the decoder moves a weight of CODE minus 63 unit capacitors from VDD to VDD2. In the top 6 dB of the envelope no cell is idle, so the array never divides its voltage against idle plates, and the charge lost each cycle is only the step between the two supplies on the cells that differ. Drain efficiency therefore peaks at full code and again at code 63, and stays close to both in between. At the typical corner it is 52.4% at full code, 50.5% at code 89 and 61.8% at code 63 (pa bench in the sign-off run of the tables below, schematic blocks with the extracted core). The specification's efficiency ratios at 3 dB and 6 dB back-off are taken at codes 89 and 63, whose output lies 2.6 to 3.0 dB and 6.0 to 6.7 dB below full code over the four corners of that run, so neither is an exact back-off.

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

The decoder registers CODE on CLKC and drives the unit bits EN and HI straight from its flip-flops, with code 127 saturated to 126. Each of the 17 unit bits (B0 with one unit capacitor, B1 with two, U0 to U14 with four each) has a predriver that captures EN and HI on the falling edge of its phase clock and drives the unit's three switches with break-before-make. The tuning bank supplies most of the L-match's shunt capacitance through TUNE and moves the power peak in eight steps. A peak detector on RFSNS and a comparator against the tester's threshold THR let the tester pick the trim code that gives the most output.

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

## Operating conditions

| Condition | Value |
|---|---|
| VDD | 0.9 V within 5% |
| VDD2 | 1.8 V within 5%, moving with VDD, their ratio 2 within 1% (1.98 at ss_hot, 2.02 at ff_hot) |
| VDRV | 1.8 V, taken to move with VDD2 |
| Temperature | 0 to 70 C, with corners at 0, 27 and 70 C |
| Process | tt, ss with high resistors and capacitors, ff with low ones |
| Carrier | 2.4 GHz on CKIN, 1.8 V CMOS, 50% duty with 25 ps edges from a 50 ohm source (100 ohm on the edges, mode-change and driver-energy decks) |
| Code clock | up to 300 MHz on CLKC |
| Load | 50 ohm through a 6.8 nH series inductor and an L-match, a lumped model with a Q of 15 |
| Trim | TRIM 0 to 7, picked at test with the detector and comparator |

Every transistor figure below was measured with that carrier. The full-code output depends on its duty at the slow corners. At ss_hot a duty of 48, 49, 50 and 52% gives 5.72, 6.27, 6.65 and 6.93 dBm (scratch copies of the pa bench's full-code run on trim code 1, cells of commit 25a79d3, before the last predriver change), so 48% still meets the full-code output power row there.

The corners are tt (0.9 V, 27 C), ss_cold (0.855 V, 0 C), ss_hot (0.8636 V, 70 C) and ff_hot (0.9356 V, 70 C), with VDD2 and VDRV at 1.8, 1.71, 1.71 and 1.89 V.

## Figures against the specification

The tables come from `signoff run signoff/lynsa.toml`, run by `make signoff` at commit 0b17c23 on 2026-12-21 at 22:39 UTC. That run ended in SIGNOFF FAIL only because two rows that it met, staircase_monotonic and review_mode_shoot, still stood on signoff/pending, which was then brought up to date. Every row that misses stands on signoff/pending. Each corner's cell holds that corner's figure, or the worst of its mismatch samples, in the limit's unit, and a figure in bold misses its limit. Rows that miss stand on signoff/pending with their measured figure and reason. "Schematic, extracted core" means every block from its schematic and the core from its extracted layout, "extracted core" the core alone, "model" the real-number model with its parameters from the array on transistors at the same corner, "logic" the decoder in Icarus and Yosys, and "flow" the decoder placed and routed by the stock OpenROAD flow. The model and the agreement bench run at trim code 3, the middle of the bank, and the pa bench at the code that the tester's procedure picks.

The tables were generated by tools/datasheet_table.py from that run's values.csv. Their row names are the specification's, which puts the two efficiency ratios at 3 dB and 6 dB back-off. The pa bench takes those ratios and their stretch goals at codes 89 and 63, which lie 2.6 to 3.0 dB and 6.0 to 6.7 dB below full code over the four corners.

### Specification rows

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Full-code output power into 50 ohm, extracted core (pout_full) | at least 5 dBm | 8.531 | 6.663 | 6.611 | 9.515 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Full-code drain efficiency (VDD and VDD2 only), extracted core (de_full) | at least 22% | 52.43 | 57.11 | 53.34 | 49.97 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Drain efficiency at 3 dB back-off over full code (de_ratio_3db) | at least 0.7 | 0.963 | 0.899 | 0.903 | 0.968 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Drain efficiency at 6 dB back-off over full code (de_ratio_6db) | at least 0.7 | 1.18 | 1.193 | 1.173 | 1.206 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Amplitude INL over all codes with array mismatch, model (model_inl) | at most 1 LSB | **4.691 (worst of 8)** | **9.242 (worst of 8)** | **7.485 (worst of 8)** | **1.896 (worst of 8)** | model | 2026-12-21 22:39 UTC | missed at tt, ss_cold, ss_hot and ff_hot, pending |
| AM-PM from 1/8 scale to full scale (ampm) | at most 10 deg | **26.91** |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | missed at tt, pending |
| Output of the code picked by the tester procedure below the best code (trim_loss) | at most 1 dB | 0 | 0.046 | 0 | 0.378 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| The same with comparator and peak-detector mismatch (trim_loss_mismatch) | at most 1 dB | 0.08 (worst of 3) |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Total power at full code, drivers and clock included (power_total) | at most 40 mW | 39.27 |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Full-code output power into 50 ohm, extracted core, stretch goal (pout_full_stretch) | at least 10 dBm | **8.531** | **6.663** | **6.611** | **9.515** | schematic, extracted core | 2026-12-21 22:39 UTC | missed at tt, ss_cold, ss_hot and ff_hot (stretch, gates nothing) |
| Drain efficiency at 3 dB back-off over full code, stretch goal (de_ratio_3db_stretch) | at least 0.85 | 0.963 | 0.899 | 0.903 | 0.968 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Drain efficiency at 6 dB back-off over full code, stretch goal (de_ratio_6db_stretch) | at least 0.85 | 1.18 | 1.193 | 1.173 | 1.206 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Codes 56 to 71 through the decoder, 8 carrier cycles each: steps that do not rise (staircase_monotonic) | at most 0 | 0 | 0 | 0 | 0 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Envelope codes through the decoder: sample pairs whose output order differs from the code order (chip_function) | at most 0 | 0 |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Codes whose model amplitude does not rise over the code below (model_monotonic) | at most 0 | 0 | 0 | 0 | 0 | model | 2026-12-21 22:39 UTC | met |
| Model against transistors, full-code output amplitude (model_agreement) | at most 0.5 dB | 0.116 | 0.192 | 0.174 | 0.083 | model against transistors | 2026-12-21 22:39 UTC | met |
| Self-checking decoder bench around the model: failures (decoder_bench) | at most 0 | 0 |  |  |  | logic | 2026-12-21 22:39 UTC | met |
| Reset test in Icarus: outputs unknown after reset (decoder_reset) | at most 0 | 0 |  |  |  | logic | 2026-12-21 22:39 UTC | met |
| Routing and DRC violations after the stock OpenROAD flow (flow_violations) | at most 0 | 0 |  |  |  | flow | 2026-12-21 22:39 UTC | met |
| Worst setup and hold slack at the slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.12 |  |  |  | flow | 2026-12-21 22:39 UTC | met |
| Worst setup and hold slack at the fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.1195 |  |  |  | flow | 2026-12-21 22:39 UTC | met |

### The project's own rows

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| EN and HI bits of the synthesised decoder not driven directly by a flip-flop (decoder_registered) | at most 0 | 0 |  |  |  | logic | 2026-12-21 22:39 UTC | met |
| Best trim code at full code lies inside the bank's range, so the bank trims both ways (review_bank_peak) | 1 to 6 | 2 | 1 | 1 | 4 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Largest amplitude INL of codes 16 (tt), 32, 63 and 89 against the line through full code, transistors (review_inl_transistors) | at most 1 LSB | **3.493** | **4.736** | **4** | 0.694 | schematic, extracted core | 2026-12-21 22:39 UTC | missed at tt, ss_cold and ss_hot, pending |
| Total power at full code on the best trim code, drivers and clock included, since a finer tester ladder may pick it (power_total_best_trim) | at most 40 mW | 39.27 |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Centre of the 50% plate crossings of U0 and U14 against the carrier, codes 16, 63, 89 and 126 under the real load, largest minus smallest (review_plate_shift) | at most 5 ps | **47.16** |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | missed at tt, pending |
| Model against transistors, output amplitude at code 63, where every cell is on VDD (model_agreement_63) | at most 0.5 dB | 0.024 | 0.146 | 0.172 | 0.011 | model against transistors | 2026-12-21 22:39 UTC | met |
| VDD2 pull-ups of all 63 cells in parallel (review_switch_vdd2) | at most 5 ohm |  | **9.586** |  |  | extracted core | 2026-12-21 22:39 UTC | missed at ss_cold, pending |
| Ground switches of all 63 cells in parallel (review_switch_ground) | at most 5 ohm |  | **6.147** |  |  | extracted core | 2026-12-21 22:39 UTC | missed at ss_cold, pending |
| VDD pull-ups of all 63 cells in parallel, at the end of the swing (review_switch_vdd) | at most 8 ohm |  | **18.65** |  |  | extracted core | 2026-12-21 22:39 UTC | missed at ss_cold, pending |
| Bottom-plate capacitance switched from VDD2 at full code, beyond the array (review_plate_capacitance) | at most 0.6 pF | **1.036** | **1.003** | **1.035** | **1.051** | extracted core | 2026-12-21 22:39 UTC | missed at tt, ss_cold, ss_hot and ff_hot, pending |
| VDD2 current with VDD and VDD2 up and the driver rail absent (review_powerup_vdd2) | at most 10 uA | 0.7035 | 0.5416 | 0.7527 | 0.7848 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| VDD current with the driver rail absent, never flowing back into VDD (review_powerup_no_reverse) | at least 0 uA | 36.16 | 25.4 | 29.9 | 48.46 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| VDD2 current once all rails are up with the driver rail first (review_powerup_driver_first) | at most 10 uA | 0.09597 | 0.02476 | 0.08748 | 8.055 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Centre of the 50% plate crossings, a VDD cell against a VDD2 cell (review_edge_offset) | at most 5 ps | 2.241 | 0.2895 | 2.233 | 1.391 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Plate duty of a VDD cell (review_duty_vdd) | 45 to 55% | 49.16 | 51.96 | 51.35 | 47.32 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Plate duty of a VDD2 cell (review_duty_vdd2) | 45 to 55% | 51.07 | 54.16 | 53.09 | 49.37 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Runt plate pulses over EN and HI changes swept across a carrier period (review_mode_runts) | at most 0 | 0 | **1** | **1** | 0 | schematic, extracted core | 2026-12-21 22:39 UTC | missed at ss_cold and ss_hot, pending |
| Charge from VDD2 into VDD at one mode change, worst (review_mode_shoot) | at most 1 fC | 0 | 0 | 0 | 0 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Plate pulses of a unit whose EN has been low for two carrier cycles (review_mode_idle) | at most 0 | 0 | 0 | 0 | 0 | schematic, extracted core | 2026-12-21 22:39 UTC | met |
| Capacitance switched on VDRV each carrier cycle at full code, tree and every predriver (review_driver_capacitance) | at most 1.8 pF | **3.298** |  |  |  | schematic, extracted core | 2026-12-21 22:39 UTC | missed at tt, pending |
| Largest voltage across a 1.8 V bank device with TUNE at 1.1 V peak (tune_stress) | at most 1.98 V | 1.816 | 1.728 | 1.731 | 1.905 | schematic | 2026-12-21 22:39 UTC | met |
| Lowest voltage of an open bank plate (tune_node_floor) | at least -0.3 V | -0.02364 | -0.02782 | -0.03295 | -0.02221 | schematic | 2026-12-21 22:39 UTC | met |
| Lowest Q of the bank over its codes at the carrier (tune_q) | at least 30 | 47.8 | 40.49 | 34.03 | 50.89 | schematic | 2026-12-21 22:39 UTC | met |
| Lowest voltage of the detector tap, 0.6 to 1.0 V at RFSNS (review_detector_tap) | at least -0.3 V | -0.2442 | -0.2526 | -0.2711 | -0.2302 | schematic | 2026-12-21 22:39 UTC | met |
| PKO at the strobe against RFSNS amplitude, lowest between neighbouring amplitudes (review_detector_slope) | at least 0.3 | 0.3838 | 0.4179 | 0.4207 | 0.3425 | schematic | 2026-12-21 22:39 UTC | met |
| PKO at the strobe within 3 mV of its late value, after reset (detector_settle) | at most 2.5 ns | 2.109 | 2.28 | 2.38 | 2.004 | schematic | 2026-12-21 22:39 UTC | met |
| PKO at the first strobe against its late value, worst amplitude (detector_error) | at most 3 mV | 1.222 | 1.963 | 2.313 | 1.106 | schematic | 2026-12-21 22:39 UTC | met |
| Wrong decisions at 2 mV of overdrive either way (comparator_decisions) | at most 0 | 0 | 0 | 0 | 0 | schematic | 2026-12-21 22:39 UTC | met |
| Strobe to CMPO, within one carrier period (comparator_delay) | at most 417 ps | 269.6 | 371.6 | 353.7 | 222.7 | schematic | 2026-12-21 22:39 UTC | met |
| Largest excursion of PKO from its source while strobing, on the detector's hold (comparator_kickback) | at most 5 mV | 3.124 | 2.416 | 2.103 | 4.114 | schematic | 2026-12-21 22:39 UTC | met |

## Plots

`make datasheet` draws the plots from the last sign-off run's folder and writes the tables above to build/datasheet/table.md. Each plot names in its caption the commit, the run and whether a curve comes from the model or from transistors. All five below come from the run of the tables.

### Output power and drain efficiency against code

![Output power and drain efficiency against code](datasheet/power_efficiency.png)

The model's output power at every code and corner, with the pa bench's transistor points at codes 16 (tt only), 32, 63, 89 and 126, and the pa bench's drain efficiency at codes 63, 89 and 126 with the interpolation rule of the OFDM use case drawn dashed. The model runs at trim code 3 and the pa bench at the picked code, so their full-code powers differ by up to 0.47 dB (ff_hot). Against the whole circuit at trim code 3 the model is within 0.192 dB at full code and 0.172 dB at code 63 (agreement bench).

### Drain efficiency against back-off

![Drain efficiency against back-off](datasheet/efficiency_backoff.png)

Drain efficiency at code 63 is higher than at full code at every corner. The dip at code 89, down to 48.2% at ss_hot and 48.4% at ff_hot, comes from the mix of supplies there. 26 units run on VDD2 and 37 on VDD, close to the even mix at which the charge traded between the two supplies each cycle is largest (pa bench, schematic blocks with the extracted core).

### AM-AM and AM-PM

![AM-AM and AM-PM](datasheet/amam_ampm.png)

The model's amplitude and phase at every code and corner with the pa bench's transistor points, the phase taken against that of code 126. Below code 63 the model's phase lies up to 38 degrees from that of code 126 at tt and up to 61 degrees at the slow corners, because the VDD plates float between their switches and the tank current moves them. The specification bounds AM-PM at tt from code 16, where the pa bench gives 26.9 degrees against 10 (open on signoff/pending).

### INL with mismatch

![INL with mismatch](datasheet/inl.png)

The model's amplitude INL against the line through code 0 and code 126, in LSB of that line, at each corner for the nominal array and eight mismatch samples, against the specification's 1 LSB. The samples lie within 0.02 LSB of the nominal curve, so Cu mismatch is not what sets the INL. It peaks at codes 92 to 95 at 4.7 LSB at tt, 9.2 at ss_cold, 7.5 at ss_hot and 1.9 at ff_hot. In the mixed codes a VDD plate's fundamental grows with the share on VDD2 while a VDD2 plate's sags or holds (445 to 500 mV and 939 to 883 mV at tt, 406 to 618 mV and 805 to 828 mV at ss_cold, model bench's tables). The row is open on signoff/pending.

### Output power over the trim codes

![Output power over the trim codes](datasheet/trim.png)

The bank puts the power peak at trim code 1 at ss_cold and ss_hot, 2 at tt and 4 at ff_hot, so it trims both ways at every corner. The tester's pick lands on the peak at tt and ss_hot, one code below at ss_cold, 0.046 dB short, and three codes below at ff_hot, 0.378 dB short, where codes 1 to 5 lie within 0.38 dB of each other. At tt the procedure picks the peak, where the macro draws 39.27 mW in all at full code at 52.4% drain efficiency (pa bench, schematic blocks with the extracted core).

## OFDM-like envelope

`make ofdm` plays an OFDM-like envelope through the decoder and the model, built with Verilator, because Icarus takes minutes over eight thousand codes. The envelope is 32 symbols of 64 adjacent subcarriers with random QPSK from a fixed seed, each symbol through a 256-point IFFT (four times oversampled), which gives 8,192 samples at 20 MS/s (410 us) in 5 MHz. Each sample's magnitude is scaled so that the peak maps to code 126 and rounded to the nearest code, code = round(126 |x| / max |x|). The envelope's peak-to-average ratio is 10.11 dB, its mean code is 34.9, and only 7.3% of the samples lie above code 63, carrying 27% of the output energy.

The bench clocks CLKC at 20 MHz, applies each code on a falling edge and reads the model's amplitude on the next, after the decoder has registered it. The target prints four figures. rms_error_pct is the RMS of the model's amplitude less the ideal envelope scaled to the model's full-code amplitude, over the RMS of that ideal envelope. pout_avg_dbm is the mean of amplitude squared over 100 ohm. papr_db is the peak-to-average ratio of the codes played. de_avg_pct is the total output power over the total drain power (VDD and VDD2, as in the full-code drain efficiency).

No transistor run gives drain efficiency at every code, so each sample's efficiency comes from the pa bench at tt by a fixed rule. From code 63 up it is linear in code between the transistor points at codes 63, 89 and 126 (61.8, 50.5 and 52.4% in the run above). Below code 63, where a fraction x = code / 63 of the array switches on VDD and the rest sits on ground, it is the ideal class-D switched-capacitor efficiency 4xQ / (4xQ + pi (1 - x)) scaled to meet the code-63 point, with the array's loaded Q of 3.51 (63 unit capacitors of 15 fF into Ropt 20 ohm at 2.4 GHz). That gives 50.8% at code 32 and 37.3% at code 16 at tt. The rule keeps the architecture's Ropt of 20 ohm, which the longer loop no longer gives exactly. Code 0 counts in neither sum.

| Figure | Value | Source |
|---|---|---|
| Samples | 8,192 at 20 MS/s | envelope |
| papr_db | 10.11 dB | envelope |
| rms_error_pct | 2.26% | model at tt |
| pout_avg_dbm | -1.43 dBm | model at tt |
| de_avg_pct | 54.6% | model at tt, with the pa bench at tt |

The figures come from `make ofdm` with the model's parameters at tt and the pa bench's figures at tt from the run of the tables. Most of the amplitude error is the model's INL at tt, which is under 0.6 LSB up to code 63 and up to 4.7 LSB above it.

## Layout

![The drawn core](lynsa_core.png)

The core holds 63 cap_mim_m3_1 units of 15 fF, each with a VDD2 pfet, a ground nfet and a low-threshold VDD nfet, drawn as 8 by 8 sites with point-symmetric unary quads. `make picture` draws the picture with KLayout from the core's layout. The other blocks are schematics. The decoder is placed and routed by the stock OpenROAD flow on sky130hd (`make flow`), with no violation and 0.120 ns of slack at both corners.

# Design failures

Each entry gives what failed, why, and what we changed. Figures name the run that showed them. "Scratch" means a bench run of our own outside the sign-off configuration, on schematics.

## Output stage and network

### VDD pull-up too weak at the end of its swing
The plan's nfet_01v8 VDD pull-up, with its body at VSS, showed 41 kohm um on the last 50 mV of its swing at ss_cold (DC operating point, scratch). Its source rises to VDD, so the body effect lifts the threshold close to the 0.86 V of gate drive that is left. We use nfet_01v8_lvt instead, which gives 7.9 kohm um at the same point. The plate-tied body that the plan allowed was not used, because it forward-biases into VDD whenever the cell sits on VDD2.

### Switches sized to the plan's resistance targets wasted power
With 14.4 um VDD2 pull-ups, 6 um ground switches and 16 um VDD pull-ups per cell (5, 2.5 and 8 ohm for the array at ss_cold), full code gave 7.9 dBm at 25% drain efficiency at tt with ideal gate drive (scratch). The plate's junctions and the pull-up's gate charge, drawn through VDD2, cost more than the switch resistance saved. A width sweep put the peak of efficiency at 7.2, 3 and 8 um (30%), which we took. The array now misses the plan's 5 ohm for the VDD2 pull-ups and the 0.6 pF plate budget, and both stay on the pending list.

### Switches at the architecture's resistance with the real predriver
Two more attempts on the switch and plate rows kept the drawn core's wiring and scaled its switches in the extraction, with the last predriver stages of each gate net scaled alike (scratch pa runs with the predriver before the skewed VDD path). Both miss the specification's 40 mW before any resistance row is met. At the architecture's targets (VDD2 pull-up 11.5 um, ground switch 2.5 um, VDD pull-up 14 um) tt gave 7.56 dBm at 46.3% drain efficiency, 40.3 mW in all (28.0 mW on VDRV), 10.8 LSB of INL and 32.4 degrees, and at ss_cold the output fell below the tester's ladder, because the stages ahead of the last ones were not scaled. Halfway there (8.4, 2.24 and 9.6 um) tt gave 8.71 dBm at 50.0%, 41.4 mW and 6.8 LSB, and ss_cold 2.51 dBm at 35.6% and 16.5 LSB. The present sizes gave 8.41 dBm at 55.3% and 36.7 mW with that predriver (CI sign-off run of commit 10c0cbb), so the switches stay as they are and the four rows stay open.

### Tuning bank could not reach the power peak
With the bank at TOP, seven 71 fF slices and ls 5.0 nH, every trim code lowered the output at every corner, so the best code was 0 and both trim rows passed only because the bank trimmed nothing (pa bench at tt, ss_cold and ff_hot). A shunt capacitance at TOP divides the array's own voltage, and with about 33 ohm of loop resistance the power peak needs less capacitance at TOP than the array alone. The bank now hangs on the L-match's shunt node OUT through its own pin TUNE, where it does not divide the array's voltage.

### Bank at the shunt node with the old sizes trimmed nothing
Moved to OUT as it was, the 71 fF bank with ls 5.0 nH and cm 1.62 pF changed the output by 0.03 dB over all eight codes (scratch, tt). Near 20 ohm a shunt capacitance at OUT barely changes the loop's reactance, and the output only peaks against shunt capacitance while the loop is inductive. We raised ls to 6.1 nH and made the slices 400 fF (296 fF steps once the open switch's share is counted). Full-code runs with ideal gate waves then put the best code at 3 (tt), 2 (ss_cold), 1 (ss_hot) and 5 (ff_hot) (scratch), and the pa bench puts it at 2 at tt.

### Open bank squeezes out cm
A Q of 30 at ss_hot needs 250 um switches, whose junction and overlap keep a quarter of each slice when it is open, so the open bank alone is 0.75 pF. cm fell to 0.16 pF, and most of the L-match's shunt capacitance is now the bank. With a 10 um gate pull-down the plate swing coupled through the switch's overlap and the open bank's Q fell to 25 at tt; a 60 um pull-down gives 53 (tune bench).

### Bank peak below the first step at the slow corners
With the extracted core the best trim code is 2 at tt and 4 at ff_hot but 0 at ss_cold and ss_hot (sign-off run), where the array and the bank's open slices both grow with the capacitors and the peak falls below code 0. A lumped estimate of the loop put the peak's shunt capacitance 0.2 to 0.4 pF higher at the high capacitor corner with ls 5.8 or 5.5 nH. Two attempts with the whole macro (scratch pa runs, nominal, all four corners) lowered cm to 0.05 pF and took ls to 5.8 and to 5.5 nH. ss_cold moved to code 1, but ss_hot stayed at code 0 in both (6.22 against 6.20 dBm at codes 0 and 1 with 5.8 nH, 6.28 against 6.23 with 5.5 nH), ff_hot fell from 4 to 3 at 5.5 nH, and INL at ss_cold rose to 15.6 and 16.7 LSB. AM-PM at tt improved only to 36.3 and 34.8 degrees. We kept ls 6.1 nH and cm 0.16 pF then. The row was met later by going the other way, with a longer loop (ls 6.8 nH) and cm cut to 20 fF together with the later pull-up turn-offs. The best code is now 1 at ss_cold and ss_hot, 2 at tt and 4 at ff_hot (sign-off run of 25a79d3, Later turn-offs with a longer loop).

### Bank switch stress near resonance
At TOP the bank saw 1.77 V of swing at ff_hot, and an open plate reached 2.1 V across a 1.8 V switch until a fixed capacitor under each plate held it to 0.58 of TOP (tune bench). At OUT the swing is about 1 V, the switch's own junction holds an open plate to 0.75 of TUNE (1.75 V at most), and the divider capacitor is gone (tune bench, 1.905 V worst across a device at ff_hot, which is a closed switch's gate at VDRV).

## Trim detector and comparator

### Detector hold too slow for the procedure
The first detector held PKO on 33 fF with a 100 kohm bleed. That time constant of 3.3 ns set its settling after PDRST, far beyond the 2.5 ns that a strobe at the seventh carrier cycle allows. A diode-connected nfet_01v8_lvt from a biased capacitive tap onto a 7 fF hold capacitor now settles in 2.2 to 2.4 ns at every corner (pkdet bench), because with the hold at a third of the tap capacitance one peak closes most of a step.

### Detector bias that did not follow the envelope
With a fixed resistive bias the tap rested at the same level whatever the envelope, and PKO reached its final level 0.6 ns later than now. The tap is now biased from a diode-connected replica through 11 kohm, which rectifies part of the RF and lowers the bias with the envelope within a cycle.

### Comparator kickback on the small hold capacitor
The comparator takes PKO through a pfet source follower into the StrongARM. Each strobe rise still pulled about 7 fC into the input pair's gates, the follower outputs dropped by about 50 mV, and PKO, with only the 7 fF hold behind it, moved by a sixth of that and took 0.7 ns to recover through the bleed. At each strobe PKO sat 0.8 to 2.5 mV high, and the comparator bench gave 1 to 8 wrong decisions out of 20 at 2 mV of overdrive. A cancelling nfet capacitor on each follower output, driven from CMPCK through 8.4 kohm of poly, now returns that charge, and the bench makes no wrong decision at any corner. Four tries failed on the way. The pair straight on CMPCK acted ahead of the input pair and raised the kick to 16 mV at ff_hot. Follower capacitors of 150 fF made the followers too slow for a THR step at ss_cold. The pair driven through two inverters acted too late. Pairs of 4.5 um with 6.2 kohm and of 3 um with 9.5 kohm missed 1 mV steps at ss_cold.

### Ladder floor above the detector at ss_cold
The tester's ladder began at 0.36 V, tuned on tt, where PKO at full code is about 0.44 V. At ss_cold PKO is only about 0.33 V, every strobe read low and the procedure had no code to pick (full sign-off run). A 10 mV ladder from 0.28 V to the 0.47 V of ff_hot needs more strobes than the pa bench's cycle budget holds. The first code's ladder now rises in 20 mV steps from 0.28 V, and later codes step 10 mV from the best level, so the picked code stays within one 10 mV step of the best.

### Detector slope and tap level at the crossed corners
The detector met its rows at the specification's four corners but missed at two crossings of its ranges. With ss devices at 0 C, VDD 0.855 V and low resistors and capacitors the slope was 0.284 against at least 0.3. With ff devices at 0 C, VDD 0.945 V and high passives the tap fell to -0.305 V against at least -0.3 V. Both came from the replica bias. Fed through 11 kohm, the replica had little gm, so much of the tap's RF reached the bias node. The bias rectified it and fell by about 75 mV between 0.6 and 1.0 V at RFSNS at ff_hot and at the low-passives crossing, which came straight off PKO's rise, and the tap rested low.

RREF is now 5.9 kohm instead of 11 kohm. The replica draws 42 uA at tt instead of 26 uA, the tap rests 25 to 50 mV higher, and at those two corners the bias falls about 10 mV less over the same amplitudes. The stronger replica alone lengthened PKO's approach after reset, so CB is now 27 fF instead of 43 fF and the bias follows the envelope sooner. The tap capacitor CT is unchanged. The figures below are schematic runs of the pkdet bench, at the specification's four corners with the sign-off configuration and at the six crossings with the configuration of the crossed-corner record. Each cell gives the figure before and after the change.

| Corner | Slope | Lowest tap (V) | Settling (ns) | Error at the first strobe (mV) |
|---|---|---|---|---|
| tt | 0.364 to 0.384 | -0.262 to -0.244 | 1.97 to 2.11 | 0.72 to 1.22 |
| ss_cold | 0.412 to 0.418 | -0.265 to -0.253 | 2.19 to 2.28 | 1.58 to 1.96 |
| ss_hot | 0.415 to 0.421 | -0.289 to -0.271 | 2.36 to 2.38 | 2.22 to 2.31 |
| ff_hot | 0.310 to 0.343 | -0.253 to -0.230 | 1.81 to 2.00 | 0.45 to 1.11 |
| ss_cold_supply_high | 0.414 to 0.423 | -0.242 to -0.223 | 2.24 to 2.30 | 1.56 to 1.82 |
| ss_cold_passives_low | 0.284 to 0.318 | -0.185 to -0.179 | 1.82 to 1.99 | 1.03 to 2.31 |
| ff_hot_supply_low | 0.308 to 0.339 | -0.272 to -0.257 | 1.83 to 1.99 | 0.60 to 1.39 |
| ff_cold_supply_high | 0.303 to 0.337 | -0.228 to -0.209 | 1.79 to 2.00 | 0.40 to 1.21 |
| ff_cold_supply_low | 0.301 to 0.333 | -0.250 to -0.238 | 1.81 to 1.99 | 0.57 to 1.57 |
| ff_cold_passives_high | 0.442 to 0.450 | -0.305 to -0.284 | 2.34 to 2.31 | 1.87 to 1.69 |

PKO now sits 19 to 55 mV higher than before. The pkdet bench's VDD draw per detector rose from 26 to 42 uA at tt and from 35 to 56 uA at ff_hot, and the powerup bench's VDD current with the driver rail absent rose by 5 to 15 uA. Every row of the cmp and powerup benches holds at all ten corners. Sweeps of a scratch copy of the bench showed why the other sizes stay. With the old bias, a longer RTAP, a longer bleed or a larger hold raised the slope by 0.009 to 0.018 at the low-passives crossing but left PKO 3.0 to 3.4 mV short at the first strobe at ss_hot, and a larger CT lowered the tap further.

## Predriver and clock tree

### Runt pulses after a VDD period at ss_cold
The first predriver passed the mode-change bench at tt and ff_hot but gave 5 runt plate pulses at ss_cold (modechange bench). Its dead times there are 55 to 60 ps. The last VDD2 pulse was grounded with the VDD mode's timing and stopped near 0.7 V, and the first VDD2 pulse after a VDD period reached only 0.7 to 1.06 V, because the inner nodes of the VDD2 request gate drained during VDD mode.

### Driver energy far over budget
The first predriver and tree switched 4.32 pF on VDRV at full code (drvenergy bench, tt), 33.9 mW in the whole macro and 49 mW in all against the specification's 40 mW (full sign-off run). Each unary unit cost 0.20 pF, of which 0.13 pF were predriver internals clocked every cycle, and the tree 0.95 pF. The leaner predriver and tree switch 2.84 pF (drvenergy bench, tt), and the macro draws 36.3 mW at full code (pa bench, tt). That is still far from the design review's 1.8 pF.

### Leaner predriver, first attempts
To cut the driver energy, GV was moved to a static inverter behind a clock-timed request, with the ground turn-on delayed by mode. Several faults came up on the way (edges and modechange benches, scratch configurations). The HI flip-flop's 0.42 um slave drove a 6 um nfet in the GV request, so at tt the held bit sat at 0.5 to 0.9 V for cycles and a mode change gave a VDD2 runt. We took HI out of the GV request and made the slaves 3/2 um on data and 2/1.2 um on the clock. At ss_cold the clock's low phase is about 100 ps and the slaves floated while it was high, so we added keepers. An always-on 0.42 um keeper overpowered the slave and held the power-up state, so the keepers are clocked. A keeper fed from the heavily loaded held bit lagged and pulled a half-written bit back, missing HI down for three cycles at ss_cold, so each keeper has its own small inverter. On a VDD to VDD2 change the two 0.42 um gates that block GP released it inside the run window and gave a short GP pulse, a runt at tt, so they are now 4/1 and 2/3 um. A 0.5 um ground delay nfet left GN at about 1 V in VDD mode at ss_cold, the plate never returned to ground and the VDD duty reached 82%. It is 0.57 um now. Wider masters fixed the mode changes at ss_hot but could no longer overwrite a power-up state at ss_cold, so we went back.

### Units that never turned off
With the leaner predriver the chip bench at tt gave 12 order errors, and every code up to 63 came out near the amplitude of code 63 (chip bench, tt). A unit whose EN was low fired like an enabled one. The 0.42 um clocked input stage of the master could not pull its output across the slave's 3/2 um inputs within CK's high phase, so a bit held high from power-up was never overwritten, and the keeper restored it each cycle. The mode-change bench missed it because it counted only runts. The masters' input stages are now 1.5/1.0 um and their inverters 1.0/0.6 um, the chip bench gives no order error at tt, and the mode-change bench also counts pulses of a unit whose EN has been low for two cycles. Masters of 1.0/0.6 um, or a stronger clock inverter for the flip-flops, gave more runts at ss_cold and ss_hot (modechange bench).

### Mode changes at the slow corners
With the leaner predriver and its wider masters the modechange bench shows three runts and 16.5 fC from VDD2 into VDD at ss_cold, and two runts at ss_hot. The flip-flops' clock inverter lags CK by about 97 ps at ss_cold, so the slaves have only about 90 ps to write, and the first VDD2 pulse after EN rises is short. At the change that raises EN and lowers HI together, HI is taken a cycle late. This stays open.

### Mode changes with the skewed VDD path
The skewed VDD path raised the runts from 4 and 7 to 7 and 12 at ss_cold and ss_hot (CI sign-off run of commit adee83a). Scratch copies of the modechange deck with three variants gave 6 and 6 runts and 19.7 fC at ss_cold with the flip-flops' clock inverter left at 2 um, where the edge offset grew to 8.3 ps, 8 and 17 runts and 26.3 fC with a separate 3.5/1.5 um inverter for mid_clock, and 7 and 13 runts and 25.5 fC with the refinement described under the skewed VDD path. The kept version gives 10.3 fC at ss_cold and none at ss_hot. Every gate added on CK slows the clock tree's output at the slow corners, and the slaves' window to write shrinks with it, which points at the tree's last stage. A stronger tree was not tried, because total power at tt was then 39.6 mW against the specification's 40 mW.

### Held-bit inverter at the slow corners
With the later turn-offs the modechange bench gives 3 runts and 9.61 fC at ss_cold and 1 runt at ss_hot (sign-off run of 25a79d3). Scratch copies of the deck with the flip-flops' nodes saved show why. In both HI changes that gave runts at ss_cold, the new bit reached high_master about 30 ps after CK fell, the slave did not finish in that low phase, and it wrote high_held_bar about 110 ps into the next one. high_held then fell through its 0.8 um nfet 156 to 174 ps into CK's high phase, inside that cycle's pulse, and the runt is a VDD2 pulse that runs straight into a VDD pulse. A stronger held-bit inverter moved the misses instead of removing them.

| high_held's inverter (pfet/nfet) | Runts at tt, ss_cold, ss_hot | Charge at ss_cold and ss_hot |
|---|---|---|
| 1.5/0.8 um (kept) | 0, 3, 1 | 9.61 and 0 fC |
| 1.5/1.2 um | 0, 3, 1 | 9.62 and 6.51 fC |
| 1.5/1.6 um | 1, 3, 1 | 9.66 and 6.85 fC |
| 1.5/2 um | 1, 4, 2 | 9.62 and 7.14 fC |
| 2.5/1.2 um | 0, 2, 2 | 6.34 and 7.74 fC |
| 3/1.6 um | 0, 0, 2 | 1.30 and 7.52 fC |

The wider inverter loads high_held_bar, so the slave's write slips further and its clocked keeper pulls a half-written bit back at CK's rise (3/1.6 um at ss_cold). The chain from HI to high_held takes more than CK's low phase at the slow corners, so the held bit lands inside a pulse whatever the inverter. The next entry shortens the chain at its start instead.

### Masters' window at the slow corners
The masters write while CK is high and clock_bar is low. clock_bar falls through a 1 um nfet, 90 ps after CK rises at ss_cold and 97 ps at ss_hot (scratch modechange decks with the flip-flops' nodes saved), so the masters lose almost half of CK's high phase and a late HI reaches high_master only after CK falls. A 1.5 um nfet brings that fall to 68 and 73 ps. On its own it also starts mid_clock earlier and moves the VDD plate's rise, so mid_clock's clock_bar pfet was narrowed to hold the edges where they were. Runts and charge come from scratch copies of the modechange deck, offsets from the edges deck at the four corners and three crossings, all on the cells of commit 25a79d3.

| clock_bar's nfet | mid_clock's clock_bar pfet | Runts at tt, ss_cold, ss_hot, ff_hot | Charge at ss_cold and ss_hot | Largest edge offset |
|---|---|---|---|---|
| 1 um | 4 um | 0, 3, 1, 0 | 9.61 and 0 fC | 2.8 ps |
| 1.5 um | 4 um | 0, 2, 0, 0 | 0 and 0 fC | 8.8 ps (ss_hot) |
| 2 um | 4 um | 0, 2, 0, 0 | 0 and 0 fC | 10.7 ps (ss_hot), VDD duty 56.3% at ss_cold |
| 1.5 um | 3 um | not run | | 6.6 ps (ss_cold, supply 5% high) |
| 1.5 um | 2.5 um (kept) | 0, 1, 1, 0 | 0 and 0 fC | 3.9 ps (ss_cold, supply 5% high) |
| 2 um | 2.5 um | not run | | 6.8 ps (ss_cold, supply 5% high) |
| 2 um | 2 um | 0, 1, 2, 0 | 0 and 0 fC | 2.5 ps |

Other stages of the chain did not help. Master inverters of 2/1.2 um for HI moved high_master by 3 ps and left 3 and 2 runts at the slow corners, and with EN's master inverter widened too the charge at ss_cold rose to 15.6 fC and a disabled unit fired once at ss_hot. On top of the kept sizes, HI's slave clock nfet at 2 um gave 2 and 1 runts with 6.5 and 8.0 fC, and its data nfet at 3 um as well 3 and 1 runts with 10.0 and 5.9 fC. The runt left at ss_cold is the first VDD2 pulse after a VDD period. GV's last pulse ends as CK rises, so high_allowed and high_blocked release GP's request about 100 ps after run_bar has fallen, and run_bar rises again before GP has fallen below 1.25 V. Wider high_allowed pfets (6 and 8 um, with high_blocked's nfet at 4 and 5 um) load high_held_bar and gave 2 and 5, and 1 and 5 runts at ss_cold and ss_hot.

The sign-off run of commit 0b17c23 (schematic blocks, extracted core) confirms the kept sizes. The modechange bench counts 1 runt at ss_cold and 1 at ss_hot and no charge at any corner, so review_mode_shoot is met. The staircase rises at every step at all four corners, and the edges rows, total power (39.27 mW at tt) and the other met rows hold. At a change from VDD to VDD2 the first VDD2 pulse still falls short at the slow corners, with the held bit already settled, and review_mode_runts stays open.

### Edges bench paired different pulses
At ss_cold the path from the clock to the plates approaches a carrier period, so the edges bench took the VDD plate's pulse from one cycle and the VDD2 plate's from the next, and its measure found no crossing (full sign-off run). The bench now takes the VDD plate's pulse that starts within half a period of the VDD2 plate's pulse, and prints figures at every corner (edges bench).

### First pulse after power-up
A unit's first pulse after the simulation starts reaches only 87% of VDD2 at ss_cold and 71% at ss_hot, because the flip-flops start from the operating point. Later pulses after EN rises do not show it. The modechange bench therefore makes its first change after five carrier cycles and counts runts from 1.7 ns.

### Total power on the best trim code
At tt the procedure picks trim code 1, but the best code is 2, and there the macro draws 40.49 mW at full code against the specification's 40 mW (pa bench, extracted core). The bench measured power only on the picked code, so the miss stayed hidden until it printed full code on the best code as well. Trim 1 gives 39.55 mW and trim 3 41.23 mW. VDRV takes 25.9 mW on every trim code, and VDD2 rises from 13.6 to 14.6 mW between trims 1 and 2 (scratch copy of the pa bench's code runs, the same figures to 0.01 mW).

A scratch copy of the drvenergy deck at tt with every stage of U0's predriver on its own ammeter shows where the driver charge goes. Of 292 fC a cycle, the GP stage takes 106, GN 60, run 35, high_drive 34, clock_bar 29 and run_bar 23, and the tree 0.74 pF in all (251 fC a cycle into its trunk and 63 fC into each unit's CK). Charge through a pull-up while its node falls, or through a pull-down while it rises, is under 1.5 fC a cycle at every predriver stage and 14 fC in the tree's trunk, so there is no crowbar current worth cutting and the power is node capacitance. In VDD2 mode the request stack of GV still switches two 7.5 um gates, run's and GP's, and GN turns off 30 ps after the VDD2 pull-up turns on, which costs VDD2 a crowbar current through the ground switch.

Five changes to the predriver were tried, each with the edges deck at all four corners (scratch copies with the signoff start-up file) and the drvenergy deck at tt. None was kept.

| Change | Saving at tt | What broke |
|---|---|---|
| Request stack reordered to run, GP, mid_clock from the output, so that run's and GP's gates see a floating source in VDD2 mode | VDRV 0.74 mW, total 40.02 mW on trim 2 (scratch pa code runs) | offsets 5.7, 7.1, 6.8 and 9.3 ps at tt, ss_cold, ss_hot and ff_hot, INL at code 89 from 2.26 to 3.44 LSB, phase spread from 26.7 to 32.7 degrees. With run's inverter (1.65 and 0.6 um) and GP's driver (7.3 and 4.2 um) narrowed to restore the edges, the VDD plate never crossed half of VDD at ss_cold and the VDD duty was 66.7% at ss_hot |
| GP's device at the top of the stack, run's at the bottom | VDRV 0.51 mW, VDD2 0.13 mW more | offsets 7.2 and 7.3 ps at ss_cold and ss_hot, 8.0 and 8.7 ps at ss_cold with GP's driver narrowed to 7.3/4.2 and 6.9/4.0 um |
| A second pull-up for run in VDD2 mode only, two 2 um pfets gated by run_bar and high_blocked | VDD2 0.90 mW, VDRV 0.63 mW more | the VDD2 plate never crossed half of VDD2 at ss_cold and ss_hot, and the offset at ff_hot was 8.3 ps. 4 um pfets failed the same way at the slow corners |
| GN's pull-up split, 3.5 um always and 2 um behind a switch that is on in VDD mode only | VDD2 0.33 mW, VDRV 0.05 mW | the VDD2 plate falls only when GN turns on, so its duty grew to 63% at ss_cold, with offsets of 8.1 to 9.5 ps at ss_cold, ss_hot and ff_hot |
| A second pull-down for GN in VDD2 mode only, two 2 um nfets gated by run and high_held | VDD2 0.15 mW, VDRV 0.42 mW more | VDD duty 55.6% and offset 5.8 ps at ss_cold |

Each of these savings changes the load or the threshold around run, GN or GV's request, and the plate edges follow them by more than the few picoseconds that the offset and duty rows leave. Run's slow fall sets when GN turns on, and a run nfet 14% narrower already gives a runt at ss_cold (Ground switch gate a runt at ss_cold). The row stays open until a predriver can be timed without that slow edge.

The row was met in the end from the output side. With the later turn-offs and the longer loop (Later turn-offs with a longer loop) the best code and the picked code at tt are both 2, where the macro draws 39.29 mW (sign-off run of 25a79d3).

## Whole macro

### Whole-circuit runs near the time-out
The leaner predriver has 78 transistors where the first had 62, and the whole circuit now costs 10 to 11.6 CPU seconds a carrier cycle. A staircase run of 135 cycles at ff_hot needs about 26 CPU minutes, and in a second CI run on a loaded machine it passed the 30 minutes that the pa, staircase and chip benches allowed, so the row gave no value. These benches now allow 60 minutes.

### AM-PM, first circuit
With the first predriver the macro showed 13.7 degrees of phase spread from code 16 to code 126 at tt (full sign-off run), against 10, and 18.8 degrees with the leaner predriver of the second stop. Doubling the GN driver, the GV driver or the VDD pull-ups each left the VDD-mode codes alone spread by 11 to 13 degrees (scratch). The cause was then not found; the next entries find it.

### Full-code power against the phase clock's duty
Every bench drives CKIN with exactly 50% duty and 25 ps edges, and the documents did not say so. At ss_hot the full-code output depends steeply on that duty. A scratch copy of the pa bench's full-code run at ss_hot on trim code 0, with the cells of the sign-off run of c91df9b and only the source's high time changed, gave these figures.

| CKIN duty | Pout (dBm) | Drain efficiency (%) |
|---|---|---|
| 48% | 1.29 | 28.7 |
| 49% | 4.39 | 41.5 |
| 50% | 5.59 | 47.5 |
| 51% | 6.28 | 51.2 |
| 52% | 6.72 | 54.3 |

At ss_hot a clock 1% short of half a period fails the specification's 5 dBm, and a longer high time raises the output. The cause is the short conduction of the pull-ups in the next entry. No bench row bounds the duty. The README and the datasheet name the measurement clock.

With the later turn-offs and the longer loop of the entry after next, the same runs at ss_hot on trim code 1 (cells of commit 25a79d3) give 5.72, 6.27, 6.65 and 6.93 dBm at a duty of 48, 49, 50 and 52%, so a 48% clock still meets the 5 dBm there.

### Pull-ups that turn off long before the ground switch
Under the tank's current a plate between its switches does not hold its level. It falls as soon as its pull-up turns off, so what counts is how long each pull-up conducts, not where the plate crosses half its supply in the edges bench, which drives two units with a tenth of the load current. Scratch copies of the pa bench's full-code and code-63 runs (the sign-off configuration's cells with the extracted core, U14's gate nets saved, crossings of half of VDRV) showed the gaps below.

| Corner | GP off to GN on (ps) | GV off to GN on (ps) | VDD2 pull-up on (ps of 417) | VDD pull-up on (ps of 417) |
|---|---|---|---|---|
| tt | 41 | 60 | 153 | 137 |
| ss_cold | 55 | 81 | | |
| ss_hot | 65 | 84 | 120 | 106 |
| ff_hot | 32 | 48 | | |

At ss_hot GP's low pulse reaches only 0.18 V, and with a 48% clock it is 78 ps wide and reaches 0.50 V, so the plate peaks at 0.97 V. That is the steep loss against the duty above. The turn-on paths are longer than the turn-off paths. GP turns on 274 ps after CK rises at ss_hot, through run_bar, high_drive's series pfets and GP's nfet, and turns off 166 ps after CK falls, through run_bar, high_drive's 2.54 um nfet and GP's pfet.

We narrowed high_drive's nfet to 1.5 um and GV's request pfet from 9 to 6 um, so that both pull-ups turn off later, 15 to 31 ps before GN rises on VDD2 and 26 to 55 ps on VDD. A `signoff run` of that variant on 2026-12-21 (schematic blocks, extracted core, the variant not committed) gave these figures against the kept circuit's sign-off run of c91df9b.

| Figure | Kept | Later turn-off |
|---|---|---|
| Full-code power, worst corner (ss_hot) | 5.59 dBm | 7.26 dBm |
| Full-code drain efficiency, worst corner (ff_hot) | 44.8% | 46.2% |
| Full code at ss_hot with a 48% and a 49% clock (scratch, trim code 0) | 1.3 and 4.4 dBm | 6.2 and 6.8 dBm |
| Transistor INL at tt, ss_cold, ss_hot and ff_hot | 2.26, 5.25, 6.05 and 1.34 LSB | 3.76, 3.75, 3.58 and 1.07 LSB |
| Model INL, worst (ss_cold) | 7.34 LSB | 9.43 LSB |
| Staircase falls at ss_cold and ss_hot | 2 and 2 | 2 and 0 |
| AM-PM and plate shift at tt | 26.7 deg and 47.0 ps | 26.3 deg and 42.7 ps |
| Mode-change runts at ss_cold and ss_hot | 7 and 12 | 3 and 1 |
| Best trim code at ss_cold and ss_hot | 0 and 0 | 1 and 1 |
| VDD duty at ff devices, 70 C, supply 5% low (crossed corners) | 44.1% | 45.8% |
| Total power at tt, picked trim code | 39.55 mW (code 1) | 42.38 mW (code 2) |

The edges bench kept every row at every corner, with the VDD2 duty at 54.2% at ss_cold. At tt the output rose by 0.8 dB to 9.14 dBm at 48.8%, and with the driver rail still at 25.6 mW total power at full code failed the specification's 40 mW, a row that the circuit of then met. We did not keep it at that loop (see the next entry). Two lighter variants in scratch full-code runs at tt did not close the power either. The VDD path alone (request pfet 6 or 7 um) left full code as it was but made a VDD cell too strong against the short VDD2 pulse, with the largest INL at 3.5 to 10.0 LSB over the corners (scratch code runs). High_drive's nfet at 2.0 um and the request pfet at 7 um, with the request's run and GP nfets narrowed from 7.5 to 5 um to save driver charge, gave 39.72 mW on trim code 1 and 40.79 mW on trim code 2. The output stage's conduction can be fixed only together with the driver's capacitance, which is 3.3 pF against the design review's 1.8 pF.

### Later turn-offs with a longer loop
The later turn-offs raise the output at tt by 0.8 dB, so total power had to come down somewhere else. Scratch full-code runs of the pa deck at tt (the sign-off configuration's cells with the extracted core, trim code 2, the later turn-offs in every row) tried the driver, the VDD2 pull-ups and the loop.

Smaller driver stages each saved little. The request's run and GP nfets at 6 um with mid_clock's nfet at 10 um saved 0.35 mW but put the VDD duty at 43.6% at ff_hot and 41.9% at ff devices, 70 C and the supply 5% low (edges deck). GN's stage at 4.5/2.9 um saved 0.25 mW and, with the earlier turn-offs, kept the edges rows with an offset of 4.0 ps at tt. clock_bar's and mid_clock's pfets at 3 um saved 0.14 mW, and with the earlier turn-offs the VDD duty fell to 44.4% at ff_hot. The slaves' clock devices at 1.5/0.9 um saved 0.12 mW and were not run in the edges deck. Tree slices of 3.5/1.75 um cut 0.93 mW, partly through a lower output, and slices of 3/1.5 um with a 10.5/5.25 um trunk (tried with the 4.5 um pull-ups below) left the VDD plate a runt at ss_cold. Together the stages that kept their rows save well under the 2.4 mW needed.

Narrower VDD2 pull-ups cut both the gate charge and the output, but the VDD2 cells then fall behind the VDD cells. The extraction's pfets were scaled with GP's stage at 6.2/3.6 um (scratch code runs at all four corners).

| VDD2 pull-up | VDD half of the turn-offs | Total power at tt | Largest transistor INL |
|---|---|---|---|
| 6 um | yes | 42.39 mW | 3.76 LSB (sign-off run of the variant) |
| 4.5 um | yes | 40.25 mW | 7.03 LSB (ss_cold) |
| 4 um | yes | 39.34 mW | 8.46 LSB (ss_cold) |
| 4.5 um | no | 40.19 mW | 13.06 LSB (ss_hot, code 63) |

A longer loop carries less current for the same drive, so the output falls and the drain efficiency rises. It also moves the power peak to less shunt capacitance, which a smaller cm gives back.

| ls | cm | Total power at tt | Best trim code at ss_cold, ss_hot and ff_hot |
|---|---|---|---|
| 6.1 nH | 0.16 pF | 42.39 mW | 1, 1 and not run |
| 6.4 nH | 0.16 pF | 41.21 mW | 1, 1 and 4 |
| 6.7 nH | 0.16 pF | 39.93 mW | 0, 0 and 3 or 4 |
| 6.6 nH | 20 fF | 40.07 mW | 1, 1 and 4 |
| 6.7 nH | 20 fF | 39.68 mW | 1, 1 and 4 |
| 6.8 nH | 20 fF | 39.29 mW | 1, 1 and 4 |

We kept the later turn-offs with ls 6.8 nH and cm 20 fF, where the best code at tt is 2 and a pick of 3 would still draw 39.69 mW. The sign-off run of commit 25a79d3 (schematic blocks, extracted core) gave these figures against the sign-off run of 585f714.

| Figure | Before | Now |
|---|---|---|
| Full-code power, worst corner (ss_hot) | 5.60 dBm | 6.65 dBm |
| Full-code drain efficiency, worst corner (ff_hot) | 47.1% | 50.0% |
| Total power at tt, picked and best trim code | 39.56 mW (code 1) and 40.50 mW (code 2) | 39.29 mW (code 2 for both) |
| Best trim code at ss_cold, ss_hot, tt and ff_hot | 0, 0, 2 and 3 | 1, 1, 2 and 4 |
| Trim loss, worst corner (ff_hot) | 0.172 dB | 0.381 dB |
| Transistor INL at tt, ss_cold, ss_hot and ff_hot | 2.25, 5.26, 6.06 and 2.10 LSB | 4.10, 4.67, 4.54 and 1.02 LSB |
| Model INL, worst (ss_cold, trim code 3) | 7.34 LSB | 10.29 LSB |
| AM-PM and plate shift at tt | 26.7 deg and 47.0 ps | 28.3 deg and 46.0 ps |
| Staircase falls at ss_cold and ss_hot | 2 and 2 | 1 and 0 |
| Mode-change runts at ss_cold and ss_hot, charge at ss_cold | 7, 12 and 10.3 fC | 3, 1 and 9.61 fC |
| Driver's switched capacitance at tt | 3.33 pF | 3.30 pF |
| VDD duty at ff devices, 70 C, supply 5% low (crossed corners) | 44.1% | 45.7% |

With the cells of 25a79d3 the pull-ups at tt turn off 22 ps (VDD2) and 38 ps (VDD) before GN turns on, and the VDD pull-up turns on 47 ps after GN turns off (scratch pa runs at full code and code 63, U14's gate nets). The cost is linearity at tt and in the model. The transistor INL at tt rose from 2.25 to 4.10 LSB at code 89, and the model's INL, which runs trim code 3 at every corner, rose to 10.29 LSB at ss_cold. At ff_hot the procedure picks code 1 where code 4 is best, 0.38 dB apart, inside the 1 dB that the trim row allows.

## Linearity of the output stage

### Dead time and floating plates under load
Runs of the whole macro at tt with the plates and gate nets of U0 and U14 saved (scratch, schematic, codes 16, 63, 89 and 126, cycles 6 and 7) show where the first circuit loses linearity. On VDD the ground switch's gate GN crossed 0.5 V 41 to 44 ps before GV reached the VDD pull-up's threshold, and GN rose over 116 ps (10 to 90%), because the break-before-make came from slowing that edge. On VDD2 the gaps were 12 ps at the rising plate and 19 ps at the falling one. While both switches are off the plate follows TOP, so it moves with the tank current. The VDD plate's rise took 52 ps at code 16 and 109 ps at code 63, and its centre came 11 ps earlier at code 63 (462.6 against 473.9 ps after the clock edge). Under the tank current the VDD plate held 0.889 V high and 0.009 V low at code 16 but 0.851 V and 0.058 V at code 63, and the VDD2 plate 1.584 V and 0.110 V at code 126. A VDD plate reached 91% of an ideal square wave's fundamental at code 16, 79% at code 63, and a VDD2 plate 74% at code 126, so a VDD2 cell delivered 1.81 times a VDD cell instead of 2.

### What a linear array needs
Scratch runs of the core and the load with ideal gate waves (linear ramps through 100 ohm, every unit driven) separated the causes at tt. With the first core (7.2, 3 and 8 um switches) and 20 ps edges even a zero or negative dead time left 13 degrees between code 63 and code 126 and put code 63 4 LSB above the line: a VDD2 plate swings twice as far through switches of similar strength, so its edges cross their midpoint about 10 ps later, and its pull-up droops more under the tank current. Delaying every VDD-mode edge by 12 ps brought AM-PM to 1 to 3 degrees, and a stronger VDD2 pull-up (12, 4 and 8 um) brought INL within 1 LSB at all four corners. Slower edges need overlap instead of dead time: with 80 ps ramps whose midpoints are 25 ps apart, 7, 2.5 and 4 um switches and Ropt 30 ohm gave INL within 0.83 LSB at every corner and 3.4 degrees at tt, at a drain efficiency of 35%. The loop's tuning matters as much as the drive. With the first predriver and the bank network, AM-PM at tt was 42 and 27 degrees at ls 6.1 and 4.7 nH, and with the leaner predriver 22.6, 14.5 and 8.2 degrees at ls 6.1, 5.3 and 4.7 nH (scratch macro runs), because a more inductive loop carries more current at the switching instants.

### Edge speed costs driver power
An inverter at fanout 4 takes 75 ps at tt and 105 ps at ss_cold in this kit (scratch calibration, L = 0.15 um with junction areas). Switch-gate edges of 30 ps need last stages at fanout 2, about 300 fF switched a unit every cycle and 5 pF for the macro, 39 mW on the driver rail alone. The extracted gate nets add 17 fF each after the core was redrawn (44 fF in the first drawing), which switches about 0.6 pF more at full code. We therefore kept edges near 80 to 100 ps and tried to get linearity from timing and overlap.

### Leaner predriver, second round
Three predrivers were tried, each with codes 16 to 126 on the whole macro at tt (scratch). The first derived early and late run signals from an inverter chain and combined them in the last stages' inputs; with fanout-4 stages of 75 ps the late signal came 60 to 70 ps after the early one and the plate's duty drifted to 60 to 70%. The second (62 transistors, one run gate on CK, a skewed ground path, a static interlock between the pull-ups and the VDD path one inverter later) met INL within 1.02 LSB and 7.6 degrees at tt with an estimated network of Ropt 40 ohm, but in the macro with the bank network and the extracted core it gave 9.2 dBm at 52% drain efficiency at full code, 27% at code 63 (de_ratio_6db 0.51 against 0.7), 20.6 degrees, 3.6 LSB at code 63 and 43.9 mW in all (pa bench, tt). On VDD its GV path was one stage longer than GN's, so GN turned on 75 ps before GV turned off (crowbar current from VDD) and turned off 45 ps before GV turned on (a floating plate). The third made GN wait for GV on VDD, once through GV's own driver input and once through a two-stage hold. Either way the VDD path no longer fit in half a carrier period and the VDD plate lost its ground phase (0.18 to 0.28 V of output at code 63 against 0.43 V). In every version a VDD2 pull-up and a ground switch share the same parity of stages from the clock and a VDD pull-up does not, so the VDD mode either overlaps at one edge and floats at the other or is a whole stage late. We went back to the first predriver, which keeps VDD mode efficient (57.5% at code 63, pa bench, tt) and leaves AM-PM open.

### Mode changes with narrow interlock gates
The second-round predriver's interlock gates were minimum width and settled after CK's low phase at a VDD to VDD2 change, so three VDD2 pulses peaked at 1.0 to 1.1 V (modechange bench, tt). At 1 and 1.5 um they settled in time and the bench counted no runt. That predriver was not kept.

### Ground switch gate a runt at ss_cold
On VDD the ground switch waits for run to fall, and run falls through one 0.57 um nfet so that GN turns on after GV turns off. That delay comes from a slow edge, so it grows at the slow corner while run's rise stays fast. In the edges bench at ss_cold (scratch copy of the sign-off deck, schematic predriver, extracted core) GN of the VDD unit rose for 125 ps, peaked at 1.05 V and fell again, and the VDD plate swung only between 0.37 and 0.84 V, which the bench reads as a duty of 74%. At ff_hot the same delay is short and the duty is 44%. Widening that nfet to 0.75 and 0.95 um (scratch copies of the edges deck) cut the offset at ss_cold from 11.1 to 3.8 and 2.5 ps but brought the VDD duty to 38 and 32% there and to 38 and 35% at ff_hot, so no width of it serves both corners. The fix is a delay made of fast edges, as the architecture's linearity section asks, which the second predriver round tried without keeping VDD mode efficient. The rows review_duty_vdd and review_edge_offset stayed open until the skewed VDD path below. The same runt makes a VDD cell add little at the slow corners, so the largest INL is 14.6 LSB at ss_cold and 9.1 LSB at ss_hot, and the staircase falls where B0 and B1 hand over to a unary unit (codes 56 to 57 and 59 to 60 at ss_cold, 59 to 60 at ss_hot, sign-off run), which stay open with it.

### Ground delay from fast edges, third round
Three more predrivers tried to delay GN on VDD with fast edges instead of run's slow fall (scratch copies of the edges deck with the extracted core, all four corners). The present predriver gives offsets of 8.5, 11.1, 12.2 and 8.6 ps and VDD duties of 46.6, 73.9, 53.6 and 44.0% at tt, ss_cold, ss_hot and ff_hot in the same runs.

The first let run fall on VDD only once mid_drive_bar had risen, through three 3 um nfets in series (run_bar, mid_drive_bar, high_blocked), so that GN waits for GV's driver to turn. At tt the offset grew to 39 ps with a VDD duty of 51.5%, and at ss_cold and ss_hot GN never rose (0.02 V). The ground path on VDD is then five stages from CK's fall (clock_bar, mid_clock, mid_drive_bar, run, GN), and at ss_cold mid_drive_bar rose only as run_bar fell again for the next pulse, so run never saw both.

The second added a transmission-gate copy of CK, a non-inverting stage as slow as an inverter, so that GV falls one stage earlier and the two edges of the VDD plate get the same number of stages. The copy fed a fourth nfet and a 4 um pfet of mid_drive_bar. With 1 and 2.5 um gates the four-high stack left mid_drive_bar above 1.3 V and GV never rose at tt, and with a 20 um gate the extra load pulled the clock tree's output down to a swing of 0.36 to 1.18 V. The tree cannot drive a second gate load in each unit without its own redesign.

The third fed GN back onto run's fall (an nfet gated by GN in series with one gated by run_bar, 0.42 and 1 um) so that a late GN still completes its swing. The extra devices load run before GN reaches a threshold, so GN peaked lower at ss_cold (0.98 and 0.84 V against 1.06 V), the VDD duty at ss_hot rose to 57.7 and 69.7%, and tt and ff_hot barely moved (offset 9.2 to 10.6 ps, duty 43.7 to 47.3%).

The VDD pull-up's gate has the other parity of stages from CK than GN and GP, so with one clock phase a VDD-mode interlock costs a whole stage, which does not fit the half period at ss_cold, and a half-stage delay needs a second clock phase. A clock tree that delivers CK and its complement with matched delay, so that GV is timed from the complement, stays the clean fix. These three count as attempts on review_inl_transistors and staircase_monotonic, whose falls come from the same runt. None was run on the pa or staircase bench, since none brought GN to a full swing at ss_cold. The next entry is what we kept.

### Skewed VDD path
What the third round missed was speed in GV's own path. Timing one VDD unit at tt (scratch edges deck) showed GV rising 267 ps after CK's rise and falling 155 ps after its fall, while GN rose 194 ps after the fall, so the VDD plate's centre sat late and only run's slow edge held GN back long enough. We skewed the path instead of adding a stage. On the turn-off edge clock_bar's pfet (2 to 3.5 um), mid_clock's nfet (2 to 3.5 um), the request's pfet (6 to 9 um) and GV's nfet (4 to 6 um) are wider, and on the turn-on edge the request's three-high stack (3 to 7.5 um) and GV's pfet (10 to 20 um). GV then turns off early enough that run's nfet can be stronger (0.57 to 0.72 um) and GN reaches 1.36 V at ss_cold instead of peaking at 1.06 V. At 0.62 um GN is a runt at ss_cold again, so the width keeps that margin.

In the CI sign-off run of commit adee83a (extracted core) the edges bench gives offsets of 3.0, 0.9, 0.8 and 2.0 ps and VDD duties of 46.9, 50.0, 47.7 and 45.8% at tt, ss_cold, ss_hot and ff_hot, so review_edge_offset and review_duty_vdd are met. At the crossing of fast devices at 70 C with the supply 5% low the VDD duty is 44.1% (crossed corners). The largest INL fell from 14.6 to 5.2 LSB at ss_cold, from 9.1 to 6.1 at ss_hot and from 3.2 to 2.3 at tt, but rose from 0.8 to 1.3 LSB at ff_hot. AM-PM at tt fell from 38.0 to 26.7 degrees, the plate shift from 56.9 to 47.0 ps, and the charge from VDD2 into VDD at a mode change from 32.4 to 10.3 fC at ss_cold. The cost is drain efficiency and power. Full code gives 8.35 dBm at 50.2% and 39.6 mW in all at tt, where the previous predriver gave 8.41 dBm, 55.3% and 36.7 mW, and the driver's switched capacitance rose from 3.10 to 3.33 pF. The mode-change runts rose from 4 and 7 to 7 and 12 at ss_cold and ss_hot, and the staircase fell twice at ss_hot instead of once.

Part of the lost efficiency is a VDD2 overlap. run now also drives the request's 7.5 um nfet and rises later, so GN turns off about 30 ps after the VDD2 pull-up turns on at tt, against 12 ps before (gate crossings at 0.5 V and VDRV - 0.5 V, scratch edges runs). A refinement narrowed that nfet to 5.5 um, made GN's pfet 4.4 um and its nfet 4.5 um, and brought the overlap back to 11 ps with every edges row met. In scratch pa runs it recovered 1.5 points of drain efficiency at tt and 6 at ff_hot, but the largest INL rose to 3.5, 9.9, 10.8 and 4.4 LSB and AM-PM to 31.3 degrees, so we kept the version above. A weaker GN pull-up delays the VDD plate's ground phase as much as it shortens the overlap.

### Staircase falls where B0 and B1 leave VDD2
With the skewed VDD path the staircase still falls twice at ss_cold and ss_hot, now from code 66 to 67 and from 70 to 71 (CI sign-off run of commit adee83a). There B0 and B1 on VDD2 hand over to a unary unit on VDD2, so a unary unit's VDD2 swing adds less per Cu than B0's and B1's. B0 and B1 drive a quarter and a half of a unary unit's gate load, so their edges are faster. We loaded their gate nets with dummy switch gates up to a unary unit's four cells (scratch copies of the staircase deck at both corners). The step from 66 to 67 shrank from -7.1 to -2.9 mV at ss_cold and from -5.7 to -0.8 mV at ss_hot, and the fall from 70 to 71 went at ss_hot only, so ss_hot fell once and ss_cold still twice. What is left is not gate load, and the dummies cost five cells of gate charge on VDRV, so they were not kept.

The later pull-up turn-offs left one fall at ss_cold (0.26 mV from code 66 to 67, sign-off run of 25a79d3). In a scratch copy of the pa deck stepping from code 66 to 67 at ss_cold, U0's first VDD2 pulse reached only 0.68 V and B0 and B1 moved to VDD a cycle after U0 moved to VDD2, while separate runs of codes 66 and 67 rose by 4.7 mV once settled, so the fall was the mode change's transient inside the bench's window. With the masters' window opened (Masters' window at the slow corners) the staircase rises at every step at all four corners (sign-off run of 0b17c23).

### Plate centre with a pulse cut by the run's end
With the plate centred 20 ps after a clock edge, the pa bench's window held one whole plate pulse for two clock edges, because the last pulse had no fall before the run ended, and the bench stopped. A window now accepts one pulse fewer than it has clock edges, and still fails on two pulses in one period or none.

## Model

### A plate source behind a path impedance did not fit
The first model gave each path a Thevenin source and impedance, fitted to every cell's plate phasor against its current over six codes of a grouped-array run (scratch, tt). The VDD path fitted with 12% residual and the VDD2 path with 9%, with impedances of 750 to 1,480 ohm a cell and large reactances, far from the 390 ohm that the idle path gave and that the ground switch explains. The VDD plate's phase moved from 40 to 87 degrees between codes 24 and 102, which the floating plate makes and a fixed impedance cannot. The model now takes each path's plate phasor from a table of measured points.

### One VDD table for both halves of the code range
With one VDD table against the TOP amplitude over codes 8 to 92, the model's amplitude at code 63 stood 1.09 dB above the whole circuit's at ss_cold (332 against 293 mV, agreement bench in `signoff sim`, trim code 3), against 0.16 dB at tt. At ss_cold the VDD plate's amplitude rose from 311 to 444 mV between codes 60 and 92 because there the VDD2 cells drive TOP and turn the VDD plate's current, and the table lent that rise to code 63, where every cell is on VDD. The VDD path now has a table for the codes up to 63 and one for the codes above, and the agreement at code 63 went to 0.23 dB at ss_cold.

### Groups of unequal units
A predriver with m = 6 stood for B0, B1 and U0 to U3, so it drove 19 Cu of switch gates as if they were 24. That group's plates came out 5% higher and 4 degrees earlier than the other groups' in the same segment (scratch, tt). B0 and B1 now stay idle in the path run and the three groups hold only unary units. The model gives B0 and B1 the unary units' tables, so it does not see their faster edges, which cause the staircase's falls at the slow corners.

### Device mismatch in a grouped run
With the samples' device mismatch on, one draw moved a whole group's predriver, and at ss_cold the model's INL ranged from 6.0 to 21.1 LSB over eight samples, the plate spread within a path up to 47% (model bench in `signoff sim`). No array has seven units that share one predriver's draw. The path run now keeps the corner with device mismatch off, and each sample's Cu come from the core alone under the sample's own header, which took the range to 11.87 to 11.96 LSB.

### Segments too short to settle
With five cycles a segment the network equation, fed the measured plate phasors, missed the measured TOP amplitude by up to 5% at ss_cold, against 0.3% with eight cycles (scratch), because the envelope was still moving in the one-cycle window. The tables themselves moved only along their curves, so the model's amplitudes changed by under 1.5%. The runs now hold the first segment for 8 cycles and the others for 6. Dropping a segment at code 52 and doubling the largest time step to 10 ps then halved a run's CPU time (42 against 89 s at tt) and moved the model's amplitudes at codes 63 and 126 by under 0.7%.

### Tables against the TOP amplitude
The tables first ran against the TOP amplitude, so the model had to find the amplitude that its own plates reproduce. Plain iteration did not settle under the planted predriver fault, whose VDD2 path falls steeply, and bisection did. Worse, the upper VDD table rises with TOP at ss_cold only because more cells move to VDD2, and the solve turned that rise into a step of 42 mV from code 63 to code 64, where the staircase bench shows 8.4 mV (sign-off run of commit 9cc37a8, ss_cold, with the model of that commit). The tables now run against the code's share of the array, enabled below code 64 and on VDD2 above it, and the model needs no solve. The same step is now 10.3 mV, and the largest INL at ss_cold fell from 11.9 to 7.2 LSB (model bench in `signoff sim`).

## Benches and sign-off

### d_cosim serves one analysis a process
A second analysis stops Icarus with "This VVP simulation has already run and can not be reused", and ngspice exits with status 0. The pa bench, which now runs every analysis of a corner in one process through libngspice, drives EN and HI from level sources through the decoder's own output buffers, and the staircase and chip benches exercise the decoder.

### The ngspice library reads no .spiceinit
Through libngspice no .spiceinit is read, so the pa runs used SPARSE. The bench sets its options by command and the deck sets KLU, which saves about 30% a cycle (pa bench, tt). The staircase deck at tt took 2,325 CPU seconds of analysis with SPARSE and 1,117 with KLU, with the same step amplitudes to 1 uV (sign-off run and a scratch copy of its deck), so the staircase and chip decks now set KLU too. The modechange deck at ss_cold went from 420 to 262 CPU seconds with the same runts and charge, and sets KLU as well. The edges and drvenergy decks followed once the skewed predriver brought the whole run to 204 benches' CPU-minutes. At tt the edges deck took 74 instead of 112 CPU seconds with the offset 0.08 ps and the duties 0.07 points from the SPARSE run, and drvenergy 149 instead of 264 seconds with the same 3.33 pF to 0.05% (scratch copies of the sign-off decks).

### Set-up is 10 CPU seconds, not 100
`rusage all` on a whole-macro deck at tt shows 7.4 s of subcircuit expansion and 3.8 s of parsing. The pa bench's saving from one process a run came mostly from KLU and from the adaptive ladder, not from the set-up.

### stop when fires again on resume
A `stop when time > T` set for one strobe stopped the run again after `resume`. The bench deletes every stop before it sets the next one.

### Long alter vectors misread without a message
The pa bench gave its tester strobe as one PWL of 97 points altered between analyses. At tt (1.8 V) the strobe was right, but at the other corners (1.71 and 1.89 V, one more digit each) ngspice took the source as high from time zero and the comparator never saw a rising strobe, so every trim code read low at the first strobe and the bench stopped at ss_cold, ss_hot and ff_hot (sign-off run). A scratch deck with one source showed the same from about 1,050 characters of command up. The strobe is now a pulse train, whose alter takes seven numbers, and the bench reads the threshold and the strobe back from each run and stops if either is not what the ladder asked for.

### Plots kept for the whole session
ngspice keeps every analysis's plot until the session ends, so a pa process grew from 1.8 GB after set-up to 3.4 GB after about ten analyses, and twelve runs at once ran the machine out of memory. The simulator now destroys the plots before each analysis, and a pa process stays at 1.8 GB.

### A planted fault on a row that already fails
The predriver fault that widens the run nfet was judged on review_duty_vdd, which the clean circuit already misses at ss_cold and ff_hot, so the fault could not turn a passing item into a failing one. It is now judged on review_duty_vdd2, which the clean circuit meets at all four corners (49.3 to 53.7%) and the fault takes to 28% at tt (edges bench on a patched copy).

### Parallel runs of one bench clobber each other
Two `signoff sim` runs of the same bench and configuration share one folder, so running two corners at once mixed up their figures. Runs of one bench go one after another.

## Layout

### Kit generators did not fit
The kit's fet generator alternates gate contacts top and bottom at L = 0.15 um with two or more fingers, and its MIM generator always brings the bottom plate up to metal 4. The core is drawn from plain boxes, with a poly bar joining the fingers and the Cu as metal 3, capm, via and metal 4.

### Long gate nets
The first drawing placed each unary unit as a rectangle of four sites and ran its gate nets 207 to 336 um, 33 to 53 fF a net (extracted). Mirrored columns that share a gate channel, each unit as a vertical pair and its point image, supply straps in metal 2 and a site of 8.4 um brought the routes to 64 to 151 um and 17 fF a net on average, and the core from 159.5 by 115.2 um to 93.9 by 79.2 um. Spacing the tracks twice as far apart changed the means by under 0.5 fF.

### Rule fixes
capm.11 keeps unrelated metal 3 1.34 um from a MIM, which sets the site height and keeps straps and Cu apart. A 0.27 um gap between the VDD pull-up's implant and the n-tap's became a sliver (nsdm.2), fixed by moving the tap. The dummy's metal 4 bridge met the Cu's top plate through a 0.1 to 0.2 um neck (met4.1), fixed by overlapping the plate by 0.4 um. A plate's metal 3 lost its 0.14 um margin around the Cu with tall switches (capm.3), fixed by starting it below both the plate bar and the Cu edge. Magic's `box values` follows the snap setting, so the script works in internal units.

### make layout skipped a rebuild
A GDS written by hand was newer than the script, so make did not rebuild it. Delete the GDS before rebuilding by hand.

# Design failures

Each entry gives what failed, why, and what we changed. Figures name the run that showed them. "Scratch" means a bench run of our own outside the sign-off configuration, on schematics.

## Output stage and network

### VDD pull-up too weak at the end of its swing
The plan's nfet_01v8 VDD pull-up, with its body at VSS, showed 41 kohm um on the last 50 mV of its swing at ss_cold (DC operating point, scratch). Its source rises to VDD, so the body effect lifts the threshold close to the 0.86 V of gate drive that is left. We use nfet_01v8_lvt instead, which gives 7.9 kohm um at the same point. The plate-tied body that the plan allowed was not used, because it forward-biases into VDD whenever the cell sits on VDD2.

### Switches sized to the plan's resistance targets wasted power
With 14.4 um VDD2 pull-ups, 6 um ground switches and 16 um VDD pull-ups per cell (5, 2.5 and 8 ohm for the array at ss_cold), full code gave 7.9 dBm at 25% drain efficiency at tt with ideal gate drive (scratch). The plate's junctions and the pull-up's gate charge, drawn through VDD2, cost more than the switch resistance saved. A width sweep put the peak of efficiency at 7.2, 3 and 8 um (30%), which we took. The array now misses the plan's 5 ohm for the VDD2 pull-ups and the 0.6 pF plate budget, and both stay on the pending list.

### Tuning bank could not reach the power peak
With Ropt 20 ohm and a bank of seven 0.2 pF slices, the bank added 0.43 pF when open and 0.92 pF at mid code (tune bench, tt), and every code lowered the output (scratch full-code runs). The reason is the series resistance in the peak condition: with switch and network losses the array sees about 33 ohm, which puts the peak at 1.0 pF or less, below the array alone. A 10 fF Cu makes the peak reachable but cost 1.2 dB and 4 points of efficiency at ff_hot (scratch). We kept Cu at 15 fF, cut the bank to seven 71 fF slices, and raised ls to 5.0 nH, near series resonance, which gave 9.1 dBm and 41% at tt with ideal gate drive (scratch). The bank still lowers the output at every code and at every corner we ran (pa bench at tt, ss_cold and ff_hot), so this stays open against the design review.

### Bank switch stress near resonance
Near resonance TOP swings 1.77 V at ff_hot (scratch), so an open bank plate held at 0.7 of TOP went to 2.1 V across a 1.8 V switch. A larger fixed capacitor under each plate (3.5 um square) holds it to 0.58 of TOP, 1.94 V at ff_hot (tune bench).

## Trim detector and comparator

### Detector hold too slow for the procedure
The first detector held PKO on 33 fF with a 100 kohm bleed. That time constant of 3.3 ns set its settling after PDRST, far beyond the 2.5 ns that a strobe at the seventh carrier cycle allows. A diode-connected nfet_01v8_lvt from a biased capacitive tap onto a 7 fF hold capacitor now settles in 2.2 to 2.4 ns at every corner (pkdet bench), because with the hold at a third of the tap capacitance one peak closes most of a step.

### Detector bias that did not follow the envelope
With a fixed resistive bias the tap rested at the same level whatever the envelope, and PKO reached its final level 0.6 ns later than now. The tap is now biased from a diode-connected replica through 11 kohm, which rectifies part of the RF and lowers the bias with the envelope within a cycle.

### Comparator kickback on the small hold capacitor
The comparator takes PKO through a pfet source follower into the StrongARM. Each strobe rise still pulled about 7 fC into the input pair's gates, the follower outputs dropped by about 50 mV, and PKO, with only the 7 fF hold behind it, moved by a sixth of that and took 0.7 ns to recover through the bleed. At each strobe PKO sat 0.8 to 2.5 mV high, and the comparator bench gave 1 to 8 wrong decisions out of 20 at 2 mV of overdrive. A cancelling nfet capacitor on each follower output, driven from CMPCK through 8.4 kohm of poly, now returns that charge, and the bench makes no wrong decision at any corner. Four tries failed on the way. The pair straight on CMPCK acted ahead of the input pair and raised the kick to 16 mV at ff_hot. Follower capacitors of 150 fF made the followers too slow for a THR step at ss_cold. The pair driven through two inverters acted too late. Pairs of 4.5 um with 6.2 kohm and of 3 um with 9.5 kohm missed 1 mV steps at ss_cold.

### Ladder floor above the detector at ss_cold
The tester's ladder began at 0.36 V, tuned on tt, where PKO at full code is about 0.44 V. At ss_cold PKO is only about 0.33 V, every strobe read low and the procedure had no code to pick (full sign-off run). A 10 mV ladder from 0.28 V to the 0.47 V of ff_hot needs more strobes than the pa bench's cycle budget holds. The first code's ladder now rises in 20 mV steps from 0.28 V, and later codes step 10 mV from the best level, so the picked code stays within one 10 mV step of the best.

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

### Edges bench paired different pulses
At ss_cold the path from the clock to the plates approaches a carrier period, so the edges bench took the VDD plate's pulse from one cycle and the VDD2 plate's from the next, and its measure found no crossing (full sign-off run). The bench now takes the VDD plate's pulse that starts within half a period of the VDD2 plate's pulse, and prints figures at every corner (edges bench).

### First pulse after power-up
A unit's first pulse after the simulation starts reaches only 87% of VDD2 at ss_cold and 71% at ss_hot, because the flip-flops start from the operating point. Later pulses after EN rises do not show it. The modechange bench therefore makes its first change after five carrier cycles and counts runts from 1.7 ns.

## Whole macro

### Whole-circuit runs near the time-out
The leaner predriver has 78 transistors where the first had 62, and the whole circuit now costs 10 to 11.6 CPU seconds a carrier cycle. A staircase run of 135 cycles at ff_hot needs about 26 CPU minutes, and in a second CI run on a loaded machine it passed the 30 minutes that the pa, staircase and chip benches allowed, so the row gave no value. These benches now allow 60 minutes.

### AM-PM
With the first predriver the macro showed 13.7 degrees of phase spread from code 16 to code 126 at tt (full sign-off run), against 10. A scratch run with ideal 15 ps gate edges gave about 3 degrees of amplitude dependence, and matching the three switch resistances did not help (scratch). The leaner predriver gives 18.8 degrees (pa bench at tt, phases of -2.0, 1.8, 10.7 and 16.9 degrees at codes 16, 32, 63 and 126). Three changes were tried on it, each with codes 16, 63 and 126 at tt (scratch). Doubling the GN driver moved the VDD-mode codes 9 to 11 degrees earlier and the spread grew to 28 degrees. Doubling the GV driver moved them about 7 degrees earlier, with a spread of 27 degrees. Doubling the VDD pull-ups moved them about 6 degrees earlier, with a spread of 22 degrees. In every case the VDD-mode codes alone still spread by 11 to 13 degrees, so the cause is not the edge of one gate net or the VDD pull-up's strength, and it is not found yet. The row stays open with 13.7 degrees as the best figure.

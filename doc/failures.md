# Design failures

Each entry gives what failed, why, and what we changed. Figures name the run that showed them. "Scratch" means a bench run of our own outside the sign-off configuration, on schematics.

## Output stage and network

### VDD pull-up too weak at the end of its swing
The plan's nfet_01v8 VDD pull-up, with its body at VSS, showed 41 kohm um on the last 50 mV of its swing at ss_cold (DC operating point, scratch). Its source rises to VDD, so the body effect lifts the threshold close to the 0.86 V of gate drive that is left. We use nfet_01v8_lvt instead, which gives 7.9 kohm um at the same point. The plate-tied body that the plan allowed was not used, because it forward-biases into VDD whenever the cell sits on VDD2.

### Switches sized to the plan's resistance targets wasted power
With 14.4 um VDD2 pull-ups, 6 um ground switches and 16 um VDD pull-ups per cell (5, 2.5 and 8 ohm for the array at ss_cold), full code gave 7.9 dBm at 25% drain efficiency at tt with ideal gate drive (scratch). The plate's junctions and the pull-up's gate charge, drawn through VDD2, cost more than the switch resistance saved. A width sweep put the peak of efficiency at 7.2, 3 and 8 um (30%), which we took. The array now misses the plan's 5 ohm for the VDD2 pull-ups and the 0.6 pF plate budget, and both stay on the pending list.

### Tuning bank could not reach the power peak
With Ropt 20 ohm and a bank of seven 0.2 pF slices, the bank added 0.43 pF when open and 0.92 pF at mid code (tune bench, tt), and every code lowered the output (scratch full-code runs). The reason is the series resistance in the peak condition: with switch and network losses the array sees about 33 ohm, which puts the peak at 1.0 pF or less, below the array alone. A 10 fF Cu makes the peak reachable but cost 1.2 dB and 4 points of efficiency at ff_hot (scratch). We kept Cu at 15 fF, cut the bank to seven 71 fF slices, and raised ls to 5.0 nH, near series resonance, which gave 9.1 dBm and 41% at tt with ideal gate drive (scratch). The bank now lifts the output only at the low cap corner. This is still open against the design review.

### Bank switch stress near resonance
Near resonance TOP swings 1.77 V at ff_hot (scratch), so an open bank plate held at 0.7 of TOP went to 2.1 V across a 1.8 V switch. A larger fixed capacitor under each plate (3.5 um square) holds it to 0.58 of TOP, 1.94 V at ff_hot (tune bench).

Design review
=============

The plan was reviewed twice before design work. The first round found eleven
faults, the second four more. Each row below gives the failing case, its
severity, what the design does about it and the bench or run that covers it.
Status gives the covering figure from the latest runs of the named bench on the
schematic, and what is still open. Open items are also on ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 18 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A pfet VDD pull-up has almost no gate drive at ss_cold (0.855 V with its
       well on VDD2), so a useful path needs millimetres of gate.
     - high
     - The VDD pull-up is an nfet gated from VDRV with its body at VSS. It is
       the low-threshold nfet_01v8_lvt, because the standard nfet_01v8 has
       41 kohm um on the last 50 mV at ss_cold against 7.9 kohm um.
     - onres (resistance of each path, plate capacitance, gate charge),
       pa.de_pct, pa.ptotal_mw
     - Open. The switches are sized for drain efficiency at Ropt 20 ohm, so at
       ss_cold the VDD2 pull-ups give 8.9 ohm against 5, the VDD pull-ups
       12.8 ohm against 8, and the plates 1.28 pF against 0.6 pF (onres bench).
       Drain efficiency at full code is 42.5% at tt (pa bench).
   * - 2
     - The VDD pull-up turns on later than the VDD2 pull-up from a shared gate
       edge, worth 12 to 15 degrees of AM-PM.
     - high
     - The VDD path's gate edge is launched early so that plate edges line up
       within 5 ps.
     - edges (plate-edge centres of a VDD and a VDD2 cell), pa.ampm_deg
     - Plate edges line up within 2.7 ps at every corner (edges bench). AM-PM
       is still open at 18.8 degrees at tt (pa bench), because the phase of
       the VDD-mode codes moves with amplitude by 11 to 13 degrees for a
       reason not found yet.
   * - 3
     - Both trim rows read pa.trim_loss_db, which a separate trim bench would
       never print.
     - high
     - The pa bench runs the procedure and the best-code scan in the same eight
       runs and prints trim_loss_db.
     - pa
     - Fixed.
   * - 4
     - Code 127 as a copy of 126 counts as a fall and bends the endpoint fit.
     - high
     - Codes run 0 to 126 and the decoder saturates 127. INL and falls are
       taken over 0 to 126.
     - decoder (clamp), model bench at ratios 1.98 and 2.02
     - Clamp met. The model is not built yet.
   * - 5
     - A model built from on-resistance alone cannot see duty or edge timing,
       which can cost more than 1 LSB of INL.
     - high
     - The model takes amplitude and phase per path from a transistor block
       bench at each corner.
     - Own check of the model against transistors at codes 63 and 126
     - Not built yet, listed as pending.
   * - 6
     - EN and HI are asynchronous to the phase clock. Bits of one change can
       land a cycle apart, and a latch closing on a moving HI can leave a mid
       level.
     - high
     - EN and HI of a unit are latched on the same edge. The pull-up gates come
       through an interlock that does not rely on a clean HI, so both pull-ups
       are never on together. A one-cycle mix between units is accepted.
     - modechange (charge from VDD2 into VDD, runt pulses over a swept change
       phase, and pulses of a disabled unit)
     - Met at tt and ff_hot. At ss_cold three runts and 16.5 fC, at ss_hot two
       runts (modechange bench), still open.
   * - 7
     - A capacitive detector tap with no DC path either forward-biases the
       detector or detects nothing, so the procedure keeps code 0.
     - medium
     - The tap is biased through a kit resistor near the detector threshold.
     - pkdet at every corner (lowest tap voltage, slope)
     - Met at every corner (pkdet bench), with thin margins on the tap level
       and the slope.
   * - 8
     - With VDD and VDD2 up and VDRV at 0 V, pfet pull-ups would short VDD2 to
       VDD.
     - medium
     - The nfet VDD pull-up is off with its gate at ground.
     - powerup (VDD2 current with VDRV absent, and with VDRV first)
     - Met at every corner (powerup bench).
   * - 9
     - The driver and clock budget does not close at 3 ohm switches.
     - medium
     - Budgets are set in pF per net and the total target is 32 mW.
     - drvenergy (VDRV switched capacitance), pa.ptotal_mw
     - Total power is 36.3 mW at tt against 40 (pa bench). The driver and tree
       switch 2.84 pF against the 1.8 pF budget (drvenergy bench), still
       open.
   * - 10
     - A shunt bank at TOP attenuates by Carray/Ctotal, so power peaks well below
       resonance, and the MIM spread is wider than the bank's range.
     - medium
     - Ls puts the power maximum at mid code at tt, and the range is sized from
       the MIM corners.
     - pa prints the output power of all eight trim codes
     - See second round, case 1.
   * - 11
     - The CPU budget was calibrated on too few transistors.
     - medium
     - Cycle caps per bench, AM-PM in the nominal tt run only, and a timed run
       that re-budgets every bench.
     - CPU seconds a cycle recorded in the README
     - Recorded in the README. The pa bench at tt took 9.8 CPU seconds a
       carrier cycle over its 126 cycles.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 18 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With Ropt 40 ohm the power peak needs a total capacitance at TOP of at
       most 0.83 pF, below the array alone, so every bank step only lowers the
       output and code 0 always wins.
     - high
     - Ropt is 20 ohm with Cu kept at 15 fF and Ls near series resonance. With
       the switch and network losses the array still sees about 33 ohm, which
       puts the peak at 1.0 pF or less, below the array alone. A 10 fF Cu would
       bring the peak into range but costs 1.2 dB and 4 points of efficiency at
       ff_hot, so we kept 15 fF.
     - pa prints the output power of all eight trim codes at every corner, and
       the project row review_bank_peak asks for the best code inside the bank
       at tt
     - Still open. Trim code 0 gives the most power at tt, ss_cold and ff_hot
       (pa bench), so the bank trims nothing, and the trim rows pass with zero
       loss.
   * - 2
     - A p-well tied to the plate forward-biases into VDD whenever the cell is on
       VDD2 or VDRV is absent.
     - high
     - The VDD pull-up's body is at VSS, with no plate-tied option.
     - powerup, and a planted fault that ties the body to the plate
     - Fixed.
   * - 3
     - VDD and VDD2 cells see different source resistance, worth about 1.5 LSB
       of endpoint INL at code 63, which a model with one common resistance
       hides.
     - high
     - The model must use a separate resistance (and edge timing) for idle, VDD
       and VDD2 cells, taken under load current.
     - Model bench and its own check at code 63
     - Not built yet. The rule stands on the pending list with the model.
   * - 4
     - If EN and HI were decoded after the register, a code change could glitch
       and be latched by the units.
     - high
     - Every EN and HI bit comes straight from a flip-flop, with the decoding
       ahead of the register.
     - decoder.unregistered_outputs on the synthesised netlist
     - Fixed.

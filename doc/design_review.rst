Design review
=============

The plan was reviewed twice before design work. The first round found eleven
faults, the second four more. A third round, held on the first circuit that
landed, found seven more, and a later pa run an eighth. Each row below gives
the failing case, its severity, what the design does about it and the bench or
run that covers it.
Status gives the covering figure from the sign-off run named in the README,
with the core simulated from its extracted layout, and what is still open. Open items are also on ``signoff/pending``.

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
       ss_cold the VDD2 pull-ups give 9.6 ohm against 5, the ground switches
       6.1 ohm against 5, the VDD pull-ups 18.6 ohm against 8, and the plates
       up to 1.05 pF against 0.6 pF (onres bench, extracted core). Drain
       efficiency at full code is 50.1% at tt and at least 47.1% at every
       corner (pa bench, extracted core). Switches at these resistances, and
       halfway there, took total power over 40 mW (scratch pa runs).
   * - 2
     - The VDD pull-up turns on later than the VDD2 pull-up from a shared gate
       edge, worth 12 to 15 degrees of AM-PM.
     - high
     - The VDD path's gate edge is launched early so that plate edges line up
       within 5 ps.
     - edges (plate-edge centres of a VDD and a VDD2 cell), pa.ampm_deg
     - Met on the edges bench: with the VDD path skewed, plate centres are
       0.3 to 2.2 ps apart over the four corners and the VDD duty is 47.3 to
       52.0%, and at every crossing of the corners (Crossed corners of the
       block benches). Under the real load the plates still move with the
       amplitude (third round, case 2), and AM-PM is open at 26.9 degrees at
       tt (pa bench, extracted core).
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
     - Met. The decoder saturates 127, and the model bench takes INL and
       falls over codes 0 to 126, at ss_hot (ratio 1.98) and ff_hot (2.02)
       too.
   * - 5
     - A model built from on-resistance alone cannot see duty or edge timing,
       which can cost more than 1 LSB of INL.
     - high
     - The model takes amplitude and phase per path from a transistor block
       bench at each corner.
     - Own check of the model against transistors at codes 63 and 126
     - Met. The model takes each path's plate amplitude and phase from the
       array on transistors under its real load at each corner, and agrees
       with the whole circuit within 0.383 dB at full code and 0.203 dB at
       code 63 (agreement bench, ss_cold worst).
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
     - No charge at any corner, and no runt at tt and ff_hot. At ss_cold and
       ss_hot one runt each (modechange bench), still open. The skewed VDD
       path cut the charge from 32.4 fC but raised the runts from four and
       seven, the later pull-up turn-offs brought them down from seven and
       twelve, and an earlier fall of the flip-flops' clock_bar removed the
       last 9.61 fC at ss_cold.
   * - 7
     - A capacitive detector tap with no DC path either forward-biases the
       detector or detects nothing, so the procedure keeps code 0.
     - medium
     - The tap is biased through a kit resistor near the detector threshold.
     - pkdet at every corner (lowest tap voltage, slope)
     - Met at every corner (pkdet bench) and at every crossing of the
       corners (Crossed corners of the block benches), with the slope at
       0.318 or more and the tap at -0.284 V or above.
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
     - Total power is 39.3 mW at tt against 40 (pa bench, extracted core).
       The driver and tree switch 3.30 pF against the 1.8 pF budget
       (drvenergy bench), still open.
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
     - Recorded in the README. The pa bench at tt took 7.4 CPU seconds a
       carrier cycle over its 136.5 cycles.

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
     - Fixed by moving the bank to the L-match's shunt node (third round,
       case 5).
   * - 2
     - A p-well tied to the plate forward-biases into VDD whenever the cell is on
       VDD2 or VDRV is absent.
     - high
     - The VDD pull-up's body is at VSS, with no plate-tied option.
     - powerup, and a planted fault that tied the body to the plate
     - Fixed. The core is now simulated from its layout, so that fault can no
       longer reach a bench and was replaced by a predriver fault.
   * - 3
     - VDD and VDD2 cells see different source resistance, worth about 1.5 LSB
       of endpoint INL at code 63, which a model with one common resistance
       hides.
     - high
     - The model must use a separate resistance (and edge timing) for idle, VDD
       and VDD2 cells, taken under load current.
     - Model bench and its own check at code 63
     - Met. The idle, VDD and VDD2 paths each have their own table under load
       current, and VDD two, one below and one above code 63. The model
       agrees with the whole circuit within 0.203 dB at code 63.
   * - 4
     - If EN and HI were decoded after the register, a code change could glitch
       and be latched by the units.
     - high
     - Every EN and HI bit comes straight from a flip-flop, with the decoding
       ahead of the register.
     - decoder.unregistered_outputs on the synthesised netlist
     - Fixed.

Third round
-----------

Held on the first circuit that landed. Runs of the whole macro at tt with the
plates and gate nets saved found cases 1, 2, 6 and 7; a reading of the netlists
and benches found cases 3, 4 and 5. The figures in the status column are from
the pa bench at tt on the extracted core unless another run is named.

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
     - The array is not linear: a VDD2 cell delivers 1.81 times a VDD cell,
       about 7 LSB at code 63, and no bench shows it.
     - high
     - INL is held on transistors at every corner against the line through
       full code.
     - pa prints inl_16_lsb (tt), inl_32_lsb, inl_63_lsb, inl_89_lsb and
       ratio_error_pct; project row review_inl_transistors
     - Open on the pending list. The largest INL is 3.5 LSB at tt, 4.7 LSB
       at ss_cold (code 63), 4.0 LSB at ss_hot and 0.7 LSB at ff_hot.
       The skewed VDD path took the slow corners from 14.6 and 9.1 LSB and
       the later pull-up turn-offs from 5.3 and 6.1 LSB. Three predrivers of
       the second round, two widths of the run nfet, three predrivers of the
       third round and narrower VDD2 pull-ups are in the failure notes.
   * - 2
     - Dead time and slow gates make the plate edges follow the amplitude:
       GN rises in 120 ps, plates float about 50 ps and move with the tank
       current.
     - high
     - Short, bounded break-before-make made by delaying fast edges, plate
       crossing centre within 5 ps from code 16 to 126, every code's phase
       from the same window.
     - pa prints plate_shift_ps and each plate centre; ampm; project row
       review_plate_shift
     - Open. The second predriver round closed it with ideal loads but lost
       VDD-mode efficiency. With the skewed VDD path and the later pull-up
       turn-offs AM-PM is 26.9 degrees and the plate shift 47.2 ps (38.0 and
       56.9 before the skewed path), because the plates still float for 22 to
       45 ps at tt and the bank's inductive loop carries more current at the
       switching instants.
   * - 3
     - A pfet VDD2 pull-up and a low-threshold nfet VDD pull-up do not track
       across corners, so ratios matched at tt leave 1 LSB or more at
       ss_cold.
     - high
     - INL budgeted per corner, or a VDD pull-up drive that tracks the pfet.
     - review_inl_transistors at every corner; onres prints the three path
       resistances at every corner
     - Open with case 1. With ideal gate waves the switches stay within
       1 LSB at every corner only when edges are 30 ps or faster (scratch).
       The onres bench prints the three path resistances at every corner.
   * - 4
     - Idle cells sit on the ground switch and bow the curve below code 63.
     - high
     - The VDD pull-up and the ground switch match within 0.4 ohm.
     - pa prints inl_32_lsb at every corner
     - 0.52 LSB at code 32 at tt, -1.31 at ss_cold, -1.30 at ss_hot and 0.19
       at ff_hot, open with case 1. The ground switch gives 6.1 ohm and
       the VDD pull-up 18.6 ohm at ss_cold (onres bench).
   * - 5
     - The bank at TOP trims nothing, so both trim rows pass with zero loss.
     - high
     - The bank hangs on the L-match's shunt node through its own pin TUNE.
     - review_bank_peak at every corner; pa prints all eight trim codes
     - Met. The best code is 1 at ss_cold and ss_hot, 2 at tt and 4 at
       ff_hot, with the later pull-up turn-offs, ls 6.8 nH and cm 20 fF. Two
       shorter loops had moved ss_cold to code 1 but left ss_hot at 0
       (scratch pa runs). Trim loss is at most 0.378 dB at every corner and
       0.080 dB with three mismatch samples at tt.
   * - 6
     - The run time does not close: about twelve ngspice processes a pa run
       and over 300 CPU-minutes in all.
     - high
     - One ngspice process a pa run, seeded runs without back-off codes.
     - cpu_seconds and setup_cpu_seconds of every pa run; the README's
       table of CI time
     - Open. The pa bench runs in one process through libngspice, 885 CPU
       seconds at tt for 138.5 cycles, and the sign-off of lynsa took 190
       CPU-minutes before the model. With the model and agreement benches
       it took 250 CPU-minutes and 33.7 minutes on 8 cores, over the 200
       CPU-minutes that we aim at. The whole run's time and each bench's
       share are in the README.
   * - 7
     - Full-code power has 0.28 dB of margin at ss_hot on the schematic.
     - medium
     - At least 6.5 dBm at the worst corner on the schematic.
     - pa.pout_dbm on the extracted core at every corner
     - Met on the extracted core with 6.61 dBm at ss_hot, 6.66 at ss_cold,
       8.53 at tt and 9.52 at ff_hot, which meets the 6.5 dBm aim. The
       skewed VDD path had cost 0.5 dB at ss_hot, and the later pull-up
       turn-offs with the longer loop gave back 1.0 dB there.
   * - 8
     - Total power is judged on the picked trim code only, and the best code
       at tt draws 40.49 mW.
     - medium
     - Bound it on the best code too.
     - pa.ptotal_best_mw, row power_total_best_trim
     - Met. The best code at tt is 2, which the procedure picks, at
       39.27 mW (pa bench, extracted core).

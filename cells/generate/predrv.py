"""python3 cells/generate/predrv.py [NAME=VALUE ...] > cells/lynsa_predrv.sch"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet, clocked_inverter, fet, inverter, nand, nor, overrides  # noqa: E402

SIZES = dict(
    clock_p=2.0, clock_n=1.0, latch=0.42,
    master_p=1.5, master_n=1.0, master_inverter_p=1.0, master_inverter_n=0.6,
    run_bar_p=2.5, run_bar_n=1.2, held_p=1.5, held_n=0.8,
    slave_data_p=3.0, slave_clock_p=2.0, slave_data_n=2.0, slave_clock_n=1.2,
    block_p=4.0, block_n=1.0, blocked_p=2.0, blocked_n=3.0, high_block_n=1.5,
    run_p=1.95, run_n=0.57, run_fast_n=0.42, run_mode_n=0.42,
    gn_p=3.08, gn_n=2.6,
    high_p=2.5, high_block_p=7.8, high_n=2.54,
    gp_p=7.8, gp_n=3.12,
    mid_clock_p=4.0, mid_hold_p=10.0, mid_clock_n=2.0, mid_n=3.0, mid_p=6.0, gv_p=10.0, gv_n=4.0,
)


def flip_flop(bit, data, held, keep_inverted):
    """Clocked-inverter master and slave. The master regenerates through its keeper while CK is low."""
    master_bar, master = bit + "_master_bar", bit + "_master"
    latch = S["latch"]
    prefix = bit.upper()[:2]
    return (clocked_inverter(prefix + "M", data, master_bar, "CK", "clock_bar", S["master_p"], S["master_n"])
            + inverter(prefix + "I", master_bar, master, S["master_inverter_p"], S["master_inverter_n"])
            + clocked_inverter(prefix + "K", master, master_bar, "clock_bar", "CK", latch, latch)
            + clocked_inverter(prefix + "S", master if keep_inverted else master_bar, held, "clock_bar", "CK",
                               S["slave_data_p"], S["slave_data_n"],
                               clock_wp=S["slave_clock_p"], clock_wn=S["slave_clock_n"]))


S = overrides(SIZES, sys.argv[1:])
sheet = Sheet("cells/generate/predrv.py")
for kind, net in [("ipin", "CK"), ("ipin", "EN"), ("ipin", "HI"), ("opin", "GN"), ("opin", "GP"),
                  ("opin", "GV"), ("iopin", "VDRV"), ("iopin", "VSS")]:
    sheet.pin(kind, net)

sheet.group("Flip-flop clock.",
            inverter("CB", "CK", "clock_bar", S["clock_p"], S["clock_n"]))
sheet.group(["EN and HI flip-flops: capture on the falling edge, so the held bits change only while the plate",
             "is grounded. HI is held inverted, the only polarity the logic uses. The masters' input stages are",
             "%g/%g um and their inverters %g/%g um, because each drives a slave's wide inputs within CK's high" % (
                 S["master_p"], S["master_n"], S["master_inverter_p"], S["master_inverter_n"]),
             "phase. With 0.42 um masters a bit held high from power-up was never overwritten. The slaves",
             "are %g/%g um on data and %g/%g um on the clock: at ss_cold clock_bar rises about 100 ps after CK falls," % (
                 S["slave_data_p"], S["slave_data_n"], S["slave_clock_p"], S["slave_clock_n"]),
             "so the slaves have about 90 ps to write, and a 0.42 um slave left the held bits at mid level."],
            flip_flop("enable", "EN", "enable_held", False) + flip_flop("high", "HI", "high_held_bar", True))
sheet.group(["Held-bit keepers, 0.42 um, on while CK is high, when the slaves float. Without them a held bit",
             "drifts while CK is high and the slave has to start over at every low phase. Each keeper has its own",
             "small inverter: fed from the loaded high_held it lagged and pulled a half-written bit back."],
            inverter("EH", "enable_held", "enable_held_bar", S["latch"], S["latch"])
            + clocked_inverter("EK", "enable_held_bar", "enable_held", "CK", "clock_bar", S["latch"], S["latch"])
            + inverter("HF", "high_held_bar", "high_feedback", S["latch"], S["latch"])
            + clocked_inverter("HK", "high_feedback", "high_held_bar", "CK", "clock_bar", S["latch"], S["latch"]))
sheet.group("Gated clock.",
            nand("RB", ["CK", "enable_held"], "run_bar", [S["run_bar_p"], S["latch"]], S["run_bar_n"]))
sheet.group(["Ground. The narrow nfets delay run's fall, so GN turns on after GP has risen past the VDD2",
             "pull-up's threshold, then fast through its wide pfet. In VDD mode the second nfet is off, and GN turns on",
             "later by about as much as a VDD2 plate's larger swing delays its own fall. GN turns off fast through its nfet.",
             "run_n %g um sets the VDD plate's duty. At 0.5 um GN no longer reaches VDRV at ss_cold in VDD mode." % S["run_n"],
             "high_held drives the 10 um pfet of mid_clock, so HH is %g/%g um." % (S["held_p"], S["held_n"])],
            inverter("HH", "high_held_bar", "high_held", S["held_p"], S["held_n"])
            + [fet("MRNP", "p", "run", "run_bar", "VDRV", S["run_p"]),
               fet("MRNN", "n", "run", "run_bar", "VSS", S["run_n"]),
               fet("MRNF", "n", "run", "run_bar", "run_fast", S["run_fast_n"]),
               fet("MRNH", "n", "run_fast", "high_held", "VSS", S["run_mode_n"])]
            + inverter("GN", "run", "GN", S["gn_p"], S["gn_n"]))
sheet.group(["VDD2. The series pfets of high_drive turn GP on after GN is off. high_blocked keeps GP off in VDD",
             "mode and while GV is above an nfet threshold, whatever level high_held_bar has. At a change from VDD",
             "to VDD2 the last GV pulse ends about as the next run window opens, so HA and HB are wide: a slow",
             "release of high_blocked inside the window gave a short GP pulse."],
            nor("HA", ["high_held_bar", "GV"], "high_allowed", S["block_p"], S["block_n"])
            + inverter("HB", "high_allowed", "high_blocked", S["blocked_p"], S["blocked_n"])
            + nor("HD", ["run_bar", "high_blocked"], "high_drive", [S["high_p"], S["high_block_p"]],
                  [S["high_n"], S["high_block_n"]])
            + inverter("GP", "high_drive", "GP", S["gp_p"], S["gp_n"]))
sheet.group(["VDD. mid_clock is CK delayed by two stages, like run, in VDD mode only. It turns GV off at the",
             "falling edge ahead of GN, and run turns GV on after GN is off. GP in the request keeps GV off while the",
             "VDD2 pull-up conducts. In VDD2 mode mid_clock is held low and the request's nfet stack floats.",
             "high_held_bar stays out of the request: mid_clock already carries the mode, and the extra nfet",
             "loaded the HI slave so much that it could not finish within CK's low phase."],
            nor("MC", ["clock_bar", "high_held"], "mid_clock", [S["mid_clock_p"], S["mid_hold_p"]],
                [S["mid_clock_n"], S["latch"]])
            + nand("MD", ["mid_clock", "run", "GP"], "mid_drive_bar",
                   [S["mid_p"], S["latch"], S["latch"]], S["mid_n"])
            + inverter("GV", "mid_drive_bar", "GV", S["gv_p"], S["gv_n"]))
sheet.write()
print("%d transistors" % sheet.transistors(), file=sys.stderr)

"""python3 cells/generate/predrv.py [NAME=VALUE ...] > cells/lynsa_predrv.sch"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet, clocked_inverter, fet, inverter, nand, nor, overrides  # noqa: E402

SIZES = dict(
    clock_p=0.42, clock_n=0.42, latch=0.42,
    run_bar_p=2.0, run_bar_n=1.2,
    run_p=1.5, run_n=0.42,
    gn_p=2.0, gn_n=1.5,
    high_p=2.5, high_block_p=6.0, high_n=1.5,
    gp_p=6.0, gp_n=1.5,
    mid_n=1.5, gv_p=6.0, gv_n=2.0,
)


def flip_flop(bit, data, held, keep_inverted):
    """Clocked-inverter master and slave. The master regenerates through its keeper while CK is low."""
    master_bar, master = bit + "_master_bar", bit + "_master"
    latch = S["latch"]
    prefix = bit.upper()[:2]
    return (clocked_inverter(prefix + "M", data, master_bar, "CK", "clock_bar", latch, latch)
            + inverter(prefix + "I", master_bar, master, latch, latch)
            + clocked_inverter(prefix + "K", master, master_bar, "clock_bar", "CK", latch, latch)
            + clocked_inverter(prefix + "S", master if keep_inverted else master_bar, held,
                               "clock_bar", "CK", latch, latch))


S = overrides(SIZES, sys.argv[1:])
sheet = Sheet("cells/generate/predrv.py")
for kind, net in [("ipin", "CK"), ("ipin", "EN"), ("ipin", "HI"), ("opin", "GN"), ("opin", "GP"),
                  ("opin", "GV"), ("iopin", "VDRV"), ("iopin", "VSS")]:
    sheet.pin(kind, net)

sheet.group("Flip-flop clock.",
            inverter("CB", "CK", "clock_bar", S["clock_p"], S["clock_n"]))
sheet.group(["EN and HI flip-flops, all 0.42 um: capture on the falling edge, so the held bits change only",
             "while the plate is grounded. HI is held inverted, the only polarity the logic uses."],
            flip_flop("enable", "EN", "enable_held", False) + flip_flop("high", "HI", "high_held_bar", True))
sheet.group("Gated clock.",
            nand("RB", ["CK", "enable_held"], "run_bar", [S["run_bar_p"], S["latch"]], S["run_bar_n"]))
sheet.group(["Ground. The narrow nfet delays run's fall, so GN turns on after GP has risen past the VDD2",
             "pull-up's threshold. GN turns off fast through its nfet."],
            inverter("RN", "run_bar", "run", S["run_p"], S["run_n"])
            + inverter("GN", "run", "GN", S["gn_p"], S["gn_n"]))
sheet.group(["VDD2. The series pfets of high_drive turn GP on after GN is off. high_blocked keeps GP off in VDD",
             "mode and while GV is above an nfet threshold, whatever level high_held_bar has."],
            nor("HA", ["high_held_bar", "GV"], "high_allowed", S["latch"], S["latch"])
            + inverter("HB", "high_allowed", "high_blocked", S["latch"], S["latch"])
            + nor("HD", ["run_bar", "high_blocked"], "high_drive", [S["high_p"], S["high_block_p"]],
                  [S["high_n"], S["latch"]])
            + inverter("GP", "high_drive", "GP", S["gp_p"], S["gp_n"]))
sheet.group(["VDD. GP in the request keeps GV off while the VDD2 pull-up conducts, and run turns it on after",
             "GN is off. run_bar turns it off at the falling edge, through series devices that float in VDD2 mode,",
             "so that run_bar does not charge their gates there."],
            nand("MD", ["run", "GP", "high_held_bar"], "mid_drive_bar", S["latch"], S["mid_n"])
            + [fet("MGVP1", "p", "gv_up", "mid_drive_bar", "VDRV", S["gv_p"]),
               fet("MGVP2", "p", "GV", "run_bar", "gv_up", S["gv_p"]),
               fet("MGVN1", "n", "GV", "mid_drive_bar", "VSS", S["latch"]),
               fet("MGVN2", "n", "GV", "run_bar", "gv_down", S["gv_n"]),
               fet("MGVN3", "n", "gv_down", "high_held_bar", "VSS", S["gv_n"])])
sheet.write()
print("%d transistors" % sheet.transistors(), file=sys.stderr)

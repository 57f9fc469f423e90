"""python3 cells/generate/clktree.py [NAME=VALUE ...] > cells/lynsa_clktree.sch"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Sheet, fet, overrides  # noqa: E402

SIZES = dict(trunk_p=14.0, trunk_n=7.0, slice_p=4.0, slice_n=2.0)

S = overrides(SIZES, sys.argv[1:])
sheet = Sheet("cells/generate/clktree.py")
for kind, net in [("ipin", "CKIN"), ("opin", "CK[16:0]"), ("iopin", "VDRV"), ("iopin", "VSS")]:
    sheet.pin(kind, net)

sheet.group(["Trunk %g/%g um: seventeen slice inputs and the local wire at fanout 5." % (S["trunk_p"], S["trunk_n"]),
             "The slices sit together at the middle of the predriver row, so the trunk wire is short (5 fF)."],
            [fet("MTRUNKP", "p", "trunk", "CKIN", "VDRV", S["trunk_p"]),
             fet("MTRUNKN", "n", "trunk", "CKIN", "VSS", S["trunk_n"])],
            [("CWTRUNK", "trunk", "5f")])
sheet.group(["One slice a unit, all alike, %g/%g um: 15 fF of branch and about 20 fF of predriver clock input." % (
                 S["slice_p"], S["slice_n"]),
             "Each branch runs up to 100 um of metal 2 to its predriver, matched in length, estimated at 15 fF."],
            [fet("MSLICEP[16:0]", "p", "CK[16:0]", "trunk", "VDRV", S["slice_p"]),
             fet("MSLICEN[16:0]", "n", "CK[16:0]", "trunk", "VSS", S["slice_n"])],
            [("CWBRANCH[16:0]", "CK[16:0]", "15f")])
sheet.write()
print("%d transistors" % (2 + 2 * 17), file=sys.stderr)

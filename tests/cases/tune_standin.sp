* Ideal stand-in for lynsa_tune with a known answer: 400 fF plus 140 fF a code,
* with 10 fF more at code 3 (order = 1) or at code 4 (order = -1), Q = 40 + 2 order
* (code - 3.5), and plates at 0.9 V + (0.7 + 0.01 order (slice - 3)) of TUNE.
.subckt lynsa_tune tune trim2 trim1 trim0 vdd vdrv vss
cbase tune vss 400f
cbit0 tune bit0 140f
sbit0 bit0 vss trim0 vss closed_high
cbit1 tune bit1 280f
sbit1 bit1 vss trim1 vss closed_high
cbit2 tune bit2 560f
sbit2 bit2 vss trim2 vss closed_high

* the extra 10 fF, through one switch a bit: code 3, or code 4
cthree tune three_a {order > 0 ? 10e-15 : 1e-21}
sthree_a three_a three_b vss trim2 closed_low
sthree_b three_b three_c trim1 vss closed_high
sthree_c three_c vss trim0 vss closed_high
cfour tune four_a {order > 0 ? 1e-21 : 10e-15}
sfour_a four_a four_b trim2 vss closed_high
sfour_b four_b four_c vss trim1 closed_low
sfour_c four_c vss vss trim0 closed_low

bcode code vss v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0)
bfarad farad vss v = 400e-15 + 140e-15*v(code) + (abs(v(code) - 3.5 + 0.5*order) < 0.1 ? 10e-15 : 0)
bquality quality vss v = 40 + 2*order*(v(code) - 3.5)
bloss tune vss i = v(tune)*2*pi*2.4e9*v(farad)/v(quality)

bplate0 plate0 vss v = 0.9 + (0.7 - 0.03*order)*v(tune)
bplate1 plate1 vss v = 0.9 + (0.7 - 0.02*order)*v(tune)
bplate2 plate2 vss v = 0.9 + (0.7 - 0.01*order)*v(tune)
bplate3 plate3 vss v = 0.9 + 0.7*v(tune)
bplate4 plate4 vss v = 0.9 + (0.7 + 0.01*order)*v(tune)
bplate5 plate5 vss v = 0.9 + (0.7 + 0.02*order)*v(tune)
bplate6 plate6 vss v = 0.9 + (0.7 + 0.03*order)*v(tune)
vgate0 gate0 vss 0
vgate1 gate1 vss 0
vgate2 gate2 vss 0
.ends lynsa_tune
* closed above half a logic level, or below it with the control pins swapped
.model closed_high sw vt=0.9 vh=0.01 ron=1m roff=1e12
.model closed_low sw vt=-0.9 vh=0.01 ron=1m roff=1e12

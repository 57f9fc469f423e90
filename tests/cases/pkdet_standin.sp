* Ideal stand-in for lynsa_pkdet. With order = 1 PKO is A/pi, the mean of the
* half-wave rectified RFSNS, through a 1 ns pole; with order = -1 it is
* 0.95 V - 2A/pi, so the small input settles last. A is read from RFSNS and its
* slope, so PKO carries no carrier ripple. The tap follows RFSNS
* (0.3 V + 0.8 RFSNS) or PKO (0.3 V - 2 PKO). Reset holds the pole's input at 0 V.
.subckt lynsa_pkdet rfsns pdrst pko vdd vdrv vss
bamplitude amplitude vss v = sqrt(v(rfsns)^2 + (ddt(v(rfsns))/(2*pi*2.4e9))^2)
brectified rectified vss v = v(pdrst) > 0.9 ? 0 : (order > 0 ? v(amplitude)/pi : 0.95 - 2*v(amplitude)/pi)
rpole rectified pko 10k
cpole pko vss 100f
btap tap vss v = order > 0 ? 0.3 + 0.8*v(rfsns) : 0.3 - 2*v(pko)
.ends lynsa_pkdet

.subckt lynsa_cmp pko thr cmpck cmpo vdrv vss
cinput pko vss 2f
.ends lynsa_cmp

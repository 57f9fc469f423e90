* Ideal stand-in for lynsa_cmp: tracks PKO > THR while CMPCK is high, holds it
* while low, and delays CMPO by 150 ps on one instance and 100 ps on the other
* (which one by the sign of order). A clock-driven charge of 5 aF or 2.5 aF per
* volt kicks PKO. Set invert = 1 to swap the decision.
.subckt lynsa_cmp pko thr cmpck cmpo vdrv vss
bdecide decide vss v = (v(pko) > v(thr) ? 1 : 0) != (invert > 0.5 ? 1 : 0) ? v(vdrv) : 0
sample decide held cmpck vss sampler
chold held vss 10f
bbuffer buffer vss v = v(held)
rshort_source buffer short_in 50
tshort short_in vss short_out vss z0=50 td=100p
rshort short_out vss 50
rlong_source buffer long_in 50
tlong long_in vss long_out vss z0=50 td=150p
rlong long_out vss 50
bout cmpo vss v = ((v(pko) > 0.4) == (order > 0)) ? 2*v(long_out) : 2*v(short_out)
bkick pko vss i = -(((v(pko) > 0.4) == (order > 0)) ? 5e-18 : 2.5e-18)*ddt(v(cmpck))
.ends lynsa_cmp
.model sampler sw vt=0.9 vh=0.01 ron=1 roff=1e12

* The hold capacitor of the bench, 2 fF/um2
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 m=1
c1 c0 c1 {2e-15*W*L}
.ends

* Lynsa output network: series inductor, L-match to 50 ohm
* The L-match's series element is merged into ls. Both reactive parts carry
* Q = 15 as series resistance at the carrier. Most of the match's shunt
* capacitance is the macro's tuning bank, which the benches tie to OUT, so cm
* adds only 0.16 pF. At the best trim code at tt OUT holds 1.84 pF and the 50 ohm
* load is 17 ohm in series at TOP. ls = 6.1 nH leaves the loop inductive, so the
* output peaks at a shunt capacitance inside the bank's range at every cap corner.
.subckt lynsa_load TOP OUT VSS ls=6.1n cm=0.16p fc=2.4e9 q=15
Lseries TOP inductor {ls}
Rseries inductor OUT {2*3.14159265*fc*ls/q}
Cmatch OUT match {cm}
Rmatch match VSS {1/(2*3.14159265*fc*cm*q)}
Rload OUT VSS 50
.ends lynsa_load

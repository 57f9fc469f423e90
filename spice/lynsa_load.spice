* Lynsa output network: series inductor, L-match to 50 ohm
* The L-match's series element is merged into ls. Both reactive parts carry
* Q = 15 as series resistance at the carrier. The match's shunt capacitance is
* the macro's tuning bank, which the benches tie to OUT, so cm adds only 20 fF.
* ls = 6.8 nH leaves the loop inductive enough that the output peaks inside the
* bank's range at every cap corner. A shorter loop carries more current and
* took total power at tt over 40 mW.
.subckt lynsa_load TOP OUT VSS ls=6.8n cm=0.02p fc=2.4e9 q=15
Lseries TOP inductor {ls}
Rseries inductor OUT {2*3.14159265*fc*ls/q}
Cmatch OUT match {cm}
Rmatch match VSS {1/(2*3.14159265*fc*cm*q)}
Rload OUT VSS 50
.ends lynsa_load

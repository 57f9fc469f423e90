* Lynsa output network: series inductor, L-match to 50 ohm
* The L-match's series element is merged into ls. Both reactive parts carry
* Q = 15 as series resistance at the carrier. With ls = 3.61 nH and cm = 1.62 pF
* the array sees Ropt = 20 ohm and QL = 1.5.
.subckt lynsa_load TOP OUT VSS ls=3.61n cm=1.62p fc=2.4e9 q=15
Lseries TOP inductor {ls}
Rseries inductor OUT {2*3.14159265*fc*ls/q}
Cmatch OUT match {cm}
Rmatch match VSS {1/(2*3.14159265*fc*cm*q)}
Rload OUT VSS 50
.ends lynsa_load

* Lynsa output network: series inductor, L-match to 50 ohm
* The L-match's series element is merged into ls. Both reactive parts carry
* Q = 15 as series resistance at the carrier. cm = 1.62 pF makes the 50 ohm load
* 20 ohm in series at TOP, and ls = 5.0 nH brings the array near series
* resonance, where output power and drain efficiency peak.
.subckt lynsa_load TOP OUT VSS ls=5.0n cm=1.62p fc=2.4e9 q=15
Lseries TOP inductor {ls}
Rseries inductor OUT {2*3.14159265*fc*ls/q}
Cmatch OUT match {cm}
Rmatch match VSS {1/(2*3.14159265*fc*cm*q)}
Rload OUT VSS 50
.ends lynsa_load

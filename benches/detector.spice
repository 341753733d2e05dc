* PIN diode under the Ni-63 source, bench model

* Charge pulses are a trapezoid of 2 ns edges and 2 ns top, so the peak current is q/4 ns.
* Leakage doubles every 8 C from 200 pA at 70 C. Its shot noise (2 q I) comes from a resistor
* of 2 kT/(q I) whose noise current is copied into the anode. That resistor follows the
* leakage through an exponential temperature coefficient, because a resistance written with
* temper is noiseless in ngspice.
.subckt detector ANODE CATHODE q=2f t0=10u period=10u count=10
Cdet ANODE CATHODE 1p
Ievent CATHODE ANODE pulse(0 {q/4n} {t0} 2n 2n 2n {period} {count})
Bleak CATHODE ANODE I = 200p*pow(2, (temper - 70)/8)
Rshot shot 0 shot_resistor r = 2.961e8
Vshot shot 0 0
Fshot CATHODE ANODE Vshot 1
.model shot_resistor r tnom = 70 tce = -8.38
.ends detector

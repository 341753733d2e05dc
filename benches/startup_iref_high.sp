startup_iref_high: the startup run with IREF at 1.25 uA, the highest reference current of the specification
.include channel_bench.spice
.include startup_events.spice
.param iref=1.25u

* The operating point has DVDD up and AVDD at 0 V, the state before the ramp; AVDD then ramps
* from 2 us to 12 us
Vavdd AVDD 0 pwl(0 0 2u 0 12u {vdd})
.param event_charge=2f event_start=200u event_period=20u event_count=1

* With AVDD at 0 V most nodes float between devices that are all off, and the operating point
* failed at the slow corners. A 100 GOhm shunt from every node to ground gives the solver a path.
* It draws 12 pA at IN, above the detector's cold leakage but about 1 % of the 1 nA return current.
* These decks stay on the sparse solver: with KLU the AVDD = 0 V operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
set deck = startup_iref_high
set stop = 220u
set guard_from = 50u
.include startup.ctl
.endc
.end

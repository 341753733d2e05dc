startup_iref_high: the startup run with IREF at 1.25 uA, the highest reference current of the specification
.include channel_bench.spice
.include startup_events.spice
.param iref=1.25u

* The operating point has DVDD up and AVDD and IREF at 0, the state before the ramp; AVDD and
* IREF then ramp from 2 us to 12 us
.param iref_start=0 ramp_from=2u ramp_to=12u
Vavdd AVDD 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})
.param event_charge=2f event_start=200u event_period=20u event_count=1

* With AVDD at 0 V most nodes float between devices that are all off, and the operating point
* fails at the slow corners. A 100 GOhm shunt from every node to ground gives the solver a path;
* it draws 12 pA at IN, about 1 % of the 1 nA return current. Decks that start from an operating
* point at rest need no shunt. With IREF flowing at AVDD = 0 V, the search failed even with the
* shunt at slow_hot (startup_slow) and at slow_cold with IREF 0.75 uA, so IREF ramps with AVDD,
* as a reference current drawn from AVDD does. These decks stay on the sparse solver: with KLU
* the operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
set deck = startup_iref_high
set stop = 220u
set guard_from = 50u
.include startup.ctl
.endc
.end

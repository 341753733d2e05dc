startup_ramp: DVDD first, AVDD ramped over {ramp}, 0.3 fC 5 us after READY rises, 2 fC at 1.2 ms
.include channel_bench.spice
.include startup_events.spice

* The ramp time comes from the corner's parameters, so only configurations that set it run this deck.
* The operating point has DVDD up and AVDD and IREF at 0, and both then ramp.
.param iref_start=0 ramp_from=2u ramp_to={2u + ramp}
Vavdd AVDD 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})
.param event_charge=2f event_start=1.2m event_period=100u event_count=1

* With AVDD at 0 V most nodes float between devices that are all off, and the operating point
* fails at the slow corners. A 100 GOhm shunt from every node to ground gives the solver a path;
* it draws 12 pA at IN, about 1 % of the 1 nA return current. Decks that start from an operating
* point at rest need no shunt. With IREF flowing at AVDD = 0 V, the search failed even with the
* shunt at slow_hot (startup_slow) and at slow_cold with IREF 0.75 uA, so IREF ramps with AVDD,
* as a reference current drawn from AVDD does. These decks stay on the sparse solver: with KLU
* the operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
set deck = startup_ramp
set stop = 1.22m
set guard_from = 1.1m
.include startup.ctl
.endc
.end

startup_ramp: DVDD first, AVDD ramped over {ramp}, 0.3 fC 5 us after READY rises, 2 fC at 1.2 ms
.include channel_bench.spice
.include startup_events.spice

* The ramp time comes from the corner's parameters, so only configurations that set it run this deck.
Vavdd AVDD 0 pwl(0 0 2u 0 {2u + ramp} {vdd})
.param event_charge=2f event_start=1.2m event_period=100u event_count=1

* A 100 GOhm shunt from every node to ground lets the operating point at AVDD = 0 V converge,
* as in the startup deck.
* These decks stay on the sparse solver: with KLU the AVDD = 0 V operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
set deck = startup_ramp
set stop = 1.22m
set guard_from = 1.1m
.include startup.ctl
.endc
.end

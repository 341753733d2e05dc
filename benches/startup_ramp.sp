startup_ramp: DVDD first, AVDD ramped over {ramp}, 0.3 fC 5 us after READY rises, 2 fC at 1.2 ms
.include channel_bench.spice
.include startup_events.spice

* The ramp time comes from the corner's parameters, so only configurations that set it run this deck.
* DVDD comes up over the first microsecond, then AVDD and IREF ramp.
.param dvdd_start=0 iref_start=0 ramp_from=2u ramp_to={2u + ramp}
Vavdd AVDD 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})
.param event_charge=2f event_start=1.2m event_period=100u event_count=1

* The run starts with every node at 0 V (uic), as the chip does. An operating point at AVDD = 0 V
* leaves most nodes floating between devices that are all off, and it failed at fast_hot even with a
* 100 GOhm shunt on every node, so these decks need neither it nor the shunt.
.options method=gear reltol=1e-4
.control
set deck = startup_ramp
set stop = 1.22m
set guard_from = 1.1m
.include startup.ctl
.endc
.end

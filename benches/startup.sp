startup: DVDD first, AVDD ramped over 10 us, 0.3 fC 5 us after READY rises, 2 fC at 200 us
.include channel_bench.spice
.include startup_events.spice

* DVDD comes up over the first microsecond, then AVDD and IREF ramp from 2 us to 12 us
.param dvdd_start=0 iref_start=0 ramp_from=2u ramp_to=12u
Vavdd AVDD 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})
.param event_charge=2f event_start=200u event_period=20u event_count=1

* The run starts with every node at 0 V (uic), as the chip does. An operating point at AVDD = 0 V
* leaves most nodes floating between devices that are all off, and it failed at fast_hot even with a
* 100 GOhm shunt on every node, so these decks need neither it nor the shunt.
.options method=gear reltol=1e-4
.control
set deck = startup
set stop = 220u
set guard_from = 50u
.include startup.ctl
.endc
.end

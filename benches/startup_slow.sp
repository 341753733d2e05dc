startup_slow: DVDD first, AVDD ramped over 100 us, 0.3 fC 5 us after READY rises, 2 fC at 260 us
.include channel_bench.spice
.include startup_events.spice

* DVDD comes up over the first microsecond, then AVDD and IREF ramp from 2 us to 102 us, too slow for
* the ramp-timed POR, so only the power-on hold keeps HIT low.
.param dvdd_start=0 iref_start=0 ramp_from=2u ramp_to=102u
Vavdd AVDD 0 pwl(0 0 {ramp_from} 0 {ramp_to} {vdd})

* The ramp leaves the csa at its lower rail until about 235 us at slow_cold, so the event comes after that.
.param event_charge=2f event_start=260u event_period=20u event_count=1

* The run starts with every node at 0 V (uic), as the chip does. An operating point at AVDD = 0 V
* leaves most nodes floating between devices that are all off, and it failed at fast_hot even with a
* 100 GOhm shunt on every node, so these decks need neither it nor the shunt.
.options method=gear reltol=1e-4
.control
set deck = startup_slow

* V_BG overshoots by up to 0.3 V while AVDD ramps at this rate, so the guard starts at 120 us
set stop = 280u
set guard_from = 120u
.include startup.ctl
.endc
.end

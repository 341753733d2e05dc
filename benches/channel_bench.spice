* The channel on its bench: DVDD, the reference current, the detector, the test-line drivers and
* the HIT load. A deck includes this file, then sets its own AVDD and the parameters below that
* it changes; the last .param of a name wins.
.include ../circuits/channel.spice
.include detector.spice

.param iref=1u
.param event_charge=0 event_start=10u event_period=10u event_count=0
.param small_rise=1 small_high=10u large_rise=1 large_high=10u

* DVDD, from dvdd_start times its value up to it over the first microsecond
.param dvdd_start=1
Vdvdd DVDD 0 pwl(0 {dvdd*dvdd_start} 1u {dvdd})
* IREF, from iref_start times its value up to it between ramp_from and ramp_to
.param iref_start=1 ramp_from=1n ramp_to=2n
Iref AVDD IREF dc {iref} ac 1 pwl(0 {iref*iref_start} {ramp_from} {iref*iref_start} {ramp_to} {iref})

* detector, cathode on the channel's filtered bias DET
Xdet IN DET detector q={event_charge} t0={event_start} period={event_period} count={event_count}

* test lines from DVDD-level drivers through 100 Ohm; a rise at 1 s stays low
Vsmall SMALL_DRIVE 0 pulse(0 {dvdd} {small_rise} 2n 2n {small_high} 1 1)
Vlarge LARGE_DRIVE 0 pulse(0 {dvdd} {large_rise} 2n 2n {large_high} 1 1)
Rsmall SMALL_DRIVE TEST_SMALL 100
Rlarge LARGE_DRIVE TEST_LARGE 100

Xch AVDD DVDD 0 IN DET IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* POR's sink is some 8 nA against 0.2 pF to AVDD, so the operating point search can settle with POR
* up and the csa in reset, and then falls back to a transient operating point. Nodesets of POR and
* the csa's reset RST at VSS send it to the state at rest.
.nodeset v(xch.por)=0 v(xch.rst)=0

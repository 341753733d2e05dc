startup: DVDD first, AVDD ramped over 10 us, one 2 fC event at 200 us
.include ../circuits/channel.spice
.include detector.spice

* The operating point has DVDD up and AVDD at 0 V, the state before the ramp; AVDD then ramps
* from 2 us to 12 us
Vavdd AVDD 0 pwl(0 0 2u 0 12u {vdd})
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

Xdet IN AVDD detector q=2f t0=200u period=20u count=1
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

.options method=gear reltol=1e-4
.control
save v(hit) v(xch.csa_out)
tran 10n 220u
set wr_singlescale
set wr_vecnames
wrdata pulses.dat v(hit) v(xch.csa_out)
.endc
.end

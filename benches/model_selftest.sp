model_selftest: the large test step alone
.include @header@
.include @netlist@
.include @root@/circuits/channel.spice
.include @root@/benches/detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* TEST_LARGE rises at 2 us
Xdet IN AVDD detector q=0 count=0
Vlarge LARGE_DRIVE 0 pulse(0 {dvdd} 2u 2n 2n 100u 200u 1)
Rlarge LARGE_DRIVE TEST_LARGE 100
Rsmall TEST_SMALL 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg)
tran 10n 3.5u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=3.5u
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=3.5u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
wrdata model_selftest.dat v(hit) v(xch.csa_out)
.endc
.end

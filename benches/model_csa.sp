model_csa: csa, follower and shaper in the channel, a large and a small event and the small test step
.include @header@
.include @netlist@
.include @root@/circuits/channel.spice
.include @root@/benches/detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* TEST_SMALL rises at 2 us and stays high; 2 fC at 5 us and 0.3 fC at 11 us
Xdet IN AVDD detector q=2f t0=5u period=100u count=1
Ismall AVDD IN pulse(0 {0.3f/4n} 11u 2n 2n 2n 100u 1)
Vsmall SMALL_DRIVE 0 pulse(0 {dvdd} 2u 2n 2n 100u 200u 1)
Rsmall SMALL_DRIVE TEST_SMALL 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.sf_out) v(xch.sh_out) v(xch.vref_sh) v(xch.xbias.vbg)
tran 10n 14u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=14u
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=14u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
wrdata model_csa.dat v(hit) v(xch.csa_out) v(xch.sf_out) v(xch.sh_out) v(xch.vref_sh)
.endc
.end

selftest_run: both edges of both test lines, after one 2 fC detector event as the reference
.include ../circuits/channel.spice
.include detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* reference event at 5 us; TEST_SMALL high 15 to 25 us, TEST_LARGE high 55 to 65 us
Xdet IN AVDD detector q=2f t0=5u period=100u count=1
Vsmall SMALL_DRIVE 0 pulse(0 {dvdd} 15u 2n 2n 10u 200u 1)
Vlarge LARGE_DRIVE 0 pulse(0 {dvdd} 55u 2n 2n 10u 200u 1)
Rsmall SMALL_DRIVE TEST_SMALL 100
Rlarge LARGE_DRIVE TEST_LARGE 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg)
tran 20n 95u
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran throughout
meas tran v_bg_low min v(xch.xbias.vbg) from=2u to=95u
meas tran v_bg_high max v(xch.xbias.vbg) from=2u to=95u
meas tran v_bg find v(xch.xbias.vbg) at=95u
if (v_bg_low ge 1.1) & (v_bg_high le 1.3)
  wrdata pulses.dat v(hit) v(xch.csa_out)
else
  echo "selftest_run: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V), no waves written"
end
.endc
.end

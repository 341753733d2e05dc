chain: ten 2 fC events at 100 kHz through the whole channel
.include ../circuits/channel.spice
.include detector.spice

* supplies and reference
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* detector, events at 10, 20 ... 100 us
Xdet IN AVDD detector q=2f t0=10u period=10u count=10

* test lines held low by their drivers
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100

Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg)
tran 20n 110u
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran throughout
meas tran v_bg_low min v(xch.xbias.vbg) from=5u to=110u
meas tran v_bg_high max v(xch.xbias.vbg) from=5u to=110u
meas tran v_bg find v(xch.xbias.vbg) at=110u
if (v_bg_low ge 1.1) & (v_bg_high le 1.3)
  wrdata pulses.dat v(hit) v(xch.csa_out)
else
  echo "chain: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V), no waves written"
end
.endc
.end

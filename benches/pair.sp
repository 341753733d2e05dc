pair: a 2 fC event, then a 0.5 fC event 3 us later, each counted once
.include ../circuits/channel.spice
.include detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* 2 fC at 10 us from the detector, 0.5 fC at 13 us with the same pulse shape
Xdet IN AVDD detector q=2f t0=10u period=100u count=1
Isecond AVDD IN pulse(0 {0.5f/4n} 13u 2n 2n 2n 100u 1)
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.vref_sh) v(xch.vth)
tran 10n 25u
set wr_singlescale
set wr_vecnames

* reference excursions during both events, against their rest values before the first
let threshold_mv = 1000*(v(xch.vth) - v(xch.vref_sh))
let reference_mv = 1000*v(xch.vref_sh)
meas tran threshold_rest_mv avg threshold_mv from=8u to=10u
meas tran reference_rest_mv avg reference_mv from=8u to=10u
let window = (time gt 10u)*(time lt 20u)
let vref_sh_excursion_mv = vecmax(abs(reference_mv - reference_rest_mv)*window)
let vth_excursion_mv = vecmax(abs(threshold_mv - threshold_rest_mv)*window)

* no waves, so no figures, unless the bandgap ran throughout
meas tran v_bg_low min v(xch.xbias.vbg) from=5u to=25u
meas tran v_bg_high max v(xch.xbias.vbg) from=5u to=25u
meas tran v_bg find v(xch.xbias.vbg) at=25u
if (v_bg_low ge 1.1) & (v_bg_high le 1.3)
  echo "vref_sh_excursion_mv = $&vref_sh_excursion_mv"
  echo "vth_excursion_mv = $&vth_excursion_mv"
  wrdata pulses.dat v(hit) v(xch.csa_out)
else
  echo "pair: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V), no waves written"
end
.endc
.end

idle: supply current of the settled channel with no events
.include ../circuits/channel.spice
.include detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

Xdet IN AVDD detector q=0 count=1
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* AVDD current includes the 1 uA reference, which the bench draws from AVDD
* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 klu rshunt=1e12
.control
save i(vavdd) i(vdvdd) v(hit) v(xch.xbias.vbg)
tran 10n 30u
meas tran avdd_current avg i(vavdd) from=20u to=30u
meas tran dvdd_current avg i(vdvdd) from=20u to=30u
let supply = -(avdd_current + dvdd_current)*1e6
let avdd_ua = -avdd_current*1e6
let dvdd_ua = -dvdd_current*1e6
meas tran v_bg find v(xch.xbias.vbg) at=30u
if (v_bg ge 1.1) & (v_bg le 1.3)
  echo "supply_ua = $&supply"
  echo "avdd_ua = $&avdd_ua"
  echo "dvdd_ua = $&dvdd_ua"
else
  echo "idle: V_BG outside 1.1 to 1.3 V, no figure"
end
.endc
.end

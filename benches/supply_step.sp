supply_step: AVDD steps of +20 and -20 mV and a 5 mV 1 MHz sine at rest, then one 2 fC event
.include channel_bench.spice

* AVDD from the operating point: +20 mV at 10 us and back at 40 us, -20 mV at 70 us and back at
* 100 us, all with 100 ns edges, then ten periods of 5 mV at 1 MHz from 120 us
Vstep AVDD_STEP 0 pwl(0 {vdd} 10u {vdd} 10.1u {vdd + 0.02} 40u {vdd + 0.02} 40.1u {vdd}
+ 70u {vdd} 70.1u {vdd - 0.02} 100u {vdd - 0.02} 100.1u {vdd})
Bsine AVDD AVDD_STEP V = 0.005*sin(2*pi*1e6*(time - 120u))*(time > 120u)*(time < 130u)

* 2 fC at 150 us, 20 us after the sine
.param event_charge=2f event_start=150u event_period=10u event_count=1

.options method=gear reltol=1e-4
.control
set deck = supply_step
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst) v(xch.ready) v(avdd) v(det)
tran 20n 162u
set wr_singlescale
set wr_vecnames

* DET's lag behind AVDD and the hold, which must stay released throughout
let lag_mv = 1000*(v(avdd) - v(det))
meas tran det_lag_max_mv max lag_mv from=5u to=162u
meas tran det_lag_min_mv min lag_mv from=5u to=162u
meas tran ready_min_v min v(xch.ready) from=5u to=162u

* no waves, so no figures, unless the bandgap ran throughout
set guard_from = 5u
set guard_to = 162u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  echo "det_lag_max_mv = $&det_lag_max_mv"
  echo "det_lag_min_mv = $&det_lag_min_mv"
  echo "ready_min_v = $&ready_min_v"
  wrdata pulses.dat v(hit) v(xch.csa_out)
end
.endc
.end

idle: supply current of the settled channel with no events
.include channel_bench.spice

* AVDD current includes the 1 uA reference, which the bench draws from AVDD
Vavdd AVDD 0 {vdd}

.options method=gear reltol=1e-4 klu
.control
set deck = idle
save i(vavdd) i(vdvdd) v(hit) v(xch.xbias.vbg) v(xch.por) v(xch.rst)
tran 10n 30u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "idle: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 10n 30u
end
meas tran avdd_current avg i(vavdd) from=20u to=30u
meas tran dvdd_current avg i(vdvdd) from=20u to=30u
let supply = -(avdd_current + dvdd_current)*1e6
let avdd_ua = -avdd_current*1e6
let dvdd_ua = -dvdd_current*1e6
set guard_from = 20u
set guard_to = 30u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  echo "supply_ua = $&supply"
  echo "avdd_ua = $&avdd_ua"
  echo "dvdd_ua = $&dvdd_ua"
end
.endc
.end

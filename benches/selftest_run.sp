selftest_run: both edges of both test lines, after one 2 fC detector event as the reference
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* reference event at 5 us; TEST_SMALL high 15 to 25 us, TEST_LARGE high 55 to 65 us
.param event_charge=2f event_start=5u event_period=100u event_count=1
.param small_rise=15u large_rise=55u

.options method=gear reltol=1e-4 klu
.control
set deck = selftest_run
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst)
tran 20n 95u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "selftest_run: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 20n 95u
end
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran throughout
set guard_from = 2u
set guard_to = 95u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  wrdata pulses.dat v(hit) v(xch.csa_out)
end
.endc
.end

chain: ten 2 fC events at 100 kHz through the whole channel
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* events at 10, 20 ... 100 us
.param event_charge=2f event_start=10u event_period=10u event_count=10

.options method=gear reltol=1e-4 klu
.control
set deck = chain
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst)
tran 20n 110u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "chain: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 20n 110u
end
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran throughout
set guard_from = 5u
set guard_to = 110u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  wrdata pulses.dat v(hit) v(xch.csa_out)
end
.endc
.end

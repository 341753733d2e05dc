pulse: one 2 fC event, the comparator's pulse width on a mismatch sample
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* one event at 2 us, from the operating point
.param event_charge=2f event_start=2u event_period=100u event_count=1

.options method=gear reltol=1e-4 klu
.control
set deck = pulse
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst)
tran 20n 5u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "pulse: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 20n 5u
end
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran throughout and the run started with POR low
set guard_from = 1u
set guard_to = 5u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  wrdata pulses.dat v(hit) v(xch.csa_out)
end
.endc
.end

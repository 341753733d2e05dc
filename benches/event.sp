event: one 2 fC event, waves of CSA_OUT, SH_OUT, the references and HIT
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* one event at 1 us, from the operating point
.param event_charge=2f event_start=1u event_period=100u event_count=1

.options method=gear reltol=1e-4
.control
set deck = event
save v(hit) v(xch.csa_out) v(xch.sh_out) v(xch.vref_sh) v(xch.vth) v(xch.xbias.vbg) v(xch.por) v(xch.rst)
tran 20n 9u
set wr_singlescale
set wr_vecnames

* no waves unless the bandgap ran throughout and the run started with POR low
set guard_from = 0
set guard_to = 9u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  wrdata event.dat v(hit) v(xch.csa_out) v(xch.sh_out) v(xch.vref_sh) v(xch.vth)
end
.endc
.end

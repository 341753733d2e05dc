* startup run, included in the control section of each startup deck with deck, stop and guard_from set
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst) v(xch.ready) v(avdd) v(kick)
tran 20n $stop uic
set wr_singlescale
set wr_vecnames

* no waves, so no figures, unless the bandgap ran from guard_from on
set guard_to = $stop
.include bandgap_guard.ctl
if $bandgap_ok > 0
  wrdata pulses.dat v(hit) v(xch.csa_out) v(xch.ready)
end

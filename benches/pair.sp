pair: a 2 fC event, then a 0.5 fC event 3 us later, each counted once
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* 2 fC at 10 us from the detector, 0.5 fC at 13 us with the same pulse shape
.param event_charge=2f event_start=10u event_period=100u event_count=1
Isecond DET IN pulse(0 {0.5f/4n} 13u 2n 2n 2n 100u 1)

.options method=gear reltol=1e-4 klu
.control
set deck = pair
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por) v(xch.rst) v(xch.vref_sh) v(xch.vth)
tran 10n 25u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "pair: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 10n 25u
end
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
set guard_from = 5u
set guard_to = 25u
.include bandgap_guard.ctl
if $bandgap_ok > 0
  echo "vref_sh_excursion_mv = $&vref_sh_excursion_mv"
  echo "vth_excursion_mv = $&vth_excursion_mv"
  wrdata pulses.dat v(hit) v(xch.csa_out)
end
.endc
.end

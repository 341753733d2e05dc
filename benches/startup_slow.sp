startup_slow: DVDD first, AVDD ramped over 100 us, 0.3 fC 5 us after READY rises, 2 fC at 260 us
.include ../circuits/channel.spice
.include detector.spice
.include startup_events.spice

* The operating point has DVDD up and AVDD at 0 V, the state before the ramp. AVDD then ramps
* from 2 us to 102 us, too slow for the ramp-timed POR, so only the power-on hold keeps HIT low.
Vavdd AVDD 0 pwl(0 0 2u 0 102u {vdd})
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* The ramp leaves the csa at its lower rail until about 235 us at slow_cold, so the event comes after that.
Xdet IN DET detector q=2f t0=260u period=20u count=1
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN DET IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* With AVDD at 0 V most nodes float between devices that are all off, and the operating point
* failed at the slow corners. A 100 GOhm shunt from every node to ground gives the solver a path.
* It draws 12 pA at IN, above the detector's cold leakage but about 1 % of the 1 nA return current.
* These decks stay on the sparse solver: with KLU the AVDD = 0 V operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(avdd) v(xch.ready) v(xch.sh_out) v(xch.vth)
tran 20n 280u
set wr_singlescale
set wr_vecnames

* release of the power-on hold, and the chain's margin below VTH from there to the small event
meas tran release_s when v(xch.ready)=1 rise=1
meas tran avdd_release_v find v(avdd) at=release_s
let over_vth = v(xch.sh_out) - v(xch.vth)
let margin_end = release_s + 4e-6
meas tran sh_over_vth_max max over_vth from=release_s to=$&margin_end
let sh_margin_mv = -1000*sh_over_vth_max
print sh_margin_mv

* no waves, so no figures, unless the bandgap ran from shortly after the ramp on
* V_BG overshoots by up to 0.3 V while AVDD ramps at this rate, so the window opens at 120 us.
meas tran v_bg_low min v(xch.xbias.vbg) from=120u to=280u
meas tran v_bg_high max v(xch.xbias.vbg) from=120u to=280u
meas tran v_bg find v(xch.xbias.vbg) at=280u
if (v_bg_low ge 1.1) & (v_bg_high le 1.3)
  wrdata pulses.dat v(hit) v(xch.csa_out) v(xch.ready)
else
  echo "startup_slow: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V), no waves written"
end
.endc
.end

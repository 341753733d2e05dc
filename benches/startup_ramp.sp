startup_ramp: DVDD first, AVDD ramped over {ramp}, one 2 fC event at 1.2 ms
.include ../circuits/channel.spice
.include detector.spice

* The ramp time comes from the corner's parameters, so only configurations that set it run this deck.
Vavdd AVDD 0 pwl(0 0 2u 0 {2u + ramp} {vdd})
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

Xdet IN DET detector q=2f t0=1.2m period=100u count=1
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN DET IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 100 GOhm shunt from every node to ground lets the operating point at AVDD = 0 V converge,
* as in the startup deck.
* These decks stay on the sparse solver: with KLU the AVDD = 0 V operating point failed at slow_hot.
.options method=gear reltol=1e-4 rshunt=1e11
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(avdd) v(xch.ready) v(xch.sh_out) v(xch.vth)
tran 20n 1.22m
set wr_singlescale
set wr_vecnames

* release of the power-on hold, and the chain's margin below VTH from there to the event
meas tran release_s when v(xch.ready)=1 rise=1
meas tran avdd_release_v find v(avdd) at=release_s
let release_us = release_s*1e6
print release_us
let over_vth = v(xch.sh_out) - v(xch.vth)
meas tran sh_over_vth_max max over_vth from=release_s to=1.2m
let sh_margin_mv = -1000*sh_over_vth_max
print sh_margin_mv

* no waves, so no figures, unless the bandgap ran from the end of the ramp on
meas tran v_bg_low min v(xch.xbias.vbg) from=1.1m to=1.22m
meas tran v_bg_high max v(xch.xbias.vbg) from=1.1m to=1.22m
meas tran v_bg find v(xch.xbias.vbg) at=1.22m
if (v_bg_low ge 1.1) & (v_bg_high le 1.3)
  wrdata pulses.dat v(hit) v(xch.csa_out)
else
  echo "startup_ramp: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V), no waves written"
end
.endc
.end

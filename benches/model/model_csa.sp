model_csa: csa, follower and shaper in the channel, a large and a small event and the small test step
.include @header@
.include @netlist@
.include @root@/benches/channel_bench.spice

Vavdd AVDD 0 {vdd}

* TEST_SMALL rises at 2 us and stays high; 2 fC at 5 us and 0.3 fC at 11 us
.param event_charge=2f event_start=5u event_period=100u event_count=1
.param small_rise=2u small_high=100u
Ismall DET IN pulse(0 {0.3f/4n} 11u 2n 2n 2n 100u 1)

.options method=gear reltol=1e-4
.control
save v(hit) v(xch.csa_out) v(xch.sf_out) v(xch.sh_out) v(xch.vref_sh) v(xch.xbias.vbg) v(xch.por)
tran 10n 14u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=14u
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=14u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
meas tran por_start find v(xch.por) at=0
echo "por_start_v = $&por_start"
wrdata model_csa.dat v(hit) v(xch.csa_out) v(xch.sf_out) v(xch.sh_out) v(xch.vref_sh)
.endc
.end

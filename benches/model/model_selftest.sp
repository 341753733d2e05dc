model_selftest: the large test step alone
.include @header@
.include @netlist@
.include @root@/benches/channel_bench.spice

Vavdd AVDD 0 {vdd}

* TEST_LARGE rises at 2 us
.param large_rise=2u large_high=100u

.options method=gear reltol=1e-4
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por)
tran 10n 3.5u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=3.5u
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=3.5u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
meas tran por_start find v(xch.por) at=0
echo "por_start_v = $&por_start"
wrdata model_selftest.dat v(hit) v(xch.csa_out)
.endc
.end

model_chain: the channel on the model bench's own event list
.include @header@
.include @netlist@
.include @root@/benches/channel_bench.spice

Vavdd AVDD 0 {vdd}

* the detector without its own events, and the event list as pulses of 2 ns edges
Ievents DET IN pwl(@events@)

.options method=gear reltol=1e-4
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg) v(xch.por)
tran 20n @stop@
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=@stop@
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=@stop@
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
meas tran por_start find v(xch.por) at=0
echo "por_start_v = $&por_start"
wrdata model_chain.dat v(hit) v(xch.csa_out)
.endc
.end

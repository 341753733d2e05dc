model_noise: noise at the comparator input, .noise at the operating point
.include @header@
.include @netlist@
.include @root@/benches/channel_bench.spice

Vavdd AVDD 0 {vdd}

.options method=gear reltol=1e-4
.control
op
let v_bg = v(xch.xbias.vbg)
echo "v_bg_low = $&v_bg"
echo "v_bg_high = $&v_bg"
let por_start = v(xch.por)
echo "por_start_v = $&por_start"
noise v(xch.sh_out, xch.vth) Iref dec 20 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat onoise_spectrum
.endc
.end

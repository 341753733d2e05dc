noise: equivalent noise charge at the comparator input, with the real bias and references
.include channel_bench.spice

* IREF carries the unit AC value that .noise refers its input to
Vavdd AVDD 0 {vdd}

* a 0.2 fC event near the count threshold gives the small-signal gain
.param event_charge=0.2f event_start=3u event_period=10u event_count=1

* poly resistor alone, to show that the kit's rppd model makes thermal noise
Xrtest RTEST 0 0 rppd w=1u l=20u
Irtest 0 RTEST dc 10u ac 1
Btemp TEMPERATURE 0 V = temper

.options method=gear reltol=1e-4
.control
* output noise between SH_OUT and VTH, 100 Hz to 1 GHz; ngspice keeps vectors per plot, so the
* figure crosses into the transient's plot as a variable
noise v(xch.sh_out, xch.vth) Iref dec 20 100 1g
let shaper_noise_v = onoise_total
set shaper_noise = "$&shaper_noise_v"

* rppd thermal noise against 4kTR
op
let resistance = v(rtest)/10e-6
let kelvin = v(temperature) + 273.15
set resistance = "$&resistance"
set kelvin = "$&kelvin"
noise v(rtest) Irtest lin 2 1meg 2meg
setplot previous
let expected = sqrt(4*1.380649e-23*$kelvin*$resistance)
let ratio = onoise_spectrum[0]/expected
set rppd_ratio = "$&ratio"

* signal of the small event at the same nodes; ngspice runs .noise only on its sparse solver, so
* the faster KLU solver comes in here
option klu
tran 2n 6u

* KLU's operating point is lost on a few mismatch samples, where ngspice falls back to a transient
* one with POR up; the sparse solver runs those again
let por_at_start = v(xch.por)[0]
if por_at_start > 0.3
  echo "noise: operating point lost on KLU, run again on the sparse solver"
  option sparse
  tran 2n 6u
end
meas tran v_bg find v(xch.xbias.vbg) at=3u
meas tran por_rest max v(xch.por) from=0 to=3u
meas tran baseline avg v(xch.sh_out) from=2u to=3u
meas tran peak max v(xch.sh_out) from=3u to=5u
let electrons = 0.2e-15/1.602177e-19
let gain_uv_per_e = 1e6*(peak - baseline)/electrons
let shaper_noise_uv = 1e6*$shaper_noise
let enc = shaper_noise_uv/gain_uv_per_e
* a failed operating point falls back to a transient one, which can leave POR up
if (v_bg ge 1.1) & (v_bg le 1.3) & (por_rest lt 0.3)
  echo "shaper_noise_uv = $&shaper_noise_uv"
  echo "gain_uv_per_e = $&gain_uv_per_e"
  echo "enc_e = $&enc"
  echo "rppd_noise_ratio = $rppd_ratio"
else
  echo "noise: V_BG outside 1.1 to 1.3 V or POR up at rest, no figure"
end

.endc
.end

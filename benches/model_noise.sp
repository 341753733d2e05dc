model_noise: noise at the comparator input, .noise at the operating point
.include @header@
.include @netlist@
.include @root@/circuits/channel.spice
.include @root@/benches/detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF dc 1u ac 1

Xdet IN AVDD detector q=0 count=0
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 rshunt=1e12
.control
op
let v_bg = v(xch.xbias.vbg)
echo "v_bg_low = $&v_bg"
echo "v_bg_high = $&v_bg"
noise v(xch.sh_out, xch.vth) Iref dec 20 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat onoise_spectrum
.endc
.end

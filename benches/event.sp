event: one 2 fC event, waves of CSA_OUT, SH_OUT, the references and HIT
.include ../circuits/channel.spice
.include detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* one event at 1 us, from the operating point
Xdet IN AVDD detector q=2f t0=1u period=100u count=1
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.sh_out) v(xch.vref_sh) v(xch.vth) v(xch.xbias.vbg) v(xch.por)
tran 20n 9u
set wr_singlescale
set wr_vecnames

* no waves unless the bandgap ran throughout and the run started with POR low
meas tran por_start find v(xch.por) at=0
meas tran v_bg_low min v(xch.xbias.vbg) from=0 to=9u
meas tran v_bg_high max v(xch.xbias.vbg) from=0 to=9u
meas tran v_bg find v(xch.xbias.vbg) at=9u
if (v_bg_low ge 1.1) & (v_bg_high le 1.3) & (por_start lt 0.3)
  wrdata event.dat v(hit) v(xch.csa_out) v(xch.sh_out) v(xch.vref_sh) v(xch.vth)
else
  echo "event: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V) or POR started at $&por_start V, no waves written"
end
.endc
.end

model_pulse: least height of a small-event pulse on SH_OUT that HIT counts, by bisection
.include @header@
.include @netlist@

.param height=0.2
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias

* the shape of SH_OUT for a small event in the csa deck, scaled to its peak, from 0.5 us
Vpulse DRIVE 0 pwl(@pulse@)
Rdrive DRIVE SH_OUT 10k
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
Chit HIT 0 20f

.options method=gear reltol=1e-4
.control
save v(hit) v(dvdd) v(xbias.vbg)
set low = 0
set high = 0.2
set overflow = 0
set stray = 0

* the top of the range must fire
tran 5n 2u
let level = 0.5*vecmax(v(dvdd))
if vecmax(v(hit)) < level
  set overflow = 1
end
let bg_low = vecmin(v(xbias.vbg))
let bg_high = vecmax(v(xbias.vbg))
set v_bg_low = "$&bg_low"
set v_bg_high = "$&bg_high"

* twelve halvings of 0 to 200 mV, to within 0.05 mV
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam height = $middle
  reset
  tran 5n 2u
  let level = 0.5*vecmax(v(dvdd))
  let early = vecmax(v(hit) * (time lt 0.5u))
  if early > level
    set stray = 1
  end
  if vecmax(v(hit)) > level
    set high = $middle
  else
    set low = $middle
  end
end

echo "v_bg_low = $v_bg_low"
echo "v_bg_high = $v_bg_high"
if $overflow > 0
  echo "model_pulse: no hit at 200 mV"
else
  if $stray > 0
    echo "model_pulse: HIT fired before the pulse"
  else
    echo "pulse_height_v = $high"
  end
end
.endc
.end

shaper loop stability with the comparator as load
* every block is read here, since the loop is broken inside the shaper
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/follower.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include detector.spice

* supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
IREF AVDD IREF 1u

* bias block, detector and csa with its loop closed, then the follower
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias
Xdet IN DET detector q=0 count=0
Xcsa AVDD 0 IN IN CSA_OUT VCOM IB_CSA IFB_CSA RST csa
Xsf AVDD 0 CSA_OUT SF_OUT IB_SF follower

* shaper opened at the amplifier's output
* Every loop around the amplifier passes here: R2 and C2 back to its inverting input, and the
* comparator's input capacitance onto VREF_SH, its non-inverting input, whose source is an rppd
* string. A break at the inverting input leaves the second loop closed, with a gain far above one
* below 100 kHz, and measures no plain return ratio. Vbreak and Ibreak give Tian's two injections.
Xamp AVDD 0 VREF_SH INN SH_AMP IB_SH shaper_amp
Xnet 0 SF_OUT INN SH_OUT shaper_network
Vbreak SH_AMP SH_OUT dc 0 ac 1
Ibreak 0 SH_AMP dc 0 ac 0

* comparator load
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
CHIT HIT 0 20f

.options method=gear reltol=1e-4
.control
op
let v_bg = v(xbias.vbg)
echo "v_bg = $&v_bg"
set bandgap_ok = 0
if (v_bg ge 1.1) & (v_bg le 1.3)
  set bandgap_ok = 1
end

* voltage injection, then current injection
ac dec 50 1 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 50 1 1g

let ok = 1
if $bandgap_ok < 1
  echo "shaper_loop error: V_BG outside 1.1 to 1.3 V"
  let ok = 0
end
let baseline_mv = 1000*(op1.v(sh_out)-op1.v(vref_sh))
if abs(baseline_mv) > 20
  echo "shaper_loop error: SH_OUT sits $&baseline_mv mV from VREF_SH"
  let ok = 0
end
let v1 = ac1.v(sh_amp)
let i1 = ac1.i(vbreak)
let v2 = ac2.v(sh_amp)
let i2 = ac2.i(vbreak)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* exactly one unity crossing, from a loop gain of at least 60 dB
let crossings = 0
let k = 1
while k < length(loop_mag)
  if (loop_mag[k-1]-1)*(loop_mag[k]-1) <= 0
    let crossings = crossings+1
  end
  let k = k+1
end
if crossings <> 1
  echo "shaper_loop error: $&crossings unity crossings of the loop gain"
  let ok = 0
end
let dc_gain_db = db(loop_mag[0])
if dc_gain_db < 60
  echo "shaper_loop error: loop gain at 1 Hz is only $&dc_gain_db dB"
  let ok = 0
end

let ugf_hz = -1
let phase_at_ugf = 1000
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
if ugf_hz < 0
  echo "shaper_loop error: no unity crossing found"
  let ok = 0
end
if abs(phase_at_ugf) > 360
  echo "shaper_loop error: no phase at the crossing"
  let ok = 0
end

let pm_deg = 180+phase_at_ugf
if (pm_deg < 0) | (pm_deg > 180)
  echo "shaper_loop error: loop phase unwrapped past 0 or -360 deg at the crossing ($&pm_deg deg of margin), no plain negative loop"
  let ok = 0
end
if ok > 0
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "dc_gain_db = $&dc_gain_db"
  echo "baseline_mv = $&baseline_mv"
else
  echo "shaper_loop error: pm_deg not printed"
end
.endc
.end

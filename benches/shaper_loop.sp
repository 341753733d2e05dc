shaper loop stability with the comparator as load
* the loop is broken between the shaper's own subcircuits, so their file is read here
.include ../circuits/shaper.spice

* supplies and bias stand-ins
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
IBSH IB_SH 0 1u
IBCMP IB_CMP 0 1u
VREF VREF_SH 0 1.0
VTHR VTH 0 1.04

* follower output, about 5 kOhm
VSF SF_SOURCE 0 2.1
RSF SF_SOURCE SF_OUT 5k

* shaper opened at the inverting input
* The network node is driven by Vbreak and Ibreak for the two injections of Tian's method.
Xamp AVDD 0 VREF_SH INN_AMP SH_OUT IB_SH shaper_amp
Xnet 0 SF_OUT INN_NET SH_OUT shaper_network
Vbreak INN_NET INN_AMP dc 0 ac 1
Ibreak 0 INN_NET dc 0 ac 0

* comparator load
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP 0 comparator
CHIT HIT 0 20f

.control
op

* voltage injection, then current injection
ac dec 50 1 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 50 1 1g

let ok = 1
let baseline_mv = 1000*(op1.v(sh_out)-op1.v(vref_sh))
if abs(baseline_mv) > 20
  echo "shaper_loop error: SH_OUT sits $&baseline_mv mV from VREF_SH"
  let ok = 0
end
let v1 = ac1.v(inn_net)
let i1 = ac1.i(vbreak)
let v2 = ac2.v(inn_net)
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

if ok > 0
  let pm_deg = 180+phase_at_ugf
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "dc_gain_db = $&dc_gain_db"
  echo "baseline_mv = $&baseline_mv"
else
  echo "shaper_loop error: pm_deg not printed"
end
.endc
.end

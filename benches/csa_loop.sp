csa loop gain with the detector and the follower as load
* the loop is broken between the csa's own subcircuits, so their file is read here
.include ../circuits/csa.spice
.include detector.spice

* supplies and bias stand-ins
VAVDD avdd 0 {vdd}
VCOM vcom 0 1.2
IBCSA ib_csa 0 5u
IFBCSA 0 ifb_csa 50n
IBSF ib_sf 0 1u

* detector, no events
XDET in avdd detector q=0 count=0

* csa split at the inverting input
XOTA avdd 0 vcom loop_forward csa_out ib_csa 0 csa_ota
XFEEDBACK 0 in csa_out vcom ifb_csa 0 csa_feedback

* loop probe: voltage source in the loop, current source into the forward side
VPROBE loop_forward in dc 0 ac 0
IPROBE 0 loop_forward dc 0 ac 0

* follower and shaper input
XSF avdd 0 csa_out sf_out ib_sf follower
CSHAPER sf_out shaper_in 2p
RSHAPER shaper_in ground_virtual 75k
VGROUND ground_virtual 0 1.0

.control
set noaskquit

* voltage injection
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 20 1 10g
let v_forward = v(loop_forward)
let v_return = v(in)
let v_out = v(csa_out)

* current injection
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 20 1 10g
let i_probe = i(VPROBE)

* return ratio from the two runs
let t_voltage = -ac1.v_return/ac1.v_forward
let t_current = i_probe/(1 - i_probe)
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ota_gain_db = db(-ac1.v_out/ac1.v_forward)

* checked figures
let ugf_hz = -1
let phase_at_ugf = 1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = ota_gain_db[0]
let gain_droop_db = ota_gain_db[0] - ota_gain_db[20]

if loop_db[0] < 20
  echo "csa_loop: loop gain at 1 Hz below 20 dB, no figure"
else
  if abs(loop_phase[0]) > 30
    echo "csa_loop: loop phase at 1 Hz is not near 0 deg, no figure"
  else
    if ugf_hz < 0
      echo "csa_loop: no unity-gain crossing, no figure"
    else
      if phase_at_ugf > 360
        echo "csa_loop: phase at the crossing not found, no figure"
      else
        print pm_deg
        print ugf_hz
      end
    end
  end
end

* the OTA gain must be flat from 1 Hz to 10 Hz to count as its DC gain
if abs(gain_droop_db) < 0.5
  print dc_gain_db
else
  echo "csa_loop: OTA gain not flat at 1 Hz, no figure"
end
.endc
.end

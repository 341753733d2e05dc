csa loop gain, opened between INN and IN, with the bias block, the detector and the follower
* every block is read here, so the bench also serves the csa's own configuration
.include ../circuits/bias.spice
.include ../circuits/csa.spice
.include ../circuits/follower.spice
.include ../circuits/shaper.spice
.include detector.spice

* supplies and reference
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* bias block and detector, no events
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias
Xdet IN DET detector q=0 count=0

* csa opened at the OTA's inverting input
Xcsa AVDD 0 IN INN CSA_OUT VCOM IB_CSA IFB_CSA RST csa

* loop probe: a voltage source in the loop and a current source into the forward side
Vprobe INN IN dc 0 ac 0
Iprobe 0 INN dc 0 ac 0

* follower and shaper as the csa's load
Xsf AVDD 0 CSA_OUT SF_OUT IB_SF follower
Xsh AVDD 0 SF_OUT SH_OUT VREF_SH IB_SH shaper

.options method=gear reltol=1e-4
.control
set noaskquit
op
let v_bg = v(xbias.vbg)
echo "v_bg = $&v_bg"
set bandgap_ok = 0
if (v_bg ge 1.1) & (v_bg le 1.3)
  set bandgap_ok = 1
end

* voltage injection, then current injection
alter Vprobe acmag = 1
ac dec 20 1 10g
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 1 10g

* return ratio from the two runs
let t_voltage = -ac1.v(in)/ac1.v(inn)
let t_current = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ota_gain_db = db(-ac1.v(csa_out)/ac1.v(inn))

let ugf_hz = -1
let phase_at_ugf = 1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = ota_gain_db[0]
let gain_droop_db = ota_gain_db[0] - ota_gain_db[20]

if $bandgap_ok < 1
  echo "csa_loop: V_BG outside 1.1 to 1.3 V, no figure"
else
  if loop_db[0] < 20
    echo "csa_loop: loop gain at 1 Hz below 20 dB, no figure"
  else
    if abs(loop_phase[0]) > 30
      echo "csa_loop: loop phase at 1 Hz is not near 0 deg, no figure"
    else
      if ugf_hz < 0
        echo "csa_loop: no unity-gain crossing, no figure"
      else
        if (pm_deg < 0) | (pm_deg > 180)
          echo "csa_loop: no plain negative loop at the crossing ($&pm_deg deg of margin), no figure"
        else
          echo "pm_deg = $&pm_deg"
          echo "ugf_hz = $&ugf_hz"
        end
      end
    end
  end

  * the OTA gain must be flat from 1 Hz to 10 Hz to count as its DC gain
  if abs(gain_droop_db) < 0.5
    echo "dc_gain_db = $&dc_gain_db"
  else
    echo "csa_loop: OTA gain not flat at 1 Hz, no figure"
  end
end
.endc
.end

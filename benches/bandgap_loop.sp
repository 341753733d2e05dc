bandgap_loop: loop gain of the bandgap, opened between the error amplifier and the core
* the loop is broken between the bandgap's own subcircuits, so their file is read here
.include ../circuits/bias.spice

Vavdd avdd 0 {vdd}
Iref avdd iref 1u

* PMOS master for the amplifier tail, and the copies that load the bandgap gate line
Xmaster avdd 0 iref ncas pgate bias_master
Xreference avdd 0 bg_pgate vbg vbg_tap vth vref_sh st_gate bias_reference
Xready avdd 0 pgate bg_pgate vbg vbg_tap 0 det_open ready bias_ready

* bandgap split at the core's NMOS gate
Xamp avdd 0 pgate va vb ctrl_return bias_bandgap_amp
Xcore avdd 0 ctrl_forward bg_pgate va vb bias_bandgap_core

* loop probe: voltage source in the loop, current source into the forward side
VPROBE ctrl_forward ctrl_return dc 0 ac 0
IPROBE 0 ctrl_forward dc 0 ac 0

.options method=gear reltol=1e-4
.control
set noaskquit

* operating point
op
let v_bg = v(vbg)
let vth_mv = 1000*(v(vth) - v(vref_sh))
let start_v = v(xcore.start)
set v_bg = "$&v_bg"
set vth_mv = "$&vth_mv"
set start_v = "$&start_v"

* voltage injection
alter VPROBE acmag = 1
alter IPROBE acmag = 0
ac dec 20 1 100meg
let v_forward = v(ctrl_forward)
let v_return = v(ctrl_return)

* current injection
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 20 1 100meg
let i_probe = i(VPROBE)

* return ratio from the two runs
let t_voltage = -ac1.v_return/ac1.v_forward
let t_current = i_probe/(1 - i_probe)
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* checked figures
let ugf_hz = -1
let phase_at_ugf = 1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let dc_loop_db = loop_db[0]

if $v_bg < 1.1
  echo "bandgap_loop: V_BG of $v_bg V is below 1.1 V, the core is not running; no figure"
else
  if $v_bg > 1.3
    echo "bandgap_loop: V_BG of $v_bg V is above 1.3 V; no figure"
  else
    if $start_v > 0.5
      echo "bandgap_loop: the start-up leg is still on ($start_v V); no figure"
    else
      if dc_loop_db < 20
        echo "bandgap_loop: loop gain at 1 Hz below 20 dB; no figure"
      else
        if abs(loop_phase[0]) > 30
          echo "bandgap_loop: loop phase at 1 Hz is not near 0 deg; no figure"
        else
          if ugf_hz < 0
            echo "bandgap_loop: no unity-gain crossing; no figure"
          else
            if (pm_deg < 0) | (pm_deg > 180)
              echo "bandgap_loop: no plain negative loop at the crossing ($&pm_deg deg of margin); no figure"
            else
              echo "v_bg = $v_bg"
              echo "vth_mv = $vth_mv"
              print pm_deg
              print ugf_hz
              print dc_loop_db
            end
          end
        end
      end
    end
  end
end
.endc
.end

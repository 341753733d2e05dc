comparator_trip: rising trip point of SH_OUT against VTH, from a slow ramp with the bias block
* every block is read here, so the bench serves the comparator's own configuration
.include ../circuits/bias.spice
.include ../circuits/comparator.spice

* supplies and reference
Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* bias block: VTH, VREF_SH, IB_CMP, POR and READY as in the channel
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias

* SH_OUT from VREF_SH + 25 mV to VREF_SH + 55 mV at 0.1 mV/us, through 10 kOhm in place of the
* shaper's output. Near the trip the first stage gains slowly, and at 1 mV/us HIT rose some 1 us
* late, which read as 1 mV more.
Ebase BASE 0 VREF_SH 0 1
Vramp DRIVE BASE pwl(0 25m 5u 25m 305u 55m)
Rdrive DRIVE SH_OUT 10k

Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
Chit HIT 0 20f

* as in the channel's decks, nodesets of POR and RST at VSS send the operating point search to
* the state at rest
.nodeset v(por)=0 v(rst)=0

.options method=gear reltol=1e-4
.control
save v(drive) v(sh_out) v(vth) v(vref_sh) v(hit) v(dvdd) v(avdd) v(por) v(ready) v(xbias.vbg)
tran 100n 306u

* the state before the ramp: bandgap running, POR low, READY high, HIT low
meas tran v_bg_low min v(xbias.vbg) from=0.5u to=306u
meas tran v_bg_high max v(xbias.vbg) from=0.5u to=306u
meas tran por_rest find v(por) at=4u
meas tran ready_rest find v(ready) at=4u
meas tran hit_early max v(hit) from=0.5u to=5u
let threshold_mv = 1000*(v(vth) - v(vref_sh))
meas tran vth_mv avg threshold_mv from=2u to=5u
let half = 0.5*v(dvdd)[0]
let ready_level = 0.5*v(avdd)[0]

* The trip point is the ramp's level over VREF_SH when HIT rises, less VTH - VREF_SH at rest,
* because as HIT rises the pair kicks SH_OUT by about 1 mV through its 10 kOhm and VTH by 0.6 mV.
let ramp_mv = 1000*(v(drive) - v(vref_sh))
let t_trip = -1
meas tran t_trip when v(hit)=$&half rise=1 from=5u
let trip_mv = 0
if t_trip > 0
  meas tran ramp_trip_mv find ramp_mv at=$&t_trip
  let trip_mv = ramp_trip_mv - vth_mv
end

echo "v_bg = $&v_bg_low"
if (v_bg_low lt 1.1) | (v_bg_high gt 1.3) | (por_rest gt 0.3) | (ready_rest lt ready_level)
  echo "comparator_trip: V_BG left 1.1 to 1.3 V, POR was up or READY low at rest, no figure"
else
  if hit_early > half
    echo "comparator_trip: HIT high before the ramp, no figure"
  else
    if t_trip < 0
      echo "comparator_trip: HIT did not rise on the ramp, no figure"
    else
      echo "vth_mv = $&vth_mv"
      echo "trip_mv = $&trip_mv"
    end
  end
end
.endc
.end

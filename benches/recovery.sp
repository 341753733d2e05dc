recovery: count threshold of a second event at several delays after a 2 fC event
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* first event at 0.5 us from the detector, the second one delay later with the same pulse shape
.param second=0.2f delay=1u
.param event_charge=2f event_start=0.5u event_period=100u event_count=1
Isecond DET IN pulse(0 {second/4n} {0.5u + delay} 2n 2n 2n 100u 1)

.options method=gear reltol=1e-4
.control
* search state lives in variables, because every tran makes a new plot
save v(hit) v(dvdd) v(xch.xbias.vbg) v(xch.por)
set bandgap_ok = 1
set broken = 0
set delays = ( )
set thresholds = ( )

* delay 0 is the reference: no first event, the second one alone at 1.5 us
foreach delay_us 0 1 1.5 2 2.5 3 4 5 6 8
  set low = 0
  set high = 2
  if $delay_us > 0
    alterparam event_charge = 2e-15
    let seconds = $delay_us*1e-6
  else
    alterparam event_charge = 0
    let seconds = 1e-6
  end
  alterparam delay = $&seconds
  let arrival = 0.5e-6 + seconds
  let stop = arrival + 1.5e-6
  set arrival = "$&arrival"
  set stop = "$&stop"

  * the top of the range must fire, then ten halvings of 0 to 2 fC, to within 2 aC
  set top = 1
  repeat 11
    if $top > 0
      set middle = 2
    else
      let middle = ($low + $high)/2
      set middle = "$&middle"
    end
    let coulomb = $middle*1e-15
    alterparam second = $&coulomb
    reset
    tran 20n $stop
    let level = 0.5*vecmax(v(dvdd))
    meas tran v_bg_low min v(xch.xbias.vbg) from=0 to=$stop
    meas tran v_bg_high max v(xch.xbias.vbg) from=0 to=$stop
    meas tran por_start find v(xch.por) at=0
    if (v_bg_low lt 1.1) | (v_bg_high gt 1.3) | (por_start gt 0.3)
      set bandgap_ok = 0
    end

    * the first pulse must have ended before the second event arrives
    let before = vecmax(v(hit)*(time lt $arrival))
    let held = vecmax(v(hit)*(time gt $arrival - 40e-9)*(time lt $arrival))
    let after = vecmax(v(hit)*(time gt $arrival))
    if $delay_us > 0
      if before < level
        set broken = 1
      end
    else
      if before > level
        set broken = 1
      end
    end
    if held > level
      set broken = 1
    end

    if $top > 0
      if after < level
        set broken = 1
      end
      set top = 0
    else
      if after > level
        set high = $middle
      else
        set low = $middle
      end
    end
  end
  echo "recovery: $delay_us us after the first event, threshold $high fC"
  set delays = ( $delays $delay_us )
  set thresholds = ( $thresholds $high )
end

meas tran v_bg find v(xch.xbias.vbg) at=$stop
if $bandgap_ok < 1
  echo "recovery: V_BG left 1.1 to 1.3 V or POR started high in some run, no table written"
else
  if $broken > 0
    echo "recovery: a first pulse missing or still high, or no hit at 2 fC, no table written"
  else
    setplot new
    compose delay_us values $delays
    compose threshold_fc values $thresholds
    setscale delay_us
    set wr_singlescale
    set wr_vecnames
    wrdata recovery.dat threshold_fc
  end
end
.endc
.end

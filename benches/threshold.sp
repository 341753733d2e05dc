threshold: input charge at which HIT just fires, bisected on one mismatch sample
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* one event at 0.2 us; each run starts from the operating point, at rest
.param event_charge=0.2f event_start=0.2u event_period=10u event_count=1

.options method=gear reltol=1e-4
.control
* ngspice keeps vectors per plot, so the search state lives in variables, and an if condition
* joins its words, so every test compares two plain vectors
save v(hit) v(dvdd) v(xch.sh_out)
set low = 0.15
set high = 0.35
set stray = 0
set top_seen = 0
set bottom_seen = 0
set fired_peak = 0

* seven halvings of 0.15 to 0.35 fC, to within 1.6 aC; a threshold at either end of the range is no
* threshold, so the search must have seen both a hit and a miss
repeat 7
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let coulomb = middle*1e-15
  alterparam event_charge = $&coulomb
  reset
  tran 5n 1.4u
  let level = 0.5*vecmax(v(dvdd))
  let early = vecmax(v(hit) * (time lt 0.2u))
  let top = vecmax(v(hit))
  if early > level
    set stray = 1
  end
  if top > level
    set high = $middle
    set top_seen = 1
    let fired = vecmax(v(xch.sh_out)) - v(xch.sh_out)[0]
    set fired_peak = "$&fired"
  else
    set low = $middle
    set bottom_seen = 1
  end
end

* noise at the comparator input, for the margin of the threshold over the noise
op
let vth_mv = (v(xch.vth) - v(xch.vref_sh))*1000
set vth_mv = "$&vth_mv"
let v_bg = v(xch.xbias.vbg)
echo "v_bg = $&v_bg"
set bandgap_ok = 0
if (v_bg ge 1.1) & (v_bg le 1.3)
  set bandgap_ok = 1
end

* a failed operating point falls back to a transient one, which can leave POR up
let por = v(xch.por)
if por > 0.3
  set bandgap_ok = 0
end
noise v(xch.sh_out, xch.vth) Iref dec 10 100 1g
let margin = $fired_peak/onoise_total
let threshold = $high
let vth_mv = $vth_mv

if $bandgap_ok < 1
  echo "threshold: V_BG outside 1.1 to 1.3 V or POR up at rest; no threshold printed"
else
  if $top_seen < 1
    echo "threshold: no halving fired, the threshold lies at or above 0.35 fC; no threshold printed"
  else
  if $bottom_seen < 1
    echo "threshold: every halving fired, the threshold lies at or below 0.15 fC; no threshold printed"
  else
    if $stray > 0
      echo "threshold: HIT fired before the event; no threshold printed"
    else
      echo "threshold_fc = $&threshold"
      echo "vth_mv = $&vth_mv"
      echo "threshold_over_enc = $&margin"
    end
  end
  end
end
.endc
.end

threshold: input charge at which HIT just fires, bisected on one mismatch sample
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* one event at 0.2 us, altered by each halving; each run starts from the operating point, at rest
.param event_charge=0.2f event_start=0.2u event_period=10u event_count=1

.options method=gear reltol=1e-4 klu
.control
* ngspice keeps vectors per plot, so the search state lives in variables, and an if condition
* joins its words, so every test compares two plain vectors
save v(hit) v(dvdd) v(xch.sh_out) v(xch.vth) v(xch.vref_sh) v(xch.xbias.vbg) v(xch.por)
set low = 0.15
set high = 0.35
set stray = 0
set top_seen = 0
set bottom_seen = 0
set fired_peak = 0
set runs = 0

* seven halvings of 0.15 to 0.35 fC, to within 1.6 aC; a threshold at either end of the range is no
* threshold, so the search must have seen both a hit and a miss. Each halving alters the event's
* source in place, 2 ns edges and a 2 ns top as in the detector, so the netlist is read only once.
repeat 7
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let peak = middle*1e-15/4e-9
  alter @i.xdet.ievent[pulse] = [ 0 $&peak 0.2u 2n 2n 2n 10u 1 ]
  tran 5n 1.4u

  * KLU's gmin stepping fails on a few mismatch samples, and ngspice then starts from a transient
  * operating point with POR up; the sparse solver takes over from there
  let por_start = v(xch.por)[0]
  let v_bg_start = v(xch.xbias.vbg)[0]
  if (por_start gt 0.3) | (v_bg_start lt 1.1) | (v_bg_start gt 1.3)
    echo "threshold: operating point lost on KLU, run again on the sparse solver"
    option sparse
    tran 5n 1.4u
  end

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
  * the state at rest, from the operating point that the first run starts from
  if $runs < 1
    let vth_mv = (v(xch.vth)[0] - v(xch.vref_sh)[0])*1000
    set vth_mv = "$&vth_mv"
    let v_bg = v(xch.xbias.vbg)[0]
    set v_bg = "$&v_bg"
    let por = v(xch.por)[0]
    set por = "$&por"
  end
  set runs = 1
end
echo "v_bg = $v_bg"
set bandgap_ok = 0
let v_bg = $v_bg
if (v_bg ge 1.1) & (v_bg le 1.3)
  set bandgap_ok = 1
end

* a failed operating point falls back to a transient one, which can leave POR up
let por = $por
if por > 0.3
  set bandgap_ok = 0
end

* noise at the comparator input, for the margin of the threshold over the noise; ngspice runs
* .noise only on its sparse solver, and saves nothing while the transient's save list stands
option sparse
delete all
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

width: comparator pulse against the charge of one event, 0.3 to 3 fC
.include channel_bench.spice

Vavdd AVDD 0 {vdd}

* one event at 0.5 us; each charge is a run of its own from the operating point
.param event_charge=2f event_start=0.5u event_period=10u event_count=1

.options method=gear reltol=1e-4
.control
save v(hit) v(xch.sh_out) v(xch.xbias.vbg) v(xch.por)
set wr_singlescale
set wr_vecnames

* the charge goes into each file as a column, so a file stands on its own
foreach fc 0.3 0.4 0.5 0.75 1 1.5 2 2.5 3
  let coulomb = $fc*1e-15
  alterparam event_charge = $&coulomb
  reset
  tran 20n 4u
  let charge_fc = 0*time + $fc
  meas tran por_start find v(xch.por) at=0
  meas tran v_bg_low min v(xch.xbias.vbg) from=0 to=4u
  meas tran v_bg_high max v(xch.xbias.vbg) from=0 to=4u
  if (v_bg_low ge 1.1) & (v_bg_high le 1.3) & (por_start lt 0.3)
    wrdata width_{$fc}.dat v(hit) v(xch.sh_out) charge_fc
  else
    echo "width: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V) or POR started at $&por_start V at $fc fC, no waves written"
  end
end
meas tran v_bg find v(xch.xbias.vbg) at=4u
.endc
.end

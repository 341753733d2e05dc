* V_BG guard, included in a deck's control section after its transient
* The bandgap's zero-current state and a failed operating point, which falls back to a transient
* one and can leave POR or the csa's reset RST up, are both solutions; bandgap_ok is 1 only when
* V_BG stayed within 1.1 to 1.3 V from guard_from to guard_to and POR and RST started low.
meas tran v_bg_low min v(xch.xbias.vbg) from=$guard_from to=$guard_to
meas tran v_bg_high max v(xch.xbias.vbg) from=$guard_from to=$guard_to
let v_bg_end = v(xch.xbias.vbg)[length(v(xch.xbias.vbg)) - 1]
echo "v_bg = $&v_bg_end"
let por_start = v(xch.por)[0]
let rst_start = v(xch.rst)[0]
echo "por_start = $&por_start"
echo "rst_start = $&rst_start"
set bandgap_ok = 0
if (v_bg_low ge 1.1) & (v_bg_high le 1.3) & (por_start lt 0.3) & (rst_start lt 0.3)
  set bandgap_ok = 1
else
  echo "$deck: V_BG left 1.1 to 1.3 V ($&v_bg_low to $&v_bg_high V) or POR and RST started at $&por_start and $&rst_start V, no figure"
end

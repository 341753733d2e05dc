model_rail: node A of the comparator against its input, swept up from far below VREF_SH
.include @header@
.include @netlist@

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias

* SH_OUT from 200 mV under VREF_SH to 100 mV over it; the sweep starts with HIT low and stays on that branch
Vin DRIVE 0 @vref_sh@
Rdrive DRIVE SH_OUT 10k
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
Chit HIT 0 20f

.options method=gear reltol=1e-4
.control
save v(sh_out) v(vref_sh) v(hit) v(xcmp.a) v(xbias.vbg)
dc Vin @sweep_low@ @sweep_high@ 0.5m
let bg_low = vecmin(v(xbias.vbg))
let bg_high = vecmax(v(xbias.vbg))
echo "v_bg_low = $&bg_low"
echo "v_bg_high = $&bg_high"
set wr_singlescale
set wr_vecnames
wrdata model_rail.dat v(sh_out) v(vref_sh) v(hit) v(xcmp.a)
.endc
.end

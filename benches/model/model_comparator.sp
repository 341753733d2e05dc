model_comparator: trip points from a slow triangle on SH_OUT
.include @header@
.include @netlist@

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias

* from VREF_SH up by 80 mV and back at 5 mV/us, through 10 kOhm
Vtriangle DRIVE 0 pwl(0 @vref_sh@ 1u @vref_sh@ 17u {@vref_sh@ + 0.08} 33u @vref_sh@)
Rdrive DRIVE SH_OUT 10k
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
Chit HIT 0 20f

.options method=gear reltol=1e-4
.control
save v(sh_out) v(vref_sh) v(hit) v(xbias.vbg)
tran 20n 34u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xbias.vbg) from=0.5u to=34u
meas tran v_bg_high max v(xbias.vbg) from=0.5u to=34u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
wrdata model_comparator.dat v(sh_out) v(vref_sh) v(hit)
.endc
.end

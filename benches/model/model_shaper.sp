model_shaper: follower and shaper from a stepped CSA_OUT, the comparator as load
.include @header@
.include @netlist@

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u
Xbias AVDD 0 IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias

* CSA_OUT from its rest level, down 20 mV at 1 us and 180 mV more at 3 us, through 1 kOhm
Vstep DRIVE 0 pwl(0 @csa_rest@ 1u @csa_rest@ 1.005u {@csa_rest@ - 0.02} 3u {@csa_rest@ - 0.02} 3.005u {@csa_rest@ - 0.2})
Rdrive DRIVE CSA_OUT 1k
Xsf AVDD 0 CSA_OUT SF_OUT IB_SF follower
Xsh AVDD 0 SF_OUT SH_OUT VREF_SH IB_SH shaper
Xcmp AVDD DVDD 0 SH_OUT VTH HIT IB_CMP POR READY comparator
Chit HIT 0 20f

.options method=gear reltol=1e-4
.control
save v(csa_out) v(sf_out) v(sh_out) v(vref_sh) v(hit) v(xbias.vbg)
tran 5n 5u
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xbias.vbg) from=0.5u to=5u
meas tran v_bg_high max v(xbias.vbg) from=0.5u to=5u
meas tran vref_sh_v avg v(vref_sh) from=0.5u to=1u
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
echo "vref_sh_v = $&vref_sh_v"
wrdata model_shaper.dat v(csa_out) v(sf_out) v(sh_out) v(vref_sh) v(hit)
.endc
.end

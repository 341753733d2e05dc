model_chain: the channel on the model bench's own event list
.include @header@
.include @netlist@
.include @root@/circuits/channel.spice
.include @root@/benches/detector.spice

Vavdd AVDD 0 {vdd}
Vdvdd DVDD 0 {dvdd}
Iref AVDD IREF 1u

* the detector without its own events, and the event list as pulses of 2 ns edges
Xdet IN AVDD detector q=0 count=0
Ievents AVDD IN pwl(@events@)
Rsmall TEST_SMALL 0 100
Rlarge TEST_LARGE 0 100
Xch AVDD DVDD 0 IN IREF TEST_SMALL TEST_LARGE HIT channel
Chit HIT 0 20f

* A 1 TOhm shunt on every node gives the operating point a path at nets of the extracted csa
* that have none, where the sparse solver's gmin stepping failed; it draws 1.2 pA at IN.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(hit) v(xch.csa_out) v(xch.xbias.vbg)
tran 20n @stop@
set wr_singlescale
set wr_vecnames
meas tran v_bg_low min v(xch.xbias.vbg) from=0.5u to=@stop@
meas tran v_bg_high max v(xch.xbias.vbg) from=0.5u to=@stop@
echo "v_bg_low = $&v_bg_low"
echo "v_bg_high = $&v_bg_high"
wrdata model_chain.dat v(hit) v(xch.csa_out)
.endc
.end

* CR-RC shaper with active integrator

.subckt shaper AVDD VSS SF_OUT SH_OUT VREF_SH IB_SH
Xamp AVDD VSS VREF_SH INN SH_OUT IB_SH shaper_amp
Xnet VSS SF_OUT INN SH_OUT shaper_network
.ends shaper

* passive network
* Every resistor is the same 75 kOhm rppd unit, so R2/R1 = 8 holds by ratio; rppd is used rather than
* rhigh because its sheet spreads about +-10 % against rhigh's +-33 %, and tau sets the pulse width.
.subckt shaper_network VSS SF_OUT INN SH_OUT
XC1 SF_OUT DIFF cap_cmim w=36.5u l=36.5u   ; 2.0 pF
XR1 DIFF INN VSS rppd w=0.5u l=147.5u     ; 75 kOhm, tau1 = 150 ns

XC2 SH_OUT INN cap_cmim w=12.9u l=12.9u   ; 0.25 pF
XR2a SH_OUT R2A VSS rppd w=0.5u l=147.5u
XR2b R2A R2B VSS rppd w=0.5u l=147.5u
XR2c R2B R2C VSS rppd w=0.5u l=147.5u
XR2d R2C R2D VSS rppd w=0.5u l=147.5u
XR2e R2D R2E VSS rppd w=0.5u l=147.5u
XR2f R2E R2F VSS rppd w=0.5u l=147.5u
XR2g R2F R2G VSS rppd w=0.5u l=147.5u
XR2h R2G INN VSS rppd w=0.5u l=147.5u

* wire load estimates
Cw1 DIFF VSS 5f
Cw2 INN VSS 10f
Cw3 SH_OUT VSS 20f
.ends shaper_network

* two-stage Miller amplifier, 15 uA
.subckt shaper_amp AVDD VSS INP INN OUT IB
XMB IB IB AVDD AVDD sg13_hv_pmos w=4u l=2u            ; 1 uA reference
XM5 TAIL IB AVDD AVDD sg13_hv_pmos w=20u l=2u ng=5     ; 5 uA tail

* input pair
* The offset moves the SH_OUT baseline against VTH, so the pair is large and the loads are long.
XM1 N1 INN TAIL TAIL sg13_hv_pmos w=120u l=2.5u ng=12       ; 300 um2
XM2 A INP TAIL TAIL sg13_hv_pmos w=120u l=2.5u ng=12
XM3 N1 N1 VSS VSS sg13_hv_nmos w=4u l=16u
XM4 A N1 VSS VSS sg13_hv_nmos w=4u l=16u

* output stage
XM6 OUT A VSS VSS sg13_hv_nmos w=16u l=1u ng=2
XM7 OUT IB AVDD AVDD sg13_hv_pmos w=36u l=2u ng=9      ; 9 uA

* compensation
XCc Z OUT cap_cmim w=10u l=10u                         ; 0.15 pF
XRz A Z VSS rppd w=0.5u l=180u                        ; 94 kOhm, zero near the output pole

* wire load estimates
Cw1 TAIL VSS 5f
Cw2 N1 VSS 5f
Cw3 A VSS 5f
Cw4 OUT VSS 10f
.ends shaper_amp

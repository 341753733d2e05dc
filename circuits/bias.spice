* bias currents and reference voltages
.subckt bias AVDD VSS IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR

* reference diode
XMREF IREF IREF VSS VSS sg13_hv_nmos w=5u l=2u     ; NMOS unit, 0.65 V at 1 uA

* cascode gate from a stacked diode pair
* The lower diode is a unit and the upper one a cascode unit, so every sink's inner node sits at the
* reference diode's own Vgs and the mirrors match without channel-length error. The stack has its own
* plain mirror, because fed from the PMOS master, whose sink it cascodes, it has a zero-current state.
XMSU1 PSTART IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMSU2 PSTART PSTART AVDD AVDD sg13_hv_pmos w=4u l=4u
XMSU3 NCAS PSTART AVDD AVDD sg13_hv_pmos w=4u l=4u
XMCB1 NCAS NCAS NCASLO VSS sg13_hv_nmos w=5u l=1u
XMCB2 NCASLO NCASLO VSS VSS sg13_hv_nmos w=5u l=2u

* cascoded sinks
XMCSA1 NCSA IREF VSS VSS sg13_hv_nmos w=25u l=2u ng=5
XMCSA2 IB_CSA NCAS NCSA VSS sg13_hv_nmos w=25u l=1u ng=5
XMSF1 NSF IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMSF2 IB_SF NCAS NSF VSS sg13_hv_nmos w=5u l=1u
XMSH1 NSH IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMSH2 IB_SH NCAS NSH VSS sg13_hv_nmos w=5u l=1u
XMCMP1 NCMP IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMCMP2 IB_CMP NCAS NCMP VSS sg13_hv_nmos w=5u l=1u
XMST1 NST IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMST2 IB_ST NCAS NST VSS sg13_hv_nmos w=5u l=1u

* PMOS master, 1 uA in twenty units
XMPS1 NPSK IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMPS2 PGATE NCAS NPSK VSS sg13_hv_nmos w=5u l=1u
XMPM PGATE PGATE AVDD AVDD sg13_hv_pmos w=40u l=8u ng=20   ; unit 2u/8u, moderate inversion at 50 nA

* feedback leg for the csa, one unit
XMPFB IFB_CSA PGATE AVDD AVDD sg13_hv_pmos w=2u l=8u

* reference strings, 2 uA each
* VCOM has its own branch, because the comparator's input pair kicks VTH at every pulse and
* VCOM, through the csa's filter and the 1 pF detector, turns each millivolt into 1 fC at IN.
XMPCOM VCOM PGATE AVDD AVDD sg13_hv_pmos w=80u l=8u ng=40
XRCOM1 VCOM NCOM1 VSS rppd w=0.5u l=196u
XRCOM2 NCOM1 NCOM2 VSS rppd w=0.5u l=196u
XRCOM3 NCOM2 NCOM3 VSS rppd w=0.5u l=196u
XRCOM4 NCOM3 NCOM4 VSS rppd w=0.5u l=196u
XRCOM5 NCOM4 NCOM5 VSS rppd w=0.5u l=196u
XRCOM6 NCOM5 VSS VSS rppd w=0.5u l=196u

* RTH alone sets VTH - VREF_SH (20 kOhm for 40 mV); retune its length.
XMPST VTH PGATE AVDD AVDD sg13_hv_pmos w=80u l=8u ng=40
XRTH VTH VREF_SH VSS rppd w=1u l=77.3u
XRREF1 VREF_SH NREF1 VSS rppd w=0.5u l=245u
XRREF2 NREF1 NREF2 VSS rppd w=0.5u l=245u
XRREF3 NREF2 NREF3 VSS rppd w=0.5u l=245u
XRREF4 NREF3 VSS VSS rppd w=0.5u l=245u

* power-on reset
* XCPOR lifts POR with the AVDD ramp and a sink of about 8 nA drains it, so POR holds the csa's
* reset for some 25 us after a 10 us ramp at tt, and the comparator's for some 30 us more.
XCPOR POR AVDD cap_cmim w=11.5u l=11.5u                      ; 0.2 pF
XMPORS POR IREF VSS VSS sg13_hv_nmos w=0.5u l=25u             ; 1/125 of the reference unit

* decoupling
* VTH is decoupled to VREF_SH so that it follows the reference noise the shaper output carries.
XCCOM VCOM VSS cap_cmim w=52u l=52u                          ; 4 pF
XCPG PGATE AVDD cap_cmim w=36u l=36u                         ; 2 pF, holds the PMOS gates against kicks
XCREF VREF_SH VSS cap_cmim w=36u l=36u
XCTH VTH VREF_SH cap_cmim w=26u l=26u

* wire load estimates
CW1 IREF VSS 20f
CW2 NCAS VSS 10f
CW3 NCASLO VSS 5f
CW4 PSTART VSS 10f
CW5 PGATE VSS 20f
CW6 VCOM VSS 10f
CW7 VREF_SH VSS 10f
CW8 VTH VSS 10f
CW9 IB_CSA VSS 20f
CW10 IB_SF VSS 20f
CW11 IB_SH VSS 20f
CW12 IB_CMP VSS 20f
CW13 IB_ST VSS 20f
CW14 IFB_CSA VSS 20f
CW15 POR VSS 20f
.ends bias

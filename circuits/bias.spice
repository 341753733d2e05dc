* bias currents and reference voltages
.subckt bias AVDD VSS IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST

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

* reference string, 2 uA
* RTH alone sets VTH - VREF_SH (20 kOhm for 40 mV); retune its length.
XMPST VCOM PGATE AVDD AVDD sg13_hv_pmos w=80u l=8u ng=40
XRCOM1 VCOM NCOM VSS rppd w=0.5u l=78u
XRCOM2 NCOM VTH VSS rppd w=0.5u l=78u
XRTH VTH VREF_SH VSS rppd w=1u l=77.3u
XRREF1 VREF_SH NREF1 VSS rppd w=0.5u l=245u
XRREF2 NREF1 NREF2 VSS rppd w=0.5u l=245u
XRREF3 NREF2 NREF3 VSS rppd w=0.5u l=245u
XRREF4 NREF3 VSS VSS rppd w=0.5u l=245u

* decoupling
* VTH is decoupled to VREF_SH so that it follows the reference noise the shaper output carries.
XCCOM VCOM VSS cap_cmim w=26u l=26u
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
.ends bias

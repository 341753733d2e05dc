* bias currents and reference voltages
.subckt bias AVDD VSS IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST

* With AVDD at 0 V and DVDD up, the operating point of this block failed at the slow corners for
* some orders of the lines below, so the startup decks add a 100 GOhm shunt on every node.

* cascoded sinks
XMCSA1 NCSA IREF VSS VSS sg13_hv_nmos w=25u l=2u ng=5
XMCSA2 IB_CSA NCAS NCSA VSS sg13_hv_nmos w=25u l=1u ng=5
XMSF1 NSF IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMSF2 IB_SF NCAS NSF VSS sg13_hv_nmos w=5u l=1u
XMSH1 NSH IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMSH2 IB_SH NCAS NSH VSS sg13_hv_nmos w=5u l=1u
XMCMP1 NCMP IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMCMP2 IB_CMP NCAS NCMP VSS sg13_hv_nmos w=5u l=1u

* self-test tap current, V_BG / R_SET
XMST1 NST ST_GATE VSS VSS sg13_hv_nmos w=2u l=20u
XMST2 IB_ST NCAS NST VSS sg13_hv_nmos w=5u l=1u

* reference diode, cascode gate and PMOS master
Xmaster AVDD VSS IREF NCAS PGATE bias_master

* feedback leg for the csa, one unit
XMPFB IFB_CSA PGATE AVDD AVDD sg13_hv_pmos w=2u l=8u

* VCOM, 2 uA string and a 2 uA follower
* VCOM has its own branch, because the comparator's input pair kicks VTH at every pulse and
* VCOM, through the csa's filter and the 1 pF detector, turns each millivolt into 1 fC at IN.
* The string alone left VCOM at 600 kOhm, and the csa's output reached the OTA's + input through
* it and the filter, a positive loop near 1 kHz. The follower sits on the string plus a replica
* of its own Vgs at the same current and bias, so VCOM keeps the string's level at some 20 kOhm.
XMPCOM VCOM_GATE PGATE AVDD AVDD sg13_hv_pmos w=80u l=8u ng=40
XMCOMR VCOM_GATE VCOM_GATE NCOM0 VSS sg13_hv_nmos w=4u l=4u
XRCOM1 NCOM0 NCOM1 VSS rppd w=0.5u l=196u
XRCOM2 NCOM1 NCOM2 VSS rppd w=0.5u l=196u
XRCOM3 NCOM2 NCOM3 VSS rppd w=0.5u l=196u
XRCOM4 NCOM3 NCOM4 VSS rppd w=0.5u l=196u
XRCOM5 NCOM4 NCOM5 VSS rppd w=0.5u l=196u
XRCOM6 NCOM5 VSS VSS rppd w=0.5u l=196u
XMCOMF AVDD VCOM_GATE VCOM VSS sg13_hv_nmos w=4u l=4u
XMCOMS1 NCOMS1 IREF VSS VSS sg13_hv_nmos w=5u l=2u             ; two sink units, 2 uA
XMCOMS2 VCOM NCAS NCOMS1 VSS sg13_hv_nmos w=5u l=1u
XMCOMS3 NCOMS3 IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMCOMS4 VCOM NCAS NCOMS3 VSS sg13_hv_nmos w=5u l=1u

* bandgap and the references it sets
* VTH - VREF_SH is V_BG R_TH / R_SET, so it follows neither the rppd sheet nor IREF, and the
* self-test taps follow V_BG / R_SET for the same reason.
Xbandgap AVDD VSS PGATE BG_PGATE bias_bandgap
Xreference AVDD VSS BG_PGATE VBG VBG_TAP VTH VREF_SH ST_GATE bias_reference

* power-on reset
* XCPOR lifts POR with the AVDD ramp and a sink of about 8 nA drains it, so POR holds the csa's
* reset for some 25 us after a 10 us ramp at tt, and the comparator's for some 30 us more.
XCPOR POR AVDD cap_cmim w=11.5u l=11.5u                      ; 0.2 pF
XMPORS POR IREF VSS VSS sg13_hv_nmos w=0.5u l=25u             ; 1/125 of the reference unit

* decoupling
XCCOM VCOM VSS cap_cmim w=52u l=52u                          ; 4 pF

* power-on hold for HIT
* READY rises once AVDD is above about 2.7 V, the bandgap and the IREF master both carry current,
* DET has stayed near AVDD, and a settling time has passed. The ramp-timed POR misses supply
* ramps slower than about 35 us.
Xready AVDD VSS PGATE BG_PGATE VBG VBG_TAP DET_LOW DET_OPEN READY bias_ready

* csa reset
* RST holds the csa's switches on from the supply ramp until the DET bypass opens, then falls over
* some 15 us so that their channel charge leaves by the VCOM side. POR alone peaks near 2.2 V at the
* slow corners and misses ramps slower than about 35 us.
* The driver draws on ARM, which the ramp charges, rather than on AVDD, so RST has no DC path up and
* the operating point search never flips the switches; it lost slow_cold when it could. RST carries
* no capacitor of its own and sits within 1 % of ARM, since the body effect leaves the switches
* little drive with their source near 1.5 V.
XCARM ARM AVDD cap_cmim w=74u l=74u                             ; 8 pF, over 100 times RST's load
XMARMS ARM DET_OPEN VSS VSS sg13_hv_nmos w=0.5u l=4u           ; some microamps, empties ARM in microseconds
XMRSTP RST DET_OPEN ARM AVDD sg13_hv_pmos w=1u l=0.5u
XMRSTN RST DET_OPEN NRST VSS sg13_hv_nmos w=1u l=0.5u
XMRSTS NRST IREF VSS VSS sg13_hv_nmos w=0.5u l=14u              ; 1/70 of the reference unit, 14 nA

* detector bias
Xdetector AVDD VSS ST_GATE DET_OPEN DET DET_LOW bias_detector

* wire load estimates
CW1 IREF VSS 20f
CW2 VCOM VSS 10f
CW13 VCOM_GATE VSS 5f
CW14 READY VSS 20f
CW15 DET VSS 20f
CW16 DET_OPEN VSS 10f
CW18 RST VSS 20f
CW19 NRST VSS 2f
CW20 ARM VSS 10f
CW17 DET_LOW VSS 10f
CW3 IB_CSA VSS 20f
CW4 IB_SF VSS 20f
CW5 IB_SH VSS 20f
CW6 IB_CMP VSS 20f
CW7 IB_ST VSS 20f
CW8 IFB_CSA VSS 20f
CW9 POR VSS 20f
CW10 BG_PGATE VSS 20f
CW11 ST_GATE VSS 10f
CW12 NST VSS 5f
.ends bias

* IREF diode, cascode gate and the PMOS master
.subckt bias_master AVDD VSS IREF NCAS PGATE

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

* PMOS master, 1 uA in twenty units
XMPS1 NPSK IREF VSS VSS sg13_hv_nmos w=5u l=2u
XMPS2 PGATE NCAS NPSK VSS sg13_hv_nmos w=5u l=1u
XMPM PGATE PGATE AVDD AVDD sg13_hv_pmos w=40u l=8u ng=20   ; unit 2u/8u, moderate inversion at 50 nA

* decoupling
XCPG PGATE AVDD cap_cmim w=36u l=36u                         ; 2 pF, holds the PMOS gates against kicks

* wire load estimates
CW1 NCAS VSS 10f
CW2 NCASLO VSS 5f
CW3 PSTART VSS 10f
CW4 PGATE VSS 20f
CW5 NPSK VSS 5f
.ends bias_master

* Banba core: each branch carries V_BG / R_SET with V_BG = Vbe + (R_SET/R1) dVbe
.subckt bias_bandgap AVDD VSS PBIAS PGATE
Xamp AVDD VSS PBIAS VA VB CTRL bias_bandgap_amp
Xcore AVDD VSS CTRL PGATE VA VB bias_bandgap_core
.ends bias_bandgap

* error amplifier, driving the gate of the core's NMOS
* An input offset reaches V_BG times R_SET/R1 (about 6), so the pair and the loads are large.
.subckt bias_bandgap_amp AVDD VSS PBIAS INP INN OUT
XMTAIL TAIL PBIAS AVDD AVDD sg13_hv_pmos w=40u l=8u ng=20     ; 1 uA from the PMOS master
XM1 MIRROR INP TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4
XM2 OUT INN TAIL TAIL sg13_hv_pmos w=40u l=10u ng=4
XM3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=4u l=40u
XM4 OUT MIRROR VSS VSS sg13_hv_nmos w=4u l=40u

* wire load estimates
CW1 TAIL VSS 5f
CW2 MIRROR VSS 5f
CW3 OUT VSS 5f
.ends bias_bandgap_amp

.subckt bias_bandgap_core AVDD VSS CTRL PGATE VA VB

* gate driver
* CM splits the poles at CTRL and PGATE; a plain capacitor on CTRL would need some 12 pF.
XMN PGATE CTRL VSS VSS sg13_hv_nmos w=24u l=40u ng=6
XMDIODE PGATE PGATE AVDD AVDD sg13_hv_pmos w=2u l=20u        ; 2 uA
XCM PGATE CTRL cap_cmim w=55u l=55u                          ; 4.5 pF

* branch sources
* Unit 3u/60u, strong inversion, matched with the VBG and VTH copies in bias_reference.
XMA VA PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u
XMB VB PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u

* pnp units, 1 : 24
XQA VSS VSS VA pnpMPA a=2p p=6u
XQB1 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB2 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB3 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB4 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB5 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB6 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB7 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB8 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB9 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB10 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB11 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB12 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB13 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB14 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB15 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB16 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB17 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB18 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB19 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB20 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB21 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB22 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB23 VSS VSS EMITTER24 pnpMPA a=2p p=6u
XQB24 VSS VSS EMITTER24 pnpMPA a=2p p=6u

* resistors
XR1 VB EMITTER24 VSS rppd w=0.5u l=400u                      ; 205 kOhm, flattens V_BG from 0 to 70 C
XRSETA VA VSS VSS rppd w=0.5u l=2335u                        ; R_SET, 1.2 MOhm
XRSETB VB VSS VSS rppd w=0.5u l=2335u

* start-up
* With the core off, VA is low and START follows AVDD, so MSTART lifts CTRL. Once the pnp
* conducts, VA pulls START to VSS and MSTART is cut off. The pull-up takes about 0.15 uA.
XMPULL START VA AVDD AVDD sg13_hv_pmos w=0.5u l=200u
XMSENSE START VA VSS VSS sg13_hv_nmos w=4u l=1u
XMSTART AVDD START CTRL VSS sg13_hv_nmos w=0.5u l=2u

* wire load estimates
CW1 CTRL VSS 10f
CW2 PGATE VSS 10f
CW3 VA VSS 20f
CW4 VB VSS 20f
CW5 EMITTER24 VSS 20f
CW6 START VSS 5f
.ends bias_bandgap_core

* copies of the bandgap current
.subckt bias_reference AVDD VSS PGATE VBG VBG_TAP VTH VREF_SH ST_GATE

* VBG, a copy into R_SET, tapped at 0.7 for the power-on check
XMVBG VBG PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u
XRVBG1 VBG VBG_TAP VSS rppd w=0.5u l=700u
XRVBG2 VBG_TAP VSS VSS rppd w=0.5u l=1635u

* threshold and shaper reference
* R_TH is the threshold trim: VTH - VREF_SH = V_BG l(R_TH) / l(R_SET), 40 mV at 77 um.
XMTH VTH PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u
XRTH VTH VREF_SH VSS rppd w=0.5u l=77u
XRREF VREF_SH VSS VSS rppd w=0.5u l=1950u                    ; 1.0 V

* Comparator kicks on VTH return through R_TH and C_TH, and VREF_SH reaches the comparator
* through the shaper's gain, so both sit on large capacitors.
XCTH VTH VREF_SH cap_cmim w=60u l=60u                        ; 5.4 pF
XCREF1 VREF_SH VSS cap_cmim w=63u l=63u
XCREF2 VREF_SH VSS cap_cmim w=63u l=63u
XCREF3 VREF_SH VSS cap_cmim w=63u l=63u
XCREF4 VREF_SH VSS cap_cmim w=63u l=63u                      ; 24 pF in all

* self-test sink gate
XMSTC ST_GATE PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u
XMSTD ST_GATE ST_GATE VSS VSS sg13_hv_nmos w=2u l=20u

* wire load estimates
CW1 VBG VSS 10f
CW5 VBG_TAP VSS 5f
CW2 VTH VSS 10f
CW3 VREF_SH VSS 10f
CW4 ST_GATE VSS 5f
.ends bias_reference

* supply level and bias detector with its settling timer
.subckt bias_ready AVDD VSS PGATE BG_PGATE VBG VBG_TAP DET_LOW DET_OPEN READY

* AVDD divider, SENSE = 4/9 AVDD, so it meets V_BG at 2.7 V
* rhigh keeps the divider near 0.5 uA in 2 mm of resistor; only the ratio sets the trip point.
XRTOP1 AVDD NDIV1 VSS rhigh w=0.5u l=225u                     ; 665 kOhm units
XRTOP2 NDIV1 NDIV2 VSS rhigh w=0.5u l=225u
XRTOP3 NDIV2 NDIV3 VSS rhigh w=0.5u l=225u
XRTOP4 NDIV3 NDIV4 VSS rhigh w=0.5u l=225u
XRTOP5 NDIV4 SENSE VSS rhigh w=0.5u l=225u
XRBOT1 SENSE NDIV5 VSS rhigh w=0.5u l=225u
XRBOT2 NDIV5 NDIV6 VSS rhigh w=0.5u l=225u
XRBOT3 NDIV6 NDIV7 VSS rhigh w=0.5u l=225u
XRBOT4 NDIV7 VSS VSS rhigh w=0.5u l=225u

* level comparator against V_BG
* The tail is a bandgap unit, so without bandgap current nothing pulls LOW down and the keeper
* holds it high. LOW high clears the timer.
XMTAIL TAIL BG_PGATE AVDD AVDD sg13_hv_pmos w=3u l=60u        ; one bandgap unit, 1 uA
XM1 MIRROR VBG TAIL TAIL sg13_hv_pmos w=20u l=4u ng=2         ; 80 um2, offset well under 1 % of V_BG
XM2 LOW SENSE TAIL TAIL sg13_hv_pmos w=20u l=4u ng=2
XM3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=2u l=8u             ; long loads for a low offset
XM4 LOW MIRROR VSS VSS sg13_hv_nmos w=2u l=8u
XMKEEP LOW PGATE AVDD AVDD sg13_hv_pmos w=2u l=8u             ; one master unit, 50 nA against the 1 uA tail

* bandgap current against a pnp
* Below about 1.8 V of AVDD the bandgap is starved, so VBG sits below SENSE and the level
* comparator alone would release. BANDGAP_LOW stays high, and clears the timer, until 0.7 VBG
* exceeds the Vbe of a pnp on two master units, so until VBG is above 71 to 86 % of its value
* from 70 to 0 C. Neither side follows IREF but for Vbe's UT ln(IREF), so the check holds over
* 0.75 to 1.25 uA, where a bandgap unit against master units could not: the unit (0.91 to 1.11 uA)
* does not follow IREF, and a reference low enough for 1.25 uA let a supply stalled at 1.6 V
* pass with 0.75 uA.
XMVBE VBE PGATE AVDD AVDD sg13_hv_pmos w=4u l=8u ng=2          ; two master units
XQVBE VSS VSS VBE pnpMPA a=2p p=6u                              ; the bandgap core's unit
XMGTAIL GTAIL PGATE AVDD AVDD sg13_hv_pmos w=4u l=8u ng=2       ; two master units
XMG1 GMIRROR VBE GTAIL GTAIL sg13_hv_pmos w=20u l=4u ng=2       ; 80 um2, offset well under 1 % of Vbe
XMG2 BANDGAP_LOW VBG_TAP GTAIL GTAIL sg13_hv_pmos w=20u l=4u ng=2
XMG3 GMIRROR GMIRROR VSS VSS sg13_hv_nmos w=2u l=8u            ; long loads for a low offset
XMG4 BANDGAP_LOW GMIRROR VSS VSS sg13_hv_nmos w=2u l=8u

* settling timer
* The IREF master charges CT, so without it the timer never runs.
XMCHARGE TIMER PGATE AVDD AVDD sg13_hv_pmos w=2u l=16u        ; half a master unit, 25 nA
XMCLEAR TIMER LOW VSS VSS sg13_hv_nmos w=1u l=1u              ; microamps against the 25 nA charge
XMBGCLEAR TIMER BANDGAP_LOW VSS VSS sg13_hv_nmos w=1u l=1u
XMDETCLEAR TIMER DET_CLEAR VSS VSS sg13_hv_nmos w=1u l=1u

* clear pulse on each rising edge of DET_LOW
* A level would close a loop through the timer, the bypass and DET, with no DC state between the
* two, and the operating point failed on it; DET_LOW itself holds READY low for as long as it lasts.
XCEDGE DET_LOW DET_CLEAR cap_cmim w=18u l=18u                 ; 0.5 pF
XREDGE1 DET_CLEAR NEDGE VSS rhigh w=0.5u l=675u               ; 4 MOhm, a pulse of some 3 us
XREDGE2 NEDGE VSS VSS rhigh w=0.5u l=675u
XMCLAMP DET_CLEAR VSS VSS VSS sg13_hv_nmos w=1u l=1u          ; drain junction stops the falling edge near -0.6 V
XCT TIMER VSS cap_cmim w=36u l=36u                            ; 2 pF, some 110 us to the inverter

* inverter and NOR to the rails
* DET_LOW pulls READY down in one gate, before the cleared timer closes the DET bypass, whose
* step on DET reaches IN as tens of fC.
XMINP1 TIMERB TIMER AVDD AVDD sg13_hv_pmos w=1u l=4u          ; long, CT passes its trip point slowly
XMINN1 TIMERB TIMER VSS VSS sg13_hv_nmos w=1u l=4u
XMINP2 READY_PULL TIMERB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XMINP3 READY DET_LOW READY_PULL AVDD sg13_hv_pmos w=2u l=0.5u  ; drives one gate in the comparator
XMINN2 READY TIMERB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMINN3 READY DET_LOW VSS VSS sg13_hv_nmos w=1u l=0.5u

* DET bypass release, an earlier trip point on the timer
* A weak PMOS puts the trip near the NMOS threshold, some 0.5 V below TIMERB's, so the bypass
* opens 30 to 70 us before READY rises and the small step of its opening settles while HIT is held.
XMOPP1 OPENB TIMER AVDD AVDD sg13_hv_pmos w=0.5u l=8u         ; weak, low trip point
XMOPN1 OPENB TIMER VSS VSS sg13_hv_nmos w=2u l=1u
XMOPP2 DET_OPEN OPENB AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XMOPN2 DET_OPEN OPENB VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire load estimates
CW1 SENSE VSS 10f
CW2 TAIL VSS 5f
CW3 MIRROR VSS 5f
CW4 LOW VSS 5f
CW5 TIMER VSS 5f
CW6 TIMERB VSS 5f
CW7 BANDGAP_LOW VSS 5f
CW10 VBE VSS 5f
CW11 GTAIL VSS 5f
CW12 GMIRROR VSS 5f
CW8 READY_PULL VSS 2f
CW9 OPENB VSS 5f
CW13 DET_CLEAR VSS 5f
.ends bias_ready

* detector bias, a low-pass copy of AVDD, with its bypass and its drift check
.subckt bias_detector AVDD VSS ST_GATE DET_OPEN DET DET_LOW

* low-pass from AVDD, 2.5 MOhm and 40 pF
* The detector's charge divides between the amplifier and this capacitor in the ratio of 40 pF to
* 1 pF, so the count threshold in fC rises by 2.5 %; 10 pF would have cost 10 %. A 20 mV AVDD step
* reaches IN as some 20 mV x 1 pF x 0.16 us / 100 us, 0.03 fC, and draws 0.2 nA after it. The
* detector's leakage, at most 200 pA at 70 C, drops 0.5 mV here.
XRDET1 AVDD NDET1 VSS rhigh w=0.5u l=169u                     ; 500 kOhm units
XRDET2 NDET1 NDET2 VSS rhigh w=0.5u l=169u
XRDET3 NDET2 NDET3 VSS rhigh w=0.5u l=169u
XRDET4 NDET3 NDET4 VSS rhigh w=0.5u l=169u
XRDET5 NDET4 DET VSS rhigh w=0.5u l=169u                      ; 2.5 MOhm in all
XCDET1 DET VSS cap_cmim w=81u l=81u
XCDET2 DET VSS cap_cmim w=81u l=81u
XCDET3 DET VSS cap_cmim w=81u l=81u
XCDET4 DET VSS cap_cmim w=81u l=81u                           ; 40 pF in all

* bypass, closed while the channel is held
* It follows a 10 us ramp with 40 pF, some 13 uA, from 1.5 V of AVDD on.
XMBYPASS DET DET_OPEN AVDD AVDD sg13_hv_pmos w=2u l=1u

* drift check, DET against AVDD less 30 mV
* The offset is a bandgap unit through rppd, V_BG l(R_OFFSET)/l(R_SET), so it follows neither the
* rppd sheet, IREF nor temperature. Without bandgap current it is zero, and the hold stands anyway.
XROFFSET AVDD TAP VSS rppd w=0.5u l=58u                       ; 30 mV at V_BG / R_SET
XMOFFSET TAP ST_GATE VSS VSS sg13_hv_nmos w=2u l=20u          ; one bandgap unit

* comparator
* The pair's inputs sit at AVDD. Its sources ride on the body effect well below the loads' drains,
* so an NMOS pair works there where a PMOS pair would need a rail above AVDD. Its sinks are
* bandgap copies: sinks on IREF pulled its nodes below VSS with AVDD at 0 V, and the operating
* point of the startup decks failed at IREF 1.25 uA.
XMCTAIL CTAIL ST_GATE VSS VSS sg13_hv_nmos w=0.5u l=40u        ; an eighth of a bandgap unit
XMC1 CMIRROR TAP CTAIL VSS sg13_hv_nmos w=8u l=4u ng=2        ; 32 um2, offset small against 30 mV
XMC2 COUT DET CTAIL VSS sg13_hv_nmos w=8u l=4u ng=2
XMC3 CMIRROR CMIRROR AVDD AVDD sg13_hv_pmos w=4u l=4u
XMC4 COUT CMIRROR AVDD AVDD sg13_hv_pmos w=4u l=4u
XMC5 DET_OK COUT AVDD AVDD sg13_hv_pmos w=8u l=4u             ; twice a load against the sink below
XMC6 DET_OK ST_GATE VSS VSS sg13_hv_nmos w=0.5u l=80u         ; a sixteenth of a bandgap unit
XMC7 DET_LOW DET_OK AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XMC8 DET_LOW DET_OK VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire load estimates
CW1 DET VSS 20f
CW2 TAP VSS 5f
CW3 CTAIL VSS 2f
CW4 CMIRROR VSS 2f
CW5 COUT VSS 2f
CW6 DET_OK VSS 3f
.ends bias_detector

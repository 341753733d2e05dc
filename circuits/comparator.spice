* threshold comparator with hysteresis below VTH

.subckt comparator AVDD DVDD VSS SH_OUT VTH HIT IB_CMP POR READY
XMB IB_CMP IB_CMP AVDD AVDD sg13_hv_pmos w=4u l=2u          ; 1 uA reference
XM5 TAIL IB_CMP AVDD AVDD sg13_hv_pmos w=32u l=2u ng=8      ; 8 uA tail

* input pair
* The offset sets the count threshold directly, so the pair is large and the loads are long.
* The pair's well sits on AVDD rather than on TAIL: TAIL follows SH_OUT up to the trip point,
* and with the well on TAIL the gate-to-well capacitance carried that step onto VTH and VREF_SH.
XM1 N1 SH_OUT TAIL AVDD sg13_hv_pmos w=80u l=2.5u ng=8      ; 200 um2
XM2 A VTH TAIL AVDD sg13_hv_pmos w=80u l=2.5u ng=8
XM3 N1 N1 VSS VSS sg13_hv_nmos w=4u l=16u
XM4 A N1 VSS VSS sg13_hv_nmos w=4u l=16u

* clamp
* Without it A climbs to the tail once SH_OUT passes VTH, XM2 falls into triode, and its channel
* charge kicks VTH, VREF_SH and VCOM by about 0.1 V. Two wide diodes hold A under 1.4 V instead,
* below the tail (1.48 V at its lowest during a fast_hot event).
XMCL1 A A CL VSS sg13_hv_nmos w=20u l=1u ng=2
XMCL2 CL CL VSS VSS sg13_hv_nmos w=20u l=1u ng=2

* hysteresis
* While HIT is high a fixed share of the tail is added to A, which moves only the falling trip point
* down by about 2 n UT Ih/Itail. With HIT low nothing is added, so the rising trip point stays at VTH.
XMH1 H1 IB_CMP AVDD AVDD sg13_hv_pmos w=2.9u l=2u           ; 0.73 uA, 15 mV
XMH2 A X1 H1 AVDD sg13_hv_pmos w=1u l=0.5u

* supply detector
* EN stays low until AVDD exceeds two PMOS diodes plus an NMOS threshold (about 2 V), and XMEN then
* lets XM6 pull X1 down. Below that the first stage is not trusted, so X1 stays high.
XMR NR IB_CMP AVDD AVDD sg13_hv_pmos w=1u l=2u              ; 0.25 uA
XMNR NR NR VSS VSS sg13_hv_nmos w=1u l=4u
XMD1 D1 D1 AVDD D1 sg13_hv_pmos w=1u l=2u
XMD2 EN EN D1 EN sg13_hv_pmos w=1u l=2u
XMNS EN NR VSS VSS sg13_hv_nmos w=1u l=4u                   ; 0.25 uA

* gain stage
XM6 X1 A S6 VSS sg13_hv_nmos w=1u l=2u                     ; small gate on A
XMEN S6 EN S7 VSS sg13_hv_nmos w=4u l=0.5u
* With no bias current NR is at VSS, so XMBP opens the pull-down whatever A does.
XMBP S7 NR S8 VSS sg13_hv_nmos w=8u l=0.5u                  ; limits the pull-down to about 16 uA
XMPR S8 PORB S9 VSS sg13_hv_nmos w=8u l=0.5u
XMREADY S9 READY VSS VSS sg13_hv_nmos w=8u l=0.5u              ; power-on hold from bias, sized as XMPR

* pull-ups on X1
XM7 X1 IB_CMP AVDD AVDD sg13_hv_pmos w=12u l=2u ng=3        ; 3 uA
* Keeps X1 high, so HIT low, when the bias current is missing. Its gate is tied off rather
* than taken from X2, because a second latch loop here made the operating point of the whole
* channel fail to converge.
XMK X1 VSS AVDD AVDD sg13_hv_pmos w=0.5u l=40u
* Holds X1 at AVDD while the supply detector is off; from a cold start the keeper alone loses
* to the AVDD inverter, whose output rises with the supply. EN only reaches AVDD less two
* diodes, so two inverters take it to the rails first.
XMENP1 ENB EN AVDD AVDD sg13_hv_pmos w=1u l=2u                ; weak, EN high is AVDD - 1 V
XMENN1 ENB EN VSS VSS sg13_hv_nmos w=2u l=0.5u
XMENP2 ENR ENB AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XMENN2 ENR ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPOR X1 ENR AVDD AVDD sg13_hv_pmos w=2u l=0.5u

* reset
* The inverter trips near 0.8 V of POR, well after the csa's reset switches have opened near 2 V,
* so the settling of the chain never reaches HIT.
XMPORP PORB POR AVDD AVDD sg13_hv_pmos w=1u l=8u               ; weak, low trip point
XMPORN PORB POR VSS VSS sg13_hv_nmos w=2u l=0.5u

* inverter on AVDD
XMP8 X2 X1 AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XMN8 X2 X1 VSS VSS sg13_hv_nmos w=1u l=0.5u

* Below about 1 V of AVDD the inverter above is too weak to hold X2 low, so a long NMOS on DVDD,
* which is present first, does it.
XMX2 X2 DVDD VSS VSS sg13_hv_nmos w=0.5u l=20u

* level shift to DVDD
* A weak NMOS puts the switching point high, so a partly powered AVDD side cannot raise HIT.
XMP9 Y X2 DVDD DVDD sg13_hv_pmos w=4u l=0.5u
XMN9 Y X2 VSS VSS sg13_hv_nmos w=0.5u l=1u
XMP10 HIT Y DVDD DVDD sg13_lv_pmos w=2u l=0.13u
XMN10 HIT Y VSS VSS sg13_lv_nmos w=1u l=0.13u

* While DVDD comes up with AVDD off, XMP9 only turns on near 0.8 V and the lv inverter from 0.4 V,
* so HIT rose for some 0.1 us. XCY carries Y up with DVDD, and a weak lv keeper then holds it while
* HIT is low; XMN9 overrides both.
XCY Y DVDD cap_cmim w=5.8u l=5.8u                              ; 50 fF, four times Y's other load
XMKY Y HIT DVDD DVDD sg13_lv_pmos w=0.3u l=8u                  ; a few uA against XMN9

.ends comparator

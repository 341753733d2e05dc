* Charge-sensitive amplifier with constant-current PMOS feedback

.subckt csa_ota AVDD VSS VCOM INN OUT IB POR

* VCOM filter
* Only the non-inverting input sits on the filtered node. A few fF from OUT onto this node
* (MP2's junctions, MP3's gate) would close a positive loop of gain A C/8 pF, above 1 near 10 kHz.
XRCOM1 VCOM com_mid VSS rhigh w=0.5u l=550u
XRCOM2 com_mid vcom_filtered VSS rhigh w=0.5u l=550u             ; 3.2 MOhm in total
XCCOM vcom_filtered VSS cap_cmim w=73u l=73u                     ; 8 pF, filter noise near 20 e
* The filter's time constant is about 25 us, and after reset each 0.1 mV it still has to
* move reaches IN as 0.1 fC, so it is bypassed until POR falls.
* XMFAST must stay slower than XMRSTI into IN's 1.3 pF: the OTA current that XMRSTO passes into
* VCOM must reach IN before the + input, or it closes a positive loop (w=6u l=1u ran VCOM 0.16 V off).
XMFAST VCOM POR vcom_filtered VSS sg13_hv_nmos w=1u l=2u

* reference, gate filter and tail
* The mirror gates sit behind an RC at 80 kHz, so the reference diode's noise and that of
* the bias block stay out of the output branches.
* Every PMOS source is a 2.5u/4u unit at 2.5 uA, biased near 0.5 V of overdrive so that the
* output branch sources add little current noise.
XMREF IB IB AVDD AVDD sg13_hv_pmos w=5u l=4u ng=2             ; 5 uA from IB_CSA
XRGATE IB bias_p VSS rhigh w=0.5u l=340u                       ; 1 MOhm
XCGATE bias_p AVDD cap_cmim w=36u l=36u                        ; 2 pF
XMTAIL tail bias_p AVDD AVDD sg13_hv_pmos w=80u l=4u ng=32     ; 80 uA

* input pair
* Short and wide, near weak inversion: the gate capacitance adds to the detector's 1 pF, and
* more gm per uA lowers both the series noise and the sinks' share referred to the input.
XMIN1 fold_a INN tail tail sg13_hv_pmos w=240u l=0.4u ng=24   ; gm 0.73 mS at 40 uA
XMIN2 fold_b vcom_filtered tail tail sg13_hv_pmos w=240u l=0.4u ng=24

* folding sinks and NMOS cascodes
* The sinks carry 50 uA each over 7 kOhm of source degeneration, so their current noise
* falls toward that of the resistor.
XMSINKA fold_a mirror sink_a VSS sg13_hv_nmos w=60u l=2u ng=12
XMSINKB fold_b mirror sink_b VSS sg13_hv_nmos w=60u l=2u ng=12
XRSINKA sink_a VSS VSS rppd w=2u l=54u                         ; 0.35 V
XRSINKB sink_b VSS VSS rppd w=2u l=54u
XMCASNA OUT cascn fold_a VSS sg13_hv_nmos w=16u l=2u
XMCASNB mirror cascn fold_b VSS sg13_hv_nmos w=16u l=2u

* output branch sources and PMOS cascodes
XMTOPA top_a bias_p AVDD AVDD sg13_hv_pmos w=10u l=4u ng=4     ; 10 uA
XMTOPB top_b bias_p AVDD AVDD sg13_hv_pmos w=10u l=4u ng=4
XMCASPA OUT cascp top_a AVDD sg13_hv_pmos w=10u l=0.5u
XMCASPB mirror cascp top_b AVDD sg13_hv_pmos w=10u l=0.5u

* NMOS cascode bias
* The rppd drop puts the fold nodes near 0.7 V, the sinks' drop plus their saturation
* voltage with 0.1 V to spare at fast_hot, and leaves the output room down to about 0.85 V.
* rppd rather than rhigh, because rhigh's wider corners leave the sinks in triode at fast_hot.
XMBIASN cascn bias_p AVDD AVDD sg13_hv_pmos w=2.5u l=4u        ; 2.5 uA
XMDIODEN cascn cascn degen_n VSS sg13_hv_nmos w=4u l=2u        ; density of the NMOS cascodes
XRDEGN1 degen_n degen_n_mid VSS rppd w=0.5u l=280u
XRDEGN2 degen_n_mid VSS VSS rppd w=0.5u l=280u                 ; 290 kOhm in all
XCCASN cascn VSS cap_cmim w=36u l=36u                          ; 2 pF, quiet cascode gates

* PMOS cascode bias
XRDEGP1 AVDD degen_p_mid VSS rppd w=0.5u l=233.5u
XRDEGP2 degen_p_mid degen_p VSS rppd w=0.5u l=233.5u             ; 240 kOhm, 0.6 V across the sources
XMDIODEP cascp cascp degen_p AVDD sg13_hv_pmos w=2.5u l=0.5u   ; density of the PMOS cascodes
XMSINKP cascp cascn degen_replica VSS sg13_hv_nmos w=4u l=2u   ; replica of the NMOS bias leg
XRDEGR1 degen_replica degen_replica_mid VSS rppd w=0.5u l=280u
XRDEGR2 degen_replica_mid VSS VSS rppd w=0.5u l=280u
XCCASP cascp AVDD cap_cmim w=36u l=36u                         ; 2 pF

.ends csa_ota

.subckt csa_feedback VSS IN OUT VCOM IFB POR

* feedback capacitor
XCF IN OUT cap_cmim w=2.53u l=2.53u                            ; 10 fF, bottom plate on the driven side

* constant-current feedback
* MP2 and MP3 share one n-well on VCOM, so both sit at zero source-bulk bias at rest.
* VFB is decoupled to VSS, not to VCOM, so that MP3 charges it quickly at power-up.
XMP2 OUT VFB IN VCOM sg13_hv_pmos w=2u l=10u                   ; 1 nA, source on IN
XMP3A VFB VFB VCOM VCOM sg13_hv_pmos w=2u l=10u                ; 2 nA in two units
XMP3B VFB VFB VCOM VCOM sg13_hv_pmos w=2u l=10u
XCFB VFB VSS cap_cmim w=36u l=36u                              ; 2 pF, VFB quiet above 5 kHz

* 25:1 mirror, 50 nA to 2 nA
XMN2 VFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_01 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_02 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_03 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_04 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_05 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_06 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_07 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_08 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_09 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_10 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_11 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_12 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_13 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_14 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_15 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_16 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_17 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_18 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_19 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_20 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_21 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_22 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_23 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_24 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u
XMN1_25 IFB IFB VSS VSS sg13_hv_nmos w=2u l=8u

* reset to VCOM
* The supply ramp pumps about 3 pC into IN through the detector capacitance, which MP2 alone would
* take some 100 us to return, so while POR is high IN and CSA_OUT each return to VCOM through a
* switch of their own. The reset closes no loop around Cf, so the feedback factor never exceeds
* Cf/(C_in + Cf), the one the OTA is compensated for; a switch across Cf made a factor near 1,
* which oscillated while POR fell through its on-resistance. Both open near 2 V of POR, long
* before the comparator's POR inverter trips near 0.8 V, IN first, so that the OTA never runs
* open loop with IN held.
XMRSTI IN POR VCOM VSS sg13_hv_nmos w=1u l=2u                  ; long, low leakage hot, 2 um2 of channel charge
XMRSTO OUT POR VCOM VSS sg13_hv_nmos w=4u l=1u                 ; 8 times XMRSTI's W/L, so it opens later

.ends csa_feedback

.subckt csa AVDD VSS IN INN CSA_OUT VCOM IB_CSA IFB_CSA POR
XOTA AVDD VSS VCOM INN CSA_OUT IB_CSA POR csa_ota
XFEEDBACK VSS IN CSA_OUT VCOM IFB_CSA POR csa_feedback
.ends csa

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
XMFAST VCOM POR vcom_filtered VSS sg13_hv_nmos w=1u l=2u

* reference, gate filter and tail
* The mirror gates sit behind an RC at 80 kHz, so the reference diode's noise and that of
* the bias block stay out of the output branches.
XMREF IB IB AVDD AVDD sg13_hv_pmos w=10u l=2u ng=4            ; 5 uA from IB_CSA, 1.25 uA a finger
XRGATE IB bias_p VSS rhigh w=0.5u l=340u                       ; 1 MOhm
XCGATE bias_p AVDD cap_cmim w=36u l=36u                        ; 2 pF
XMTAIL tail bias_p AVDD AVDD sg13_hv_pmos w=140u l=2u ng=56    ; 70 uA

* input pair
XMIN1 fold_a INN tail tail sg13_hv_pmos w=200u l=0.6u ng=20   ; gm 0.57 mS at 35 uA, 120 um2 for 1/f
XMIN2 fold_b vcom_filtered tail tail sg13_hv_pmos w=200u l=0.6u ng=20

* folding sinks and NMOS cascodes
XMSINKA fold_a mirror VSS VSS sg13_hv_nmos w=40u l=4u ng=4     ; 45 uA, low gm for noise
XMSINKB fold_b mirror VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMCASNA OUT cascn fold_a VSS sg13_hv_nmos w=8u l=1u            ; small drain on OUT for a fast rise
XMCASNB mirror cascn fold_b VSS sg13_hv_nmos w=8u l=1u

* output branch sources and PMOS cascodes
XMTOPA top_a bias_p AVDD AVDD sg13_hv_pmos w=20u l=2u ng=8         ; 10 uA
XMTOPB top_b bias_p AVDD AVDD sg13_hv_pmos w=20u l=2u ng=8
XMCASPA OUT cascp top_a AVDD sg13_hv_pmos w=10u l=0.5u
XMCASPB mirror cascp top_b AVDD sg13_hv_pmos w=10u l=0.5u

* NMOS cascode bias
* The rppd drop sets the fold nodes near 0.46 V, leaving the output room down to about 0.65 V.
* rppd rather than rhigh, because rhigh's wider corners leave the sinks in triode at fast_hot.
XMBIASN cascn bias_p AVDD AVDD sg13_hv_pmos w=5u l=2u ng=2         ; 2.5 uA
XMDIODEN cascn cascn degen_n VSS sg13_hv_nmos w=2u l=1u        ; density of the NMOS cascodes
XRDEGN degen_n VSS VSS rppd w=0.5u l=360u                      ; 185 kOhm
XCCASN cascn VSS cap_cmim w=36u l=36u                          ; 2 pF, quiet cascode gates

* PMOS cascode bias
XRDEGP AVDD degen_p VSS rppd w=0.5u l=311u                     ; 160 kOhm, 0.4 V across the sources
XMDIODEP cascp cascp degen_p AVDD sg13_hv_pmos w=2.5u l=0.5u   ; density of the PMOS cascodes
XMSINKP cascp cascn degen_replica VSS sg13_hv_nmos w=2u l=1u   ; replica of the NMOS bias leg
XRDEGR degen_replica VSS VSS rppd w=0.5u l=360u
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

* reset across Cf
* The supply ramp pumps about 3 pC into IN through the detector capacitance, which MP2 alone would
* take some 100 us to return, so XMRST closes the loop around Cf until POR falls.
XMRST IN POR OUT VSS sg13_hv_nmos w=1u l=2u                    ; long, for low leakage hot

.ends csa_feedback


.subckt csa AVDD VSS IN INN CSA_OUT VCOM IB_CSA IFB_CSA POR
XOTA AVDD VSS VCOM INN CSA_OUT IB_CSA POR csa_ota
XFEEDBACK VSS IN CSA_OUT VCOM IFB_CSA POR csa_feedback
.ends csa

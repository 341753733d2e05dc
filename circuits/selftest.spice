* test charge injection into the csa input
.subckt selftest AVDD DVDD VSS IN TEST_SMALL TEST_LARGE IB_ST

* injection capacitor, 20 fF
XCINJ IN INJ cap_cmim w=3.65u l=3.65u

* tap current mirror
* IB_ST is V_BG / R_SET from the bias block, about 1 uA.
XMPD IB_ST IB_ST AVDD AVDD sg13_hv_pmos w=40u l=8u ng=20    ; unit 2u/8u
XMPDIV TAP100 IB_ST AVDD AVDD sg13_hv_pmos w=80u l=8u ng=40  ; 2 uA, long units keep the ratio across AVDD

* divider, 12.5 kOhm units at 2 uA
* The step is 2 V_BG R_unit / R_SET, a ratio of rppd, so the injected charge follows cmim alone.
XRDIV1 TAP100 NDIV1 VSS rppd w=1u l=47.7u
XRDIV2 NDIV1 NDIV2 VSS rppd w=1u l=47.7u
XRDIV3 NDIV2 TAP25 VSS rppd w=1u l=47.7u
XRDIV4 TAP25 V0 VSS rppd w=1u l=47.7u
XRDIV5 V0 NDIV5 VSS rppd w=1u l=47.7u
XRDIV6 NDIV5 VSS VSS rppd w=1u l=47.7u

* slow return to V0
* MNSLOW is a replica of MNREP, so it looks like UT / I_slow near V0 and slews at I_slow / C_hold
* further out. The falling step then draws Cinj I_slow / C_hold, about 0.1 nA, from IN.
XMPSLOW VGSLOW IB_ST AVDD AVDD sg13_hv_pmos w=0.5u l=100u   ; about 1.2 nA
XMNREP VGSLOW VGSLOW V0 VSS sg13_hv_nmos w=1u l=4u
XMNSLOW INJ VGSLOW V0 VSS sg13_hv_nmos w=1u l=4u
XCHOLD INJ VSS cap_cmim w=11.5u l=11.5u

* switches
XMSWS TAP25 ENS INJ VSS sg13_hv_nmos w=1u l=0.45u
XMSWSP TAP25 ENBS INJ AVDD sg13_hv_pmos w=1u l=0.4u
XMSWL TAP100 ENL INJ VSS sg13_hv_nmos w=1u l=0.45u
XMSWLP TAP100 ENBL INJ AVDD sg13_hv_pmos w=1u l=0.4u

* charge compensation
* INJ sits near VSS, where the PMOS halves do not conduct, so half-size NMOS dummies on the
* complementary gates take back the switch channel charge at turn-off.
XMDUMS INJ ENBS INJ VSS sg13_hv_nmos w=0.54u l=0.45u
XMDUML INJ ENBL INJ VSS sg13_hv_nmos w=0.54u l=0.45u

* up-shifters
XSHIFTS AVDD DVDD VSS TEST_SMALL ENS ENBS selftest_shifter
XSHIFTL AVDD DVDD VSS TEST_LARGE ENL ENBL selftest_shifter

* wire load estimates
CW1 INJ VSS 5f
CW2 TAP25 VSS 10f
CW3 TAP100 VSS 10f
CW4 V0 VSS 10f
CW5 ENS VSS 5f
CW6 ENBS VSS 5f
CW7 ENL VSS 5f
CW8 ENBL VSS 5f
CW9 IB_ST VSS 20f
.ends selftest

.subckt selftest_shifter AVDD DVDD VSS A Y YB

* input inverter on DVDD
XMIN AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP AB A DVDD DVDD sg13_lv_pmos w=1u l=0.13u

* latch
XMNA XA A VSS VSS sg13_hv_nmos w=4u l=0.45u          ; wins at 1.08 V gate drive, ss cold
XMNB XB AB VSS VSS sg13_hv_nmos w=4u l=0.45u
XMPA XA XB AVDD AVDD sg13_hv_pmos w=0.5u l=2u
XMPB XB XA AVDD AVDD sg13_hv_pmos w=0.5u l=2u

* switch drivers
XMB1N YB XB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB1P YB XB AVDD AVDD sg13_hv_pmos w=2u l=0.4u
XMB2N Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB2P Y YB AVDD AVDD sg13_hv_pmos w=2u l=0.4u

* wire load estimates
CW1 AB VSS 2f
CW2 XA VSS 3f
CW3 XB VSS 3f
.ends selftest_shifter

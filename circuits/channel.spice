* timeshaped-beta-channel, one counting channel
.subckt channel AVDD DVDD VSS IN DET IREF TEST_SMALL TEST_LARGE HIT
Xbias  AVDD VSS IREF VCOM VREF_SH VTH IB_CSA IFB_CSA IB_SF IB_SH IB_CMP IB_ST POR READY DET RST bias
Xcsa   AVDD VSS IN IN CSA_OUT VCOM IB_CSA IFB_CSA RST csa
Xsf    AVDD VSS CSA_OUT SF_OUT IB_SF follower
Xsh    AVDD VSS SF_OUT SH_OUT VREF_SH IB_SH shaper
Xcmp   AVDD DVDD VSS SH_OUT VTH HIT IB_CMP POR READY comparator
Xst    AVDD DVDD VSS IN TEST_SMALL TEST_LARGE IB_ST selftest
.ends channel

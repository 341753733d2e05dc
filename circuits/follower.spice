* PMOS source follower between CSA_OUT and the shaper

.subckt follower AVDD VSS CSA_OUT SF_OUT IB_SF

* current source
XMREF IB_SF IB_SF AVDD AVDD sg13_hv_pmos w=2.5u l=2u          ; 1 uA from IB_SF
XMSOURCE SF_OUT IB_SF AVDD AVDD sg13_hv_pmos w=17.5u l=2u ng=7 ; 7 uA

* follower in its own n-well
XMFOLLOW VSS CSA_OUT SF_OUT SF_OUT sg13_hv_pmos w=7u l=1u      ; Vsg near 0.9 V puts SF_OUT near 2.1 V

* wire load estimates
CWOUT SF_OUT VSS 10f
.ends follower

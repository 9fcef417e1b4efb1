.subckt ammof_ctrim VDDA VSS N1 VCM IAHI IAHIB NTHIRD NTHIRDB

* The damping loop (N1, OTA1's X output, X, MO-CCCA, N1) lags by about 140 ns, which takes K*Gm1*tau
* off C1 and moves f0 and Q with K. Gate capacitance on N1, switched with the Q code, puts it back.
* MOS gates track the gate capacitance behind the lag over the corners, where MIM would not.

* ALWAYS ON, K = 0.236 SHARE
XCA  VSS  N1   VSS VSS sg13_hv_nmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u         $ 0.13 pF, inverted at VCM

* ON WHEN N = 1, K = 0.707 SHARE
XCB  VSS  PB   VSS VSS sg13_hv_nmos w=7u l=10u as=3.4p ad=3.4p ps=15u pd=15u       $ 0.30 pF
XSBN N1   NTHIRDB PB VSS  sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u          $ Ron times C far below 1 ns
XSBP N1   NTHIRD  PB VDDA sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XKB  PB   NTHIRD  VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u         $ parked at VCM, so the code change kicks nothing

* ON WHEN IA IS LOW, K = 1 SHARE
XCC  VSS  PC   VSS VSS sg13_hv_nmos w=4.6u l=10u as=2.2p ad=2.2p ps=10u pd=10u     $ 0.20 pF
XSCN N1   IAHIB PC VSS  sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
XSCP N1   IAHI  PC VDDA sg13_hv_pmos w=2u l=0.4u as=1p ad=1p ps=5u pd=5u
XKC  PC   IAHI  VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* WIRE LOADS
CWB PB VSS 10f
CWC PC VSS 10f
.ends ammof_ctrim

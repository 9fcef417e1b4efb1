.subckt ammof_capbank VDDA VSS N1 N2 VCM RST RSTB B1 B1B B2 B2B

* C1 UNITS ON N1
XC11  N1   VSS cap_cmim w=40.8u l=40.8u                           $ 2.5 pF, always on
XC12  P12  VSS cap_cmim w=40.8u l=40.8u
XC13  P13  VSS cap_cmim w=40.8u l=40.8u
XC14  P14  VSS cap_cmim w=40.8u l=40.8u

* C2 UNITS ON N2 WITH SERIES R
XR21  N2   P21  VSS rppd w=1u l=48u b=0                           $ R times 5 pF cancels the OTA lag at f0
XR22  Q22  P22  VSS rppd w=1u l=48u b=0
XR23  Q23  P23  VSS rppd w=1u l=48u b=0
XR24  Q24  P24  VSS rppd w=1u l=48u b=0
XC21  P21  VSS cap_cmim w=57.6u l=57.6u                           $ 5 pF, always on
XC22  P22  VSS cap_cmim w=57.6u l=57.6u
XC23  P23  VSS cap_cmim w=57.6u l=57.6u
XC24  P24  VSS cap_cmim w=57.6u l=57.6u

* CODE SWITCHES
XS12  N1 B1 B1B P12 VDDA VSS ammof_capbank_switch
XS13  N1 B2 B2B P13 VDDA VSS ammof_capbank_switch
XS14  N1 B2 B2B P14 VDDA VSS ammof_capbank_switch
XS22  N2 B1 B1B Q22 VDDA VSS ammof_capbank_switch
XS23  N2 B2 B2B Q23 VDDA VSS ammof_capbank_switch
XS24  N2 B2 B2B Q24 VDDA VSS ammof_capbank_switch

* OFF UNITS PARKED AT VCM
XK12  P12  B1B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XK13  P13  B2B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XK14  P14  B2B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XK22  P22  B1B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XK23  P23  B2B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XK24  P24  B2B VCM VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* INTEGRATOR RESET
XRS1  N1 RST RSTB VCM VDDA VSS ammof_capbank_switch
XRS2  N2 RST RSTB VCM VDDA VSS ammof_capbank_switch

* WIRE LOADS
CW1 N1 VSS 50f
CW2 N2 VSS 50f
.ends ammof_capbank

.subckt ammof_capbank_switch A ON OFF B VDDA VSS
XN  A ON  B VSS  sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=16u pd=16u   $ Ron near 2 kOhm at VCM
XP  A OFF B VDDA sg13_hv_pmos w=10u l=0.4u ng=2 as=3p ad=3p ps=16u pd=16u
.ends ammof_capbank_switch

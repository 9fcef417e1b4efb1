.subckt ammof_ota2 VDDA VSS N2 VCM N1 LPO EN ENB VBN VBNC VBP VBPC

* TAIL
XMT    TB   VBN  VSS  VSS  sg13_hv_nmos w=12u l=10u ng=12 as=6p ad=6p ps=25u pd=25u  $ 12 units, 1.2 uA
XMTC   TAIL VBNC TB   VSS  sg13_hv_nmos w=12u l=2u ng=12 as=6p ad=6p ps=25u pd=25u   $ unit cascodes, off with VBNC

* INPUT PAIR
XM1    D1   N2   TAIL VSS  sg13_hv_nmos w=0.82u l=3.6u as=0.41p ad=0.41p ps=2.64u pd=2.64u  $ overdrive near 0.25 V at 0.6 uA
XM2    D2   VCM  TAIL VSS  sg13_hv_nmos w=0.82u l=3.6u as=0.41p ad=0.41p ps=2.64u pd=2.64u

* PMOS LOAD DIODES
XP1    S1   D1   VDDA VDDA sg13_hv_pmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u  $ six units, unit W/L at L = 4 um to keep the mirror poles high
XP1C   D1   VBPC S1   VDDA sg13_hv_pmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u
XP2    S2   D2   VDDA VDDA sg13_hv_pmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XP2C   D2   VBPC S2   VDDA sg13_hv_pmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u

* FOLDED COPY INTO NMOS DIODE
XP1F   S1F  D1   VDDA VDDA sg13_hv_pmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XP1FC  G1   VBPC S1F  VDDA sg13_hv_pmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u
XN1    T1   G1   VSS  VSS  sg13_hv_nmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u  $ six units, unit W/L, so VBNC fits
XN1C   G1   VBNC T1   VSS  sg13_hv_nmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u

* OUTPUT TO N1, -GM2
XON1P  SA   D2   VDDA VDDA sg13_hv_pmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XON1PC N1   VBPC SA   VDDA sg13_hv_pmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u
XON1N  TA   G1   VSS  VSS  sg13_hv_nmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XON1NC N1   VBNC TA   VSS  sg13_hv_nmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u

* OUTPUT TO LPO, -GM2
XOLP   SB   D2   VDDA VDDA sg13_hv_pmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XOLPC  LPO  VBPC SB   VDDA sg13_hv_pmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u
XOLN   TB1  G1   VSS  VSS  sg13_hv_nmos w=2.4u l=4u ng=3 as=1.2p ad=1.2p ps=5.8u pd=5.8u
XOLNC  LPO  VBNC TB1  VSS  sg13_hv_nmos w=6u l=2u ng=6 as=3p ad=3p ps=13u pd=13u

* POWER-DOWN CLAMPS
XPD1   D1   EN   VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XPD2   D2   EN   VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XND1   G1   ENB  VSS  VSS  sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

* WIRE LOADS
CW1 D1 VSS 20f
CW2 D2 VSS 20f
CW3 G1 VSS 20f
CW5 TAIL VSS 10f
.ends ammof_ota2

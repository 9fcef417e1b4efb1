.subckt ammof_ota1 VDDA VSS N1 VCM N2 X BPO EN ENB VBN VBNC VBP VBPC

* TAIL
XMT    TB   VBN  VSS  VSS  sg13_hv_nmos w=4u l=10u ng=4 as=2p ad=2p ps=9u pd=9u    $ 4 units, 0.4 uA
XMTC   TAIL VBNC TB   VSS  sg13_hv_nmos w=4u l=2u ng=4 as=2p ad=2p ps=9u pd=9u     $ unit cascodes, off with VBNC

* INPUT PAIR
XM1    D1   N1   TAIL VSS  sg13_hv_nmos w=3.7u l=2u as=1.85p ad=1.85p ps=8.4u pd=8.4u   $ gm/Id near 22 at 0.2 uA
XM2    D2   VCM  TAIL VSS  sg13_hv_nmos w=3.7u l=2u as=1.85p ad=1.85p ps=8.4u pd=8.4u

* PMOS LOAD DIODES
XP1    S1   D1   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u   $ unit W/L 0.2 on 0.8 um2: these mirrors sit in the damping loop, so speed comes before matching
XP1C   D1   VBPC S1   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XP2    S2   D2   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XP2C   D2   VBPC S2   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* FOLDED COPIES INTO NMOS DIODES
XP1F   S1F  D1   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XP1FC  G1   VBPC S1F  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XP2F   S2F  D2   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XP2FC  G2   VBPC S2F  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XN1    T1   G1   VSS  VSS  sg13_hv_nmos w=0.6u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u   $ unit W/L, so VBNC fits; 1.8 um2 so that the X copy, which sets the damping gain, matches the N2 copy
XN1C   G1   VBNC T1   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XN2    T2   G2   VSS  VSS  sg13_hv_nmos w=0.6u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XN2C   G2   VBNC T2   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* OUTPUT TO N2, +GM1
XON2P  SA   D1   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XON2PC N2   VBPC SA   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XON2N  TA   G2   VSS  VSS  sg13_hv_nmos w=0.6u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XON2NC N2   VBNC TA   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* OUTPUT TO X, -GM1
XOXP   SB   D2   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOXPC  X    VBPC SB   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOXN   TB1  G1   VSS  VSS  sg13_hv_nmos w=0.6u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XOXNC  X    VBNC TB1  VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* OUTPUT TO BPO, -GM1
XOBP   SC   D2   VDDA VDDA sg13_hv_pmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XOBPC  BPO  VBPC SC   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOBN   TC   G1   VSS  VSS  sg13_hv_nmos w=0.6u l=3u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XOBNC  BPO  VBNC TC   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* POWER-DOWN CLAMPS
XPD1   D1   EN   VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XPD2   D2   EN   VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XND1   G1   ENB  VSS  VSS  sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
XND2   G2   ENB  VSS  VSS  sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

* WIRE LOADS
CW1 D1 VSS 20f
CW2 D2 VSS 20f
CW3 G1 VSS 20f
CW4 G2 VSS 20f
CW5 TAIL VSS 10f
.ends ammof_ota1

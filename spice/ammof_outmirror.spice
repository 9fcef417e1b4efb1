.subckt ammof_outmirror VDDA VSS IN OUT OEN OENB VBP VBPC OFSA OFSB

* MIRROR X10
XMI   IN   IN   MI   VSS  sg13_hv_nmos w=3u l=10u ng=3 as=1.5p ad=1.5p ps=7u pd=7u      $ series pair acts as L = 20 um for matching
XMI2  MI   IN   VSS  VSS  sg13_hv_nmos w=3u l=10u ng=3 as=1.5p ad=1.5p ps=7u pd=7u
XMO   D    G    MO   VSS  sg13_hv_nmos w=30u l=10u ng=30 as=15p ad=15p ps=61u pd=61u  $ ten copies of the input pair
XMO2  MO   G    VSS  VSS  sg13_hv_nmos w=30u l=10u ng=30 as=15p ad=15p ps=61u pd=61u
XMC   OUT  VC   D    VSS  sg13_hv_nmos w=30u l=2u ng=30 as=15p ad=15p ps=61u pd=61u   $ holds D near the IN voltage

* OUTPUT GATE
XSG   IN   OEN  G    VSS  sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XPG   G    OENB VSS  VSS  sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* CASCODE BIAS
XBS   BS   VBP  VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u     $ one 0.1 uA unit
XBSC  VC   VBPC BS   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XB2   VC   VC   B1   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u      $ replica of the cascode finger
XB1   B1   B1   BM   VSS  sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u     $ replica of the mirror stack
XB1B  BM   B1   VSS  VSS  sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XPC   VC   OENB VSS  VSS  sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* OFFSET SOURCES
XOA   SA   VBP  VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XOAS  SA2  OENB SA   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOAC  OFSA VBPC SA2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOB   SB   VBP  VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XOBS  SB2  OENB SB   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOBC  OFSB VBPC SB2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* WIRE LOADS
CW1 G  VSS 20f
CW2 D  VSS 20f
CW3 VC VSS 10f
.ends ammof_outmirror

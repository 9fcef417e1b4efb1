.subckt ammof_outmirror_bp VDDA VSS IN OUT OENB ENB VBP VBPC OFSA OFSB

* MIRROR X10
* Small units keep the gate line near 0.15 pF, so the mirror pole stays above 1 MHz at 0.1 uA and does not
* distort the pilot. Matching is traded for it; the band-pass gain has no matching row.
XMI   IN   IN   VSS  VSS  sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u      $ unit, W/L 0.2 for about 0.2 V of overdrive
XMO   D    IN   VSS  VSS  sg13_hv_nmos w=10u l=5u ng=10 as=5p ad=5p ps=22u pd=22u $ ten units
XMC   OUT  VC   D    VSS  sg13_hv_nmos w=10u l=1u ng=10 as=5p ad=5p ps=22u pd=22u $ cascode holds D near the IN voltage

* OUTPUT SWITCH
* Until READY the follower takes the copy's current from VDDA and lifts D to about VC, so the cascode is off.
XMD   VDDA OENB D    VSS  sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u          $ same follower as the low-pass mirror

* CASCODE BIAS
XBS   BS   VBP  VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u     $ one 0.1 uA unit
XBSC  VC   VBPC BS   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XB2   VC   VC   B1   VSS  sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u      $ replica of the cascode finger
XB1   B1   B1   VSS  VSS  sg13_hv_nmos w=1u l=5u as=0.5p ad=0.5p ps=3u pd=3u      $ replica of the mirror unit

* OFFSET SOURCES
XOA   SA   VBP  VDDA VDDA sg13_hv_pmos w=0.96u l=10u as=0.48p ad=0.48p ps=2.92u pd=2.92u  $ as the low-pass offset unit
XOAS  SA2  ENB  SA   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOAC  OFSA VBPC SA2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOB   SB   VBP  VDDA VDDA sg13_hv_pmos w=0.96u l=10u as=0.48p ad=0.48p ps=2.92u pd=2.92u
XOBS  SB2  ENB  SB   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOBC  OFSB VBPC SB2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* WIRE LOADS
CW1 IN VSS 15f
CW2 D  VSS 15f
CW3 VC VSS 10f
.ends ammof_outmirror_bp

.subckt ammof_outmirror VDDA VSS IN OUT OENB ENB VBP VBPC OFS

* MIRROR X10
* The gate line is tied to the input diode, so it charges from bias_en on and is settled at READY.
XMI   IN   IN   MI   VSS  sg13_hv_nmos w=3u l=10u ng=3 as=1.5p ad=1.5p ps=7u pd=7u      $ series pair acts as L = 20 um for matching
XMI2  MI   IN   VSS  VSS  sg13_hv_nmos w=3u l=10u ng=3 as=1.5p ad=1.5p ps=7u pd=7u
XMO   D    IN   MO   VSS  sg13_hv_nmos w=30u l=10u ng=30 as=15p ad=15p ps=61u pd=61u  $ ten copies of the input pair
XMO2  MO   IN   VSS  VSS  sg13_hv_nmos w=30u l=10u ng=30 as=15p ad=15p ps=61u pd=61u
XMC   OUT  VC   D    VSS  sg13_hv_nmos w=10u l=2u ng=10 as=5p ad=5p ps=22u pd=22u     $ holds D near the IN voltage; narrow, so little of VC reaches the pin

* OUTPUT SWITCH
* Until READY the follower takes the copy's current from VDDA and lifts D to about VC, far above the cascode's
* source voltage, so the cascode is off while the copy and its gate line keep their operating point. At READY
* the copy's current moves to the pin, and D falls through the copy, not through the pin.
XMD   VDDA OENB D    VSS  sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u          $ leaves the cascode under 0.1 V of Vgs at 7 uA and 3.0 V

* CASCODE BIAS
XBS   BS   VBP  VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u     $ one 0.1 uA unit
XBSC  VC   VBPC BS   VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XB2   VC   VC   B1   VSS  sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u      $ replica of the cascode finger
XB1   B1   B1   BM   VSS  sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u     $ replica of the mirror stack
XB1B  BM   B1   VSS  VSS  sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u

* OFFSET SOURCES
* Three units give a 3 uA pedestal at the pin, at least four times the offset's sigma over mismatch at every
* Q code. They are on with bias_en, so their current charges the gate line during BIAS and SETTLE.
XOA   SA   VBP  VDDA VDDA sg13_hv_pmos w=0.958u l=10u as=0.48p ad=0.48p ps=2.92u pd=2.92u  $ VBP units run 4 % above 0.1 uA; 0.958u also centres the filter's own offset over the Q codes
XOAS  SA2  ENB  SA   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOAC  OFS  VBPC SA2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOB   SB   VBP  VDDA VDDA sg13_hv_pmos w=0.958u l=10u as=0.48p ad=0.48p ps=2.92u pd=2.92u
XOBS  SB2  ENB  SB   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOBC  OFS  VBPC SB2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
XOC   SC   VBP  VDDA VDDA sg13_hv_pmos w=0.958u l=10u as=0.48p ad=0.48p ps=2.92u pd=2.92u
XOCS  SC2  ENB  SC   VDDA sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
XOCC  OFS  VBPC SC2  VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* WIRE LOADS
CW1 IN VSS 20f
CW2 D  VSS 20f
CW3 VC VSS 10f
.ends ammof_outmirror

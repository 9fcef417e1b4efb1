.subckt ammof_mocca VDDA VSS X A B EN ENB VBN VBNC VBP VBPC

* IB INTO THE FLIPPED FOLLOWER
xmpb1 pb1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u   $ bias unit
xmpb2 pb2 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpb3 pb3 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpb4 pb4 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpb5 pb5 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpb6 pb6 VBP VDDA VDDA sg13_hv_pmos w=0.985u l=10u as=0.49p ad=0.49p ps=2.97u pd=2.97u  $ 1.5 nA short: centres the LP offset of the three Q codes
xmcb1 D VBPC pb1 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u      $ bias cascode
xmcb2 D VBPC pb2 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmcb3 D VBPC pb3 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmcb4 D VBPC pb4 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmcb5 D VBPC pb5 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmcb6 D VBPC pb6 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u

* INPUT FOLLOWER
* X is the source of mfc, which carries IB alone, so the whole of i_x goes into min1/min2 and the
* loop through D holds X near the replica level. This keeps the input pole off the 1 pF at X.
xmfc D VB X VSS sg13_hv_nmos w=6u l=2u as=3p ad=3p ps=13u pd=13u              $ IB at unit cascode density
xmin1 X D in1 VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u         $ series pair for low gm/Id and more area
xmin2 in1 D VSS VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u

* FOLLOWER GATE BIAS
xmpr pr VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmcr VB VBPC pr VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmfr VB VB XR VSS sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u          $ replica of mfc
xmxr XR XR VSS VSS sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u  $ sets X below the lowest D

* IB + I_X OUT OF A
xma1 ax1 D axs VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xma2 axs D VSS VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xmac A VB ax1 VSS sg13_hv_nmos w=6u l=2u as=3p ad=3p ps=13u pd=13u         $ drain held near X

* 2 IB MINUS (IB + I_X) INTO B
* Cell B takes its input as a current pushed in, which the squarer turns into the same output as a
* pulled one. This saves the inverting diode and its node in the damping loop.
xmpe1 pe1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe2 pe2 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe3 pe3 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe4 pe4 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe5 pe5 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe6 pe6 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe7 pe7 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe8 pe8 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe9 pe9 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe10 pe10 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe11 pe11 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmpe12 pe12 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xmce1 B VBPC pe1 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce2 B VBPC pe2 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce3 B VBPC pe3 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce4 B VBPC pe4 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce5 B VBPC pe5 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce6 B VBPC pe6 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce7 B VBPC pe7 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce8 B VBPC pe8 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce9 B VBPC pe9 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce10 B VBPC pe10 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce11 B VBPC pe11 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmce12 B VBPC pe12 VDDA sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xme1 ex1 D exs VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xme2 exs D VSS VSS sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xmec B VB ex1 VSS sg13_hv_nmos w=6u l=2u as=3p ad=3p ps=13u pd=13u         $ holds the me pair at the ma pair level

* POWER-DOWN
xsd D ENB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsb VB ENB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

* WIRE LOADS
cwd D VSS 20f
cwv VB VSS 15f
cwr XR VSS 5f
cwi in1 VSS 3f
cwa ax1 VSS 3f
cwx ex1 VSS 3f
.ends ammof_mocca

.subckt ammof_front VDDA VSS IPD X EN ENB VBN VBP

* INPUT REGULATION
* A regulated cascode holds IPD, so the photodiode no longer sees 1/gm of the input units at 1 uA. The
* amplifier is a source follower into a common-source stage with a PI load (RZ, CC). RD and CFF keep the loop
* damped at 20 uA on 5 pF, where the cascode's gm would otherwise meet the amplifier's output pole.
XRD IPD CS VSS rppd w=1u l=30u b=0  ; 7.8 kOhm, caps the cascode's gm at high current
XMC G NG CS CS sg13_hv_pmos w=10u l=1u ng=2 as=2.4p ad=2.4p ps=12.5u pd=12.5u  ; own well, weak inversion at 1 uA
XMF VDDA IPD AG VSS sg13_hv_nmos w=0.5u l=10u as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; narrow and long, its Vgs gives the cascode and XMA their drain room
XMFS0 nfs0 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; VBN unit, two for 0.2 uA
XMFW0 AG EN nfs0 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate
XMFS1 nfs1 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMFW1 AG EN nfs1 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMA NG AG VSS VSS sg13_hv_nmos w=4u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; weak inversion for gm per uA
XMP0 NG VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; VBP unit, three for 0.3 uA
XMP1 NG VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMP2 NG VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRZ NG NZ VSS rhigh w=0.5u l=42u b=4  ; about 620 kOhm, loop gain of 2 to 4.5 above the zero
XCC NZ VSS cap_cmim w=58u l=58u  ; 5 pF, a larger one lowers the 1 uA gain at 200 kHz
XCFF IPD AG cap_cmim w=10u l=10u  ; 0.15 pF, carries IPD past the follower's pole
CAG AG VSS 5f
CNG NG VSS 5f
CCS CS VSS 5f

* POWER-DOWN
* The cascode becomes a diode onto the input units, so IPD stays near its awake level.
XMNGPD NG ENB G VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u

* INPUT SIDE
* 150 self-cascoded units share one gate with their drain, so the input stays diode-connected in power-down.
XMINB min G VSS VSS sg13_hv_nmos w=150u l=10u ng=150 as=36p ad=36p ps=444u pd=444u  ; 150 units, 1u a finger
XMINT G G min VSS sg13_hv_nmos w=300u l=2u ng=150 as=72p ad=72p ps=744u pd=744u  ; self-cascode, 10x the unit W/L
CG G VSS 100f
CMIN min VSS 100f

* COPY GATE
XMPASS G EN GO VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; passes a gate voltage only, so minimum L
XMOFF GO ENB VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; copies off in power-down
CGO GO VSS 20f

* COPIES
* Three repeated units give a 50:1 ratio against the 150 input units with enough area for 1 % matching.
XMO0B m0 GO VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; unit, as on the input side
XMO0T X GO m0 VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; top keeps the unit near 0.1 V, so X can go to 0.5 V
XMO1B m1 GO VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMO1T X GO m1 VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMO2B m2 GO VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMO2T X GO m2 VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
CM0 m0 VSS 5f
CM1 m1 VSS 5f
CM2 m2 VSS 5f

.ends ammof_front

.subckt ammof_front VDDA VSS IPD X EN ENB

* INPUT SIDE
* 150 self-cascoded units share one gate with the pin, so the input stays diode-connected in power-down.
XMINB min IPD VSS VSS sg13_hv_nmos w=150u l=10u ng=150 as=36p ad=36p ps=444u pd=444u  ; 150 units, 1u a finger
XMINT IPD IPD min VSS sg13_hv_nmos w=300u l=2u ng=150 as=72p ad=72p ps=744u pd=744u  ; self-cascode, 10x the unit W/L
CIPD IPD VSS 100f
CMIN min VSS 100f

* COPY GATE
XMPASS IPD EN GO VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; passes a gate voltage only, so minimum L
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

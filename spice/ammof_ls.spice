.subckt ammof_ls VDDA VDDD VSS IN OUT OUTB OFF ON

* INPUT INVERTER
XMIP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; twice the NMOS for even edges
XMIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CINB INB VSS 2f

* LATCH
* Wide pull-downs against narrow long loads, so a 1.08 V input still flips it at ss and 0 C.
XMN1 A IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u  ; about ten times the load it fights
XMN2 B INB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=8.96u pd=8.96u
XMP1 A B VDDA VDDA sg13_hv_pmos w=0.6u l=1u as=0.29p ad=0.29p ps=2.16u pd=2.16u  ; stronger side sets the power-up state
XMP2 B A VDDA VDDA sg13_hv_pmos w=0.4u l=1u as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMK B A VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.56u pd=1.56u  ; holds B low while VDDD is absent

* FORCED STATE
* The supply monitor drives OFF or ON to force OUT low or high, each device far stronger than the load it fights.
XMFL B OFF VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMFH A ON VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* With VDDD at 0 V neither pull-down conducts, so these caps make A follow VDDA and keep B at VSS while VDDA ramps.
XCA VDDA A cap_cmim w=4u l=4u
XCB B VSS cap_cmim w=4u l=4u
CA A VSS 2f
CB B VSS 2f

* OUTPUT DRIVERS
XMOP OUT A VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; drives 0.5 pF of gates and wire in a few ns
XMON OUT A VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMOBP OUTB B VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMOBN OUTB B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u

.ends ammof_ls

.subckt ammof_mocca_core VDDA VSS A B N1 EN ENB IAHI IAHIB NTHIRD NTHIRDB VBN VBNC VBP VBPC

* IA STACK
* Every square-law device sits in its own n-well tied to its source, because body effect on the
* upper device breaks sqrt(Ia) + sqrt(Ib) = 2 sqrt(IA).
xms1 P1 P1 VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u  $ W/L 0.15, 15 um2 for matching
xms2 P2 P2 P1 P1 sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u

* IA SINK
xmi1a ia1 VBN is1 VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u  $ series pair, trimmed from the K sweep
xmi1b is1 VBN VSS VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xmic1 P2 VBNC ia1 VSS sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u  $ bias cascode
xmi2a ia2 VBN is2 VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xmi2b is2 VBN VSS VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xmic2 P2 VBNC ia2 VSS sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmi3a ia3 VBN is3 VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xmi3b is3 VBN VSS VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xmic3 P2 VBNC ia3 VSS sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xmi4a ia4 VBN is4 VSS sg13_hv_nmos w=2.34u l=10u as=1.17p ad=1.17p ps=5.7u pd=5.7u  $ IA step for IAHI
xmi4b is4 VBN VSS VSS sg13_hv_nmos w=2.34u l=10u as=1.17p ad=1.17p ps=5.7u pd=5.7u
xmic4 ih4 VBNC ia4 VSS sg13_hv_nmos w=1.3u l=2u as=0.65p ad=0.65p ps=3.6u pd=3.6u
xmih4 P2 IAHI ih4 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* SQUARE-ROOT CELL A
xmaa A A VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmab SA P2 A A sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmac SA A VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u

* SQUARE-ROOT CELL B
xmba B B VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmbb SB P2 B B sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmbc SB B VDDA VDDA sg13_hv_pmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u

* SUM A DIODE
xmda1a da1 SAG da1s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u  $ series pair, same area at half gm/Id
xmda1b da1s SAG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmda2a da2 SAG da2s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmda2b da2s SAG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmda3a da3 SAG da3s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmda3b da3s SAG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdac1 SA VBNC da1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdac2 SA VBNC da2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdac3 SA VBNC da3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u

* The diode gates sit behind a gate-only rppd, so the diode answers late and the copies
* get a lead that cancels most of the damping-path lag that would move f0 with K.
xrsa SA SAG VSS rppd w=0.5u l=1200u b=0  $ 620k, R times diode gate C near the node lag
* SUM A TURNED UP
* NTHIRD is unused here because both switch polarities that this core needs are NMOS.
xmqa1a qa1 SA qa1s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqa1b qa1s SA VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqa2a qa2 SA qa2s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqa2b qa2s SA VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqa3a qa3 SA qa3s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqa3b qa3s SA VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmqac1 PA VBNC qa1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmqac2 sq2 VBNC qa2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmqac3 sq3 VBNC qa3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmsq2 PA NTHIRDB sq2 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xmsq3 PA NTHIRDB sq3 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xmpa1 pa1 PAG VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmpa2 pa2 PAG VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmpa3 pa3 PAG VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmpac1 PA VBPC pa1 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmpac2 PA VBPC pa2 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmpac3 PA VBPC pa3 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u

xrpa PA PAG VSS rppd w=0.5u l=1200u b=0  $ lead for the turn-around
* SUM B DIODE
xmdb1a db1 SBG db1s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdb1b db1s SBG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdb2a db2 SBG db2s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdb2b db2s SBG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdb3a db3 SBG db3s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdb3b db3s SBG VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmdbc1 SB VBNC db1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdbc2 SB VBNC db2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdbc3 SB VBNC db3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u

xrsb SB SBG VSS rppd w=0.5u l=1200u b=0  $ lead for the B sum
* OUTPUT MIRRORS ONTO NODE 1
* For n = 1/3 units 2 and 3 of the turn-around copy and of the sink side drop out through their
* series switches. Cutting the turn-around rather than the PMOS outputs saves 0.6 uA at Q = 3.
xmoa1 oa1 PA VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmoa2 oa2 PA VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmoa3 oa3 PA VDDA VDDA sg13_hv_pmos w=3u l=10u as=1.5p ad=1.5p ps=7u pd=7u
xmoac1 N1 VBPC oa1 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmoac2 N1 VBPC oa2 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmoac3 N1 VBPC oa3 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmob1a ob1 SB ob1s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmob1b ob1s SB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmob2a ob2 SB ob2s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmob2b ob2s SB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmob3a ob3 SB ob3s VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmob3b ob3s SB VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.75p ad=0.75p ps=4u pd=4u
xmobc1 N1 VBNC ob1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmobc2 sb2 VBNC ob2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmobc3 sb3 VBNC ob3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmosb2 N1 NTHIRDB sb2 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xmosb3 N1 NTHIRDB sb3 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u

* POWER-DOWN
xspa A EN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xspb B EN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsp1 P1 EN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsp2 P2 EN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsppa PA EN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsna SA ENB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xsnb SB ENB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

* WIRE LOADS
cwa A VSS 20f
cwb B VSS 20f
cw1 P1 VSS 10f
cw2 P2 VSS 20f
cwsa SA VSS 20f
cwsb SB VSS 20f
cwpa PA VSS 20f
cwn N1 VSS 30f
cwsag SAG VSS 10f
cwsbg SBG VSS 10f
cwpag PAG VSS 10f
.ends ammof_mocca_core

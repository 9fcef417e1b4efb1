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
xmda1 da1 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u  $ W/L 0.075 on 2 um2 keeps the sum node fast; its mismatch is a small share of K
xmda2 da2 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmda3 da3 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmdac1 SA VBNC da1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdac2 SA VBNC da2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdac3 SA VBNC da3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u

* SUM A TURNED UP
* NTHIRD is unused here because both switch polarities that this core needs are NMOS.
xmqa1 qa1 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmqa2 qa2 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmqa3 qa3 SA VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmqac1 PA VBNC qa1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmqac2 sq2 VBNC qa2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmqac3 sq3 VBNC qa3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmsq2 PA NTHIRDB sq2 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xmsq3 PA NTHIRDB sq3 VSS sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xmpa1 pa1 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u  $ W/L 0.3 on 2 um2, fast turn-around node
xmpa2 pa2 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xmpa3 pa3 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u

xmpac1 PA VBPC pa1 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmpac2 PA VBPC pa2 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmpac3 PA VBPC pa3 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u

* SUM B DIODE
xmdb1 db1 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmdb2 db2 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmdb3 db3 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmdbc1 SB VBNC db1 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdbc2 SB VBNC db2 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u
xmdbc3 SB VBNC db3 VSS sg13_hv_nmos w=1.5u l=2u as=0.75p ad=0.75p ps=4u pd=4u

* OUTPUT MIRRORS ONTO NODE 1
* For n = 1/3 units 2 and 3 of the turn-around copy and of the sink side drop out through their
* series switches. Cutting the turn-around rather than the PMOS outputs saves 0.6 uA at Q = 3.
xmoa1 oa1 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xmoa2 oa2 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xmoa3 oa3 PA VDDA VDDA sg13_hv_pmos w=0.8u l=2.65u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xmoac1 N1 VBPC oa1 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmoac2 N1 VBPC oa2 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmoac3 N1 VBPC oa3 VDDA sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xmob1 ob1 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmob2 ob2 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmob3 ob3 SB VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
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

* ROW-END DUMMIES
* The diodes and copies of sum A form one run between two dummies, and the IA sinks start a row.
xdummy_sa1 VSS VSS VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xdummy_sa2 VSS VSS VSS VSS sg13_hv_nmos w=0.4u l=5.3u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xdummy_ia1 VSS VSS VSS VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u
xdummy_ia3 VSS VSS VSS VSS sg13_hv_nmos w=1.97u l=10u as=0.98p ad=0.98p ps=4.9u pd=4.9u

.ends ammof_mocca_core

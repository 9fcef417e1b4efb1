.subckt ammof_bias VDDA VSS IREF EN ENB VBN VBNC VBP VBPC VCM

* IREF DIODE
* Always diode-connected, so the IREF pin keeps a path in power-down.
XMREF0 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; VBN unit, ten carry the 1 uA
XMREF1 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF2 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF3 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF4 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF5 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF6 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF7 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF8 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMREF9 IREF VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XRVBN IREF VBN VSS rppd w=0.5u l=10u b=0  ; gate-only line, so no DC drop
CVBN VBN VSS 20f

* VBP REFERENCE
* The reference branches carry twice the current that their DC value needs. The diodes' gm then
* settles the heavily loaded lines to 2 mV within the wake-up budget.
XMPS0 nps0 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; unit sink
XMPW0 VBP EN nps0 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate doubling as cascode, L=1u for low leakage
XMPS1 nps1 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPW1 VBP EN nps1 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPS2 nps2 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPW2 VBP EN nps2 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPS3 nps3 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPW3 VBP EN nps3 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPD0 VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; VBP unit diode, four units match the sinks
XMPD1 VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPD2 VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPD3 VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMPOFF VBP EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up, L=1u for low leakage

* VBPC REFERENCE
XMCS0 ncs0 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; unit sink
XMCW0 VBPC EN ncs0 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate doubling as cascode
XMCS1 ncs1 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCW1 VBPC EN ncs1 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCS2 ncs2 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCW2 VBPC EN ncs2 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCS3 ncs3 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCW3 VBPC EN ncs3 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCS4 ncs4 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCW4 VBPC EN ncs4 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCS5 ncs5 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCW5 VBPC EN ncs5 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMCD0 VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.8u l=10u as=0.384p ad=0.384p ps=2.56u pd=2.56u  ; 0.8u at 0.3 uA each gives the PMOS unit about 0.3 V of Vsd
XMCD1 VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.8u l=10u as=0.384p ad=0.384p ps=2.56u pd=2.56u
XMCOFF VBPC EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up

* VBNC REFERENCE
XMNS0 nns0 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; unit source
XMNC0 VBNC VBPC nns0 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; cascode, same as the copies
XMNS1 nns1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNC1 VBNC VBPC nns1 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNS2 nns2 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNC2 VBNC VBPC nns2 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNS3 nns3 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNC3 VBNC VBPC nns3 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNS4 nns4 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNC4 VBNC VBPC nns4 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNS5 nns5 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMNC5 VBNC VBPC nns5 VDDA sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMND0 VBNC VBNC VSS VSS sg13_hv_nmos w=0.6u l=10u as=0.288p ad=0.288p ps=2.16u pd=2.16u  ; 0.6u at 0.3 uA each gives the NMOS unit about 0.26 V of Vds
XMND1 VBNC VBNC VSS VSS sg13_hv_nmos w=0.6u l=10u as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMNOFF VBNC ENB VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-down

* VCM REFERENCE
* Two PMOS over two NMOS diodes: the supply and the thresholds pull the midpoint in opposite directions,
* which holds it within 1.48 to 1.71 V from slow to fast.
* The string's own noise reached the band-pass output through both OTAs' VCM inputs (41 % of the output
* noise at f0, Q = 3, 1 uA). Each device is four 0.5 um fingers, so the string carries four times the current
* (about 170 nA at tt, 23 nA at slow, 520 nA at fast) for a quarter of that noise power, and VCM stays where the single
* fingers put it.
XMVT nv1 ENB VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; gate
XMV1 nv2 nv2 nv1 nv1 sg13_hv_pmos w=2u l=8u ng=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; own well, W/L ratio to the NMOS sets VCM
XMV2 vref vref nv2 nv2 sg13_hv_pmos w=2u l=8u ng=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; own well
XMV3 vref vref nv3 VSS sg13_hv_nmos w=2u l=10u ng=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMV4 nv3 nv3 nv4 VSS sg13_hv_nmos w=2u l=10u ng=4 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMVB nv4 EN VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; gate
XMVROFF vref ENB VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-down
CVREF vref VSS 5f

* VCM ERROR AMPLIFIER
XMVS0 nvt0 VBN VSS VSS sg13_hv_nmos w=3u l=10u as=1.44p ad=1.44p ps=6.96u pd=6.96u  ; tail, four and a half units
XMVS1 nvt1 VBN VSS VSS sg13_hv_nmos w=1.5u l=10u as=0.72p ad=0.72p ps=3.96u pd=3.96u
XMVW0 nvt EN nvt0 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate
XMVW1 nvt EN nvt1 VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMVI1 nvo VCM nvt VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u  ; input pair, 4 um2 keeps the offset to a few mV
XMVI2 nvg vref nvt VSS sg13_hv_nmos w=2u l=2u as=0.96p ad=0.96p ps=4.96u pd=4.96u
XMVL1 nvo nvo VDDA VDDA sg13_hv_pmos w=7.5u l=0.5u as=1.35p ad=1.35p ps=8.86u pd=8.86u  ; three quarters of the pull-up, so it idles at 4/3 of the 225 nA branch current
XMVL2 nvg nvo VDDA VDDA sg13_hv_pmos w=7.5u l=0.5u as=1.35p ad=1.35p ps=8.86u pd=8.86u
XMVLOFF nvo EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up
XMVGOFF nvg EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up
* The gate node is loaded by a PMOS string of about 2 MOhm to nvo. Its pole sits at 1.5 to 2 MHz, at least
* three times the loop bandwidth when only gates and the MIM load VCM, and the loop still crosses over near
* 100 kHz with the reset bank on VCM.
XMVR0 nvg VSS nvr1 VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; triode, gate at VSS
XMVR1 nvr1 VSS nvr2 VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMVR2 nvr2 VSS nvr3 VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMVR3 nvr3 VSS nvr4 VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMVR4 nvr4 VSS nvo VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u
* On wake the pair pulls the gate far below its idle level, which alone gave the pull-up 0.5 mA at slow. The
* long diode copies the pull-up at 1/800 by W/L, so the gate stops where the pair's current flows into it and
* the pull-up peaks at 75 to 165 uA over the corners.
* The clamp is 12 um long as two 6 um devices in series on one gate, because the model stops at 10 um.
XMVPC0 nvpc nvg VDDA VDDA sg13_hv_pmos w=0.3u l=6u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; gate clamp, upper half
XMVPC1 nvg nvg nvpc VDDA sg13_hv_pmos w=0.3u l=6u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; lower half
CVT nvt VSS 5f
CVO nvo VSS 5f
CVG nvg VSS 5f

* VCM OUTPUT STAGE
XMVP VCM nvg VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=2 as=1.8p ad=1.8p ps=12.72u pd=12.72u  ; pull-up, 0.3 uA idle
XMVNS0 nvn VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; idle sink, three units for pull-up gm
XMVNW VCM EN nvn VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate
XMVOFF VCM ENB VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-down
XMVNS1 nvn VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMVNS2 nvn VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
CVN nvn VSS 2f
XCVCM VCM VSS cap_cmim w=89u l=89u  ; 12 pF, holds the kick of the bank's reset switches and damps the loop when only gates load VCM

* VBP SLEW BOOST
* The reference branches alone would take about 10 us to slew VBP from VDDA into its load, so a 2 uA kick
* pulls it down until the sensor carries the trip current, a little before the final value.
XMBPSEN dbp VBP VDDA VDDA sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; sensor, one unit
XMBPREF sbp VBN VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; trip current, about a third of a unit
XMBPENS dbp EN sbp VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate
XMBPOFF dbp EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up
XMBPKICK kbp dbp VBP VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; small gate so the detector turns it off quickly
XMBPLIM kbp VBN VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=9.6p ad=9.6p ps=41.9u pd=41.9u  ; limits the kick to about 2 uA
CBPD dbp VSS 2f

* VBPC SLEW BOOST
XMBCSEN dbc VBPC VDDA VDDA sg13_hv_pmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; sensor, narrow so it trips near the final value
XMBCREF sbc VBN VSS VSS sg13_hv_nmos w=0.6u l=10u as=0.288p ad=0.288p ps=2.16u pd=2.16u  ; trip current, half the sensor's final current
XMBCENS dbc EN sbc VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; EN gate
XMBCOFF dbc EN VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-up
XMBCKICK kbc dbc VBPC VDDA sg13_hv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; small gate
XMBCLIM kbc VBN VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=9.6p ad=9.6p ps=41.9u pd=41.9u  ; about 2 uA
CBCD dbc VSS 2f

* VBNC SLEW BOOST
XMBNSEN dbn VBNC VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.144p ad=0.144p ps=1.56u pd=1.56u  ; sensor, narrow so it trips just below the final value
XMBNREF dbn VBP VDDA VDDA sg13_hv_pmos w=0.6u l=10u as=0.288p ad=0.288p ps=2.16u pd=2.16u  ; trip current, half the sensor's final current
XMBNOFF dbn ENB VSS VSS sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; off pull-down
XMBNKICK kbn dbn VBNC VSS sg13_hv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; small gate
XMBNLIM kbn VBP VDDA VDDA sg13_hv_pmos w=20u l=10u ng=2 as=9.6p ad=9.6p ps=41.9u pd=41.9u  ; about 2 uA once VBP is up
CBND dbn VSS 2f

.ends ammof_bias

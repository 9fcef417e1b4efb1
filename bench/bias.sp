Ammof bias block bench
* Loads: 60 cascoded NMOS copies on VBN and VBNC, 40 cascoded PMOS copies on VBP and VBPC, 20 more PMOS cascode gates.
* Wire: 150 um a line at 10 fF/um. VCM also carries the capacitor bank at the 50 kHz code, reset until 28 us,
* and the node-1 trim block at the Q = 0.707 code, which are the sequencer's codes in power-down.
* Three more bias blocks drive VCM steps of 0.3 uA. The first has the bank at the 50 kHz code held in reset and
* the trim block at the Q = 3 code, so both trim units are also parked on VCM (the heaviest load). The second has
* the bank at the 200 kHz code out of reset, with its six off units parked on VCM. The third has the 50 kHz code
* out of reset and the Q = 0.707 code, where nothing is parked and only the MIM, the wire and the gates load VCM.

.subckt nload10 VBN VBNC OUT VSS
XMU0 u0 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC0 OUT VBNC u0 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU1 u1 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC1 OUT VBNC u1 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU2 u2 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC2 OUT VBNC u2 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU3 u3 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC3 OUT VBNC u3 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU4 u4 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC4 OUT VBNC u4 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU5 u5 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC5 OUT VBNC u5 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU6 u6 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC6 OUT VBNC u6 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU7 u7 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC7 OUT VBNC u7 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU8 u8 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC8 OUT VBNC u8 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU9 u9 VBN VSS VSS sg13_hv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC9 OUT VBNC u9 VSS sg13_hv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends
.subckt pload10 VBP VBPC OUT VDDL
XMU0 u0 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC0 OUT VBPC u0 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU1 u1 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC1 OUT VBPC u1 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU2 u2 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC2 OUT VBPC u2 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU3 u3 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC3 OUT VBPC u3 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU4 u4 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC4 OUT VBPC u4 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU5 u5 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC5 OUT VBPC u5 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU6 u6 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC6 OUT VBPC u6 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU7 u7 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC7 OUT VBPC u7 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU8 u8 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC8 OUT VBPC u8 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMU9 u9 VBP VDDL VDDL sg13_hv_pmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC9 OUT VBPC u9 VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends
.subckt cload10 VBPC SRC OUT VDDL
XMC0 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC1 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC2 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC3 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC4 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC5 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC6 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC7 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC8 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
XMC9 OUT VBPC SRC VDDL sg13_hv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends

* SUPPLIES
Vdda vdda 0 {vdd}
Vload vddl 0 {vdd}
Vnout nout 0 1.2
Vpout pout 0 1.6
Vcsrc csrc 0 {vdd-0.35}

* IREF SOURCE
Iref 0 iref 1u
Rref iref 0 100meg
Cref iref 0 1p

* ENABLE
Ven en0 0 pwl(0 0 20u 0 20.002u {vdd})
Venb enb0 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Ren en0 en 50
Renb enb0 enb 50

xbias vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias

* LOADS
xn1 vbn vbnc nout 0 nload10
xn2 vbn vbnc nout 0 nload10
xn3 vbn vbnc nout 0 nload10
xn4 vbn vbnc nout 0 nload10
xn5 vbn vbnc nout 0 nload10
xn6 vbn vbnc nout 0 nload10
xp1 vbp vbpc pout vddl pload10
xp2 vbp vbpc pout vddl pload10
xp3 vbp vbpc pout vddl pload10
xp4 vbp vbpc pout vddl pload10
xc1 vbpc csrc 0 vddl cload10
xc2 vbpc csrc 0 vddl cload10
Cwn vbn 0 1.5p
Cwnc vbnc 0 1.5p
Cwp vbp 0 1.5p
Cwpc vbpc 0 1.5p
Cwcm vcm 0 1.5p
Cgcm vcm 0 0.3p

* CAPACITOR BANK
Vcb vddcb 0 {vdd}
Vhi hi 0 {vdd}
Vrst rst0 0 pwl(0 {vdd} 28u {vdd} 28.01u 0)
Vrstb rstb0 0 pwl(0 0 28u 0 28.01u {vdd})
Rrst rst0 rst 1k
Rrstb rstb0 rstb 1k
xcap vddcb 0 n1 n2 vcm rst rstb hi 0 hi 0 ammof_capbank
xtrim vddcb 0 n1 vcm 0 hi 0 hi ammof_ctrim

* VCM STEP, 50 KHZ CODE IN RESET
Vdda2 vdda2 0 {vdd}
Iref2 0 iref2 1u
Rref2 iref2 0 100meg
xbias2 vdda2 0 iref2 en enb vbn2 vbnc2 vbp2 vbpc2 vcm2 ammof_bias
xcap2 vddcb 0 p1 p2 vcm2 hi 0 hi 0 hi 0 ammof_capbank
xtrim2 vddcb 0 p1 vcm2 hi 0 hi 0 ammof_ctrim
Cw2 vcm2 0 1.8p
Cl2n vbn2 0 3p
Cl2nc vbnc2 0 3p
Cl2p vbp2 0 3p
Cl2pc vbpc2 0 3p
Il2 vcm2 0 pwl(0 0 30u 0 30.1u 0.3u 34u 0.3u 34.1u 0)
Rl2 vcm2 0 1g

* VCM STEP, 200 KHZ CODE OUT OF RESET
Vdda3 vdda3 0 {vdd}
Iref3 0 iref3 1u
Rref3 iref3 0 100meg
xbias3 vdda3 0 iref3 en enb vbn3 vbnc3 vbp3 vbpc3 vcm3 ammof_bias
xcap3 vddcb 0 q1 q2 vcm3 rst rstb 0 hi 0 hi ammof_capbank
xtrim3 vddcb 0 q1 vcm3 0 hi 0 hi ammof_ctrim
Cw3 vcm3 0 1.8p
Cl3n vbn3 0 3p
Cl3nc vbnc3 0 3p
Cl3p vbp3 0 3p
Cl3pc vbpc3 0 3p
Il3 vcm3 0 pwl(0 0 30u 0 30.1u 0.3u 34u 0.3u 34.1u 0)
Rl3 vcm3 0 1g

* VCM STEP, 50 KHZ CODE OUT OF RESET
Vdda4 vdda4 0 {vdd}
Iref4 0 iref4 1u
Rref4 iref4 0 100meg
xbias4 vdda4 0 iref4 en enb vbn4 vbnc4 vbp4 vbpc4 vcm4 ammof_bias
xcap4 vddcb 0 r1 r2 vcm4 rst rstb hi 0 hi 0 ammof_capbank
xtrim4 vddcb 0 r1 vcm4 0 hi 0 hi ammof_ctrim
Cw4 vcm4 0 1.8p
Cl4n vbn4 0 3p
Cl4nc vbnc4 0 3p
Cl4p vbp4 0 3p
Cl4pc vbpc4 0 3p
Il4 vcm4 0 pwl(0 0 30u 0 30.1u 0.3u 34u 0.3u 34.1u 0)
Rl4 vcm4 0 1g

.options method=gear reltol=1e-4
.tran 10n 40u

.control
set num_threads=1
save v(vcm2) v(vcm3) v(vcm4) v(xbias.vref) v(vdda) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(iref) i(vdda) i(vnout) i(vpout) v(xbias.xn1.u0) v(xn1.u0) v(xp1.u0)
run
meas tran idd_off avg i(vdda) from=15u to=20u
meas tran idd_on avg i(vdda) from=36u to=40u
meas tran iref_off_v avg v(iref) from=15u to=20u
meas tran inout avg i(vnout) from=36u to=40u
meas tran ipout avg i(vpout) from=36u to=40u
meas tran vbn_v avg v(vbn) from=39u to=40u
meas tran vbnc_v avg v(vbnc) from=39u to=40u
meas tran vbp_v avg v(vbp) from=39u to=40u
meas tran vbpc_v avg v(vbpc) from=39u to=40u
meas tran vcm_v avg v(vcm) from=39u to=40u
meas tran vref_v avg v(xbias.vref) from=39u to=40u
meas tran vbnc_off avg v(vbnc) from=15u to=20u
meas tran vbp_off avg v(vbp) from=15u to=20u
meas tran vcm_off_v avg v(vcm) from=15u to=20u
meas tran ndrain avg v(xn1.u0) from=39u to=40u
meas tran pdrain avg v(xp1.u0) from=39u to=40u
let vdda_v = v(vdda)[0]
let idd_on_ua = -idd_on*1e6
let idd_off_na = -idd_off*1e9
let iunit_n_ua = inout*1e6/60
let iunit_p_ua = -ipout*1e6/40
let vbp_drop_v = vdda_v - vbp_v
let vbpc_drop_v = vdda_v - vbpc_v
let ncasc_margin_v = ndrain
let pcasc_margin_v = vdda_v - pdrain
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "iref_off_v = $&iref_off_v"
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_ua = $&iunit_p_ua"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_drop_v = $&vbp_drop_v"
echo "vbpc_drop_v = $&vbpc_drop_v"
echo "vcm_v = $&vcm_v"
echo "vcm_off_v = $&vcm_off_v"
echo "n_unit_vds_v = $&ncasc_margin_v"
echo "p_unit_vsd_v = $&pcasc_margin_v"
let t = time - 20u
let e = abs(v(vbnc) - vbnc_v)
let hit = t * (e gt 0.01*vbnc_v) * (t gt 0)
let vbnc_settle_us = vecmax(hit)*1e6
let hit = t * (e gt 0.002) * (t gt 0)
let vbnc_settle2mv_us = vecmax(hit)*1e6
let e = abs(v(vbp) - vbp_v)
let hit = t * (e gt 0.01*vbp_drop_v) * (t gt 0)
let vbp_settle_us = vecmax(hit)*1e6
let hit = t * (e gt 0.002) * (t gt 0)
let vbp_settle2mv_us = vecmax(hit)*1e6
let e = abs(v(vbpc) - vbpc_v)
let hit = t * (e gt 0.01*vbpc_drop_v) * (t gt 0)
let vbpc_settle_us = vecmax(hit)*1e6
let hit = t * (e gt 0.002) * (t gt 0)
let vbpc_settle2mv_us = vecmax(hit)*1e6
let e = abs(v(vcm) - vcm_v)
let hit = t * (e gt 0.005) * (t gt 0) * (t lt 8u)
let vcm_settle_us = vecmax(hit)*1e6
let hit = t * (e gt 0.002) * (t gt 0)
let vcm_settle2mv_us = vecmax(hit)*1e6
meas tran vcm_rst_lo min v(vcm) from=28u to=40u
meas tran vcm_rst_hi max v(vcm) from=28u to=40u
let a = vcm_v - vcm_rst_lo
let b = vcm_rst_hi - vcm_v
let vcm_rst_dev_mv = 500*(a + b + abs(a - b))

* VCM STEP OVERSHOOT
meas tran s2a avg v(vcm2) from=33.5u to=34u
meas tran s2b avg v(vcm2) from=39.5u to=40u
meas tran m2a min v(vcm2) from=30u to=34u
meas tran m2b max v(vcm2) from=34u to=40u
meas tran s3a avg v(vcm3) from=33.5u to=34u
meas tran s3b avg v(vcm3) from=39.5u to=40u
meas tran m3a min v(vcm3) from=30u to=34u
meas tran m3b max v(vcm3) from=34u to=40u
meas tran s4a avg v(vcm4) from=33.5u to=34u
meas tran s4b avg v(vcm4) from=39.5u to=40u
meas tran m4a min v(vcm4) from=30u to=34u
meas tran m4b max v(vcm4) from=34u to=40u
let a = s2b - s2a
let b = s3b - s3a
let dip = (a + b + abs(a - b))/2
let a = s4b - s4a
let vcm_step_dip_mv = 500*(dip + a + abs(dip - a))
let a = s2a - m2a
let b = m2b - s2b
let over2 = (a + b + abs(a - b))/2
let a = s3a - m3a
let b = m3b - s3b
let over3 = (a + b + abs(a - b))/2
let a = s4a - m4a
let b = m4b - s4b
let over4 = (a + b + abs(a - b))/2
let share2 = 100*over2/abs(s2b - s2a)
let share3 = 100*over3/abs(s3b - s3a)
let share4 = 100*over4/abs(s4b - s4a)
let vcm_step_rst_mv = 1000*abs(s2b - s2a)
let vcm_step_run_mv = 1000*abs(s3b - s3a)
let vcm_step_light_mv = 1000*abs(s4b - s4a)
let vcm_overshoot_rst_pct = share2
let vcm_overshoot_run_pct = share3
let vcm_overshoot_light_pct = share4
let share = (share2 + share3 + abs(share2 - share3))/2
let vcm_step_overshoot_pct = (share + share4 + abs(share - share4))/2
let over = (over2 + over3 + abs(over2 - over3))/2
let over = (over + over4 + abs(over - over4))/2
let vcm_step_overshoot_mv = 500*(over + abs(over))
echo "vbnc_settle_us = $&vbnc_settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbpc_settle_us = $&vbpc_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "vbnc_settle2mv_us = $&vbnc_settle2mv_us"
echo "vbp_settle2mv_us = $&vbp_settle2mv_us"
echo "vbpc_settle2mv_us = $&vbpc_settle2mv_us"
echo "vcm_settle2mv_us = $&vcm_settle2mv_us"
echo "vcm_rst_dev_mv = $&vcm_rst_dev_mv"
echo "vcm_step_dip_mv = $&vcm_step_dip_mv"
echo "vcm_step_overshoot_mv = $&vcm_step_overshoot_mv"
echo "vcm_step_rst_mv = $&vcm_step_rst_mv"
echo "vcm_step_run_mv = $&vcm_step_run_mv"
echo "vcm_step_light_mv = $&vcm_step_light_mv"
echo "vcm_overshoot_rst_pct = $&vcm_overshoot_rst_pct"
echo "vcm_overshoot_run_pct = $&vcm_overshoot_run_pct"
echo "vcm_overshoot_light_pct = $&vcm_overshoot_light_pct"
echo "vcm_step_overshoot_pct = $&vcm_step_overshoot_pct"
.endc
.end

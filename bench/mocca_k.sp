MO-CCCA gain K per Q code, input stage and core together

.param ixv=-200n qhi=0 qthird=0 enable=1

* SUPPLIES
vdm vdm 0 {vdd}
vdc vdc 0 {vdd}
vdb vdb 0 {vdd}

* CONTROLS AT VDDA LEVELS
ven en0 0 {vdd*enable}
venb enb0 0 {vdd*(1-enable)}
vih ih0 0 {vdd*qhi}
vihb ihb0 0 {vdd*(1-qhi)}
vnt nt0 0 {vdd*qthird}
vntb ntb0 0 {vdd*(1-qthird)}
ren en0 en 1k
renb enb0 enb 1k
rih ih0 iahi 1k
rihb ihb0 iahib 1k
rnt nt0 nthird 1k
rntb ntb0 nthirdb 1k

* BENCH BIAS FROM UNIT DEVICES
iref vdb vbn 1u
rref vbn 0 100meg
cref vbn 0 1p
xn1 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn2 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn3 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn4 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn5 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn6 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn7 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn8 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn9 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xn10 vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpbp1 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp1 nbp1 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp1 vbp en nbp1 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp2 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp2 nbp2 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp2 vbp en nbp2 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp3 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp3 nbp3 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp3 vbp en nbp3 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp4 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp4 nbp4 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp4 vbp en nbp4 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp5 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp5 nbp5 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp5 vbp en nbp5 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp6 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp6 nbp6 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp6 vbp en nbp6 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp7 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp7 nbp7 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp7 vbp en nbp7 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp8 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp8 nbp8 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp8 vbp en nbp8 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp9 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp9 nbp9 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp9 vbp en nbp9 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xpbp10 vbp vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnbp10 nbp10 vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xsbp10 vbp en nbp10 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xubp vbp en vdb vdb sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xpnc vbnc vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpnd vbnc vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpne vbnc vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xnnc vbnc vbnc 0 0 sg13_hv_nmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsnc vbnc enb 0 0 sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xppc vbpc vbpc vdb vdb sg13_hv_pmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnpc npc vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xspc vbpc en npc 0 sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xupc vbpc en vdb vdb sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
cbl1 vbp vdb 0.5p
cbl2 vbpc vdb 0.5p
cbl3 vbnc 0 0.5p

* INPUT CURRENT THROUGH A HIGH SOURCE IMPEDANCE
ix 0 x dc {ixv} ac 1
rx x 0 1g
cx x 0 1p

* DEVICE UNDER TEST
xm vdm 0 x a b en enb vbn vbnc vbp vbpc ammof_mocca
xc vdc 0 a b n1 en enb iahi iahib nthird nthirdb vbn vbnc vbp vbpc ammof_mocca_core

* NODE 1 HELD AT VCM
vn1 n1 0 1.6

.options method=gear reltol=1e-4
.control
set num_threads=1
* sweep index: 0 at -500 nA, 20 nA a step, 13 at -240, 15 at -200, 17 at -160, 25 at 0, 30 at +100

* Q CODE 0707
alterparam qhi=0
alterparam qthird=0
reset
dc ix -500n 120n 20n
let io = i(vn1)
let ie = 20n*vector(32) - 500n - v(x)/1g
let k_0707 = (io[17]-io[13])/(ie[17]-ie[13])
let k_err_0707_pct = 100*(k_0707/1.0 - 1)
let k480_0707 = (io[2]-io[0])/(ie[2]-ie[0])
let kp100_0707 = (io[31]-io[29])/(ie[31]-ie[29])
let ioff_0707_na = 1e9*io[25]
let vx_200_v = v(x)[15]
let vx_480_v = v(x)[1]
print k_0707 k_err_0707_pct k480_0707 kp100_0707 ioff_0707_na vx_200_v vx_480_v
op
let ia_margin_0707_mv = 1000*(@n.xc.xmi1a.nsg13_hv_nmos[vds] - @n.xc.xmi1a.nsg13_hv_nmos[vdss])
let iac_margin_0707_mv = 1000*(@n.xc.xmic1.nsg13_hv_nmos[vds] - @n.xc.xmic1.nsg13_hv_nmos[vdss])
print ia_margin_0707_mv iac_margin_0707_mv
let keep = ia_margin_0707_mv
set ia_0707 = "$&keep"
let keep = iac_margin_0707_mv
set iac_0707 = "$&keep"
tran 0.2u 10u
meas tran icore avg i(vdc) from=5u to=10u
meas tran imocca avg i(vdm) from=5u to=10u
let idd_core_0707_ua = -1e6*icore
let idd_mocca_0707_ua = -1e6*imocca
print idd_core_0707_ua idd_mocca_0707_ua
let keep = idd_core_0707_ua + idd_mocca_0707_ua
set idd_0707 = "$&keep"

* FOLLOWER HEADROOM AT THE LARGEST INPUT
alterparam ixv=-480n
reset
op
let fvf_margin_mv = 1000*(@n.xm.xmfc.nsg13_hv_nmos[vds] - @n.xm.xmfc.nsg13_hv_nmos[vdss])
let fvfe_margin_mv = 1000*(@n.xm.xmdc.nsg13_hv_nmos[vds] - @n.xm.xmdc.nsg13_hv_nmos[vdss])
print fvf_margin_mv fvfe_margin_mv
alterparam ixv=-200n

* Q CODE 1
alterparam qhi=1
alterparam qthird=0
reset
dc ix -500n 120n 20n
let io = i(vn1)
let ie = 20n*vector(32) - 500n - v(x)/1g
let k_1 = (io[17]-io[13])/(ie[17]-ie[13])
let k_err_1_pct = 100*(k_1/0.707 - 1)
let k480_1 = (io[2]-io[0])/(ie[2]-ie[0])
let kp100_1 = (io[31]-io[29])/(ie[31]-ie[29])
let ioff_1_na = 1e9*io[25]
print k_1 k_err_1_pct k480_1 kp100_1 ioff_1_na
op
let ia_margin_1_mv = 1000*(@n.xc.xmi1a.nsg13_hv_nmos[vds] - @n.xc.xmi1a.nsg13_hv_nmos[vdss])
let iac_margin_1_mv = 1000*(@n.xc.xmic1.nsg13_hv_nmos[vds] - @n.xc.xmic1.nsg13_hv_nmos[vdss])
print ia_margin_1_mv iac_margin_1_mv
let keep = ia_margin_1_mv
set ia_1 = "$&keep"
let keep = iac_margin_1_mv
set iac_1 = "$&keep"
tran 0.2u 10u
meas tran icore avg i(vdc) from=5u to=10u
meas tran imocca avg i(vdm) from=5u to=10u
let idd_core_1_ua = -1e6*icore
let idd_mocca_1_ua = -1e6*imocca
print idd_core_1_ua idd_mocca_1_ua
let keep = idd_core_1_ua + idd_mocca_1_ua
set idd_1 = "$&keep"

* Q CODE 3
alterparam qhi=1
alterparam qthird=1
reset
dc ix -500n 120n 20n
let io = i(vn1)
let ie = 20n*vector(32) - 500n - v(x)/1g
let k_3 = (io[17]-io[13])/(ie[17]-ie[13])
let k_err_3_pct = 100*(k_3/0.236 - 1)
let k480_3 = (io[2]-io[0])/(ie[2]-ie[0])
let kp100_3 = (io[31]-io[29])/(ie[31]-ie[29])
let ioff_3_na = 1e9*io[25]
print k_3 k_err_3_pct k480_3 kp100_3 ioff_3_na
op
let ia_margin_3_mv = 1000*(@n.xc.xmi1a.nsg13_hv_nmos[vds] - @n.xc.xmi1a.nsg13_hv_nmos[vdss])
let iac_margin_3_mv = 1000*(@n.xc.xmic1.nsg13_hv_nmos[vds] - @n.xc.xmic1.nsg13_hv_nmos[vdss])
print ia_margin_3_mv iac_margin_3_mv
let keep = ia_margin_3_mv
set ia_3 = "$&keep"
let keep = iac_margin_3_mv
set iac_3 = "$&keep"
tran 0.2u 10u
meas tran icore avg i(vdc) from=5u to=10u
meas tran imocca avg i(vdm) from=5u to=10u
let idd_core_3_ua = -1e6*icore
let idd_mocca_3_ua = -1e6*imocca
print idd_core_3_ua idd_mocca_3_ua
let keep = idd_core_3_ua + idd_mocca_3_ua
set idd_3 = "$&keep"

* SUMMARY
* Earlier results are carried in control variables, because each analysis opens a new plot.
let ia_margin_mv = $ia_0707
if $ia_1 < ia_margin_mv
  let ia_margin_mv = $ia_1
end
if $iac_0707 < ia_margin_mv
  let ia_margin_mv = $iac_0707
end
if $iac_1 < ia_margin_mv
  let ia_margin_mv = $iac_1
end
let idd_0707_ua = $idd_0707
let idd_1_ua = $idd_1
let idd_3_ua = $idd_3
print ia_margin_mv idd_0707_ua idd_1_ua idd_3_ua

* SPEED PER Q CODE
* The group delay at 100 kHz is what shifts f0 with K, so it is read from the phase there.
alterparam qhi=0
alterparam qthird=0
reset
ac dec 40 10k 100meg
let gn = i(vn1)/i(vn1)[0]
let gm = mag(gn)
let gp = ph(gn)
meas ac f3db when gm=0.7071 fall=1
meas ac ph100 find gp at=100k
meas ac gmax max gm
let bw_mhz = f3db/1e6
let delay_ns = -1e9*ph100/(2*pi*100k)
let peak_db = 20*log10(gmax)
print bw_mhz delay_ns peak_db

alterparam qhi=1
reset
ac dec 40 10k 100meg
let gn = i(vn1)/i(vn1)[0]
let gm = mag(gn)
let gp = ph(gn)
meas ac f3db_1 when gm=0.7071 fall=1
meas ac ph100_1 find gp at=100k
let bw_1_mhz = f3db_1/1e6
let delay_1_ns = -1e9*ph100_1/(2*pi*100k)
print bw_1_mhz delay_1_ns

alterparam qthird=1
reset
ac dec 40 10k 100meg
let gn = i(vn1)/i(vn1)[0]
let gm = mag(gn)
let gp = ph(gn)
meas ac f3db_3 when gm=0.7071 fall=1
meas ac ph100_3 find gp at=100k
let bw_3_mhz = f3db_3/1e6
let delay_3_ns = -1e9*ph100_3/(2*pi*100k)
print bw_3_mhz delay_3_ns

* POWER-DOWN
alterparam enable=0
reset
tran 0.5u 20u
meas tran ipdc avg i(vdc) from=10u to=20u
meas tran ipdm avg i(vdm) from=10u to=20u
let idd_pd_core_na = -1e9*ipdc
let idd_pd_mocca_na = -1e9*ipdm
print idd_pd_core_na idd_pd_mocca_na
.endc
.end

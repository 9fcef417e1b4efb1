MO-CCCA core gain K per Q code, core alone on mirrored input currents

.param ixv=-200n qhi=0 qthird=0

* SUPPLIES
vdc vdc 0 {vdd}
vdb vdb 0 {vdd}

* CONTROLS AT VDDA LEVELS
ven en0 0 {vdd}
venb enb0 0 0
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

* IB PLUS I_X INTO THE INPUT DIODE
* The input follower of the full cell is replaced by a diode pair of the same size as its
* sink, so A and B get the same copies of IB + i_x from the same kind of devices.
xpb1 pb1 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpb2 pb2 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpb3 pb3 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpb4 pb4 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpb5 pb5 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpb6 pb6 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xcb1 d vbpc pb1 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xcb2 d vbpc pb2 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xcb3 d vbpc pb3 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xcb4 d vbpc pb4 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xcb5 d vbpc pb5 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xcb6 d vbpc pb6 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
ix 0 d dc {ixv}
xin1 d d in1 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xin2 in1 d 0 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u

* CASCODE GATE FROM THE FOLLOWER REPLICA
xpr pr vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xcr vb vbpc pr vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xfr vb vb xr 0 sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xxr xr xr 0 0 sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u

* IB + I_X OUT OF A
xma1 ax1 d axs 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xma2 axs d 0 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xmac a vb ax1 0 sg13_hv_nmos w=6u l=2u as=3p ad=3p ps=13u pd=13u

* 2 IB MINUS (IB + I_X) INTO B
xpe1 pe1 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe2 pe2 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe3 pe3 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe4 pe4 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe5 pe5 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe6 pe6 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe7 pe7 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe8 pe8 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe9 pe9 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe10 pe10 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe11 pe11 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xpe12 pe12 vbp vdb vdb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
xce1 b vbpc pe1 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce2 b vbpc pe2 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce3 b vbpc pe3 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce4 b vbpc pe4 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce5 b vbpc pe5 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce6 b vbpc pe6 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce7 b vbpc pe7 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce8 b vbpc pe8 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce9 b vbpc pe9 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce10 b vbpc pe10 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce11 b vbpc pe11 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xce12 b vbpc pe12 vdb sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xme1 ex1 d exs 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xme2 exs d 0 0 sg13_hv_nmos w=0.7u l=7u as=0.35p ad=0.35p ps=2.4u pd=2.4u
xmec b vb ex1 0 sg13_hv_nmos w=6u l=2u as=3p ad=3p ps=13u pd=13u

* CORE UNDER TEST
xc vdc 0 a b n1 en enb iahi iahib nthird nthirdb vbn vbnc vbp vbpc ammof_mocca_core

* NODE 1 HELD AT VCM
vn1 n1 0 1.6

.options method=gear reltol=1e-4
.control
set num_threads=1
* sweep index: 0 at -500 nA, 20 nA a step, 13 at -240, 17 at -160

* Q = 0.707 CODE, K TARGET 1
alterparam qhi=0
alterparam qthird=0
reset
dc ix -500n 120n 20n
let io = i(vn1)
let k_0707 = (io[17]-io[13])/80n
let k_err_pct = 100*(k_0707/1.0 - 1)
print k_0707 k_err_pct

* Q = 1 CODE, K TARGET 0.707
alterparam qhi=1
reset
dc ix -500n 120n 20n
let io = i(vn1)
let k_1 = (io[17]-io[13])/80n
let k_err_pct = 100*(k_1/0.707 - 1)
print k_1 k_err_pct

* Q = 3 CODE, K TARGET 0.236
alterparam qthird=1
reset
dc ix -500n 120n 20n
let io = i(vn1)
let k_3 = (io[17]-io[13])/80n
let k_err_pct = 100*(k_3/0.236 - 1)
print k_3 k_err_pct
.endc
.end

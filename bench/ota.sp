Ammof OTA block bench on the bias block, fed from the IREF fixture

* SUPPLIES
vdda vdda 0 {vdd}
vrefs refs 0 3.3

* BIAS, AWAKE
iref refs iref 1u
rref refs iref 100meg
cref refs iref 1p
ven en0 0 {vdd}
venb enb0 0 0
ren en0 en 50
renb enb0 enb 50
xbias vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias
cw_vbn vbn 0 150f
cw_vbnc vbnc 0 150f
cw_vbp vbp 0 150f
cw_vbpc vbpc 0 150f
cw_vcm vcm 0 150f

* OTA1 UNDER TEST
* Outputs held at their operating voltages in the filter (N2 near VCM, X and the mirror diode near 0.75 V).
vdd1 vdd1 0 {vdd}
vin1 in1 vcm dc {v1dc} ac 1
vo12 o12 0 1.6
vo1x o1x 0 0.75
vo1b o1b 0 0.75
x1 vdd1 0 in1 vcm o12 o1x o1b en enb vbn vbnc vbp vbpc ammof_ota1

* OTA2 UNDER TEST
vdd2 vdd2 0 {vdd}
vin2 in2 vcm dc {v2dc} ac 1
vo21 o21 0 1.6
vo2l o2l 0 0.75
x2 vdd2 0 in2 vcm o21 o2l en enb vbn vbnc vbp vbpc ammof_ota2

* BIAS, POWERED DOWN
iref3 refs iref3 1u
rref3 refs iref3 100meg
cref3 refs iref3 1p
vpd en30 0 0
vpdb enb30 0 {vdd}
rpd en30 en3 50
rpdb enb30 enb3 50
xbias3 vdda 0 iref3 en3 enb3 vbn3 vbnc3 vbp3 vbpc3 vcm3 ammof_bias

* POWERED-DOWN COPIES
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
x3 vdd3 0 vcm3 vcm3 p2 px pb en3 enb3 vbn3 vbnc3 vbp3 vbpc3 ammof_ota1
x4 vdd4 0 vcm3 vcm3 p1 pl en3 enb3 vbn3 vbnc3 vbp3 vbpc3 ammof_ota2
vp2 p2 0 1.6
vp1 p1 0 1.6
vpx px 0 0.75
vpb pb 0 0.75
vpl pl 0 0.75

.param v1dc=0 v2dc=0
.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

* OPERATING POINT
op
print v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(iref)
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

* GM AT LOW FREQUENCY
ac lin 1 100 100
let gm1 = real(i(vo12))
let gm1x = real(-i(vo1x))
let gm1b = real(-i(vo1b))
let gm2 = real(-i(vo21))
let gm2l = real(-i(vo2l))
let gm1_us = 1e6*gm1
let gm2_us = 1e6*gm2
let gm_ratio = gm2/gm1
let gm1x_us = 1e6*gm1x
let gm1b_us = 1e6*gm1b
let gm2l_us = 1e6*gm2l
print gm1_us gm1x_us gm1b_us gm2_us gm2l_us gm_ratio

* OUTPUT LAG AT 100 KHZ
ac lin 1 100k 100k
let lag1_n2_mrad = -1000*ph(i(vo12))
let lag1_x_mrad = -1000*ph(-i(vo1x))
let lag1_bpo_mrad = -1000*ph(-i(vo1b))
let lag2_n1_mrad = -1000*ph(-i(vo21))
let lag2_lpo_mrad = -1000*ph(-i(vo2l))
print lag1_n2_mrad lag1_x_mrad lag1_bpo_mrad lag2_n1_mrad lag2_lpo_mrad

* OUTPUT LAG AT THE 50 AND 200 KHZ CODES
foreach f 50 200
ac lin 1 {$f}k {$f}k
let lag1_n2 = -1000*ph(i(vo12))
let lag1_x = -1000*ph(-i(vo1x))
let lag1_bpo = -1000*ph(-i(vo1b))
let lag2_n1 = -1000*ph(-i(vo21))
let lag2_lpo = -1000*ph(-i(vo2l))
echo "lag1_n2_{$f}k_mrad = $&lag1_n2"
echo "lag1_x_{$f}k_mrad = $&lag1_x"
echo "lag1_bpo_{$f}k_mrad = $&lag1_bpo"
echo "lag2_n1_{$f}k_mrad = $&lag2_n1"
echo "lag2_lpo_{$f}k_mrad = $&lag2_lpo"
end

* OUTPUT RESISTANCE AT N2 AND N1
alter @vin1[acmag] = 0
alter @vin2[acmag] = 0
alter @vo12[acmag] = 1
alter @vo21[acmag] = 1
ac lin 1 10 10
let rout1_n2_mohm = 1e-6/real(-i(vo12))
let rout2_n1_mohm = 1e-6/real(-i(vo21))
print rout1_n2_mohm rout2_n1_mohm

* OTA2 GM AT 480 NA DC OUTPUT
dc vin2 -0.5 0.5 1m
let iout = -i(vo21)
let g = deriv(iout)
meas dc vneg when iout=-480n
meas dc vpos when iout=480n
meas dc g0 find g at=0
meas dc gneg find g at=vneg
meas dc gpos find g at=vpos
let gm2_480_ratio = min(gneg/g0, gpos/g0)
print gm2_480_ratio

* OTA1 SWING AT 18 MV
dc vin1 -0.03 0.03 0.5m
let iout1 = i(vo12)
let g1 = deriv(iout1)
meas dc g10 find g1 at=0
meas dc g118 find g1 at=0.018
meas dc g1m18 find g1 at=-0.018
let gm1_18mv_ratio = min(g118/g10, g1m18/g10)
let ota1_hd3_9mv_pct = 100*(1-gm1_18mv_ratio)/48
print gm1_18mv_ratio ota1_hd3_9mv_pct

* SUPPLY CURRENT
tran 0.5u 60u
meas tran i1 avg i(vdd1) from=30u to=60u
meas tran i2 avg i(vdd2) from=30u to=60u
meas tran i3 avg i(vdd3) from=30u to=60u
meas tran i4 avg i(vdd4) from=30u to=60u
let idd1_ua = -1e6*i1
let idd2_ua = -1e6*i2
let idd1_pd_na = -1e9*i3
let idd2_pd_na = -1e9*i4
print idd1_ua idd2_ua idd1_pd_na idd2_pd_na
.endc
.end

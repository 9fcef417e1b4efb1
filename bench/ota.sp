* ammof OTA block bench
.param vd={vdd}

* BIAS STAND-IN
VDDB vddb 0 {vdd}
IREF vddb vbn 1u
XBN  vbn  vbn  0    0    sg13_hv_nmos w=10u l=10u ng=10 as=5p ad=5p ps=21u pd=21u
XBP1 vbp  vbn  0    0    sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBP2 vbp  vbp  vddb vddb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBC1 vbpc vbn  0    0    sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBC2 vbpc vbpc vddb vddb sg13_hv_pmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XBC3 vbnc vbp  vddb vddb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBC4 vbnc vbnc 0    0    sg13_hv_nmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
VCMS vcms 0 1.6
RCM  vcms vcm 10k
VEN  en  0 {vdd}
VENB enb 0 0

* OTA1 UNDER TEST
VDD1 vdd1 0 {vdd}
VIN1 in1 vcm dc {v1dc} ac 1
VO12 o12 0 1.6
VO1X o1x 0 0.75
VO1B o1b 0 0.75
X1 vdd1 0 in1 vcm o12 o1x o1b en enb vbn vbnc vbp vbpc ammof_ota1

* OTA2 UNDER TEST
VDD2 vdd2 0 {vdd}
VIN2 in2 vcm dc {v2dc} ac 1
VO21 o21 0 1.6
VO2L o2l 0 0.75
X2 vdd2 0 in2 vcm o21 o2l en enb vbn vbnc vbp vbpc ammof_ota2

* POWERED-DOWN COPIES
VDD3 vdd3 0 {vdd}
VDD4 vdd4 0 {vdd}
VPDP pdp 0 {vdd}
X3 vdd3 0 pd1 vcm pd2 pdx pdx pdn pdp vbn 0 pdp pdp ammof_ota1
X4 vdd4 0 pd2 vcm pd1 pdx pdn pdp vbn 0 pdp pdp ammof_ota2
VPD1 pd1 0 1.6
VPD2 pd2 0 1.6
VPDX pdx 0 0.75
VPDN pdn 0 0

.param v1dc=0 v2dc=0
.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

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

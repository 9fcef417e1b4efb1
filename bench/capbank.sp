* ammof capacitor bank block bench
VDD  vdda 0 {vdd}
VCMS vcms 0 1.6
RCM  vcms vcm 10k
VN1  n1 0 dc {1.6+vof} ac 1
VN2  n2 0 dc {1.6+vof} ac 1
VRST  rst  0 0
VRSTB rstb 0 {vdd}
VB1   b1   0 {vdd}
VB1B  b1b  0 0
VB2   b2   0 0
VB2B  b2b  0 {vdd}
X1 vdda 0 n1 n2 vcm rst rstb b1 b1b b2 b2b ammof_capbank
.param vof=0
.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit
let w = 2*pi*1e5
op
let vd = v(vdda)
set vds = "$&vd"

* 100 KHZ CODE
ac lin 1 100k 100k
let c1_100k_pf = 1e12*imag(-i(vn1))/w
let c2_100k_pf = 1e12*imag(-i(vn2))/w
let rc2_100k_ns = 1e9*real(-i(vn2))/(w*imag(-i(vn2)))
print c1_100k_pf c2_100k_pf rc2_100k_ns

* 50 KHZ CODE
alter vb2 dc = $vds
alter vb2b dc = 0
ac lin 1 100k 100k
let c1_50k_pf = 1e12*imag(-i(vn1))/w
let c2_50k_pf = 1e12*imag(-i(vn2))/w
let rc2_50k_ns = 1e9*real(-i(vn2))/(w*imag(-i(vn2)))
print c1_50k_pf c2_50k_pf rc2_50k_ns

* 200 KHZ CODE
alter vb1 dc = 0
alter vb1b dc = $vds
alter vb2 dc = 0
alter vb2b dc = $vds
ac lin 1 100k 100k
let c1_200k_pf = 1e12*imag(-i(vn1))/w
let c2_200k_pf = 1e12*imag(-i(vn2))/w
let rc2_200k_ns = 1e9*real(-i(vn2))/(w*imag(-i(vn2)))
print c1_200k_pf c2_200k_pf rc2_200k_ns

* RESET SWITCH RESISTANCE
alter vrst dc = $vds
alter vrstb dc = 0
alter @vn2[acmag] = 0
ac lin 1 100 100
let rst_ron_ohm = real((v(n1)-v(vcm))/(-i(vn1)))
alter @vn2[acmag] = 1
print rst_ron_ohm
alter vrst dc = 0
alter vrstb dc = $vds

* LEAKAGE AT 100 KHZ CODE, NODES 50 MV OFF VCM
alter vb1 dc = $vds
alter vb1b dc = 0
alter vn1 dc = 1.65
alter vn2 dc = 1.65
tran 0.1u 20u
meas tran l1 avg i(vn1) from=10u to=20u
meas tran l2 avg i(vn2) from=10u to=20u
let leak_n1_pa = 1e12*abs(l1)
let leak_n2_pa = 1e12*abs(l2)
print leak_n1_pa leak_n2_pa
.endc
.end

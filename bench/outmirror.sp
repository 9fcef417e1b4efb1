* ammof output mirror block bench
VDDB vddb 0 {vdd}
IREF vddb vbn 1u
XBN  vbn  vbn  0    0    sg13_hv_nmos w=10u l=10u ng=10 as=5p ad=5p ps=21u pd=21u
XBP1 vbp  vbn  0    0    sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBP2 vbp  vbp  vddb vddb sg13_hv_pmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBC1 vbpc vbn  0    0    sg13_hv_nmos w=1u l=10u as=0.5p ad=0.5p ps=3u pd=3u
XBC2 vbpc vbpc vddb vddb sg13_hv_pmos w=0.3u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
VON  oen  0 {vdd}
VONB oenb 0 0
VLD  vld 0 3.3

* RATIO, OFFSETS DUMMIED
VDD1 vdd1 0 {vdd}
IIN1 vdd1 in1 0.3u
X1 vdd1 0 in1 out1 oen oenb vbp vbpc vdd1 vdd1 ammof_outmirror
VM1 out1 ld1 0
XL1 ld1 ld1 vld vld sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u

* BOTH OFFSETS ON, NO INPUT
VDD2 vdd2 0 {vdd}
X2 vdd2 0 in2 out2 oen oenb vbp vbpc in2 in2 ammof_outmirror
VM2 out2 ld2 0
XL2 ld2 ld2 vld vld sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u

* OUTPUT GATED OFF
VDD3 vdd3 0 {vdd}
IIN3 vdd3 in3 0.6u
X3 vdd3 0 in3 out3 oenb oen vbp vbpc in3 in3 ammof_outmirror
VM3 out3 ld3 0
XL3 ld3 ld3 vld vld sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u
.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit

* RATIO
dc iin1 0.05u 0.65u 0.05u
let iout = -i(vm1)
meas dc io1 find iout at=0.1u
meas dc io3 find iout at=0.3u
meas dc io6 find iout at=0.6u
meas dc vin6 find v(in1) at=0.6u
let ratio_01 = io1/0.1u
let ratio_03 = io3/0.3u
let ratio_06 = io6/0.6u
print ratio_01 ratio_03 ratio_06 vin6

* CURRENTS FROM A TRANSIENT
tran 0.5u 40u
meas tran ia avg i(vdd1) from=20u to=40u
meas tran ib avg i(vm2) from=20u to=40u
meas tran ic avg i(vm3) from=20u to=40u
meas tran vo avg v(out1) from=20u to=40u
let idd_ua = -1e6*ia - 0.3
let offset_out_ua = -1e6*ib
let out_off_na = 1e9*abs(ic)
print idd_ua offset_out_ua out_off_na vo
.endc
.end

Ammof output mirrors on the bias block: ratio, offset, off state and supply current

* SUPPLIES
vdda vdda 0 {vdd}
vhost host 0 3.3
vsrc src 0 {vdd}

* REFERENCE CURRENT
vrefs refs 0 3.3
iref refs iref 1u
rref refs iref 100meg
cref refs iref 1p

* CONTROLS
* 50 Ohm sources, as the level shifters drive them.
ven en0 0 {vdd}
ren en0 en 50
venb enb0 0 0
renb enb0 enb 50
von on0 0 0
ron on0 oenb_on 50
voff off0 0 {vdd}
roff off0 oenb_off 50

xbias vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias

* LOW-PASS RATIO, OFFSETS PARKED
vdd1 vdd1 0 {vdd}
iin1 src in1 dc 0.3u ac 1
x1 vdd1 0 in1 out1 oenb_on enb vbp vbpc vdd1 ammof_outmirror
vm1 ld1 out1 0
xl1 ld1 ld1 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOW-PASS OFFSET AS WIRED IN THE MACRO, NO INPUT
vdd2 vdd2 0 {vdd}
x2 vdd2 0 in2 out2 oenb_on enb vbp vbpc in2 ammof_outmirror
vm2 ld2 out2 0
xl2 ld2 ld2 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOW-PASS SWITCHED OFF, GATE LINE CHARGED
vdd3 vdd3 0 {vdd}
iin3 src in3 0.6u
x3 vdd3 0 in3 out3 oenb_off enb vbp vbpc in3 ammof_outmirror
vm3 ld3 out3 0
xl3 ld3 ld3 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BAND-PASS RATIO, OFFSETS PARKED
vdd4 vdd4 0 {vdd}
iin4 src in4 dc 0.3u ac 1
x4 vdd4 0 in4 out4 oenb_on enb vbp vbpc vdd4 vdd4 ammof_outmirror_bp
vm4 ld4 out4 0
xl4 ld4 ld4 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BAND-PASS OFFSET AS WIRED IN THE MACRO, NO INPUT
vdd6 vdd6 0 {vdd}
x6 vdd6 0 in6 out6 oenb_on enb vbp vbpc in6 in6 ammof_outmirror_bp
vm6 ld6 out6 0
xl6 ld6 ld6 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BAND-PASS SWITCHED OFF
vdd5 vdd5 0 {vdd}
iin5 src in5 0.6u
x5 vdd5 0 in5 out5 oenb_off enb vbp vbpc in5 in5 ammof_outmirror_bp
vm5 ld5 out5 0
xl5 ld5 ld5 host host sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4

.control
set num_threads=1

* RATIO AND OFFSET
dc iin1 0.05u 0.65u 0.05u
let iout = i(vm1)
meas dc io1 find iout at=0.1u
meas dc io3 find iout at=0.3u
meas dc io6 find iout at=0.6u
meas dc vin6 find v(in1) at=0.6u
let ratio_01 = io1/0.1u
let ratio_03 = io3/0.3u
let ratio_06 = io6/0.6u
let bp_ratio_03 = i(vm4)[0]/0.3u
let lp_offset_out_ua = 1e6*i(vm2)[0]
let bp_offset_out_ua = 1e6*i(vm6)[0]
let out_off_na = 1e9*max(abs(i(vm3)[0]), abs(i(vm5)[0]))
print ratio_01 ratio_03 ratio_06 vin6 bp_ratio_03 lp_offset_out_ua bp_offset_out_ua out_off_na

* MIRROR POLES AT 0.3 UA
ac dec 20 1k 100meg
let hlp = mag(i(vm1))/mag(i(vm1)[0])
let hbp = mag(i(vm4))/mag(i(vm4)[0])
meas ac lp_pole when hlp=0.7071
meas ac bp_pole when hbp=0.7071
let lp_pole_khz = 1e-3*lp_pole
let bp_pole_khz = 1e-3*bp_pole
print lp_pole_khz bp_pole_khz

* SUPPLY CURRENT FROM A TRANSIENT
* The low-pass mirror as wired in the macro: replica, three offset units, and the dump while switched off.
tran 0.5u 40u
meas tran on_supply avg i(vdd2) from=20u to=40u
meas tran off_supply avg i(vdd3) from=20u to=40u
let idd_ua = -1e6*on_supply
let idd_off_ua = -1e6*off_supply
print idd_ua idd_off_ua
.endc
.end

Ammof front mirror bench

* SUPPLIES
Vdda vdda 0 {vdd}
Vcath cath 0 {vdd}
Vx x 0 0.75

* PHOTODIODE
Iph cath pa dc 10u ac 1
Cj pa cath 5p
Rsh pa cath 100meg
Rs pa ipd 50

* ENABLE
Ven en0 0 {vdd}
Eenb enb0 0 vdda en0 1
Ren en0 en 50
Renb enb0 enb 50

xfront vdda 0 ipd x en enb ammof_front

.options reltol=1e-4
.control
set num_threads=1

* DC RATIO
dc Iph 1u 24u 0.5u
let ix = -i(vx)
meas dc i1 find ix at=1u
meas dc i8 find ix at=8u
meas dc i10 find ix at=10u
meas dc i12 find ix at=12u
meas dc i20 find ix at=20u
let ratio_1 = 50*i1/1u
let ratio_10 = 50*i10/10u
let ratio_20 = 50*i20/20u
let gain_inc = 50*(i12-i8)/4u
let gain_inc_err_pct = 100*(gain_inc-1)
echo "ratio_1 = $&ratio_1"
echo "ratio_10 = $&ratio_10"
echo "ratio_20 = $&ratio_20"
echo "gain_inc = $&gain_inc"
echo "gain_inc_err_pct = $&gain_inc_err_pct"
let vdda_i = i(vdda)
meas dc idd10 find vdda_i at=10u
let idd_na = abs(idd10)*1e9
echo "idd_na = $&idd_na"

* X COMPLIANCE
alter Iph dc = 20u
dc Vx 0.3 1.0 0.05
let ix = -i(vx)
meas dc ix05 find ix at=0.5
meas dc ix10 find ix at=1.0
let ratio_20_x05 = 50*ix05/20u
let ratio_20_x10 = 50*ix10/20u
echo "ratio_20_x05 = $&ratio_20_x05"
echo "ratio_20_x10 = $&ratio_20_x10"

* PILOT GAIN
alter Iph dc = 10u
ac dec 20 1k 10meg
let h = abs(i(vx))*50
meas ac h1k find h at=1k
meas ac h100k find h at=100k
let pilot_gain_rel = h100k/h1k
echo "pilot_gain_rel = $&pilot_gain_rel"
meas ac f3db when h=0.7071*h1k

* POWER-DOWN
alter Ven dc = 0
alter Iph dc = 20u
alter Vx dc = 1.0
tran 100n 20u
let ix = -i(vx)
meas tran ix_off avg ix from=15u to=20u
meas tran vipd_off avg v(ipd) from=15u to=20u
meas tran idd_off avg i(vdda) from=15u to=20u
let ix_off_na = ix_off*1e9
let idd_off_na = abs(idd_off)*1e9
echo "ix_off_na = $&ix_off_na"
echo "ipd_off_v = $&vipd_off"
echo "idd_off_na = $&idd_off_na"
.endc
.end

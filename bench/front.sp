Ammof front mirror bench

* SUPPLIES
Vdda vdda 0 {vdd}
Vddf vddf 0 {vdd}
Vcath cath 0 {vdd}
Vx x 0 0.75

* PHOTODIODE
* Cj2 is 1 fF except where a figure asks for the 10 pF photodiode.
Iph cath pa dc 10u ac 1
Cj pa cath 5p
Cj2 pa cath 1f
Rsh pa cath 100meg
Rs pa ipd 50

* REFERENCE CURRENT
Vrefs refs 0 {vdd}
Iref refs iref 1u
Rref refs iref 100meg

* ENABLE
Ven en0 0 {vdd}
Eenb enb0 0 vdda en0 1
Ren en0 en 50
Renb enb0 enb 50

xbias vdda 0 iref en enb vbn vbnc vbp vbpc vcm ammof_bias
xfront vddf 0 ipd x en enb vbn vbp ammof_front
cw_vbn vbn 0 150f
cw_vbp vbp 0 150f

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
let vdda_i = i(vddf)
meas dc idd10 find vdda_i at=10u
let idd_na = abs(idd10)*1e9
echo "idd_na = $&idd_na"
meas dc ipd1 find v(ipd) at=1u
meas dc ipd20 find v(ipd) at=20u
echo "ipd_v = $&ipd1"
echo "ipd_v = $&ipd20"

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

* INPUT LOOP
* Peak of the current gain to X over its value at 1 kHz, up to 300 MHz, at both ends of the input range and
* on both photodiodes. The gain at 200 kHz goes with it, 1 uA over 10 uA.
foreach cpd 5p 10p
  if $cpd = 5p
    alter Cj2 = 1f
  else
    alter Cj2 = 5p
  end
  foreach iin 1u 10u 20u
    alter Iph dc = $iin
    ac dec 40 1k 300meg
    let h = abs(i(vx))*50
    let hdb = db(h/h[0])
    meas ac peak max hdb
    meas ac h200k find h at=200k
    echo "loop_peak_db = $&peak"
    if $iin = 1u
      set h1 = "$&h200k"
    end
    if $iin = 10u
      let gain_200k_1u_10u = $h1/h200k
      echo "gain_200k_1u_10u = $&gain_200k_1u_10u"
    end
  end
end
alter Cj2 = 1f

* POWER-DOWN
alter Ven dc = 0
alter Iph dc = 20u
alter Vx dc = 1.0
tran 100n 20u
let ix = -i(vx)
meas tran ix_off avg ix from=15u to=20u
meas tran vipd_off avg v(ipd) from=15u to=20u
meas tran idd_off avg i(vddf) from=15u to=20u
let ix_off_na = ix_off*1e9
let idd_off_na = abs(idd_off)*1e9
echo "ix_off_na = $&ix_off_na"
echo "ipd_off_v = $&vipd_off"
echo "idd_off_na = $&idd_off_na"
.endc
.end

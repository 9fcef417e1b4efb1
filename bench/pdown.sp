Ammof in power-down, 20 uA with a 20 % pilot, clock running
.param ipd_dc=20u pil_amp=4u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=1 pd_rise=2 f0_0=1 f0_1=0 q_0=0 q_1=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

.control
set num_threads=1
save i(vdda) i(vibp) i(vilp) v(ipd) v(iref)
tran 20n 15u 0 10n
meas tran idd avg i(vdda) from=5u to=15u
meas tran lp_max max i(vilp) from=5u to=15u
meas tran lp_min min i(vilp) from=5u to=15u
meas tran bp_max max i(vibp) from=5u to=15u
meas tran bp_min min i(vibp) from=5u to=15u
meas tran ipd_pin max v(ipd) from=5u to=15u
meas tran iref_pin max v(iref) from=5u to=15u
let idd_na = -idd*1e9
let off = max(max(abs(lp_max), abs(lp_min)), max(abs(bp_max), abs(bp_min)))*1e9
echo "idd_na = $&idd_na"
echo "iout_off_na = $&off"
echo "ipd_pin_v = $&ipd_pin"
echo "iref_pin_v = $&iref_pin"
.endc
.end

Ammof losing VDDD while awake at the Q = 1 code, 10 uA with a 20 % pilot, VDDA held
.param ipd_dc=10u pil_amp=2u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=5u vdda_fall=1 vdda_back=2 vddd_fall=40u vddd_back=1
.param f0_0=1 f0_1=0 q_0=1 q_1=0 code_change=1 f0_0_new=1 f0_1_new=0 q_0_new=1 q_1_new=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/supply_steps.inc

.control
set num_threads=1
save i(vdda_sw) i(vibp) i(vilp) v(ready) v(vddd_sw) v(xdut.xanalog.off)
tran 20n 65u 0 100n

* AWAKE BEFORE THE LOSS
meas tran ready_before find v(ready) at=39u
meas tran vddd_before find v(vddd_sw) at=39u
meas tran idd_awake avg i(vdda_sw) from=35u to=39u
if ready_before < vddd_before/2
  echo "vddd_loss: READY was not high before VDDD fell"
  quit 1
end

* 20 US AFTER VDDD FALLS
let idd = -i(vdda_sw)
meas tran idd_off avg idd from=60u to=65u
meas tran lp_max max i(vilp) from=60u to=65u
meas tran lp_min min i(vilp) from=60u to=65u
meas tran bp_max max i(vibp) from=60u to=65u
meas tran bp_min min i(vibp) from=60u to=65u
* The supply reaches the power-down limit in the same slow tail as after PD, so the turn-off time is read
* where it falls below 1 uA, under a tenth of the awake current, and both outputs below 10 nA.
let lp_abs = abs(i(vilp))
let bp_abs = abs(i(vibp))
meas tran t_idd when idd=1u fall=last
meas tran t_lp when lp_abs=10n fall=last
meas tran t_bp when bp_abs=10n fall=last
meas tran t_pd_limit when idd=100n fall=last
let idd_na = idd_off*1e9
let out_na = max(max(abs(lp_max), abs(lp_min)), max(abs(bp_max), abs(bp_min)))*1e9
let off_us = (max(t_idd, max(t_lp, t_bp)) - 40u)*1e6
let pd_limit_us = (t_pd_limit - 40u)*1e6
let awake_ua = -idd_awake*1e6
echo "idd_awake_ua = $&awake_ua"
echo "idd_na = $&idd_na"
echo "iout_na = $&out_na"
echo "t_off_us = $&off_us"
echo "t_pd_limit_us = $&pd_limit_us"
.endc
.end

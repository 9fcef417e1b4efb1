Ammof VDDD dip of 20 us with PD low, awake at the Q = 1 code, Q = 0.707 code set during the dip, 10 uA with a 20 % pilot
.param ipd_dc=10u pil_amp=2u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=5u vdda_fall=1 vdda_back=2 vddd_fall=40u vddd_back=61u
.param f0_0=1 f0_1=0 q_0=1 q_1=0 code_change=50u f0_0_new=1 f0_1_new=0 q_0_new=0 q_1_new=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/supply_steps.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 100000"
echo "loss_s = 40e-6"
echo "release_s = 62e-6"
save i(vibp) i(vilp) v(ready) v(vddd_sw) v(xdut.xanalog.n1) v(xdut.xanalog.vcm) v(xdut.ia_hi)
tran 20n 140u 0 100n
meas tran vddd_v find v(vddd_sw) at=1u
meas tran ia_hi_v find v(xdut.ia_hi) at=139u
echo "new_code_v = $&ia_hi_v"
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

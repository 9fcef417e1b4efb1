Ammof whole macro with its sequencer, Q = 0.707 code, 10 uA with a 10 % pilot at 100 kHz
.param ipd_dc=10u pil_amp=1u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=2u pd_rise=1 f0_0=1 f0_1=0 q_0=0 q_1=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 100000"
echo "pilot_a = 1e-6"
echo "ipd_a = 1e-5"
echo "lp_offset_a = 3e-6"
save i(vibp) i(vilp) v(ready) v(vddd)
tran 20n 95u 0 100n
meas tran vddd_v find v(vddd) at=1u
wrdata func.txt i(vibp) i(vilp) v(ready)
.endc
.end

Ammof wake-up at the Q = 1 code, 10 uA with a 20 % pilot at 100 kHz
.param ipd_dc=10u pil_amp=2u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1 f0_0=1 f0_1=0 q_0=1 q_1=0
.param max_step=50n   $ 10 ns reads the same wake, READY and ring figures, 0.24 nA less before READY, 2.6 nA less glitch
.csparam max_step={max_step}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* The clock stops 3 us after READY, and the sequencer holds RUN without it. Its edges would take most of the
* time steps after READY.
.param clock_pulses=37

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 100000"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
tran 20n 90u 0 $&max_step
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

Ammof wake-up at 1 uA on the shortest settle, 200 kHz and Q = 0.707 codes, 20 % pilot at 200 kHz
.param ipd_dc=1u pil_amp=0.2u fpil=200k pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1 f0_0=0 f0_1=1 q_0=0 q_1=0
.param max_step=50n   $ 10 ns reads the same wake, READY and ring figures, 0.23 nA less before READY, 0.06 us faster LP turn-on
.csparam max_step={max_step}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* The clock stops 3 us after READY, and the sequencer holds RUN without it. Its edges would take most of the
* time steps after READY.
.param clock_pulses=29

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 200000"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
tran 20n 55u 0 $&max_step
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

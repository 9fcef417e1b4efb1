Ammof wake-up at the Q = 3 code and the 50 kHz code, 10 uA with a 20 % pilot at 50 kHz
.param ipd_dc=10u pil_amp=2u fpil=50k pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1 f0_0=0 f0_1=0 q_0=0 q_1=1
.param max_step=50n   $ READY margin and envelope as with 10 ns
.csparam max_step={max_step}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* The clock stops 3 us after READY, and the sequencer holds RUN without it. Its edges would take most of the
* time steps after READY.
.param clock_pulses=132

* Gear integration, because with the trapezoidal rule and 50 ns the fast corner stopped on a too-small time
* step at the photodiode node when the bias turned on.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 50000"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
tran 20n 234u 0 $&max_step
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

Ammof wake-up at 1 uA with a 3-sigma offset current at X, 100 kHz code, Q = 1 or Q = 3, 20 % pilot at 100 kHz
.param q_nominal=1 sign=1
.param q_1={q_nominal > 2}
.param q_0={q_nominal > 0.85 && q_nominal < 2}

* 3-sigma offset referred to X. The LP offset sigma over 30 mismatch samples at the ILP pin is 461 nA at the
* Q = 1 code and 241 nA at the Q = 3 code. The pin carries 10 times the node-1 offset, and a current at X
* reaches node 1 times K (0.707 at Q = 1, 0.236 at Q = 3), so 3 sigma at X is 3*461n/(10*0.707) = 196 nA
* and 3*241n/(10*0.236) = 306 nA.
.param ioffset={sign*(q_nominal > 2 ? 306n : 196n)}

.param ipd_dc=1u pil_amp=0.2u fpil=100k pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1 f0_0=1 f0_1=0
.param stop={q_nominal > 2 ? 130u : 80u}
.param max_step=100n   $ the READY margin reads the same as with 10 ns
.csparam stop={stop}
.csparam max_step={max_step}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* The clock stops 3 us after READY, and the sequencer holds RUN without it. Its edges would take most of the
* time steps after READY, and the band-pass envelope does not depend on them.
.param clock_pulses={q_nominal > 2 ? 76 : 37}

* OFFSET AT X
iofs 0 xdut.xanalog.x dc {ioffset}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = 100000"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
tran 20n $&stop 0 $&max_step
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

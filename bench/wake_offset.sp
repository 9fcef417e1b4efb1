Ammof wake-up at 1 uA with a 3-sigma offset current at X, Q = 1 or Q = 3, 20 % pilot at the nominal f0 of the f0 code
.param q_nominal=1 sign=1 f0_khz=100
.param q_1={q_nominal > 2}
.param q_0={q_nominal > 0.85 && q_nominal < 2}

* 3-sigma offset referred to X. The LP offset sigma over 30 mismatch samples at the ILP pin is 461 nA at the
* Q = 1 code and 241 nA at the Q = 3 code. The pin carries 10 times the node-1 offset, and a current at X
* reaches node 1 times K (0.707 at Q = 1, 0.236 at Q = 3), so 3 sigma at X is 3*461n/(10*0.707) = 196 nA
* and 3*241n/(10*0.236) = 306 nA. At the Q = 0.707 code (K = 1, 504 nA at the pin) it is 151 nA.
.param ioffset={sign*(q_nominal > 2 ? 306n : (q_nominal > 0.85 ? 196n : 151n))}

.param ipd_dc=1u pil_amp=0.2u fpil={f0_khz*1k} pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1
.param f0_0={f0_khz > 75 && f0_khz < 150} f0_1={f0_khz > 150}
.param stop={f0_khz < 75 ? (q_nominal > 2 ? 300u : 160u) : (f0_khz > 150 ? (q_nominal > 2 ? 80u : 55u) : (q_nominal > 2 ? 130u : 80u))}
.csparam pilot_hz={fpil}
.param max_step=100n   $ the READY margin reads the same as with 10 ns
.csparam stop={stop}
.csparam max_step={max_step}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* On the 100 kHz code, which CI runs, the clock stops 3 us after READY, and the sequencer holds RUN without it.
* Its edges would take most of the time steps after READY, and the band-pass envelope does not depend on them.
* The other codes run outside CI with the clock on to the end.
.param clock_pulses={f0_khz > 75 && f0_khz < 150 ? (q_nominal > 2 ? 76 : 37) : 0}

* OFFSET AT X
iofs 0 xdut.xanalog.x dc {ioffset}

* Gear integration, because the trapezoidal rule stopped on a too-small time step at the photodiode node when
* the bias turned on (200 kHz and Q = 3 codes, tt).
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = $&pilot_hz"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
tran 20n $&stop 0 $&max_step
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

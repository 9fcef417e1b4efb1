Ammof wake-up at any f0 and Q code, 10 uA with a 20 % pilot at the code's nominal f0
.param f0_khz=100 q_nominal=1
.param repeat=0    $ 1 drives the 200 kHz and Q = 3 codes as 11 instead of 10
.param f0_1={f0_khz > 150}
.param f0_0={repeat*(f0_khz > 150) + (f0_khz > 75 && f0_khz < 150)}
.param q_1={q_nominal > 2}
.param q_0={repeat*(q_nominal > 2) + (q_nominal > 0.85 && q_nominal < 2)}
.param fpil={f0_khz*1k}
.param stop={f0_khz < 75 ? 230u : (f0_khz < 150 ? 120u : 70u)}
.param ipd_dc=10u pil_amp=2u pil_start=0 pil_stop=1
.param pd_fall=5u pd_rise=1
.csparam fpil={fpil}
.csparam stop={stop}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "pilot_hz = $&fpil"
echo "release_s = 5e-6"
save i(vibp) i(vilp) v(ready) v(vddd) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
* Steps of at most 10 ns, because with 20 ns the 200 kHz, Q = 3 run at tt stops on a too-small timestep
* just after the codes are taken.
tran 20n $&stop 0 10n
meas tran vddd_v find v(vddd) at=1u
wrdata wake.txt i(vibp) i(vilp) v(ready) v(xdut.xanalog.n1) v(xdut.xanalog.vcm)
.endc
.end

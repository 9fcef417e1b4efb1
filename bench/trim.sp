Ammof whole macro with its sequencer at the lowest IREF trim, Q = 0.707 code, 20 uA with a 20 % pilot at 100 kHz
.param ipd_dc=20u pil_amp=4u fpil=100k pil_start=0 pil_stop=1 iref_trim=0.8u
.param pd_fall=2u pd_rise=1 f0_0=1 f0_1=0 q_0=0 q_1=0
.csparam ipd_a={ipd_dc}
.csparam pilot_a={pil_amp}
.csparam pilot_hz={fpil}
.csparam iref_a={iref_trim}
.csparam lp_offset_a={3u*iref_trim/1u}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/sequenced.inc

* IREF TRIM
* A second source takes the trim off the fixture's 1 uA during the first microsecond, while PD is high. With
* IREF at 0.8 uA from t = 0 the power-down operating point fails to converge at slow, even through the
* transient fallback.
itrim iref refs pwl(0 0 1u {1u-iref_trim})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IREF TRIM
* The net trim is printed once the trim source has reached its value, 1 us before PD falls.
echo "iref_a = $&iref_a"

* FIGURES THE FUNC MEASUREMENT READS
* The low-pass pedestal comes from VBP units, so it is taken as 3 uA scaled with the trim.
echo "pilot_hz = $&pilot_hz"
echo "pilot_a = $&pilot_a"
echo "ipd_a = $&ipd_a"
echo "lp_offset_a = $&lp_offset_a"

save i(vibp) i(vilp) v(ready) v(vddd)
tran 20n 120u 0 100n
meas tran vddd_v find v(vddd) at=1u
wrdata func.txt i(vibp) i(vilp) v(ready)
.endc
.end

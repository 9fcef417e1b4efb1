Ammof analog top at the lowest IREF trim, controls static, Q = 0.707 code, 20 uA with a 20 % pilot at 100 kHz
.param ipd_dc=20u pil_amp=4u fpil=100k pil_start=0 pil_stop=1 iref_trim=0.8u
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.csparam ipd_a={ipd_dc}
.csparam pilot_a={pil_amp}
.csparam pilot_hz={fpil}
.csparam iref_a={iref_trim}
.csparam lp_offset_a={3u*iref_trim/1u}
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

* IREF TRIM
itrim iref refs {1u-iref_trim}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIGURES THE STEADY MEASUREMENT READS
* The pilot starts with the run, so 30 us is more than ten envelope time constants at the 0.707 code.
echo "iref_a = $&iref_a"
echo "pilot_hz = $&pilot_hz"
echo "pilot_a = $&pilot_a"
echo "ipd_a = $&ipd_a"
echo "lp_offset_a = $&lp_offset_a"
echo "start_s = 30e-6"

save i(vibp) i(vilp)
tran 50n 72u 0 50n
wrdata func.txt i(vibp) i(vilp)
.endc
.end

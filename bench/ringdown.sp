Ammof loop stability at the Q = 3 code, band-pass ring-down after a pilot burst
.param ipd_dc=10u pil_amp=2u fpil=100k pil_start=0 pil_stop=1
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=1 c_nt=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIND F0
ac dec 200 30k 300k
let gain = mag(i(vibp))
meas ac peak max gain
let near = peak*0.999
meas ac f_low when gain=near rise=1
meas ac f_high when gain=near fall=1
let f0 = sqrt(f_low*f_high)
echo "pilot_hz = $&f0"

* BURST OF WHOLE PERIODS
* The burst stops at a zero crossing of the pilot, after ten time constants of the Q = 3 response.
let periods = floor(100u*f0) + 1
let stop = periods/f0
let end = stop + 70u
echo "stop_s = $&stop"
alterparam fpil = $&f0
alterparam pil_stop = $&stop
reset
save i(vibp)
tran 20n $&end 0 20n
wrdata ring.txt i(vibp)
.endc
.end

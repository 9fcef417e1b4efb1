Ammof band-pass THD at the Q = 3 code, 20 % pilot at the measured f0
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
* The peak is taken as the geometric centre of the points 0.1 % below it.
ac dec 200 30k 300k
let gain = mag(i(vibp))
meas ac peak max gain
let near = peak*0.999
meas ac f_low when gain=near rise=1
meas ac f_high when gain=near fall=1
let f0 = sqrt(f_low*f_high)
echo "pilot_hz = $&f0"

* PILOT AT F0
alterparam fpil = $&f0
reset
let start = 110u
let stop = start + 10/f0 + 2u
echo "measure_from_s = $&start"
save i(vibp)
tran 20n $&stop 0 20n
wrdata thd.txt i(vibp)
.endc
.end

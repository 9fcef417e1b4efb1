Ammof low-pass DC gain, photodiode to output, incremental between 8 and 12 uA, and offset, on every Q code
.param ipd_dc=8u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
save i(vilp)

* The offset is the output with no photocurrent less its 3 uA pedestal, so that the gain error does not enter it.
* Q = 0.707 CODE
dc ipdc 0 12u 4u
let gain = (i(vilp)[3] - i(vilp)[2])/4u
let offset = (i(vilp)[0] - 3u)*1e9
echo "gain = $&gain"
echo "lp_offset_na = $&offset"

* Q = 1 CODE
alterparam c_ia=1
alterparam c_nt=0
reset
dc ipdc 0 12u 4u
let gain_q1 = (i(vilp)[3] - i(vilp)[2])/4u
let offset_q1 = (i(vilp)[0] - 3u)*1e9
echo "gain_q1 = $&gain_q1"
echo "lp_offset_q1_na = $&offset_q1"

* Q = 3 CODE
alterparam c_nt=1
reset
dc ipdc 0 12u 4u
let gain_q3 = (i(vilp)[3] - i(vilp)[2])/4u
let offset_q3 = (i(vilp)[0] - 3u)*1e9
echo "gain_q3 = $&gain_q3"
echo "lp_offset_q3_na = $&offset_q3"
.endc
.end

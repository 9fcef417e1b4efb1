Ammof low-pass DC gain, photodiode to output, incremental between 8 and 12 uA, and offset, Q = 0.707 code, with the offset of the other Q codes
.param ipd_dc=8u pil_amp=0 fpil=100k pil_start=0 pil_stop=0
.param c_en=1 c_rst=0 c_oen=1 c_b1=1 c_b2=0 c_ia=0 c_nt=0
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof_analog.spice
.include $ROOT/bench/controls.inc

.control
set num_threads=1
save i(vilp)
dc ipdc 0 12u 4u

* The offset is the output with no photocurrent, so that the gain error does not enter it.
let zero = i(vilp)[0]
let low = i(vilp)[2]
let high = i(vilp)[3]
let gain = (high - low)/4u
let offset = (zero - 1u)*1e9
echo "gain = $&gain"
echo "lp_offset_na = $&offset"

* OFFSET ON THE OTHER Q CODES
alterparam ipd_dc=0
alterparam c_ia=1
alterparam c_nt=0
reset
op
let offset_q1 = (i(vilp) - 1u)*1e9
echo "lp_offset_q1_na = $&offset_q1"
alterparam c_nt=1
reset
op
let offset_q3 = (i(vilp) - 1u)*1e9
echo "lp_offset_q3_na = $&offset_q3"
.endc
.end

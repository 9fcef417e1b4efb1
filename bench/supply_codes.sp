Ammof active VDDA current and READY time on every f0 and Q code, 10 uA, sequencer running
.param ipd_dc=10u pil_amp=1u fpil=100k pil_start=0 pil_stop=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice

* CLOCK AND LOGIC INPUTS
* Nine wake-ups in one run, because the codes are only taken at wake-up. Codes change while PD is high, in the
* order 50, 100 and 200 kHz, each with Q = 0.707, 1 and 3. Each current window is the 6 us before PD rises.
vclk clks 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 51u 0 51.002u {vddd} 53u {vddd} 53.002u 0 110u 0 110.002u {vddd} 112u {vddd} 112.002u 0 245u 0 245.002u {vddd} 247u {vddd} 247.002u 0 282u 0 282.002u {vddd} 284u {vddd} 284.002u 0 322u 0 322.002u {vddd} 324u {vddd} 324.002u 0 401u 0 401.002u {vddd} 403u {vddd} 403.002u 0 433u 0 433.002u {vddd} 435u {vddd} 435.002u 0 467u 0 467.002u {vddd} 469u {vddd} 469.002u 0)
rpd pds pd 50
vf00 f00s 0 pwl(0 0 246u 0 246.002u {vddd} 402u {vddd} 402.002u 0)
rf00 f00s f0_0 50
vf01 f01s 0 pwl(0 0 402u 0 402.002u {vddd})
rf01 f01s f0_1 50
vq0 q0s 0 pwl(0 0 52u 0 52.002u {vddd} 111u {vddd} 111.002u 0 283u 0 283.002u {vddd} 323u {vddd} 323.002u 0 434u 0 434.002u {vddd} 468u {vddd} 468.002u 0)
rq0 q0s q_0 50
vq1 q1s 0 pwl(0 0 111u 0 111.002u {vddd} 246u {vddd} 246.002u 0 323u 0 323.002u {vddd} 402u {vddd} 402.002u 0 468u 0 468.002u {vddd})
rq1 q1s q_1 50
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ammof_seq.vvp"]
xdut vdda vddd 0 ipd iref ilp ibp clk pd f0_0 f0_1 q_0 q_1 ready ammof

.control
set num_threads=1
save i(vdda) v(ready)
tran 20n 518u 0 10n

meas tran ready_f50_q0707 when v(ready)=0.5 rise=1
meas tran idd_f50_q0707 avg i(vdda) from=45u to=51u
meas tran ready_f50_q1 when v(ready)=0.5 rise=2
meas tran idd_f50_q1 avg i(vdda) from=104u to=110u
meas tran ready_f50_q3 when v(ready)=0.5 rise=3
meas tran idd_f50_q3 avg i(vdda) from=239u to=245u
meas tran ready_f100_q0707 when v(ready)=0.5 rise=4
meas tran idd_f100_q0707 avg i(vdda) from=276u to=282u
meas tran ready_f100_q1 when v(ready)=0.5 rise=5
meas tran idd_f100_q1 avg i(vdda) from=316u to=322u
meas tran ready_f100_q3 when v(ready)=0.5 rise=6
meas tran idd_f100_q3 avg i(vdda) from=395u to=401u
meas tran ready_f200_q0707 when v(ready)=0.5 rise=7
meas tran idd_f200_q0707 avg i(vdda) from=427u to=433u
meas tran ready_f200_q1 when v(ready)=0.5 rise=8
meas tran idd_f200_q1 avg i(vdda) from=461u to=467u
meas tran ready_f200_q3 when v(ready)=0.5 rise=9
meas tran idd_f200_q3 avg i(vdda) from=512u to=518u

* READY must rise after its PD release and at least 1 us before its window opens
let misplaced = 0
let misplaced = misplaced + (ready_f50_q0707 < 2u) + (ready_f50_q0707 > 44u)
let misplaced = misplaced + (ready_f50_q1 < 53u) + (ready_f50_q1 > 103u)
let misplaced = misplaced + (ready_f50_q3 < 112u) + (ready_f50_q3 > 238u)
let misplaced = misplaced + (ready_f100_q0707 < 247u) + (ready_f100_q0707 > 275u)
let misplaced = misplaced + (ready_f100_q1 < 284u) + (ready_f100_q1 > 315u)
let misplaced = misplaced + (ready_f100_q3 < 324u) + (ready_f100_q3 > 394u)
let misplaced = misplaced + (ready_f200_q0707 < 403u) + (ready_f200_q0707 > 426u)
let misplaced = misplaced + (ready_f200_q1 < 435u) + (ready_f200_q1 > 460u)
let misplaced = misplaced + (ready_f200_q3 < 469u) + (ready_f200_q3 > 511u)
if misplaced > 0
  echo "supply_codes: READY rose outside its wake-up"
  quit 1
end

let ready_us = (ready_f50_q0707 - 2u)*1e6
let idd_ua = -idd_f50_q0707*1e6
echo "ready_us_f50_q0707 = $&ready_us"
echo "idd_ua_f50_q0707 = $&idd_ua"
let ready_us = (ready_f50_q1 - 53u)*1e6
let idd_ua = -idd_f50_q1*1e6
echo "ready_us_f50_q1 = $&ready_us"
echo "idd_ua_f50_q1 = $&idd_ua"
let ready_us = (ready_f50_q3 - 112u)*1e6
let idd_ua = -idd_f50_q3*1e6
echo "ready_us_f50_q3 = $&ready_us"
echo "idd_ua_f50_q3 = $&idd_ua"
let ready_us = (ready_f100_q0707 - 247u)*1e6
let idd_ua = -idd_f100_q0707*1e6
echo "ready_us_f100_q0707 = $&ready_us"
echo "idd_ua_f100_q0707 = $&idd_ua"
let ready_us = (ready_f100_q1 - 284u)*1e6
let idd_ua = -idd_f100_q1*1e6
echo "ready_us_f100_q1 = $&ready_us"
echo "idd_ua_f100_q1 = $&idd_ua"
let ready_us = (ready_f100_q3 - 324u)*1e6
let idd_ua = -idd_f100_q3*1e6
echo "ready_us_f100_q3 = $&ready_us"
echo "idd_ua_f100_q3 = $&idd_ua"
let ready_us = (ready_f200_q0707 - 403u)*1e6
let idd_ua = -idd_f200_q0707*1e6
echo "ready_us_f200_q0707 = $&ready_us"
echo "idd_ua_f200_q0707 = $&idd_ua"
let ready_us = (ready_f200_q1 - 435u)*1e6
let idd_ua = -idd_f200_q1*1e6
echo "ready_us_f200_q1 = $&ready_us"
echo "idd_ua_f200_q1 = $&idd_ua"
let ready_us = (ready_f200_q3 - 469u)*1e6
let idd_ua = -idd_f200_q3*1e6
echo "ready_us_f200_q3 = $&ready_us"
echo "idd_ua_f200_q3 = $&idd_ua"
.endc
.end

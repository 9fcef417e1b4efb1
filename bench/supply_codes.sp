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
vpd pds 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 51u 0 51.002u {vddd} 53u {vddd} 53.002u 0 110u 0 110.002u {vddd} 112u {vddd} 112.002u 0 201u 0 201.002u {vddd} 203u {vddd} 203.002u 0 238u 0 238.002u {vddd} 240u {vddd} 240.002u 0 278u 0 278.002u {vddd} 280u {vddd} 280.002u 0 357u 0 357.002u {vddd} 359u {vddd} 359.002u 0 389u 0 389.002u {vddd} 391u {vddd} 391.002u 0 423u 0 423.002u {vddd} 425u {vddd} 425.002u 0)
rpd pds pd 50
vf00 f00s 0 pwl(0 0 202u 0 202.002u {vddd} 358u {vddd} 358.002u 0)
rf00 f00s f0_0 50
vf01 f01s 0 pwl(0 0 358u 0 358.002u {vddd})
rf01 f01s f0_1 50
vq0 q0s 0 pwl(0 0 52u 0 52.002u {vddd} 111u {vddd} 111.002u 0 239u 0 239.002u {vddd} 279u {vddd} 279.002u 0 390u 0 390.002u {vddd} 424u {vddd} 424.002u 0)
rq0 q0s q_0 50
vq1 q1s 0 pwl(0 0 111u 0 111.002u {vddd} 202u {vddd} 202.002u 0 279u 0 279.002u {vddd} 358u {vddd} 358.002u 0 424u 0 424.002u {vddd})
rq1 q1s q_1 50
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ammof_seq.vvp"]
xdut vdda vddd 0 ipd iref ilp ibp clk pd f0_0 f0_1 q_0 q_1 ready ammof

.control
set num_threads=1
save i(vdda) v(ready)
tran 20n 465u 0 10n

meas tran ready_f50_q0707 when v(ready)=0.5 rise=1
meas tran idd_f50_q0707 avg i(vdda) from=45u to=51u
meas tran ready_f50_q1 when v(ready)=0.5 rise=2
meas tran idd_f50_q1 avg i(vdda) from=104u to=110u
meas tran ready_f50_q3 when v(ready)=0.5 rise=3
meas tran idd_f50_q3 avg i(vdda) from=195u to=201u
meas tran ready_f100_q0707 when v(ready)=0.5 rise=4
meas tran idd_f100_q0707 avg i(vdda) from=232u to=238u
meas tran ready_f100_q1 when v(ready)=0.5 rise=5
meas tran idd_f100_q1 avg i(vdda) from=272u to=278u
meas tran ready_f100_q3 when v(ready)=0.5 rise=6
meas tran idd_f100_q3 avg i(vdda) from=351u to=357u
meas tran ready_f200_q0707 when v(ready)=0.5 rise=7
meas tran idd_f200_q0707 avg i(vdda) from=383u to=389u
meas tran ready_f200_q1 when v(ready)=0.5 rise=8
meas tran idd_f200_q1 avg i(vdda) from=417u to=423u
meas tran ready_f200_q3 when v(ready)=0.5 rise=9
meas tran idd_f200_q3 avg i(vdda) from=459u to=465u

* READY must rise after its PD release and at least 1 us before its window opens
let misplaced = 0
let misplaced = misplaced + (ready_f50_q0707 < 2u) + (ready_f50_q0707 > 44u)
let misplaced = misplaced + (ready_f50_q1 < 53u) + (ready_f50_q1 > 103u)
let misplaced = misplaced + (ready_f50_q3 < 112u) + (ready_f50_q3 > 194u)
let misplaced = misplaced + (ready_f100_q0707 < 203u) + (ready_f100_q0707 > 231u)
let misplaced = misplaced + (ready_f100_q1 < 240u) + (ready_f100_q1 > 271u)
let misplaced = misplaced + (ready_f100_q3 < 280u) + (ready_f100_q3 > 350u)
let misplaced = misplaced + (ready_f200_q0707 < 359u) + (ready_f200_q0707 > 382u)
let misplaced = misplaced + (ready_f200_q1 < 391u) + (ready_f200_q1 > 416u)
let misplaced = misplaced + (ready_f200_q3 < 425u) + (ready_f200_q3 > 458u)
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
let ready_us = (ready_f100_q0707 - 203u)*1e6
let idd_ua = -idd_f100_q0707*1e6
echo "ready_us_f100_q0707 = $&ready_us"
echo "idd_ua_f100_q0707 = $&idd_ua"
let ready_us = (ready_f100_q1 - 240u)*1e6
let idd_ua = -idd_f100_q1*1e6
echo "ready_us_f100_q1 = $&ready_us"
echo "idd_ua_f100_q1 = $&idd_ua"
let ready_us = (ready_f100_q3 - 280u)*1e6
let idd_ua = -idd_f100_q3*1e6
echo "ready_us_f100_q3 = $&ready_us"
echo "idd_ua_f100_q3 = $&idd_ua"
let ready_us = (ready_f200_q0707 - 359u)*1e6
let idd_ua = -idd_f200_q0707*1e6
echo "ready_us_f200_q0707 = $&ready_us"
echo "idd_ua_f200_q0707 = $&idd_ua"
let ready_us = (ready_f200_q1 - 391u)*1e6
let idd_ua = -idd_f200_q1*1e6
echo "ready_us_f200_q1 = $&ready_us"
echo "idd_ua_f200_q1 = $&idd_ua"
let ready_us = (ready_f200_q3 - 425u)*1e6
let idd_ua = -idd_f200_q3*1e6
echo "ready_us_f200_q3 = $&ready_us"
echo "idd_ua_f200_q3 = $&idd_ua"
.endc
.end

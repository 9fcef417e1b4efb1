Ammof active VDDA current after READY at every Q code, 10 uA, sequencer running
.param ipd_dc=10u pil_amp=1u fpil=100k pil_start=0 pil_stop=1
.include $ROOT/bench/fixture.inc
.include $ROOT/spice/ammof.spice
.include $ROOT/spice/ammof_analog.spice

* CLOCK AND LOGIC INPUTS
* Three wake-ups in one run, because the Q code is only taken at wake-up. Codes change while PD is high.
vclk clks 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 40u 0 40.002u {vddd} 42u {vddd} 42.002u 0 86u 0 86.002u {vddd} 88u {vddd} 88.002u 0)
rpd pds pd 50
vf00 f00s 0 {vddd}
rf00 f00s f0_0 50
vf01 f01s 0 0
rf01 f01s f0_1 50
vq0 q0s 0 pwl(0 0 41u 0 41.002u {vddd} 87u {vddd} 87.002u 0)
rq0 q0s q_0 50
vq1 q1s 0 pwl(0 0 87u 0 87.002u {vddd})
rq1 q1s q_1 50
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ammof_seq.vvp"]
xdut vdda vddd 0 ipd iref ilp ibp clk pd f0_0 f0_1 q_0 q_1 ready ammof

.control
set num_threads=1
save i(vdda) v(ready)
tran 20n 169u 0 10n

* Q = 0.707, 1 and 3
meas tran ready_0707 when v(ready)=0.5 rise=1
meas tran ready_1 when v(ready)=0.5 rise=2
meas tran ready_3 when v(ready)=0.5 rise=3
meas tran idd_0707 avg i(vdda) from=34u to=40u
meas tran idd_1 avg i(vdda) from=80u to=86u
meas tran idd_3 avg i(vdda) from=163u to=169u
let late = max(max(ready_0707 - 34u, ready_1 - 80u), ready_3 - 163u)
if late > 0
  echo "supply: READY rose after a measuring window opened"
  quit 1
end
let idd_ua_0707 = -idd_0707*1e6
let idd_ua_1 = -idd_1*1e6
let idd_ua_3 = -idd_3*1e6
echo "idd_ua = $&idd_ua_0707"
echo "idd_ua = $&idd_ua_1"
echo "idd_ua = $&idd_ua_3"
.endc
.end

* CLOCK AND LOGIC INPUTS
* 50 Ohm sources with 2 ns edges. clock_pulses = 0 runs the clock to the end. A deck that sets it after this
* file stops the clock after that many pulses.
.param clock_pulses=0
vclk clks 0 pulse(0 {vddd} 0.5u 2n 2n 0.498u 1u {clock_pulses})
rclk clks clk 50
vpd pds 0 pwl(0 {vddd} {pd_fall} {vddd} {pd_fall+2n} 0 {pd_rise} 0 {pd_rise+2n} {vddd})
rpd pds pd 50
vf00 f00s 0 {f0_0*vddd}
rf00 f00s f0_0 50
vf01 f01s 0 {f0_1*vddd}
rf01 f01s f0_1 50
vq0 q0s 0 {q_0*vddd}
rq0 q0s q_0 50
vq1 q1s 0 {q_1*vddd}
rq1 q1s q_1 50

* SEQUENCER LOGIC
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ammof_seq.vvp"]

xdut vdda vddd 0 ipd iref ilp ibp clk pd f0_0 f0_1 q_0 q_1 ready ammof

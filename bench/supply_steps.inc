* SWITCHED SUPPLIES
* Each supply falls and returns with 1 us edges at the times that the deck sets. The fixture's own
* supplies stay unconnected.
vdda_sw vdda_sw 0 pwl(0 {vdd} {vdda_fall} {vdd} {vdda_fall+1u} 0 {vdda_back} 0 {vdda_back+1u} {vdd})
vddd_sw vddd_sw 0 pwl(0 {vddd} {vddd_fall} {vddd} {vddd_fall+1u} 0 {vddd_back} 0 {vddd_back+1u} {vddd})

* CLOCK AND LOGIC INPUTS
* Driven from the switched logic supply, as a host on VDDD would drive them, through 50 Ohm with 2 ns edges.
vclku clku 0 pulse(0 1 0.5u 2n 2n 0.498u 1u)
bclk clks 0 v = v(vddd_sw)*v(clku)
rclk clks clk 50
vpdu pdu 0 pwl(0 1 {pd_fall} 1 {pd_fall+2n} 0)
bpd pds 0 v = v(vddd_sw)*v(pdu)
rpd pds pd 50
vf00 f00s 0 pwl(0 {f0_0*vddd} {code_change} {f0_0*vddd} {code_change+2n} {f0_0_new*vddd})
bf00 f00b 0 v = v(f00s)*v(vddd_sw)/{vddd}
rf00 f00b f0_0 50
vf01 f01s 0 pwl(0 {f0_1*vddd} {code_change} {f0_1*vddd} {code_change+2n} {f0_1_new*vddd})
bf01 f01b 0 v = v(f01s)*v(vddd_sw)/{vddd}
rf01 f01b f0_1 50
vq0 q0s 0 pwl(0 {q_0*vddd} {code_change} {q_0*vddd} {code_change+2n} {q_0_new*vddd})
bq0 q0b 0 v = v(q0s)*v(vddd_sw)/{vddd}
rq0 q0b q_0 50
vq1 q1s 0 pwl(0 {q_1*vddd} {code_change} {q_1*vddd} {code_change+2n} {q_1_new*vddd})
bq1 q1b 0 v = v(q1s)*v(vddd_sw)/{vddd}
rq1 q1b q_1 50

* SEQUENCER LOGIC
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ammof_seq.vvp"]

xdut vdda_sw vddd_sw 0 ipd iref ilp ibp clk pd f0_0 f0_1 q_0 q_1 ready ammof

current_design ammof_seq

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# PD, F0 and Q come from the host with no relation to this clock and are synchronised inside, so no path
# from them is timed. PD's asynchronous release of the phase registers is safe because their next state
# does not change until the synchronised PD falls.
set_input_delay 0.0 -clock clk [get_ports {pd f0[*] q[*]}]
set_false_path -from [get_ports {pd f0[*] q[*]}]

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

current_design ammof_seq

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# PD, F0, Q and supply_ok come from the host or the supply monitors with no relation to this clock and are
# synchronised inside, so no path from them is timed.
set_input_delay 0.0 -clock clk [get_ports {pd f0[*] q[*] supply_ok}]
set_false_path -from [get_ports {pd f0[*] q[*] supply_ok}]

# RESET RELEASE
# The reset gates take the last supply_sync stage, a clocked path whose recovery and removal stay timed.
# The raw pins' releases are not timed. The registers that PD releases keep their reset value until the
# synchronised PD falls. supply_ok releases only supply_sync, whose first stage alone loads a new value
# and has two stages behind it to resolve a release close to a clock edge.

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

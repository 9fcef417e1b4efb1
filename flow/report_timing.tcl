read_db $::env(RESULTS_DIR)/5_route.odb

define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# SLACK
set worst_setup {}
set worst_hold {}
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts [format "corner %s setup %.3f hold %.3f" $corner $setup $hold]
    if {$worst_setup eq {} || $setup < $worst_setup} { set worst_setup $setup }
    if {$worst_hold eq {} || $hold < $worst_hold} { set worst_hold $hold }
}
report_checks -path_delay max -corner slow -format full_clock
report_checks -path_delay min -corner fast -format full_clock
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "worst setup slack %.3f" $worst_setup]
puts [format "worst hold slack %.3f" $worst_hold]

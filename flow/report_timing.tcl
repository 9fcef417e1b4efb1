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

# RECOVERY AND REMOVAL
# Every reset pin must be the endpoint of a recovery and a removal check at both corners, except those
# whose whole fan-in is the supply_ok port, whose release the SDC leaves untimed.
set reset_pins [concat [get_pins -quiet -hierarchical */RESET_B] [get_pins -quiet -hierarchical */SET_B]]
if {[llength $reset_pins] == 0} {
    puts "no reset pins found"
    exit 1
}
set raw_port [get_ports supply_ok]
set worst_recovery {}
set worst_removal {}
foreach corner {slow fast} {
    foreach {delay role} {max recovery min removal} {
        set ends [find_timing_paths -path_group asynchronous -path_delay $delay -corner $corner \
                      -group_path_count 100000 -endpoint_path_count 1]
        set timed [dict create]
        set worst {}
        foreach path_end $ends {
            if {[$path_end check_role] ne $role} { continue }
            dict set timed [get_full_name [$path_end pin]] 1
            set slack [get_property $path_end slack]
            if {$worst eq {} || $slack < $worst} { set worst $slack }
        }
        if {$worst eq {}} {
            puts "OpenSTA found no $role path at the $corner corner"
            exit 1
        }
        set untimed 0
        foreach pin $reset_pins {
            set name [get_full_name $pin]
            if {[dict exists $timed $name]} { continue }
            set starts [get_fanin -to $pin -startpoints_only -flat]
            set raw [expr {[llength $starts] > 0}]
            foreach start $starts {
                if {[get_full_name $start] ne [get_full_name $raw_port]} { set raw 0 }
            }
            if {!$raw} {
                puts "reset pin $name has no $role check at the $corner corner"
                exit 1
            }
            incr untimed
        }
        puts [format "corner %s %s %.3f on %d reset pins, %d from supply_ok untimed" $corner $role $worst \
                  [dict size $timed] $untimed]
        if {$role eq "recovery"} {
            if {$worst_recovery eq {} || $worst < $worst_recovery} { set worst_recovery $worst }
        } else {
            if {$worst_removal eq {} || $worst < $worst_removal} { set worst_removal $worst }
        }
    }
}
report_checks -path_group asynchronous -path_delay max -corner slow -format full_clock
report_checks -path_group asynchronous -path_delay min -corner fast -format full_clock

puts [format "worst setup slack %.3f" $worst_setup]
puts [format "worst hold slack %.3f" $worst_hold]
puts [format "worst recovery slack %.3f" $worst_recovery]
puts [format "worst removal slack %.3f" $worst_removal]

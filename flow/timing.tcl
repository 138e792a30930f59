read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DATABASE)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires at this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

if {![check_setup -verbose]} {
    error "the constraints leave paths unclocked or unconstrained"
}

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# recovery and removal count with setup and hold
puts "setup_slack = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack = [format %.3f [sta::worst_slack -min]]"

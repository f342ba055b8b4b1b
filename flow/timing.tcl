# Timing of the routed dpa_cal at one Liberty corner, from its own extraction
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SDC sets these too. They are set again here so that the figures carry them whatever
# the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# The platform's RCX rules are nominal only. We scale the extraction up at the slow corner
# and down at the fast one, by about as far as the kit's max and min RC sit from nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# reports for the log
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
set stream [open $results w]
puts $stream "corner = $corner"
puts $stream "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts $stream "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
close $stream

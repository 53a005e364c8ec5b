# Timing of the routed counter at one corner

set platform $::env(PLATFORM_DIR)
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

# Extract the routed wires, scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Read the constraints once the wires are known, so that the port delays count from the tree
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_cell_usage
report_design_area
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

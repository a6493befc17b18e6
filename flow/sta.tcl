# Routed timing of the scan logic at one corner, in a session of its own
foreach name {FLOW_ODB FLOW_SDC FLOW_LIBERTY FLOW_RC_RULES FLOW_SPEF FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set report $::env(FLOW_REPORT)

# constraints as read
# Unclocked registers or unconstrained endpoints would leave paths out of the slack, so the bench
# fails on any line of this report.
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
    -unconstrained_endpoints -loops -generated_clocks > $report.check_setup

# slack and paths
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report.paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical

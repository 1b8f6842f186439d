# ==============================================================================
# slack.tcl   Worst slack of the routed block at one corner
# ==============================================================================

set report $::env(SLACK_REPORT)

# ------------------------------------------------------------------------------
# Design, Liberty and parasitics
# ------------------------------------------------------------------------------

read_db $::env(SLACK_ODB)
foreach liberty $::env(SLACK_LIBERTY) {
    read_liberty $liberty
}
read_spef $::env(SLACK_SPEF)

# ------------------------------------------------------------------------------
# Constraints against the built tree
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4 > $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

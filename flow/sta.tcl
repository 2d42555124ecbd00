# Sign-off timing of the routed selftest at one Liberty corner

set results $::env(FLOW_RESULTS)
set report $::env(STA_REPORT)

read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $report.paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report.paths

# written last, so a session that stops early leaves no report
set out [open $report w]
puts $out "setup_slack_ns [sta::worst_slack -max]"
puts $out "hold_slack_ns [sta::worst_slack -min]"
close $out

read_db $::env(ESTIMATE_OUT)/lane_logic.odb
read_liberty $::env(ESTIMATE_LIBERTY)
set d250_launch_min $::env(ESTIMATE_LAUNCH_MIN)
set d250_launch_max $::env(ESTIMATE_LAUNCH_MAX)
read_sdc $::env(ESTIMATE_SDC)
source $::env(ESTIMATE_RC)
estimate_parasitics -placement

# REPORT
set report $::env(ESTIMATE_REPORT)
proc section {report name} {
    set channel [open $report a]
    puts $channel "estimate section $name"
    close $channel
}

close [open $report w]
section $report "setup"
report_checks -path_delay max -group_path_count 1 -format full -digits 3 >> $report
section $report "hold"
report_checks -path_delay min -group_path_count 1 -format full -digits 3 >> $report
section $report "worst setup"
report_worst_slack -max -digits 3 >> $report
section $report "worst hold"
report_worst_slack -min -digits 3 >> $report
section $report "clocks"
check_setup -verbose -no_clock -generated_clocks -loops >> $report
section $report "end"

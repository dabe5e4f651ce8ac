# worst endpoint of each path group, setup and hold, at each corner
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set report_file [open $corner_report w]
close $report_file

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report_file [open $corner_report a]
        puts $report_file "corner $corner $check"
        close $report_file
        report_checks -path_delay $delay -corner $corner -group_path_count 1 \
            -format end >> $corner_report
    }
}

# data and dac_clk paths, for the skew bound at the outputs
set skew_report $::env(REPORTS_DIR)/6_output_skew.rpt
set report_file [open $skew_report w]
close $report_file
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner \
        -to [get_ports {data dac_clk}] -endpoint_path_count 2 -group_path_count 4 \
        -format full_clock_expanded >> $skew_report
}

# sample port through the volume multiplier and the combs to the first integrator
set sample_report $::env(REPORTS_DIR)/6_sample_path_slack.rpt
set report_file [open $sample_report w]
close $report_file
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report_file [open $sample_report a]
        puts $report_file "corner $corner $check"
        close $report_file
        report_checks -path_delay $delay -corner $corner -from [get_ports {sample[*]}] \
            -to [get_pins cic.integrator1*/D] -group_path_count 1 -format end >> $sample_report
    }
}

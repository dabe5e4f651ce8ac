# worst endpoint of each path group, setup and hold, at each corner, of the paths that args select
proc report_corners {path args} {
    set report_file [open $path w]
    close $report_file
    foreach corner $::env(CORNERS) {
        foreach {check delay} {setup max hold min} {
            set report_file [open $path a]
            puts $report_file "corner $corner $check"
            close $report_file
            report_checks -path_delay $delay -corner $corner {*}$args -group_path_count 1 \
                -format end >> $path
        }
    }
}

report_corners $::env(REPORTS_DIR)/6_corner_slack.rpt

# sample port through the volume multiplier and the combs to the first integrator
report_corners $::env(REPORTS_DIR)/6_sample_path_slack.rpt -from [get_ports {sample[*]}] \
    -to [get_pins cic.integrator1*/D]

# data and dac_clk paths, for the skew bound at the outputs
set skew_report $::env(REPORTS_DIR)/6_output_skew.rpt
set report_file [open $skew_report w]
close $report_file
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner \
        -to [get_ports {data dac_clk}] -endpoint_path_count 2 -group_path_count 4 \
        -format full_clock_expanded >> $skew_report
}

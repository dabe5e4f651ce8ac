read_liberty $::env(TYP_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# vectorless activity
# a new sample every 128 clocks with half its bits changing, enable and rst_n static
set_power_activity -input_ports [get_ports {sample[*]}] -activity [expr {0.5 / 128}]
set_power_activity -input_ports [get_ports {enable rst_n}] -activity 0.0

report_power > $::env(REPORTS_DIR)/6_power_typ.rpt

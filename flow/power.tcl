read_liberty $::env(TYP_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# vectorless activity
# a new sample every 128 clocks with half its bits changing, the controls static
set_power_activity -input_ports [get_ports {sample[*]}] -activity [expr {0.5 / 128}]
set_power_activity -input_ports [get_ports {enable rst_n volume[*] mute test_tone}] -activity 0.0

# The gain register moves only while a ramp runs and the tone's phase only in
# test, so both are held still here, as in normal use. Left to the default
# activity they would toggle the multiplier's whole array every clock.
# A pattern that matches no pin would leave the default, so it stops the script.
foreach pattern {volume_control.gain*/Q volume_control.samples*/Q volume_control.started*/Q
                 test_tone_table.phase*/Q} {
    set pins [get_pins $pattern]
    if {[llength $pins] == 0} {
        error "power: no pin matches $pattern"
    }
    set_power_activity -pins $pins -activity 0.0
}

report_power > $::env(REPORTS_DIR)/6_power_typ.rpt

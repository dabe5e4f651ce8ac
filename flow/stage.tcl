source $::env(PLATFORM_DIR)/setRC.tcl

# clock gate latch
# Synthesis folds the latch's asynchronous clear into its gate, so clear_n
# (enable and rst_n) seems to gate clk in the cell that drives the gate. It
# clears the latch with or without a clock, so the inferred check is dropped.
# write_sdc leaves this command out, so every stage applies it after its SDC.
set latch_gate [get_pins {clock_gate.enable_latched*/GATE}]
if {[llength $latch_gate] != 1} {
    error "clock gate latch not found"
}
set gate_driver [get_pins -of_objects [get_nets -of_objects $latch_gate] -filter "direction == output"]
set_disable_inferred_clock_gating [get_cells -of_objects $gate_driver]

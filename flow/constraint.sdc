current_design audiodac_logic

# 6.144 MHz, which covers 44.1 kHz at 5.6448 MHz too
set clk_period 162.76
create_clock -name clk -period $clk_period [get_ports clk]

# host inputs, launched by the same clock
set host_inputs [get_ports {sample[*] volume[*] mute test_tone enable rst_n}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $host_inputs

# level shifter inputs
# each output drives one sg13g2_buf_1 (2.3 fF) over about 10 fF of route
set shifter_outputs [get_ports {data dac_clk sw_en bias_en drive_en clamp}]
set_load 0.015 $shifter_outputs
set_load 0.015 [get_ports sample_load]

set enables [get_ports {sw_en bias_en drive_en clamp sample_load}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $enables
set_output_delay -min 0.0 -clock clk $enables

# data to dac_clk skew
# dac_switch retimes data on the falling edge of dac_clk, half a period after
# the rising clk edge that launches data. Both outputs must leave within 5 ns
# of clk at the port, so their skew stays under 5 ns and data is stable for at
# least 76 ns either side of that falling edge at 6.144 MHz before the shifters' own skew.
set_output_delay 0.0 -clock clk [get_ports {data dac_clk}]
set_max_delay 5.0 -to [get_ports {data dac_clk}]
set_min_delay 0.0 -to [get_ports {data dac_clk}]

# enable low and rst_n clear data and dac_clk at once, with or without a clock
set_false_path -from [get_ports {enable rst_n}] -to [get_ports {data dac_clk}]

# 5% derate on every cell and net, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

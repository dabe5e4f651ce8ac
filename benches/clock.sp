* clock: the logic's clock source, 50 ohm and 1 ns edges, threshold crossings pinned

* The logic's input bridge sees the clock cross its threshold only at an analog
* time point. A pulse edge leaves that point free, and the logic's edges then
* fall late by different amounts on different bits, which moves the channel's
* level (1.4 mV at ff_cold). A corner of each ramp 10 ps past the threshold
* puts a time point there.
.subckt logic_clock clk period=177.154195n
vclk clk_s 0 pwl(0 0 {0.51n} {0.51*vdd_logic} 1n {vdd_logic} {period/2} {vdd_logic}
+ {period/2+0.51n} {0.49*vdd_logic} {period/2+1n} 0 {period} 0) r=0
rclk clk_s clk 50
.ends logic_clock

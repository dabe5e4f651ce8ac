* held_channel: the analog channel in its running state with the switch held
* The level shifters are left out and their outputs are held at the running
* state's rails, because their latches defeat ngspice's operating point search
* in the whole macro. Held static they carry no signal or noise. Each copy has
* its own board so that copies in one deck do not couple through a reference.

.include $ROOT/benches/board.sp

.subckt held_channel out data_level=0
xboard avdd dvdd vrefp vrefn vcm out board
xstate data data_b clk clk_b en en_b clamp clamp_b running_state data_level={data_level}

xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
xcore data data_b clk clk_b en en_b en en_b en en_b
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 out avdd 0 filter_core
xclamp clamp clamp_b out vcm x1 v1 x2 out avdd 0 clamp
.ends held_channel

* The retiming flop holds its state with the clock stopped, so a deck that
* places a copy gives that state to the operating point search as a nodeset.

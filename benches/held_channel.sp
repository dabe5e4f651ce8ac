* held_channel: the analog channel in its running state with the switch held
* The level shifters are left out and their outputs are held at the running
* state's rails, because their latches defeat ngspice's operating point search
* in the whole macro. Held static they carry no signal or noise. Each copy has
* its own board so that copies in one deck do not couple through a reference.

.subckt held_channel out data_level=0

* board
vavdd avdd 0 {vdd}
vvcm   vcm_s   0 {vdd/2}
vvrefp vrefp_s 0 {vdd/2+1}
vvrefn vrefn_s 0 {vdd/2-1}
rvcm   vcm_s   vcm   10
rvrefp vrefp_s vrefp 10
rvrefn vrefn_s vrefn 10
vload  load_s 0 {vdd/2}
rload  out load_s 10k
cload  out 0 100p

* running state: enabled, driving, clamp open, clock held low
vdata  data    0 {data_level*vdd}
vdatab data_b  0 {(1-data_level)*vdd}
vclk   clk     0 0
vclkb  clk_b   0 {vdd}
ven    en      0 {vdd}
venb   en_b    0 0
vclamp  clamp   0 0
vclampb clamp_b 0 {vdd}

xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
xcore data data_b clk clk_b en en_b en en_b en en_b
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 v2 out avdd 0 filter_core
xclamp clamp clamp_b out vcm x1 v1 x2 v2 avdd 0 clamp
.ends held_channel

* The retiming flop holds its state with the clock stopped, so a deck that
* places a copy gives that state to the operating point search as a nodeset.

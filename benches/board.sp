* board: supplies, references through 10 ohm, the load
* references and load return are the board's, not the macro's

.subckt board avdd dvdd vrefp vrefn vcm out
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_logic}
xrefs vrefp vrefn vcm out board_refs
.ends board

* references and load alone, for a copy with its own supply
.subckt board_refs vrefp vrefn vcm out
vvcm   vcm_s   0 {vdd/2}
vvrefp vrefp_s 0 {vdd/2+1}
vvrefn vrefn_s 0 {vdd/2-1}
rvcm   vcm_s   vcm   10
rvrefp vrefp_s vrefp 10
rvrefn vrefn_s vrefn 10

* pad, protection and trace at each reference pin
* Without them each reference is 10 ohm into a fraction of a pF, and the
* channel's trapezoidal run stops with timestep too small at the cold corners.
cpin_vcm   vcm   0 10p
cpin_vrefp vrefp 0 10p
cpin_vrefn vrefn 0 10p

* 10k to a separate mid-supply source, 100p to ground
vload  load_s 0 {vdd/2}
rload  out load_s 10k
cload  out 0 100p
.ends board_refs

* enabled, driving, clamp open, clock held low, switch held at data_level
.subckt running_state data data_b clk clk_b en en_b clamp clamp_b data_level=0
vdata   data    0 {data_level*vdd}
vdatab  data_b  0 {(1-data_level)*vdd}
vclk    clk     0 0
vclkb   clk_b   0 {vdd}
ven     en      0 {vdd}
venb    en_b    0 0
vclamp  clamp   0 0
vclampb clamp_b 0 {vdd}
.ends running_state

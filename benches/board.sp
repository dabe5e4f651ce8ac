* board: supplies, references through 10 ohm, the load
* references and load return are the board's, not the macro's

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_logic}

vvcm   vcm_s   0 {vdd/2}
vvrefp vrefp_s 0 {vdd/2+1}
vvrefn vrefn_s 0 {vdd/2-1}
rvcm   vcm_s   vcm   10
rvrefp vrefp_s vrefp 10
rvrefn vrefn_s vrefn 10

* 10k to a separate mid-supply source, 100p to ground
vload  load_s 0 {vdd/2}
rload  out load_s 10k
cload  out 0 100p

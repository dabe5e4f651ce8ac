* known answers for tools/netlist.py, top level

.include netlist_child.sp

.subckt top in out vdd vss
xamp in mid vdd vss amp                $ first stage
xload mid out vss load r=10k
* a comment between a line and its continuation
+ c=50f
r1 out vss 1meg
.ends top

* known answers for tools/netlist.py, included level

.subckt amp in out vdd vss
xp out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2
XN out in vss vss sg13_hv_nmos w=139.37u l=0.45u ; semicolon comment
.ends amp

.subckt load a b vss r=1k c=1f
xr a b vss rppd w=0.5u l=19u
.ends load

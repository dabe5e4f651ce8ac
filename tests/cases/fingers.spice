* three fingers of one pmos, the middle one drawn source-first, a lone nmos and a capacitor
.subckt pair a b g vdd vss
X0 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=2u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=1p pd=5u as=2p ps=10u w=10u l=2u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=2u pre_layout=0
X3 a g vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.45u pre_layout=0
X4 a g b vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
C0 a vss 1.5f
.ends pair

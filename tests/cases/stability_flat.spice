* stability cut case: flat form, kit devices and extracted capacitors
.subckt filter_core sw vcm ib x1 v1 x2 out avdd vss
X0 xoa1_n1 x1 xoa1_tail xoa1_tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=2u
X1 xoa1_tail x1 xoa1_n1 xoa1_tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=2u
X2 xoa1_n2 vcm xoa1_tail xoa1_tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=2u
X3 xoa1_tail xoa1_tail xoa1_tail xoa1_tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X4 xoa2_n1 x2 xoa2_tail xoa2_tail sg13_hv_pmos ad=3.8p pd=20.38u
+ as=3.8p ps=20.38u w=10u l=2u
X5 xoa3_n1 x3 xoa3_tail xoa3_tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=2u
X6 xoa3_tail x3 xoa3_n1 xoa3_tail sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=10u l=2u
X7 x1 xoa1_n1 vss vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u
X8 v1 x1 cap_cmim l=36.5u w=36.5u
X9 net_171_69_420_88 x3 vss rppd l=0.13937m w=2u b=0
X10 xsw_d xsw_m1 avdd avdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
Cw0 x1 vss 1.2e-14
Cw1 x3 xoa3_tail 2.3e-16
Rfloat0 net_133_89_281_51 0 1e15
.ends filter_core

* stability cut case: schematic form, filter_core with opamp instances

.subckt opamp inp inn out ibias avdd vss
xm1 n1 inn tail tail sg13_hv_pmos w=20u l=2u ng=2
xm2 n2 inp tail tail sg13_hv_pmos w=20u l=2u ng=2
xm3 n1 n1 vss vss sg13_hv_nmos w=10u l=10u
xm4 n2 n1 vss vss sg13_hv_nmos w=10u l=10u
xm6 out n2 vss vss sg13_hv_nmos w=20u l=1u
xm7 out ibias avdd avdd sg13_hv_pmos w=20u l=1u
xmt tail ibias avdd avdd sg13_hv_pmos w=20u l=2u
.ends opamp

.subckt dac_switch data ck sw avdd vss
xmm0 m1 ck data avdd sg13_hv_pmos w=1u l=0.45u
xmd d m1 avdd avdd sg13_hv_pmos w=2u l=0.45u
xms sw d vss vss sg13_hv_nmos w=9u l=0.45u
.ends dac_switch

.subckt filter_core data ck sw vcm ib x1 v1 x2 out avdd vss
xsw data ck sw avdd vss dac_switch
xoa1 vcm x1 v1 ib avdd vss opamp
xoa2 vcm x2 out ib avdd vss opamp
xoa3 vcm x3 v3 ib
+ avdd vss opamp
xr1 sw x1 vss rppd w=2u l=139.37u
xr2 v1 x2 vss rppd w=2u l=139.37u
xr3 v3 x1 vss rppd w=2u l=139.37u
xr5 out x3 vss rppd w=2u l=139.37u
xr6 v3 x3 vss rppd w=2u l=139.37u
xc1 v1 x1 cap_cmim w=36.5u l=36.5u
xc2 out x2 cap_cmim w=36.5u l=36.5u
cw_x1 x1 vss 50f                                        $ wire load
.ends filter_core

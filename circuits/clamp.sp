* clamp: wake-up switches, out to vcm and both integrating capacitors shorted while clamp is high

.subckt clamp clamp clamp_b out vcm x1 v1 x2 v2 avdd vss

* gate drivers
xmpn1 gn1 clamp   avdd avdd sg13_hv_pmos w=4u l=0.45u
xmnn1 gn1 clamp   vss  vss  sg13_hv_nmos w=2u l=0.45u
xmpn2 gn  gn1     avdd avdd sg13_hv_pmos w=12u l=0.45u   $ about 1 pF of gate in 2 ns
xmnn2 gn  gn1     vss  vss  sg13_hv_nmos w=6u l=0.45u
xmpp1 gp1 clamp_b avdd avdd sg13_hv_pmos w=4u l=0.45u
xmnp1 gp1 clamp_b vss  vss  sg13_hv_nmos w=2u l=0.45u
xmpp2 gp  gp1     avdd avdd sg13_hv_pmos w=12u l=0.45u
xmnp2 gp  gp1     vss  vss  sg13_hv_nmos w=6u l=0.45u

* out to vcm
xmno out gn vcm vss  sg13_hv_nmos w=400u l=0.45u ng=40   $ 17 ohm at ss_hot with vcm at 1.5 V
xmpo out gp vcm avdd sg13_hv_pmos w=400u l=0.45u ng=40   $ equal area, so its charge cancels part of the nmos

* Keep these two small, because their charge lands on the integrating capacitors.
xmn1 x1 gn v1 vss  sg13_hv_nmos w=1u l=0.45u
xmp1 x1 gp v1 avdd sg13_hv_pmos w=1u l=0.45u
xmn2 x2 gn v2 vss  sg13_hv_nmos w=1u l=0.45u
xmp2 x2 gp v2 avdd sg13_hv_pmos w=1u l=0.45u

.ends clamp

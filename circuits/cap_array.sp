* cap_array: C1 and C2 of 25 cap_cmim units each, and the lead capacitor of oa3
* unit 36.5u square, about 2.0 pF; top plate (PLUS) on the op-amp output side
* bottom plates face the virtual grounds x1 and x2, where their substrate parasitic does no harm

.subckt cap_array x1 v1 x2 v2 x3 v3

* c1 v1 to x1
xc1_01 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_02 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_03 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_04 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_05 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_06 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_07 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_08 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_09 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_10 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_11 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_12 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_13 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_14 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_15 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_16 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_17 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_18 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_19 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_20 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_21 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_22 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_23 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_24 v1 x1 cap_cmim w=36.5u l=36.5u
xc1_25 v1 x1 cap_cmim w=36.5u l=36.5u

* c2 v2 to x2
xc2_01 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_02 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_03 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_04 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_05 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_06 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_07 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_08 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_09 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_10 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_11 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_12 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_13 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_14 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_15 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_16 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_17 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_18 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_19 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_20 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_21 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_22 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_23 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_24 v2 x2 cap_cmim w=36.5u l=36.5u
xc2_25 v2 x2 cap_cmim w=36.5u l=36.5u

* oa3 lead, across r6
* It cancels most of the pole that R5 || R6 makes with OA3's input capacitance. A larger
* value shifts the filter's own poles and raises the in-band noise.
xc3 v3 x3 cap_cmim w=35u l=35u                                  $ about 1.9 pF

.ends cap_array

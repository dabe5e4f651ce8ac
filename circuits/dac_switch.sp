* dac_switch: retimed 1-bit switch, sw to vrefp when data is high

.subckt dac_switch data data_b clk clk_b en en_b vrefp vrefn sw avdd vss

* Both flop phases come from clk_b, so that the shifters' rise and fall delays cannot make
* them overlap. clk and data_b are not used.
xmpc1 ckn clk_b avdd avdd sg13_hv_pmos w=2u l=0.45u      $ local phases, fan-out of four
xmnc1 ckn clk_b vss  vss  sg13_hv_nmos w=1u l=0.45u
xmpc2 ck  ckn   avdd avdd sg13_hv_pmos w=2u l=0.45u
xmnc2 ck  ckn   vss  vss  sg13_hv_nmos w=1u l=0.45u

* master, transparent while clk_b is low
xmpm0 m1 ck  data avdd sg13_hv_pmos w=1u l=0.45u
xmnm0 m1 ckn data vss  sg13_hv_nmos w=0.5u l=0.45u
xmpm1 m2 m1 avdd avdd sg13_hv_pmos w=1u l=0.45u
xmnm1 m2 m1 vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xmpm2 m3 m2 avdd avdd sg13_hv_pmos w=0.3u l=0.45u      $ weak keeper
xmnm2 m3 m2 vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xmpm3 m1 ckn m3 avdd sg13_hv_pmos w=0.3u l=0.45u
xmnm3 m1 ck  m3 vss  sg13_hv_nmos w=0.3u l=0.45u

* slave, takes data on the rising edge of clk_b
xmps0 s1 ckn m2 avdd sg13_hv_pmos w=1u l=0.45u
xmns0 s1 ck  m2 vss  sg13_hv_nmos w=0.5u l=0.45u
xmps1 d  s1 avdd avdd sg13_hv_pmos w=2u l=0.45u       $ drives both gate inputs
xmns1 d  s1 vss  vss  sg13_hv_nmos w=1u l=0.45u
xmps2 s3 d  avdd avdd sg13_hv_pmos w=0.3u l=0.45u
xmns2 s3 d  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xmps3 s1 ck  s3 avdd sg13_hv_pmos w=0.3u l=0.45u
xmns3 s1 ckn s3 vss  sg13_hv_nmos w=0.3u l=0.45u

* p side: nand of d, en and the n gate being off
xmpa1 pa d    avdd avdd sg13_hv_pmos w=2.5u l=0.45u  $ same input load as the nor
xmpa2 pa en   avdd avdd sg13_hv_pmos w=2.5u l=0.45u
xmpa3 pa noff avdd avdd sg13_hv_pmos w=2.5u l=0.45u
xmna3 pa noff pa2  vss  sg13_hv_nmos w=1u l=0.45u    $ late input next to the output
xmna1 pa2 d   pa1  vss  sg13_hv_nmos w=1u l=0.45u
xmna2 pa1 en  vss  vss  sg13_hv_nmos w=1u l=0.45u
xmpb  pb pa avdd avdd sg13_hv_pmos w=4u l=0.45u     $ mirrors nb
xmnb  pb pa vss  vss  sg13_hv_nmos w=2u l=0.45u
xmpg  pg pb avdd avdd sg13_hv_pmos w=10u l=0.45u
xmng  pg pb vss  vss  sg13_hv_nmos w=10u l=0.45u    $ make edge, 0.6 pF gate in about 0.2 ns

* n side: nor of d, en_b and the p gate being on
xmpo2 no1 en_b avdd avdd sg13_hv_pmos w=2.5u l=0.45u
xmpo1 no2 d    no1  avdd sg13_hv_pmos w=2.5u l=0.45u
xmpo3 na  pon  no2  avdd sg13_hv_pmos w=2.5u l=0.45u $ mirror of the nand stack
xmno1 na d    vss vss sg13_hv_nmos w=1u l=0.45u
xmno2 na en_b vss vss sg13_hv_nmos w=1u l=0.45u
xmno3 na pon  vss vss sg13_hv_nmos w=1u l=0.45u
xmpnb nb na avdd avdd sg13_hv_pmos w=5u l=0.45u
xmnnb nb na vss  vss  sg13_hv_nmos w=1.6u l=0.45u
xmpng ng nb avdd avdd sg13_hv_pmos w=8u l=0.45u     $ make edge, set for equal rise and fall delay at tt
xmnng ng nb vss  vss  sg13_hv_nmos w=4u l=0.45u

* break-before-make delay, three long stages from each switch gate
* The p/n ratio of these stages trims the edge skew at tt, so near-equal widths are intended.
xmpf1 pf1 pg  avdd avdd sg13_hv_pmos w=0.76u l=1u   $ sets the gap, about 2 ns at tt
xmnf1 pf1 pg  vss  vss  sg13_hv_nmos w=0.64u l=1u
xmpf2 pf2 pf1 avdd avdd sg13_hv_pmos w=0.76u l=1u
xmnf2 pf2 pf1 vss  vss  sg13_hv_nmos w=0.64u l=1u
xmpf3 pon pf2 avdd avdd sg13_hv_pmos w=0.76u l=1u
xmnf3 pon pf2 vss  vss  sg13_hv_nmos w=0.64u l=1u
xmpe1 ne1 ng  avdd avdd sg13_hv_pmos w=0.76u l=1u
xmne1 ne1 ng  vss  vss  sg13_hv_nmos w=0.64u l=1u
xmpe2 ne2 ne1 avdd avdd sg13_hv_pmos w=0.76u l=1u
xmne2 ne2 ne1 vss  vss  sg13_hv_nmos w=0.64u l=1u
xmpe3 noff ne2 avdd avdd sg13_hv_pmos w=0.76u l=1u
xmne3 noff ne2 vss  vss  sg13_hv_nmos w=0.64u l=1u

* switches
xmsp sw pg vrefp avdd sg13_hv_pmos w=220u l=0.45u ng=20 $ ron 49 ohm at ss_hot
xmsn sw ng vrefn vss  sg13_hv_nmos w=72u l=0.45u ng=8   $ ron 38 ohm at ss_hot

* estimated wire loads
cw_ck ck vss 10f
cw_ckn ckn vss 10f
cw_m1 m1 vss 10f
cw_m2 m2 vss 10f
cw_s1 s1 vss 10f
cw_d d vss 10f
cw_pa pa vss 10f
cw_pb pb vss 10f
cw_pg pg vss 10f
cw_na na vss 10f
cw_nb nb vss 10f
cw_ng ng vss 10f
cw_pf1 pf1 vss 10f
cw_pf2 pf2 vss 10f
cw_pon pon vss 10f
cw_ne1 ne1 vss 10f
cw_ne2 ne2 vss 10f
cw_noff noff vss 10f

.ends dac_switch

* dac_switch: retimed 1-bit switch, sw to vrefp when data is high

.subckt dac_switch data data_b clk clk_b en en_b vrefp vrefn sw avdd vss

* Both flop phases come from clk_b, so that the shifters' rise and fall delays cannot make
* them overlap. clk, data_b and en_b are not used.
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
xmps1 d  s1 avdd avdd sg13_hv_pmos w=2u l=0.45u       $ drives the p gate and the inverter
xmns1 d  s1 vss  vss  sg13_hv_nmos w=1u l=0.45u
xmps2 s3 d  avdd avdd sg13_hv_pmos w=0.3u l=0.45u
xmns2 s3 d  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xmps3 s1 ck  s3 avdd sg13_hv_pmos w=0.3u l=0.45u
xmns3 s1 ckn s3 vss  sg13_hv_nmos w=0.3u l=0.45u
xmpdb db d avdd avdd sg13_hv_pmos w=1u l=0.45u       $ settles inside the gap
xmndb db d vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* Both switches open on every rising edge of clk_b and the selected one closes when ph
* rises, one gap later. The make edge of either side then comes from the same ph edge,
* so the gap delay stays out of the edge skew, and the charge of each break and make
* depends only on one bit, which keeps it linear.
xmpr gr clk_b avdd avdd sg13_hv_pmos w=1u l=0.45u      $ small beside the resistor
xmnr gr clk_b vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xrd  gr rc vss rppd w=0.5u l=19u                        $ sets the gap
xcd  rc vss cap_cmim w=8u l=8u                         $ poly and mim spread less than gate delays
xmpd1 rcb rc avdd avdd sg13_hv_pmos w=1u l=0.45u      $ squares up the rc ramp
xmnd1 rcb rc vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xmpd2 dlb rcb avdd avdd sg13_hv_pmos w=1u l=0.45u
xmnd2 dlb rcb vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xmph1 ph clk_b avdd avdd sg13_hv_pmos w=2u l=0.45u      $ ph falls one stage after clk_b, ahead of d
xmph2 ph dlb   avdd avdd sg13_hv_pmos w=2u l=0.45u
xmnh1 ph clk_b ph1  vss  sg13_hv_nmos w=2u l=0.45u
xmnh2 ph1 dlb  vss  vss  sg13_hv_nmos w=2u l=0.45u

* p side, on when d, en and ph are high
xmpa1 pa d  avdd avdd sg13_hv_pmos w=2u l=0.45u        $ break edge only
xmpa2 pa en avdd avdd sg13_hv_pmos w=2u l=0.45u
xmpa3 pa ph avdd avdd sg13_hv_pmos w=2u l=0.45u
xmna3 pa ph pa2 vss sg13_hv_nmos w=3u l=0.45u           $ make input next to the output
xmna1 pa2 d pa1 vss sg13_hv_nmos w=3u l=0.45u
xmna2 pa1 en vss vss sg13_hv_nmos w=3u l=0.45u
* Each driver pair has one finger count, so that its pmos sits over its nmos in the layout.
xmpb pb pa avdd avdd sg13_hv_pmos w=8u l=0.45u ng=4    $ matches the ng pull-up
xmnb pb pa vss  vss  sg13_hv_nmos w=3u l=0.45u ng=4
xmpg pg pb avdd avdd sg13_hv_pmos w=10u l=0.45u ng=8   $ break edge
xmng pg pb vss  vss  sg13_hv_nmos w=20u l=0.45u ng=8   $ make edge into the p switch gate

* n side, on when d is low and en and ph are high
* The p side has one stage more. Its pb pull-up is matched by the ng pull-up and its pg
* pull-down by the weaker na stack, so both make paths hold the same mix of pull-up and
* pull-down delay.
xmpn1 na db avdd avdd sg13_hv_pmos w=2u l=0.45u        $ break edge only
xmpn2 na en avdd avdd sg13_hv_pmos w=2u l=0.45u
xmpn3 na ph avdd avdd sg13_hv_pmos w=2u l=0.45u
xmnn3 na ph na2 vss sg13_hv_nmos w=2.6u l=0.45u       $ slower than pa by the pg pull-down, set on the extracted cell
xmnn1 na2 db na1 vss sg13_hv_nmos w=2.6u l=0.45u
xmnn2 na1 en vss vss sg13_hv_nmos w=2.6u l=0.45u
xmpng ng na avdd avdd sg13_hv_pmos w=13u l=0.45u ng=4  $ make edge, matches the pb pull-up
xmnng ng na vss  vss  sg13_hv_nmos w=6u l=0.45u ng=4   $ break edge

* switches
xmsp sw pg vrefp avdd sg13_hv_pmos w=220u l=0.45u ng=20 $ ron 49 ohm at ss_hot
xmsn sw ng vrefn vss  sg13_hv_nmos w=72u l=0.45u ng=8   $ ron 38 ohm at ss_hot

.ends dac_switch

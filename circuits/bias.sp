* bias: beta multiplier on rppd with start-up and power-down

.subckt bias en en_b ib1 io1 ib2 io2 ib3 io3 avdd vss

* beta multiplier, k = 4
xmpa  nb pg avdd avdd sg13_hv_pmos w=20u l=4u ng=2               $ long for supply rejection
xmpb  pg pg avdd avdd sg13_hv_pmos w=20u l=4u ng=2
xmna  nb nb vss vss sg13_hv_nmos w=10u l=4u ng=2                 $ reference diode, 10u
xmnb  pg nb nr vss sg13_hv_nmos w=10u l=4u ng=2 m=4
xr    nr vss vss rppd w=2u l=100u                                $ sets 10u at tt

* replica diode for the soft start
* The soft-start capacitor charges from a copy of the loop's branch. Drawn from nb, its charging
* current was as large as the reference, sagged nb towards the zero-current state and let the
* start-up kick the loop again and again for about a microsecond.
xmpc  nc pg avdd avdd sg13_hv_pmos w=20u l=4u ng=2               $ copy of xmpa
xmnc  nc nc vss vss sg13_hv_nmos w=10u l=4u ng=2                 $ copy of xmna, so nc and nbo settle at nb

* outputs, mirrors of the replica diode through the soft start
xo1   ib1 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2
xo2   io1 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2
xo3   ib2 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2
xo4   io2 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2 m=4            $ 40u for the output op-amp
xo5   ib3 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2
xo6   io3 nbo vss vss sg13_hv_nmos w=10u l=4u ng=2

* soft start
* The outputs mirror nc through an RC of about 0.5 us. Without it the start-up kick steps every
* op-amp tail in nanoseconds, and the input pairs' gate capacitance throws that step into vcm and
* the clamped output.
xrss  nc nbo vss rppd w=2u l=480u                               $ about 62k
xcss  nbo vss cap_cmim w=72u l=72u                              $ about 7.8 pF, under the 8 pF cap_cmim limit
xpdo  nbo en_b vss vss sg13_hv_nmos w=1u l=0.45u

* start-up
* a weak pull-up holds st high until the reference current pulls it down,
* the start-up then draws only the pull-up current of about 0.1 uA.
xsu1  s1 en_b avdd avdd sg13_hv_pmos w=0.45u l=10u
xsu2  s2 en_b s1 avdd sg13_hv_pmos w=0.45u l=10u
xsu3  st en_b s2 avdd sg13_hv_pmos w=0.45u l=10u
xsdn  st nb vss vss sg13_hv_nmos w=4u l=1u                       $ strong against the pull-up
xskk  pg st vss vss sg13_hv_nmos w=2u l=1u                       $ kick, pulls pg low

* power down
xpdp  pg en avdd avdd sg13_hv_pmos w=2u l=0.45u
xpdn  nb en_b vss vss sg13_hv_nmos w=2u l=0.45u
xpds  st en_b vss vss sg13_hv_nmos w=1u l=0.45u

.ends bias

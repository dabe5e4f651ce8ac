* opamp: two-stage miller, pmos input pair, nmos output stage

.subckt opamp inp inn out ibias iout en en_b drive drive_b avdd vss

* tail bias, 4 x ibias
xmpb  ibias ibias avdd  avdd sg13_hv_pmos w=20u l=2u ng=2          $ ibias diode
xmtl  tail  ibias avdd  avdd sg13_hv_pmos w=20u l=2u ng=2 m=4      $ tail 40u, low vdsat for vcm 1.8 at ss_cold

* input pair
* the bodies sit on the tail node to drop the body effect, so the pair keeps headroom at 3.0 V.
xm1   n1 inn tail tail sg13_hv_pmos w=800u l=2u ng=40            $ large area for 1/f noise and offset
xm2   n2 inp tail tail sg13_hv_pmos w=800u l=2u ng=40

* mirror load
xm3   n1 n1 vss vss sg13_hv_nmos w=20u l=10u ng=2                $ long, low gm for noise and offset
xm4   n2 n1 vss vss sg13_hv_nmos w=20u l=10u ng=2

* output stage
xmpo  iout iout avdd avdd sg13_hv_pmos w=40u l=1u ng=4           $ iout diode
xm7   out iout ps7 avdd sg13_hv_pmos w=40u l=1u ng=4 m=10        $ 10 x iout, wide for low vsd at full swing
xs7   ps7 drive_b avdd avdd sg13_hv_pmos w=200u l=0.45u ng=20    $ source switch
xm6   out n2 ns6 vss sg13_hv_nmos w=200u l=1u ng=20              $ gm about 3.5 mS at 400u, vgs near the mirror
xs6   ns6 drive vss vss sg13_hv_nmos w=100u l=0.45u ng=10        $ source switch, small degeneration

* compensation
xcc   cc out cap_cmim w=81.6u l=81.6u                            $ cc 10 pF
xrz   n2 cc vss rppd w=2u l=24u                                  $ rz about 3.2k, zero near oa2 output pole

* drive low preset
* while drive is low the first-stage output is held at the gate voltage that gives m6 10 x iout,
* so the output stage starts balanced when drive rises and little current reaches the clamp.
xm7r  nrep iout pr avdd sg13_hv_pmos w=40u l=1u ng=4             $ copies iout
xs7r  pr drive avdd avdd sg13_hv_pmos w=4u l=0.45u               $ replica on while drive low
xm6r  nrep nrep vss vss sg13_hv_nmos w=20u l=1u ng=2             $ m6 over 10
xsn2  n2 drive_b nrep vss sg13_hv_nmos w=4u l=0.45u              $ preset switch
xpdr  nrep drive vss vss sg13_hv_nmos w=1u l=0.45u               $ replica off while driving

* power down
xpub  ibias en avdd avdd sg13_hv_pmos w=2u l=0.45u
xpuo  iout en avdd avdd sg13_hv_pmos w=2u l=0.45u
xpd1  n1 en_b vss vss sg13_hv_nmos w=2u l=0.45u
xpd2  n2 en_b vss vss sg13_hv_nmos w=2u l=0.45u
xpdn  nrep en_b vss vss sg13_hv_nmos w=1u l=0.45u

.ends opamp

* opamp: two-stage miller, pmos input pair, nmos output stage

.subckt opamp inp inn out ibias iout en en_b drive drive_b avdd vss

* tail bias, 8 x ibias
xmpb  ibias ibias avdd  avdd sg13_hv_pmos w=20u l=2u ng=2          $ ibias diode
xmtl  tail  ibias avdd  avdd sg13_hv_pmos w=20u l=2u ng=2 m=8      $ tail 80u, low vdsat for vcm 1.8 at ss_cold

* input pair
* the bodies sit on the tail node to drop the body effect, so the pair keeps headroom at 3.0 V.
xm1   n1 inn tail tail sg13_hv_pmos w=3200u l=2u ng=160          $ large area for 1/f noise, wide for gm
xm2   n2 inp tail tail sg13_hv_pmos w=3200u l=2u ng=160

* mirror load
* w/l 16 keeps vgs near 0.8 V, so m4 stays saturated with n2 at m6's gate voltage and
* tail noise does not reach the output. The length sets the mirror's 1/f noise at the input.
xm3   n1 n1 vss vss sg13_hv_nmos w=240u l=15u ng=12              $ long for 1/f noise
xm4   n2 n1 vss vss sg13_hv_nmos w=240u l=15u ng=12

* output stage
xmpo  iout iout avdd avdd sg13_hv_pmos w=40u l=1u ng=4           $ iout diode
xm7   out iout ps7 avdd sg13_hv_pmos w=40u l=1u ng=4 m=10        $ 10 x iout, wide for low vsd at full swing
xs7   ps7 drive_b avdd avdd sg13_hv_pmos w=200u l=0.45u ng=20    $ source switch
xm6   out n2 ns6 vss sg13_hv_nmos w=200u l=1u ng=20              $ gm about 3.5 mS at 400u
xs6   ns6 drive vss vss sg13_hv_nmos w=100u l=0.45u ng=10        $ source switch, small degeneration

* compensation, cc 25 pF in four units under the kit's 8 pF cap_cmim limit
xcc1  cc out cap_cmim w=65u l=65u
xcc2  cc out cap_cmim w=65u l=65u
xcc3  cc out cap_cmim w=65u l=65u
xcc4  cc out cap_cmim w=65u l=65u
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

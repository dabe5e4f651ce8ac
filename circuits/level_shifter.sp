* level_shifter: 1.2 V to 3.3 V, powers up with out low when dvdd is absent

.subckt level_shifter in out outb dvdd avdd vss

* input inverter at dvdd
xmpi inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u     $ twice the nmos for a centred trip
xmni inb in vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* pull-down pair
xmn1 a in  vss vss sg13_hv_nmos w=5u l=0.45u         $ wins over the pull-up with 1.08 V on its gate
xmn2 b inb vss vss sg13_hv_nmos w=5u l=0.45u

* cross-coupled pull-ups
xmp1 a b avdd avdd sg13_hv_pmos w=1u l=0.8u          $ wider than mp2 so that a leads at power-up
xmp2 b a avdd avdd sg13_hv_pmos w=0.6u l=0.8u        $ long, so mn2 overpowers it

* Hold b low with a weak nmos gated by a. With dvdd absent both pull-downs are off,
* and this keeper makes out low the only stable state, so the latch cannot drift.
xmk  b a vss vss sg13_hv_nmos w=0.3u l=2u

* A fast avdd ramp pulls a up through this cap before the latch has gain.
xcs avdd a cap_cmim w=3u l=3u

* output buffers
xmpo out  a avdd avdd sg13_hv_pmos w=3u l=0.45u       $ 200 fF in under 2 ns
xmno out  a vss  vss  sg13_hv_nmos w=1.5u l=0.45u
xmpob outb b avdd avdd sg13_hv_pmos w=3u l=0.45u
xmnob outb b vss  vss  sg13_hv_nmos w=1.5u l=0.45u

.ends level_shifter

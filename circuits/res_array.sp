* res_array: filter resistors from 22 equal rppd units
* unit 18.045k, w 2u, l 139.37u (about 69 squares); one instance per unit so each draws its own mismatch
* R1, R2, R3, R5, R6 are four units in series (72.18k), R4 two (36.09k)

.subckt res_array sw x1 v1 x2 v2 x3 v3 vss

* r1 sw to x1
xr1a sw  r1a vss rppd w=2u l=139.37u
xr1b r1a r1b vss rppd w=2u l=139.37u
xr1c r1b r1c vss rppd w=2u l=139.37u
xr1d r1c x1  vss rppd w=2u l=139.37u

* r2 v1 to x2
xr2a v1  r2a vss rppd w=2u l=139.37u
xr2b r2a r2b vss rppd w=2u l=139.37u
xr2c r2b r2c vss rppd w=2u l=139.37u
xr2d r2c x2  vss rppd w=2u l=139.37u

* r3 v3 to x1
xr3a v3  r3a vss rppd w=2u l=139.37u
xr3b r3a r3b vss rppd w=2u l=139.37u
xr3c r3b r3c vss rppd w=2u l=139.37u
xr3d r3c x1  vss rppd w=2u l=139.37u

* r4 v1 to x1
xr4a v1  r4a vss rppd w=2u l=139.37u
xr4b r4a x1  vss rppd w=2u l=139.37u

* r5 v2 to x3
xr5a v2  r5a vss rppd w=2u l=139.37u
xr5b r5a r5b vss rppd w=2u l=139.37u
xr5c r5b r5c vss rppd w=2u l=139.37u
xr5d r5c x3  vss rppd w=2u l=139.37u

* r6 v3 to x3
xr6a v3  r6a vss rppd w=2u l=139.37u
xr6b r6a r6b vss rppd w=2u l=139.37u
xr6c r6b r6c vss rppd w=2u l=139.37u
xr6d r6c x3  vss rppd w=2u l=139.37u

.ends res_array

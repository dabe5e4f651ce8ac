model op-amp: open-loop response in the loads of OA1 and OA2
* DC feedback through 1 GOhm and the AC drive through 1 F set each copy at its
* running operating point while the loop stays open above 1 nHz.

vav avdd 0 {vdd}
vcm vcm 0 {vdd/2}
vin drive 0 dc 0 ac 1
xbias avdd 0 ib1 io1 ib2 io2 ib3 io3 avdd 0 bias

* oa1: r2 and r4 to the virtual grounds, c1 back to its input
xoa1 vcm inn1 out1 ib1 io1 avdd 0 avdd 0 avdd 0 opamp
rfb1 out1 inn1 1g
cac1 drive inn1 1
xr2a out1 r2a 0 rppd w=2u l=139.37u
xr2b r2a r2b 0 rppd w=2u l=139.37u
xr2c r2b r2c 0 rppd w=2u l=139.37u
xr2d r2c vcm 0 rppd w=2u l=139.37u
xr4a out1 r4a 0 rppd w=2u l=139.37u
xr4b r4a vcm 0 rppd w=2u l=139.37u
xc1 out1 vcm cap_cmim w=182.5u l=182.5u

* oa2: the board load, r5 and c2
xoa2 vcm inn2 out2 ib2 io2 avdd 0 avdd 0 avdd 0 opamp
rfb2 out2 inn2 1g
cac2 drive inn2 1
rload out2 vcm 10k
cload out2 0 100p
xr5a out2 r5a 0 rppd w=2u l=139.37u
xr5b r5a r5b 0 rppd w=2u l=139.37u
xr5c r5b r5c 0 rppd w=2u l=139.37u
xr5d r5c vcm 0 rppd w=2u l=139.37u
xc2 out2 vcm cap_cmim w=182.5u l=182.5u

* The bias's own ib3 and io3 need a load to start as they do in the channel.
xoa3 vcm out3 out3 ib3 io3 avdd 0 avdd 0 avdd 0 opamp

.control
set num_threads=1
set numdgt=12
op
ac dec 40 0.01 1g
let gain1 = -v(out1) / v(inn1)
let gain2 = -v(out2) / v(inn2)
let mag1 = abs(gain1)
let mag2 = abs(gain2)
let lag1 = -cph(gain1) * 180 / pi
let lag2 = -cph(gain2) * 180 / pi
meas ac oa1_gain_low find mag1 at=0.01
meas ac oa2_gain_low find mag2 at=0.01
let oa1_corner = oa1_gain_low / sqrt(2)
let oa2_corner = oa2_gain_low / sqrt(2)
meas ac oa1_pole1_hz when mag1=oa1_corner fall=1
meas ac oa2_pole1_hz when mag2=oa2_corner fall=1
meas ac oa1_ugf_hz when mag1=1 fall=1
meas ac oa2_ugf_hz when mag2=1 fall=1
meas ac oa1_lag_deg find lag1 at=oa1_ugf_hz
meas ac oa2_lag_deg find lag2 at=oa2_ugf_hz
let oa1_gain = oa1_gain_low
let oa2_gain = oa2_gain_low
print oa1_gain
print oa2_gain
print oa1_pole1_hz
print oa2_pole1_hz
print oa1_ugf_hz
print oa2_ugf_hz
print oa1_lag_deg
print oa2_lag_deg
.endc
.end

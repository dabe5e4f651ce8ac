opamp gain: open-loop dc gain and systematic offset in the oa1 and oa2 loads

.include $ROOT/circuits/opamp.sp

* supplies and bias
vdd avdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
venb en_b 0 0
xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
rdum1 ib3 avdd 100k
rdum2 io3 avdd 100k

* The loop is closed for dc through 1 Mohm and opened for ac by 1 F at inn,
* so the operating point is the follower's and the ac gain is open loop.
vin1 inp1 vcm dc 0 ac 1
xoa1 inp1 inn1 out1 ib1 io1 en en_b en en_b avdd 0 opamp
rfb1 out1 inn1 1meg
cfb1 inn1 vcm 1
rl1 out1 vcm 24k
cl1 out1 0 2p

vin2 inp2 vcm dc 0 ac 1
xoa2 inp2 inn2 out2 ib2 io2 en en_b en en_b avdd 0 opamp
rfb2 out2 inn2 1meg
cfb2 inn2 vcm 1
rl2 out2 vcm 10k
cl2 out2 0 100p

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let offset_oa1_mv = (v(out1) - v(vcm))*1e3
let offset_oa2_mv = (v(out2) - v(vcm))*1e3
echo "offset_oa1_mv = $&offset_oa1_mv"
echo "offset_oa2_mv = $&offset_oa2_mv"
ac lin 1 1 1
let gain_oa1_db = db(v(out1))
let gain_oa2_db = db(v(out2))
echo "gain_oa1_db = $&gain_oa1_db"
echo "gain_oa2_db = $&gain_oa2_db"
.endc
.end

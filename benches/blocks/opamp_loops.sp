opamp loops: loop gain of oa1, oa2 and oa3 in the running filter, middlebrook double injection at each output

* supplies and references
vdd avdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
venb en_b 0 0
vsw swsrc 0 {vdd/2}
rsw swsrc sw 60
vmid mid 0 {vdd/2}

* bias and op-amps
xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
xoa1 vcm x1 o1 ib1 io1 en en_b en en_b avdd 0 opamp
xoa2 vcm x2 o2 ib2 io2 en en_b en en_b avdd 0 opamp
xoa3 vcm x3 o3 ib3 io3 en en_b en en_b avdd 0 opamp

* loop breaks
vi1 v1 o1 dc 0 ac 0
ii1 0 o1 dc 0 ac 0
vi2 v2 o2 dc 0 ac 0
ii2 0 o2 dc 0 ac 0
vi3 v3 o3 dc 0 ac 0
ii3 0 o3 dc 0 ac 0

* filter, rppd units of 18.045k
xr1a sw r1a 0 rppd w=2u l=139.37u
xr1b r1a r1b 0 rppd w=2u l=139.37u
xr1c r1b r1c 0 rppd w=2u l=139.37u
xr1d r1c x1 0 rppd w=2u l=139.37u
xr2a v1 r2a 0 rppd w=2u l=139.37u
xr2b r2a r2b 0 rppd w=2u l=139.37u
xr2c r2b r2c 0 rppd w=2u l=139.37u
xr2d r2c x2 0 rppd w=2u l=139.37u
xr3a v3 r3a 0 rppd w=2u l=139.37u
xr3b r3a r3b 0 rppd w=2u l=139.37u
xr3c r3b r3c 0 rppd w=2u l=139.37u
xr3d r3c x1 0 rppd w=2u l=139.37u
xr4a v1 r4a 0 rppd w=2u l=139.37u
xr4b r4a x1 0 rppd w=2u l=139.37u
xr5a v2 r5a 0 rppd w=2u l=139.37u
xr5b r5a r5b 0 rppd w=2u l=139.37u
xr5c r5b r5c 0 rppd w=2u l=139.37u
xr5d r5c x3 0 rppd w=2u l=139.37u
xr6a v3 r6a 0 rppd w=2u l=139.37u
xr6b r6a r6b 0 rppd w=2u l=139.37u
xr6c r6b r6c 0 rppd w=2u l=139.37u
xr6d r6c x3 0 rppd w=2u l=139.37u
xc1 v1 x1 cap_cmim w=182.6u l=182.6u
xc2 v2 x2 cap_cmim w=182.6u l=182.6u

* output load and wire estimates
rload v2 mid 10k
cload v2 0 100p
cwsw sw 0 50f
cwx1 x1 0 50f
cwx2 x2 0 50f
cwout v2 0 50f
cwv1 v1 0 10f
cwx3 x3 0 10f
cwv3 v3 0 10f

* open-loop gain at 10 hz, followers closed at dc through 1 MH and grounded above it by 1 F
xbdc en en_b ibd1 iod1 ibd2 iod2 ibd3 iod3 avdd 0 bias
vinp inp vcm dc 0 ac 1
xd2 inp nd2 od2 ibd2 iod2 en en_b en en_b avdd 0 opamp
lfd2 od2 nd2 1meg
cfd2 nd2 0 1
rld2 od2 mid 10k
xd1 inp nd1 od1 ibd1 iod1 en en_b en en_b avdd 0 opamp
lfd1 od1 nd1 1meg
cfd1 nd1 0 1
rld1 od1 mid 24k
rdum3 iod3 avdd 100k
rdum4 ibd3 avdd 100k
.nodeset v(od2)={vdd/2} v(nd2)={vdd/2} v(od1)={vdd/2} v(nd1)={vdd/2}

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let dc_v1 = v(v1)
let dc_v2 = v(v2)
let dc_v3 = v(v3)
echo "dc_v1 = $&dc_v1"
echo "dc_v2 = $&dc_v2"
echo "dc_v3 = $&dc_v3"

foreach k 1 2 3
  alter vi$k acmag=1
  ac dec 40 10 1g
  alter vi$k acmag=0
  alter ii$k acmag=1
  ac dec 40 10 1g
  alter ii$k acmag=0
end

* ac1 to ac6 hold the voltage and current runs of each loop, the phase is folded into one turn
let dcg2 = vdb(ac6.od2)[0]
let dcg1 = vdb(ac6.od1)[0]
echo "dc_gain_oa2_db = $&dcg2"
echo "dc_gain_oa1_db = $&dcg1"

setplot ac2
let tv = -ac1.v(o1)/ac1.v(v1)
let il = -i(vi1)
let ti = (1-il)/il
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_oa1 when tdb=0 fall=last
meas ac ph_oa1 find tph at=ugf_oa1
let ugf_oa1_mhz = ugf_oa1/1e6
let pm_oa1_deg = 180+ph_oa1-360*floor((ph_oa1+180)/360)
echo "ugf_oa1_mhz = $&ugf_oa1_mhz"
echo "pm_oa1_deg = $&pm_oa1_deg"

setplot ac4
let tv = -ac3.v(o2)/ac3.v(v2)
let il = -i(vi2)
let ti = (1-il)/il
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_oa2 when tdb=0 fall=last
meas ac ph_oa2 find tph at=ugf_oa2
let ugf_oa2_mhz = ugf_oa2/1e6
let pm_oa2_deg = 180+ph_oa2-360*floor((ph_oa2+180)/360)
echo "ugf_oa2_mhz = $&ugf_oa2_mhz"
echo "pm_oa2_deg = $&pm_oa2_deg"

setplot ac6
let tv = -ac5.v(o3)/ac5.v(v3)
let il = -i(vi3)
let ti = (1-il)/il
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_oa3 when tdb=0 fall=last
meas ac ph_oa3 find tph at=ugf_oa3
let ugf_oa3_mhz = ugf_oa3/1e6
let pm_oa3_deg = 180+ph_oa3-360*floor((ph_oa3+180)/360)
echo "ugf_oa3_mhz = $&ugf_oa3_mhz"
echo "pm_oa3_deg = $&pm_oa3_deg"
.endc
.end

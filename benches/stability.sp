stability: loop gain of each op-amp inside the running filter
* The filter is wired here from its leaf blocks as in filter_core, with a
* Middlebrook double-injection probe at the chosen op-amp's inverting input.
* The input is cut rather than the output, because a cut at the output would
* also open each op-amp's own Miller loop. Six copies run together, one
* injection each (voltage, then current, for OA1 to OA3).

.include $ROOT/benches/board.sp
.include $ROOT/circuits/opamp.sp
.include $ROOT/circuits/res_array.sp
.include $ROOT/circuits/cap_array.sp

.param va1=0 ia1=0 va2=0 ia2=0 va3=0 ia3=0

* Every copy has its own supplies, references and load. Shared ones would carry
* one copy's injection into the others.
.subckt probed_filter va1=0 ia1=0 va2=0 ia2=0 va3=0 ia3=0

xboard avdd dvdd vrefp vrefn vcm out board
vvss vss 0 0

* running state, switch held on the vrefp side
xstate data data_b clk clk_b en en_b clamp clamp_b running_state data_level=1

xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd vss bias
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd vss dac_switch
xoa1 vcm i1 v1 ib1 io1 en en_b en en_b avdd vss opamp
xoa2 vcm i2 out ib2 io2 en en_b en en_b avdd vss opamp
xoa3 vcm i3 v3 ib3 io3 en en_b en en_b avdd vss opamp
xres sw x1 v1 x2 out x3 v3 vss res_array
xcap x1 v1 x2 out cap_array
xclamp clamp clamp_b out vcm x1 v1 x2 out avdd vss clamp

* probes, op-amp side first
vz1 i1 x1 dc 0 ac {va1}
iz1 vss x1 dc 0 ac {ia1}
vz2 i2 x2 dc 0 ac {va2}
iz2 vss x2 dc 0 ac {ia2}
vz3 i3 x3 dc 0 ac {va3}
iz3 vss x3 dc 0 ac {ia3}

* estimated wire loads
cw_sw sw vss 50f
cw_x1 x1 vss 50f
cw_x2 x2 vss 50f
cw_out out vss 50f
cw_v1 v1 vss 10f
cw_x3 x3 vss 10f
cw_v3 v3 vss 10f
.ends probed_filter

* one copy per injection
xv1 probed_filter va1=1
xi1 probed_filter ia1=1
xv2 probed_filter va2=1
xi2 probed_filter ia2=1
xv3 probed_filter va3=1
xi3 probed_filter ia3=1

.control
set num_threads=1
* When gmin and source stepping fail, ngspice falls back to a transient of
* 10 us, which leaves the 44 kHz filter unsettled. This one runs 300 us.
optran 1 1 1 100n 300u 0
ac dec 40 1k 1g

* Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti = (1 - il)/il written out
* so that a probe into an ideal gate (il = 0) does not divide by zero

* oa1
let tv = -v(xv1.x1)/v(xv1.i1)
let il = -i(v.xi1.vz1)
let t1 = (tv*(1 - il) - il)/(tv*il + 1 + il)
* oa2
let tv = -v(xv2.x2)/v(xv2.i2)
let il = -i(v.xi2.vz2)
let t2 = (tv*(1 - il) - il)/(tv*il + 1 + il)
* oa3
let tv = -v(xv3.x3)/v(xv3.i3)
let il = -i(v.xi3.vz3)
let t3 = (tv*(1 - il) - il)/(tv*il + 1 + il)

let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
let p3 = 180 + 180/pi*cph(t3)
meas ac ugf_oa1 when m1=1 fall=1
meas ac ugf_oa2 when m2=1 fall=1
meas ac ugf_oa3 when m3=1 fall=1
meas ac margin_oa1 find p1 at=ugf_oa1
meas ac margin_oa2 find p2 at=ugf_oa2
meas ac margin_oa3 find p3 at=ugf_oa3

* The unwrapped phase can gain a turn at the filter's own notch, so the margin
* is folded into one turn about zero.
let pm_oa1_deg = margin_oa1 - 360*floor((margin_oa1 + 180)/360)
let pm_oa2_deg = margin_oa2 - 360*floor((margin_oa2 + 180)/360)
let pm_oa3_deg = margin_oa3 - 360*floor((margin_oa3 + 180)/360)
echo "pm_oa1_deg = $&pm_oa1_deg"
echo "pm_oa2_deg = $&pm_oa2_deg"
echo "pm_oa3_deg = $&pm_oa3_deg"
let ugf_oa1_mhz = ugf_oa1/1e6
let ugf_oa2_mhz = ugf_oa2/1e6
let ugf_oa3_mhz = ugf_oa3/1e6
echo "ugf_oa1_mhz = $&ugf_oa1_mhz"
echo "ugf_oa2_mhz = $&ugf_oa2_mhz"
echo "ugf_oa3_mhz = $&ugf_oa3_mhz"
.endc
.end

opamp drive: current into the clamp path when oa2 output stage is enabled

.include $ROOT/circuits/opamp.sp

* supplies and references
vdd avdd 0 {vdd}
vcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 10
vmid mid 0 {vdd/2}

* enables with 1 ns edges, drive 7.1 us after en
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
venb en_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vdr drive 0 pwl(0 0 8.1u 0 8.101u {vdd})
vdrb drive_b 0 pwl(0 {vdd} 8.1u {vdd} 8.101u 0)

* oa2 as a follower held by the clamp
xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
rdum1 ib1 avdd 100k
rdum2 io1 avdd 100k
rdum3 ib3 avdd 100k
rdum4 io3 avdd 100k
xoa2 vcm x2 v2 ib2 io2 en en_b drive drive_b avdd 0 opamp
rshort x2 v2 20
rclamp v2 vprobe 20
vprobe vprobe vcm 0
rload v2 mid 10k
cload v2 0 100p
cwx2 x2 0 50f
cwout v2 0 50f

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 10u
let iclamp = -i(vprobe)*1e6
meas tran i_before avg iclamp from=7.6u to=8.1u
meas tran i_peak max iclamp from=8.1u to=9.1u
meas tran i_min min iclamp from=8.1u to=9.1u
meas tran i_after avg iclamp from=9.4u to=9.9u
let i_peak_ua = max(abs(i_peak),abs(i_min))
echo "i_clamp_before_ua = $&i_before"
echo "i_clamp_peak_ua = $&i_peak_ua"
echo "i_clamp_settled_ua = $&i_after"
meas tran t_settle when iclamp=-10 cross=last from=8.1u to=10u
let t_settle_ns = (t_settle-8.1u)*1e9
echo "t_clamp_settle_ns = $&t_settle_ns"
.endc
.end

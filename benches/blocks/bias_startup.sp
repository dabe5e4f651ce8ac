bias startup: reference start-up after the enable edge, output currents and power-down current into the three op-amps

.include $ROOT/circuits/opamp.sp

* supplies, the bias and the op-amps have their own supply sources
vddb avddb 0 {vdd}
vddo avdd 0 {vdd}
vcm vcm 0 {vdd/2}

* enable with 1 ns edges at 5 us
ven en 0 pwl(0 0 5u 0 5.001u {vdd})
venb en_b 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)

* bias with current sense in every output
xbias en en_b sb1 so1 sb2 so2 sb3 so3 avddb 0 bias
vsb1 ib1 sb1 0
vso1 io1 so1 0
vsb2 ib2 sb2 0
vso2 io2 so2 0
vsb3 ib3 sb3 0
vso3 io3 so3 0

* op-amps as followers at vcm
xoa1 vcm o1 o1 ib1 io1 en en_b en en_b avdd 0 opamp
xoa2 vcm o2 o2 ib2 io2 en en_b en en_b avdd 0 opamp
xoa3 vcm o3 o3 ib3 io3 en en_b en en_b avdd 0 opamp
rl1 o1 vcm 24k
rl2 o2 vcm 10k
cl2 o2 0 100p
rl3 o3 vcm 36k

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 5n 30u
let iref = i(vsb1)
meas tran i_final avg iref from=28u to=30u
* last time outside 10% of the final value, whether the start overshoots or not
let outside = abs(iref - i_final) gt 0.1*abs(i_final)
let t_last = vecmax(time * outside)
let t_start_us = (t_last - 5u)*1e6
echo "t_start_us = $&t_start_us"

meas tran m_ib1 avg i(vsb1) from=28u to=30u
meas tran m_io1 avg i(vso1) from=28u to=30u
meas tran m_ib2 avg i(vsb2) from=28u to=30u
meas tran m_io2 avg i(vso2) from=28u to=30u
meas tran m_ib3 avg i(vsb3) from=28u to=30u
meas tran m_io3 avg i(vso3) from=28u to=30u
meas tran m_bias_supply avg i(vddb) from=28u to=30u
meas tran m_opamps_supply avg i(vddo) from=28u to=30u
meas tran m_pd_bias avg i(vddb) from=3u to=5u
meas tran m_pd_opamps avg i(vddo) from=3u to=5u
let ib1_ua = m_ib1*1e6
let io1_ua = m_io1*1e6
let ib2_ua = m_ib2*1e6
let io2_ua = m_io2*1e6
let ib3_ua = m_ib3*1e6
let io3_ua = m_io3*1e6
let bias_supply_ua = -m_bias_supply*1e6
let opamps_supply_ua = -m_opamps_supply*1e6
let pd_bias_na = -m_pd_bias*1e9
let pd_opamps_na = -m_pd_opamps*1e9
echo "ib1_ua = $&ib1_ua"
echo "io1_ua = $&io1_ua"
echo "ib2_ua = $&ib2_ua"
echo "io2_ua = $&io2_ua"
echo "ib3_ua = $&ib3_ua"
echo "io3_ua = $&io3_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "opamps_supply_ua = $&opamps_supply_ua"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_opamps_na = $&pd_opamps_na"
rusage time
.endc
.end

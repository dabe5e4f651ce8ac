clamp block bench: on-resistance, charge injected at release, off leakage
.param vcm={vdd/2}

vdl dvdd 0 {vdd_logic}
vav avdd 0 {vdd}

* clamp line from the logic, released at 200 ns
vcl cl_src 0 pwl(0 {vdd_logic} 200n {vdd_logic} 201n 0)
rcl cl_src cl_in 50
xbcl cl_buf cl_in dvdd 0 sg13g2_buf_1
xlcl cl_buf clamp clamp_b dvdd avdd 0 level_shifter_high

* every terminal held at vcm, so the source currents give the injected charge
xc1 clamp clamp_b out vcm x1 v1 x2 v2 avdd 0 clamp
vout out 0 {vcm}
vvcm vcm 0 {vcm}
vx1 x1 0 {vcm}
vv1 v1 0 {vcm}
vx2 x2 0 {vcm}
vv2 v2 0 {vcm}

* off leakage with out 1.1 V above vcm
xc2 clamp clamp_b out2 vcm2 x12 v12 x22 v22 avdd 0 clamp
vout2 out2 0 {vcm+1.1}
vvcm2 vcm2 0 {vcm}
vx12 x12 0 {vcm}
vv12 v12 0 {vcm+1.1}
vx22 x22 0 {vcm}
vv22 v22 0 {vcm+1.1}

* on-resistance at vcm, 1.5 V and 1.8 V with 1 mA, clamp held high
vhi hi_src 0 {vdd_logic}
rhi hi_src hi_in 50
xbhi hi_buf hi_in dvdd 0 sg13g2_buf_1
xlhi hi_buf hold hold_b dvdd avdd 0 level_shifter_high
xc3 hold hold_b out3 vcm3 x13 v13 x23 v23 avdd 0 clamp
xc4 hold hold_b out4 vcm4 x14 v14 x24 v24 avdd 0 clamp
xc5 hold hold_b out5 vcm5 x15 v15 x25 v25 avdd 0 clamp
vvcm3 vcm3 0 {vcm}
vvcm4 vcm4 0 1.5
vvcm5 vcm5 0 1.8
iout3 0 out3 1m
iout4 0 out4 1m
iout5 0 out5 1m
cw3 out3 0 50f
cw4 out4 0 50f
cw5 out5 0 50f

.options method=gear reltol=1e-4
.tran 0.1n 1.2u 0 1n

.control
run
let vmid = v(avdd)[10]/2
meas tran m_tcl when v(clamp)=vmid fall=1
meas tran m_tcr when v(cl_in)=0.5 fall=1
meas tran m_qout integ i(vout) from=150n to=1u
meas tran m_qvcm integ i(vvcm) from=150n to=1u
meas tran m_qx1 integ i(vx1) from=150n to=1u
meas tran m_qv1 integ i(vv1) from=150n to=1u
meas tran m_qx2 integ i(vx2) from=150n to=1u
meas tran m_qv2 integ i(vv2) from=150n to=1u
let q_out_fc = m_qout*1e15
let q_vcm_fc = m_qvcm*1e15
let q_x1_fc = m_qx1*1e15
let q_v1_fc = m_qv1*1e15
let q_x2_fc = m_qx2*1e15
let q_v2_fc = m_qv2*1e15
let t_release_ns = (m_tcl - m_tcr)*1e9
echo "t_release_ns = $&t_release_ns"
echo "q_out_fc = $&q_out_fc"
echo "q_vcm_fc = $&q_vcm_fc"
echo "q_x1_fc = $&q_x1_fc"
echo "q_v1_fc = $&q_v1_fc"
echo "q_x2_fc = $&q_x2_fc"
echo "q_v2_fc = $&q_v2_fc"

meas tran m_ileak avg i(vout2) from=1.1u to=1.2u
meas tran m_ileakv avg i(vv12) from=1.1u to=1.2u
let i_leak_out_na = abs(m_ileak)*1e9
let i_leak_v1_na = abs(m_ileakv)*1e9
echo "i_leak_out_na = $&i_leak_out_na"
echo "i_leak_v1_na = $&i_leak_v1_na"

meas tran m_v3 find v(out3) at=1.1u
meas tran m_c3 find v(vcm3) at=1.1u
meas tran m_v4 find v(out4) at=1.1u
meas tran m_v5 find v(out5) at=1.1u
let ron_out_ohm = (m_v3 - m_c3)/1m
let ron_1v5_ohm = (m_v4 - 1.5)/1m
let ron_1v8_ohm = (m_v5 - 1.8)/1m
echo "ron_out_ohm = $&ron_out_ohm"
echo "ron_1v5_ohm = $&ron_1v5_ohm"
echo "ron_1v8_ohm = $&ron_1v8_ohm"
rusage time
.endc
.end

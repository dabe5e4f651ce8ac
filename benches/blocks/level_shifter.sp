level_shifter block bench: delays, static current, safe state after an avdd ramp with dvdd absent

* normal supplies, one pulse through each variant into 200 fF
vdl dvdd 0 {vdd_logic}
vav avdd 0 {vdd}
vin in_src 0 pwl(0 0 20n 0 21n {vdd_logic} 120n {vdd_logic} 121n 0 25u 0 25.001u {vdd_logic})
rin in_src in_pin 50
xb in_buf in_pin dvdd 0 sg13g2_buf_1
xbh inh_buf in_pin dvdd 0 sg13g2_buf_1
xls in_buf out outb dvdd avdd 0 level_shifter
xlh inh_buf outh outhb dvdd avdd 0 level_shifter_high
cl out 0 200f
clb outb 0 10f
clh outh 0 200f
clhb outhb 0 10f

* dvdd absent, avdd ramps in 10 us and in 100 ns
vd0 dvdd0 0 0
vslow avdd_slow 0 pwl(0 0 10u {vdd})
vfast avdd_fast 0 pwl(0 0 100n {vdd})
rin0 in0_pin 0 50
xb0 in0_buf in0_pin dvdd0 0 sg13g2_buf_1
xls0 in0_buf safe_slow safe_slow_b dvdd0 avdd_slow 0 level_shifter
xls1 in0_buf safe_fast safe_fast_b dvdd0 avdd_fast 0 level_shifter
xlh0 in0_buf safeh_slow safeh_slow_b dvdd0 avdd_slow 0 level_shifter_high
xlh1 in0_buf safeh_fast safeh_fast_b dvdd0 avdd_fast 0 level_shifter_high
cs0 safe_slow 0 200f
cs1 safe_fast 0 200f
cs2 safeh_slow 0 200f
cs3 safeh_fast 0 200f

.options method=gear reltol=1e-4
.tran 0.1n 40u 0 20n

.control
run
let hl = v(dvdd)[10]/2
let ha = v(avdd)[10]/2
meas tran m_tr trig v(in_pin) val=hl rise=1 targ v(out) val=ha rise=1
meas tran m_tf trig v(in_pin) val=hl fall=1 targ v(out) val=ha fall=1
meas tran m_thr trig v(in_pin) val=hl rise=1 targ v(outh) val=ha rise=1
meas tran m_thf trig v(in_pin) val=hl fall=1 targ v(outh) val=ha fall=1
let tpd_rise_ns = m_tr*1e9
let tpd_fall_ns = m_tf*1e9
let tpd_high_rise_ns = m_thr*1e9
let tpd_high_fall_ns = m_thf*1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_high_rise_ns = $&tpd_high_rise_ns"
echo "tpd_high_fall_ns = $&tpd_high_fall_ns"

* static current of both variants together, the larger of input low and input high
meas tran m_ilo avg i(vav) from=10u to=20u
meas tran m_ihi avg i(vav) from=30u to=40u
let i_static_na = abs(m_ilo)*1e9
if abs(m_ihi)*1e9 > i_static_na
  let i_static_na = abs(m_ihi)*1e9
end
echo "i_static_na = $&i_static_na"

* worst output seen after the ramps, out low for level_shifter and high for the other
meas tran m_s0 max v(safe_slow) from=10u to=40u
meas tran m_s1 max v(safe_fast) from=1u to=40u
meas tran m_h0 min v(safeh_slow) from=10u to=40u
meas tran m_h1 min v(safeh_fast) from=1u to=40u
let safe_out_v = m_s0
if m_s1 > safe_out_v
  let safe_out_v = m_s1
end
let safe_out_high_v = m_h0
if m_h1 < safe_out_high_v
  let safe_out_high_v = m_h1
end
echo "safe_out_v = $&safe_out_v"
echo "safe_out_high_v = $&safe_out_high_v"
rusage time
.endc
.end

wake_sequence: enable to bias_en, sw_en, drive_en and clamp release, logic in d_cosim through the kit buffers

.include $ROOT/benches/clock.sp
.param tclk=177.154195n

* supplies and stimulus
vdl vdl 0 {vdd_logic}
xclk clk logic_clock period={tclk}
ven enable_source 0 pwl(0 0 2u 0 2.001u {vdd_logic})
ren enable_source enable 50

* logic
abridge_in [clk enable] [clk_d enable_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p

alogic [clk_d enable_d] [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_stimulus.vvp"]

abridge_out [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d]
+ [data_in dac_clk_in sw_en_in bias_en_in drive_en_in clamp_in sample_load stepped] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=100p t_fall=100p

* output buffers, 10 fF of wire each until the level shifters load them
xdata data data_in vdl 0 sg13g2_buf_1
xdac_clk dac_clk dac_clk_in vdl 0 sg13g2_buf_1
xsw_en sw_en sw_en_in vdl 0 sg13g2_buf_1
xbias_en bias_en bias_en_in vdl 0 sg13g2_buf_1
xdrive_en drive_en drive_en_in vdl 0 sg13g2_buf_1
xclamp clamp clamp_in vdl 0 sg13g2_buf_1
cdata data 0 10f
cdac_clk dac_clk 0 10f
csw_en sw_en 0 10f
cbias_en bias_en 0 10f
cdrive_en drive_en 0 10f
cclamp clamp 0 10f

.control
save v(vdl) v(enable) v(data) v(dac_clk) v(sw_en) v(bias_en) v(drive_en) v(clamp)
tran 1n 20u
let half = v(vdl)[0] / 2
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_sw when v(sw_en)=$&half rise=1
meas tran t_drive when v(drive_en)=$&half rise=1
meas tran t_release when v(clamp)=$&half fall=1
let t_bias_en_us = (t_bias - t_enable) * 1e6
let t_sw_en_us = (t_sw - t_enable) * 1e6
let t_drive_en_us = (t_drive - t_enable) * 1e6
let t_clamp_release_us = (t_release - t_enable) * 1e6
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_sw_en_us = $&t_sw_en_us"
echo "t_drive_en_us = $&t_drive_en_us"
echo "t_clamp_release_us = $&t_clamp_release_us"

* edges in the 10 us before the clamp releases, near 15.2 us
let window = (time ge 5u) * (time lt 15u)
let last = length(time) - 1
let before_last = last - 1
let high_data = v(data) gt half
let high_clock = v(dac_clk) gt half
let step_data = abs(high_data[1,$&last] - high_data[0,$&before_last]) * window[1,$&last]
let step_clock = abs(high_clock[1,$&last] - high_clock[0,$&before_last]) * window[1,$&last]
let data_edges = mean(step_data) * length(step_data)
let dac_clk_edges = mean(step_clock) * length(step_clock)
echo "data_edges = $&data_edges"
echo "dac_clk_edges = $&dac_clk_edges"
.endc

.end

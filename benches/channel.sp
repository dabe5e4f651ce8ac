channel: whole channel from power-down, wake-up, mid-scale, half-scale step

.include $ROOT/circuits/audiodac.sp
.include $ROOT/benches/board.sp
.include $ROOT/benches/clock.sp

xboard avdd dvdd vrefp vrefn vcm out board

.param tclk=177.154195n

* clock and enable, 50 ohm and 1 ns edges
xclk clk logic_clock period={tclk}
ven enable_s 0 pwl(0 0 2u 0 2.001u {vdd_logic})
ren enable_s enable 50

* logic with its sample source, code step at the first clock from 53.418 us, four
* idle periods after the settled window may start
abridge_in [clk enable] [clk_d enable_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p
alogic [clk_d enable_d] [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_stimulus.vvp"]
abridge_out [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d]
+ [data dac_clk sw_en bias_en drive_en clamp sample_load stepped] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=100p t_fall=100p

xdut avdd dvdd 0 vrefp vrefn vcm out data dac_clk sw_en bias_en drive_en clamp audiodac

* XSPICE bridges would otherwise cut trtol to 1 and triple the run time. A trtol
* of 14 took a third fewer points, but with the pinned clock 4 of 20 runs then
* stopped at a switch edge with the time step too small, so the deck keeps the
* usual 7. Trapezoidal integration takes about a third fewer points than gear.
* rshunt ties the nodes that power-down leaves floating, without which the
* operating point fails at ss_cold.
.options xtrtol=7 reltol=1e-3 method=trap rshunt=1e12

.control
set num_threads=1
save v(out) v(enable) v(stepped) v(avdd) v(dvdd) i(v.xboard.vavdd) i(v.xboard.vdvdd)
* The step mean ends 100 us after the code step near 53.42 us.
tran 20n 154u

* edges
let half = v(dvdd)[0] / 2
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_step when v(stepped)=$&half rise=1
* The settled value is the mean over four whole 1010 periods, which the
* noiseless transient needs no more than. It starts at least 50 us after
* enable, so that any wake-up the row allows can be judged.
let t_settle_from = t_step - 8 * 177.154195e-9
let t_mean_from = t_step + 90u
let t_mean_to = t_step + 100u

* settled mid-scale and the step
meas tran v_settled avg v(out) from=$&t_settle_from to=$&t_step
meas tran v_stepped avg v(out) from=$&t_mean_from to=$&t_mean_to
let step_v = v_stepped - v_settled

* wake-up, last excursion beyond 1 mV before the step, and the pop
let deviation = abs(v(out) - v_settled)
let awake = (time gt t_enable) * (time lt t_step)
let outside = (deviation gt 1m) * awake
let t_last = vecmax(time * outside)
let t_wake_us = (t_last - t_enable) * 1e6
let pop_mv = vecmax(deviation * awake) * 1e3

if t_settle_from lt t_enable + 50u
  echo "error: settled window starts $&t_settle_from s, under 50 us after enable"
  let window_early = no_such_vector
end

* A wake-up still running in the settled-value window would make every figure
* wrong, so the run stops there with an error instead of printing them.
if t_last gt t_settle_from
  echo "error: wake-up not over at $&t_settle_from s, last 1 mV excursion at $&t_last s"
  let wake_unsettled = no_such_vector
end

* supply power at mid-scale
meas tran i_avdd avg i(v.xboard.vavdd) from=$&t_settle_from to=$&t_step
meas tran i_dvdd avg i(v.xboard.vdvdd) from=$&t_settle_from to=$&t_step
let power_mw = -(i_avdd * v(avdd)[0] + i_dvdd * v(dvdd)[0]) * 1e3

echo "t_wake_us = $&t_wake_us"
echo "pop_mv = $&pop_mv"
echo "power_mw = $&power_mw"
echo "step_v = $&step_v"

* waveform for the datasheet plot
linearize v(out) v(enable)
wrdata channel_out.txt v(out) v(enable)
rusage time
.endc
.end

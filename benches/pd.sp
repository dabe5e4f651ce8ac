pd: power-down current with the logic clocked and enable low, then with dvdd absent
* Two copies. The first has its logic running with enable low. The second has
* no logic supply and its avdd ramps up from zero, so its shifters must find
* their safe states alone.

.include $ROOT/circuits/audiodac.sp
.include $ROOT/benches/board.sp
.include $ROOT/benches/clock.sp
.param tclk=177.154195n

* copy with the logic powered
xboard avdd dvdd vrefp vrefn vcm out board
xclk clk logic_clock period={tclk}
ven enable_s 0 0
ren enable_s enable 50
abridge_in [clk enable] [clk_d enable_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p
alogic [clk_d enable_d] [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_stimulus.vvp"]
abridge_out [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d]
+ [data dac_clk sw_en bias_en drive_en clamp sample_load stepped] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=100p t_fall=100p
xdut avdd dvdd 0 vrefp vrefn vcm out data dac_clk sw_en bias_en drive_en clamp audiodac

* copy with dvdd absent, avdd ramped over 10 us; the unpowered logic holds its outputs at 0 V
vavdd0 avdd0 0 pwl(0 0 10u {vdd})
vdvdd0 dvdd0 0 0
xrefs0 vrefp0 vrefn0 vcm0 out0 board_refs
xdut0 avdd0 dvdd0 0 vrefp0 vrefn0 vcm0 out0 0 0 0 0 0 0 audiodac

.control
set num_threads=1
save i(v.xboard.vavdd) i(vavdd0) v(xdut0.clamp_h) v(xdut0.bias_h) v(xdut0.en_h)
* The logic holds every output still with enable low, so nothing between the
* clock edges asks for steps under 100 ns.
tran 100n 40u
meas tran i_run avg i(v.xboard.vavdd) from=30u to=40u
meas tran i_off avg i(vavdd0) from=30u to=40u
let i_avdd_ua = -i_run * 1e6
echo "i_avdd_ua = $&i_avdd_ua"
let i_avdd_ua = -i_off * 1e6
echo "i_avdd_ua = $&i_avdd_ua"
meas tran clamp_v avg v(xdut0.clamp_h) from=30u to=40u
meas tran bias_en_v avg v(xdut0.bias_h) from=30u to=40u
meas tran sw_en_v avg v(xdut0.en_h) from=30u to=40u
rusage time
.endc
.end

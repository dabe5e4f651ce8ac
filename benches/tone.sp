tone: whole channel playing a tone through the landed logic, output and bit stream to files

.include $ROOT/circuits/audiodac.sp
.include $ROOT/benches/board.sp
.include $ROOT/benches/clock.sp

xboard avdd dvdd vrefp vrefn vcm out board

.param tclk=177.154195n

* clock and enable, 50 ohm and 1 ns edges
xclk clk logic_clock period={tclk}
ven enable_s 0 pwl(0 0 2u 0 2.001u {vdd_logic})
ren enable_s enable 50

* logic with its sample source in tone mode, 6.3 kHz at -3 dBFS
* 6.3 kHz is seven samples a period, so 1792 clock periods hold two whole
* periods, the shortest record that keeps the third harmonic in band.
abridge_in [clk enable] [clk_d enable_d] to_digital
.model to_digital adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p
alogic [clk_d enable_d] [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d] logic
.model logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/channel_stimulus.vvp" "+tone_hz=6300" "+tone_dbfs=-3" "+tone_bits"]
abridge_out [data_d dac_clk_d sw_en_d bias_en_d drive_en_d clamp_d sample_load_d stepped_d]
+ [data dac_clk sw_en bias_en drive_en clamp sample_load stepped] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic} t_rise=100p t_fall=100p

xdut avdd dvdd 0 vrefp vrefn vcm out data dac_clk sw_en bias_en drive_en clamp audiodac

* integration, the setting under test
* tools/tone_config.py writes a copy of this deck for each setting by replacing
* this one line, so the setting stays on a single line.
.options method=trap reltol=1e-4 xtrtol=7 rshunt=1e12

.control
set num_threads=1
set numdgt=12
save v(out)
* Until about 90 us the output departs from its bit stream's response through
* an ideal double pole by up to 1.1 mV, as the real-number model's does, so
* the output is kept from 140 us and the last two tone periods, 317.5 us,
* begin at 162.5 us.
tran 20n 480u 140u
wrdata tone_out.txt v(out)
rusage time
rusage tranpoints
.endc
.end

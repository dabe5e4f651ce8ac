dac_switch charge: charge into R1 for each pair of successive bits, and the charge error
* The drawn switch is driven as in the channel, with the data pattern 1100
* repeated so that every pair of bits occurs once in four clock periods. The
* charge error Q01 + Q10 - Q00 - Q11 is what a non-return-to-zero switch adds
* to each transition, and it sets the channel's second harmonic.
.include $ROOT/benches/board.sp
.param period=177.154n
.param t0=20n
.param vcm={vdd/2}

* reference tracks from the macro's pins to the switch, as drawn
* The extraction gives no resistance, so each side's track is put in here with
* the figure that layout/audiodac.py computes from its squares and cuts and
* checks against these lines when it draws the macro.
.param rtrack_p=7.15
.param rtrack_n=7.15

* supplies, references as on the board, virtual ground at vcm
vdl dvdd 0 {vdd_logic}
vav avdd 0 {vdd}
xrefs vrefp_pin vrefn_pin vcm_pin load board_refs
rtp vrefp_pin vrefp {rtrack_p}
rtn vrefn_pin vrefn {rtrack_n}
vvg vg 0 {vcm}

* logic drive, 50 ohm and 1 ns edges, data launched 2 ns after the clock rises
* The pattern starts one period late, so that the first edge retimes a low bit
* at every corner.
vck ck_src 0 pulse(0 {vdd_logic} {t0} 1n 1n {period/2-1n} {period})
vdt dt_src 0 pulse(0 {vdd_logic} {t0+2n+period} 1n 1n {2*period-1n} {4*period})
ven en_src 0 pwl(0 0 5n 0 6n {vdd_logic})
rck ck_src ck_in 50
rdt dt_src dt_in 50
ren en_src en_in 50
xbck ck_buf ck_in dvdd 0 sg13g2_buf_1
xbdt dt_buf dt_in dvdd 0 sg13g2_buf_1
xben en_buf en_in dvdd 0 sg13g2_buf_1
xlck ck_buf clk clk_b dvdd avdd 0 level_shifter
xldt dt_buf data data_b dvdd avdd 0 level_shifter
xlen en_buf en en_b dvdd avdd 0 level_shifter

* switch, route and R1 into the virtual ground; vq reads the current into R1
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd 0 dac_switch
cw_sw sw 0 50f
vq sw r1in 0
xr1a r1in r1a 0 rppd w=2u l=139.37u
xr1b r1a  r1b 0 rppd w=2u l=139.37u
xr1c r1b  r1c 0 rppd w=2u l=139.37u
xr1d r1c  vg  0 rppd w=2u l=139.37u

* The charge error is 1e-5 of a period's charge. Gear at reltol 1e-4 puts a
* false charge of 0.1 to 0.2 fC on every transition, and so does a maximum step
* alone, so the step follows a tight local error (trtol 1).
.options method=trap reltol=1e-5 trtol=1
.tran 1n 1.0u 0 1n

.control
set num_threads=1
set numdgt=12
save clk_b sw vq#branch avdd
run
let vmid = v(avdd)[10] / 2
let iq = vq#branch

* switch edges 2 to 6 bound the four periods measured, bits 1 1 0 0 from edge 2
meas tran edge2 when v(clk_b)=vmid rise=2
meas tran edge3 when v(clk_b)=vmid rise=3
meas tran edge4 when v(clk_b)=vmid rise=4
meas tran edge5 when v(clk_b)=vmid rise=5
meas tran edge6 when v(clk_b)=vmid rise=6
meas tran charge_01 integ iq from=edge2 to=edge3
meas tran charge_11 integ iq from=edge3 to=edge4
meas tran charge_10 integ iq from=edge4 to=edge5
meas tran charge_00 integ iq from=edge5 to=edge6

* make delays at the rising and falling edges of sw
meas tran cross_rise when v(sw)=vmid rise=1 from=edge2
meas tran cross_fall when v(sw)=vmid fall=1 from=edge4
let t_rise_ps = (cross_rise - edge2) * 1e12
let t_fall_ps = (cross_fall - edge4) * 1e12
let skew_ps = t_rise_ps - t_fall_ps
let measured_period_ns = (edge6 - edge2) / 4 * 1e9

* a side that did not switch in its period would make every charge wrong
let late_ps = 20000
if t_rise_ps gt late_ps
  echo "error: sw did not rise within 20 ns of edge 2"
end
if t_fall_ps gt late_ps
  echo "error: sw did not fall within 20 ns of edge 4"
end
let charge_00_pc = charge_00 * 1e12
let charge_01_pc = charge_01 * 1e12
let charge_10_pc = charge_10 * 1e12
let charge_11_pc = charge_11 * 1e12
let charge_error_fc = (charge_01 + charge_10 - charge_00 - charge_11) * 1e15
echo "charge_00_pc = $&charge_00_pc"
echo "charge_01_pc = $&charge_01_pc"
echo "charge_10_pc = $&charge_10_pc"
echo "charge_11_pc = $&charge_11_pc"
echo "charge_error_fc = $&charge_error_fc"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "skew_ps = $&skew_ps"
echo "measured_period_ns = $&measured_period_ns"
rusage time
.endc
.end

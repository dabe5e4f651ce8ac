model switch: charge into R1 for each pair of successive bits, and the make delays
* The drawn switch is driven as in the skew bench, with the data pattern
* 1100 repeated so that every pair of bits occurs once in four clock periods.
.param period=177.154n
.param t0=20n
.param vcm={vdd/2}

* supplies, references and virtual ground
vdl dvdd 0 {vdd_logic}
vav avdd 0 {vdd}
vrp vrefp_src 0 {vcm+1}
vrn vrefn_src 0 {vcm-1}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10
vvg vg 0 {vcm}

* logic drive, 50 ohm and 1 ns edges, data launched 2 ns after the clock rises
vck ck_src 0 pulse(0 {vdd_logic} {t0} 1n 1n {period/2-1n} {period})
vdt dt_src 0 pulse(0 {vdd_logic} {t0+2n} 1n 1n {2*period-1n} {4*period})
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

.options method=gear reltol=1e-4
.tran 0.05n 1.6u 0 0.2n

.control
set num_threads=1
set numdgt=12
save clk_b sw vq#branch avdd
run
let vmid = v(avdd)[10] / 2
let iq = vq#branch

* switch edges 5 to 9 bound the four periods measured; bits 1 1 0 0 from edge 5
meas tran edge5 when v(clk_b)=vmid rise=5
meas tran edge6 when v(clk_b)=vmid rise=6
meas tran edge7 when v(clk_b)=vmid rise=7
meas tran edge8 when v(clk_b)=vmid rise=8
meas tran edge9 when v(clk_b)=vmid rise=9
meas tran charge_01 integ iq from=edge5 to=edge6
meas tran charge_11 integ iq from=edge6 to=edge7
meas tran charge_10 integ iq from=edge7 to=edge8
meas tran charge_00 integ iq from=edge8 to=edge9

* make delays at the rising and falling edges of sw
meas tran cross_rise when v(sw)=vmid rise=1 from=edge5
meas tran cross_fall when v(sw)=vmid fall=1 from=edge7
let t_rise_ps = (cross_rise - edge5) * 1e12
let t_fall_ps = (cross_fall - edge7) * 1e12
let skew_ps = t_rise_ps - t_fall_ps
let measured_period_ns = (edge9 - edge5) / 4 * 1e9
let charge_00_pc = charge_00 * 1e12
let charge_01_pc = charge_01 * 1e12
let charge_10_pc = charge_10 * 1e12
let charge_11_pc = charge_11 * 1e12
print charge_00_pc
print charge_01_pc
print charge_10_pc
print charge_11_pc
print t_rise_ps
print t_fall_ps
print skew_ps
print measured_period_ns
.endc
.end

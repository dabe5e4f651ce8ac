dac_switch edge skew: rise minus fall delay at sw from the retiming clock edge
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
vdt dt_src 0 pulse(0 {vdd_logic} {t0+2n} 1n 1n {period-1n} {2*period})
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

* switch under test, R1 into the virtual ground
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd 0 dac_switch
xr1a sw  r1a 0 rppd w=2u l=139.37u
xr1b r1a r1b 0 rppd w=2u l=139.37u
xr1c r1b r1c 0 rppd w=2u l=139.37u
xr1d r1c vg  0 rppd w=2u l=139.37u

* route from the switch to R1 in the core
cw_sw sw 0 50f

.options method=gear reltol=1e-4
.tran 0.1n 0.5u 0 0.5n

.control
save clk_b sw avdd
run
let vmid = v(avdd)[10]/2
let vcmv = vmid

* delays from the rising edges of clk_b in cycles 2 and 3, one of each direction
meas tran m_tck1 when v(clk_b)=vmid rise=2
meas tran m_tck2 when v(clk_b)=vmid rise=3
meas tran m_tsw1 when v(sw)=vcmv cross=1 from=m_tck1
meas tran m_tsw2 when v(sw)=vcmv cross=1 from=m_tck2
meas tran m_sw1 find v(sw) at=m_tsw1+10n
let d1 = m_tsw1 - m_tck1
let d2 = m_tsw2 - m_tck2
if m_sw1 > vcmv
  let t_rise = d1
  let t_fall = d2
else
  let t_rise = d2
  let t_fall = d1
end
let skew_ps = (t_rise - t_fall)*1e12
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "skew_ps = $&skew_ps"
.endc
.end

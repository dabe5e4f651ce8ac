dac_switch block bench: skew, on-resistance, charge per edge, gap, supply current and the open state
.param period=177.154n
.param t0=20n
.param vcm={vdd/2}

* supplies, references and virtual ground
vdl dvdd 0 {vdd_logic}
vav avdd 0 {vdd}
vsw avdd_sw 0 {vdd}
vcm vcm_src 0 {vcm}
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
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd_sw 0 dac_switch
xr1a sw  r1a 0 rppd w=2u l=139.37u
xr1b r1a r1b 0 rppd w=2u l=139.37u
xr1c r1b r1c 0 rppd w=2u l=139.37u
xr1d r1c vg  0 rppd w=2u l=139.37u
cw_sw sw 0 50f
cw_clk clk 0 10f
cw_clkb clk_b 0 10f
cw_data data 0 10f
cw_datab data_b 0 10f
cw_en en 0 10f
cw_enb en_b 0 10f

* two more switches held high and low for on-resistance, with their own shifters
vhi hi_src 0 {vdd_logic}
rhi hi_src hi_in 50
rlo lo_in 0 50
xbhi hi_buf hi_in dvdd 0 sg13g2_buf_1
xblo lo_buf lo_in dvdd 0 sg13g2_buf_1
xbck2 ck2_buf ck_in dvdd 0 sg13g2_buf_1
xben2 en2_buf en_in dvdd 0 sg13g2_buf_1
xlhi hi_buf hi hi_b dvdd avdd 0 level_shifter
xllo lo_buf lo lo_b dvdd avdd 0 level_shifter
xlck2 ck2_buf clk2 clk2_b dvdd avdd 0 level_shifter
xlen2 en2_buf en2 en2_b dvdd avdd 0 level_shifter
xswp hi hi_b clk2 clk2_b en2 en2_b vrefp2 vrefn2 swp avdd 0 dac_switch
xswn lo lo_b clk2 clk2_b en2 en2_b vrefp2 vrefn2 swn avdd 0 dac_switch
rrp2 vrefp_src vrefp2 10
rrn2 vrefn_src vrefn2 10

* a fourth switch with en low and its inputs static, sw on R1 to its own virtual ground
vpd avdd_pd 0 {vdd}
vrp3 vrefp3 0 {vcm+1}
vrn3 vrefn3 0 {vcm-1}
vvg3 vg3 0 {vcm}
xswo hi hi_b lo lo_b lo lo_b vrefp3 vrefn3 swo avdd_pd 0 dac_switch
xr3a swo r3a 0 rppd w=2u l=139.37u
xr3b r3a r3b 0 rppd w=2u l=139.37u
xr3c r3b r3c 0 rppd w=2u l=139.37u
xr3d r3c vg3 0 rppd w=2u l=139.37u
cw_swo swo 0 50f

* 1 mA test current from 1.2 us, into the n side and out of the p side
itp swp 0 pwl(0 0 1.2u 0 1.21u 1m)
itn 0 swn pwl(0 0 1.2u 0 1.21u 1m)

.options method=gear reltol=1e-4
.tran 0.1n 1.5u 0 0.2n

.control
run
let vmid = v(avdd)[10]/2
let vcmv = v(vcm_src)[10]

* edge delays from the rising edge of clk_b, cycles 4 and 5
meas tran m_tck1 when v(clk_b)=vmid rise=4
meas tran m_tck2 when v(clk_b)=vmid rise=5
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

* break-before-make gap between the switch gates at mid-swing
meas tran m_ngf when v(xsw.ng)=vmid fall=1 from=m_tck1
meas tran m_pgf when v(xsw.pg)=vmid fall=1 from=m_ngf
meas tran m_pgr when v(xsw.pg)=vmid rise=1 from=m_tck1
meas tran m_ngr when v(xsw.ng)=vmid rise=1 from=m_pgr
let gap_rise_ns = (m_pgf - m_ngf)*1e9
let gap_fall_ns = (m_ngr - m_pgr)*1e9
let gap_ns = gap_rise_ns
if gap_fall_ns < gap_ns
  let gap_ns = gap_fall_ns
end
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_ns = $&gap_ns"

* charge into the virtual ground beyond an ideal step at the crossing, per edge
meas tran m_ilo1 avg i(vvg) from=m_tsw1-30n to=m_tsw1-5n
meas tran m_ihi1 avg i(vvg) from=m_tsw2-30n to=m_tsw2-5n
meas tran m_ilo2 avg i(vvg) from=m_tsw2+60n to=m_tsw2+85n
meas tran m_q1 integ i(vvg) from=m_tsw1-5n to=m_tsw1+60n
meas tran m_q2 integ i(vvg) from=m_tsw2-5n to=m_tsw2+60n
let q1 = m_q1 - (m_ilo1*5n + m_ihi1*60n)
let q2 = m_q2 - (m_ihi1*5n + m_ilo2*60n)
if m_sw1 > vcmv
  let q_rise = -q1
  let q_fall = -q2
else
  let q_rise = -q2
  let q_fall = -q1
end
let q_rise_pc = q_rise*1e12
let q_fall_pc = q_fall*1e12
let q_edge_pc = (q_rise_pc + q_fall_pc)/2
echo "q_rise_pc = $&q_rise_pc"
echo "q_fall_pc = $&q_fall_pc"
echo "q_edge_pc = $&q_edge_pc"

* supply current of the switch over two 1010 periods
meas tran m_isw avg i(vsw) from=m_tck1 to=m_tck1+4*177.154n
let i_avdd_ua = -m_isw*1e6
echo "i_avdd_ua = $&i_avdd_ua"

* on-resistance from the 1 mA step
meas tran m_vp0 find v(swp) at=1.19u
meas tran m_vp1 find v(swp) at=1.3u
meas tran m_rp0 find v(vrefp2) at=1.19u
meas tran m_rp1 find v(vrefp2) at=1.3u
meas tran m_vn0 find v(swn) at=1.19u
meas tran m_vn1 find v(swn) at=1.3u
meas tran m_rn0 find v(vrefn2) at=1.19u
meas tran m_rn1 find v(vrefn2) at=1.3u
let ron_p_ohm = ((m_rp1 - m_vp1) - (m_rp0 - m_vp0))/1m
let ron_n_ohm = ((m_vn1 - m_rn1) - (m_vn0 - m_rn0))/1m
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"

* open state with en low, from the transient
meas tran m_iop avg i(vrp3) from=0.7u to=1.15u
meas tran m_ion avg i(vrn3) from=0.7u to=1.15u
meas tran m_ipd avg i(vpd) from=0.7u to=1.15u
meas tran m_swo avg v(swo) from=0.7u to=1.15u
meas tran m_pgo avg v(xswo.pg) from=0.7u to=1.15u
meas tran m_ngo avg v(xswo.ng) from=0.7u to=1.15u
let i_off_p_na = -m_iop*1e9
let i_off_n_na = m_ion*1e9
let i_off_na = abs(i_off_p_na)
if abs(i_off_n_na) > i_off_na
  let i_off_na = abs(i_off_n_na)
end
let sw_off_mv = (m_swo - vcmv)*1e3
let pg_off_mv = (v(avdd_pd)[10] - m_pgo)*1e3
let ng_off_mv = m_ngo*1e3
let i_pd_na = -m_ipd*1e9
echo "i_off_p_na = $&i_off_p_na"
echo "i_off_n_na = $&i_off_n_na"
echo "i_off_na = $&i_off_na"
echo "sw_off_mv = $&sw_off_mv"
echo "pg_off_mv = $&pg_off_mv"
echo "ng_off_mv = $&ng_off_mv"
echo "i_pd_na = $&i_pd_na"
.endc
.end

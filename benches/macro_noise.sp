macro noise: in-band output noise of the whole macro, driven at its pins, data high, then low
* ngspice has no periodic noise analysis, so each switch state is a .noise run
* about its own operating point, as in benches/noise.sp. Two copies of the
* macro, each on its own board, hold the two states.

.include $ROOT/benches/board.sp

* logic pins, enabled and driving, clamp open, clock held low
.subckt running_pins data dac_clk sw_en bias_en drive_en clamp data_level=0
vdata     data     0 {data_level*vdd_logic}
vdac_clk  dac_clk  0 0
vsw_en    sw_en    0 {vdd_logic}
vbias_en  bias_en  0 {vdd_logic}
vdrive_en drive_en 0 {vdd_logic}
vclamp    clamp    0 0
.ends running_pins

* data high
xboard_high avdd_high dvdd_high vrefp_high vrefn_high vcm_high out_high board
xpins_high data_high clk_high sw_en_high bias_en_high drive_en_high clamp_high running_pins data_level=1
xhigh avdd_high dvdd_high 0 vrefp_high vrefn_high vcm_high out_high
+ data_high clk_high sw_en_high bias_en_high drive_en_high clamp_high audiodac

* data low
xboard_low avdd_low dvdd_low vrefp_low vrefn_low vcm_low out_low board
xpins_low data_low clk_low sw_en_low bias_en_low drive_en_low clamp_low running_pins data_level=0
xlow avdd_low dvdd_low 0 vrefp_low vrefn_low vcm_low out_low
+ data_low clk_low sw_en_low bias_en_low drive_en_low clamp_low audiodac

* reference input for the analysis only, not connected to the macro
vnoise_in nin 0 dc 0 ac 1
rnoise_in nin 0 1k

* running state of each copy, on the flat extraction's node names
* With the clock stopped the retiming flop is bistable, and only these hints
* choose its state. They hold only where the first Newton search converges,
* since gmin and source stepping restart the macro from zero and lose the
* state. From the latch and flop nodes alone that search found no operating
* point at tt, so the hints give the whole running state, the logic at its
* rails and the analog nodes near their levels at tt.

* running state, data high
* shifter latches
.nodeset v(xhigh.xls_data_a)=0 v(xhigh.xls_data_b)={vdd} v(xhigh.xls_clk_a)={vdd}
+ v(xhigh.xls_clk_b)=0 v(xhigh.xls_sw_a)=0 v(xhigh.xls_sw_b)={vdd} v(xhigh.xls_bias_a)=0
+ v(xhigh.xls_bias_b)={vdd} v(xhigh.xls_drive_a)=0 v(xhigh.xls_drive_b)={vdd}
+ v(xhigh.xls_clamp_a)={vdd} v(xhigh.xls_clamp_b)=0
* shifter input inverters
.nodeset v(xhigh.xls_data_inb)=0 v(xhigh.xls_clk_inb)={vdd_logic} v(xhigh.xls_sw_inb)=0
+ v(xhigh.xls_bias_inb)=0 v(xhigh.xls_drive_inb)=0 v(xhigh.xls_clamp_inb)={vdd_logic}
* shifter outputs
.nodeset v(xhigh.data_h)={vdd} v(xhigh.data_hb)=0 v(xhigh.clk_h)=0 v(xhigh.clk_hb)={vdd}
+ v(xhigh.en_h)={vdd} v(xhigh.en_hb)=0 v(xhigh.bias_h)={vdd} v(xhigh.bias_hb)=0
+ v(xhigh.drive_h)={vdd} v(xhigh.drive_hb)=0 v(xhigh.clamp_h)=0 v(xhigh.clamp_hb)={vdd}
* retiming flop
.nodeset v(xhigh.xcore_xsw_m1)={vdd} v(xhigh.xcore_xsw_m2)=0 v(xhigh.xcore_xsw_m3)={vdd}
+ v(xhigh.xcore_xsw_s1)=0 v(xhigh.xcore_xsw_s3)=0 v(xhigh.xcore_xsw_d)={vdd} v(xhigh.xcore_xsw_db)=0
* flop clock and gap delay
.nodeset v(xhigh.xcore_xsw_ckn)=0 v(xhigh.xcore_xsw_ck)={vdd} v(xhigh.xcore_xsw_gr)=0
+ v(xhigh.xcore_xsw_rc)=0 v(xhigh.xcore_xsw_rcb)={vdd} v(xhigh.xcore_xsw_dlb)=0
+ v(xhigh.xcore_xsw_ph)={vdd} v(xhigh.xcore_xsw_ph1)={vdd-0.6}
* switch drivers
.nodeset v(xhigh.xcore_xsw_pa)=0 v(xhigh.xcore_xsw_pa1)=0 v(xhigh.xcore_xsw_pa2)=0
+ v(xhigh.xcore_xsw_pb)={vdd} v(xhigh.xcore_xsw_pg)=0 v(xhigh.xcore_xsw_na)={vdd}
+ v(xhigh.xcore_xsw_na1)=0 v(xhigh.xcore_xsw_na2)={vdd-0.6} v(xhigh.xcore_xsw_ng)=0
* filter nodes
.nodeset v(xhigh.xcore_sw)={vdd/2+1} v(xhigh.x1)={vdd/2} v(xhigh.v1)={vdd/2} v(xhigh.x2)={vdd/2}
+ v(xhigh.xcore_x3)={vdd/2} v(xhigh.xcore_v3)={vdd/2-1}
* op-amp bias lines
.nodeset v(xhigh.ib1)={vdd-0.95} v(xhigh.ib2)={vdd-0.95} v(xhigh.ib3)={vdd-0.95}
+ v(xhigh.io1)={vdd-0.8} v(xhigh.io2)={vdd-0.9} v(xhigh.io3)={vdd-0.8}
* op-amps
.nodeset v(xhigh.xcore_xoa1_tail)={vdd/2+0.65} v(xhigh.xcore_xoa1_n1)=0.8
+ v(xhigh.xcore_xoa1_n2)=0.75 v(xhigh.xcore_xoa1_cc)=0.75 v(xhigh.xcore_xoa1_ps7)={vdd}
+ v(xhigh.xcore_xoa1_ns6)=0 v(xhigh.xcore_xoa1_pr)={vdd-0.5} v(xhigh.xcore_xoa1_nrep)=0
.nodeset v(xhigh.xcore_xoa2_tail)={vdd/2+0.65} v(xhigh.xcore_xoa2_n1)=0.8
+ v(xhigh.xcore_xoa2_n2)=0.75 v(xhigh.xcore_xoa2_cc)=0.75 v(xhigh.xcore_xoa2_ps7)={vdd}
+ v(xhigh.xcore_xoa2_ns6)=0 v(xhigh.xcore_xoa2_pr)={vdd-0.5} v(xhigh.xcore_xoa2_nrep)=0
.nodeset v(xhigh.xcore_xoa3_tail)={vdd/2+0.65} v(xhigh.xcore_xoa3_n1)=0.8
+ v(xhigh.xcore_xoa3_n2)=0.75 v(xhigh.xcore_xoa3_cc)=0.75 v(xhigh.xcore_xoa3_ps7)={vdd}
+ v(xhigh.xcore_xoa3_ns6)=0 v(xhigh.xcore_xoa3_pr)={vdd-0.5} v(xhigh.xcore_xoa3_nrep)=0
* bias
.nodeset v(xhigh.xbias_nb)=0.9 v(xhigh.xbias_nc)=0.9 v(xhigh.xbias_nbo)=0.9
+ v(xhigh.xbias_pg)={vdd-1.05} v(xhigh.xbias_st)=0
* clamp drivers
.nodeset v(xhigh.xclamp_gn)=0 v(xhigh.xclamp_gn1)={vdd} v(xhigh.xclamp_gp)={vdd}
+ v(xhigh.xclamp_gp1)=0

* running state, data low
* shifter latches
.nodeset v(xlow.xls_data_a)={vdd} v(xlow.xls_data_b)=0 v(xlow.xls_clk_a)={vdd} v(xlow.xls_clk_b)=0
+ v(xlow.xls_sw_a)=0 v(xlow.xls_sw_b)={vdd} v(xlow.xls_bias_a)=0 v(xlow.xls_bias_b)={vdd}
+ v(xlow.xls_drive_a)=0 v(xlow.xls_drive_b)={vdd} v(xlow.xls_clamp_a)={vdd} v(xlow.xls_clamp_b)=0
* shifter input inverters
.nodeset v(xlow.xls_data_inb)={vdd_logic} v(xlow.xls_clk_inb)={vdd_logic} v(xlow.xls_sw_inb)=0
+ v(xlow.xls_bias_inb)=0 v(xlow.xls_drive_inb)=0 v(xlow.xls_clamp_inb)={vdd_logic}
* shifter outputs
.nodeset v(xlow.data_h)=0 v(xlow.data_hb)={vdd} v(xlow.clk_h)=0 v(xlow.clk_hb)={vdd}
+ v(xlow.en_h)={vdd} v(xlow.en_hb)=0 v(xlow.bias_h)={vdd} v(xlow.bias_hb)=0 v(xlow.drive_h)={vdd}
+ v(xlow.drive_hb)=0 v(xlow.clamp_h)=0 v(xlow.clamp_hb)={vdd}
* retiming flop
.nodeset v(xlow.xcore_xsw_m1)=0 v(xlow.xcore_xsw_m2)={vdd} v(xlow.xcore_xsw_m3)=0
+ v(xlow.xcore_xsw_s1)={vdd} v(xlow.xcore_xsw_s3)={vdd} v(xlow.xcore_xsw_d)=0
+ v(xlow.xcore_xsw_db)={vdd}
* flop clock and gap delay
.nodeset v(xlow.xcore_xsw_ckn)=0 v(xlow.xcore_xsw_ck)={vdd} v(xlow.xcore_xsw_gr)=0
+ v(xlow.xcore_xsw_rc)=0 v(xlow.xcore_xsw_rcb)={vdd} v(xlow.xcore_xsw_dlb)=0
+ v(xlow.xcore_xsw_ph)={vdd} v(xlow.xcore_xsw_ph1)={vdd-0.6}
* switch drivers
.nodeset v(xlow.xcore_xsw_pa)={vdd} v(xlow.xcore_xsw_pa1)=0 v(xlow.xcore_xsw_pa2)={vdd-0.6}
+ v(xlow.xcore_xsw_pb)=0 v(xlow.xcore_xsw_pg)={vdd} v(xlow.xcore_xsw_na)=0 v(xlow.xcore_xsw_na1)=0
+ v(xlow.xcore_xsw_na2)=0 v(xlow.xcore_xsw_ng)={vdd}
* filter nodes
.nodeset v(xlow.xcore_sw)={vdd/2-1} v(xlow.x1)={vdd/2} v(xlow.v1)={vdd/2} v(xlow.x2)={vdd/2}
+ v(xlow.xcore_x3)={vdd/2} v(xlow.xcore_v3)={vdd/2+1}
* op-amp bias lines
.nodeset v(xlow.ib1)={vdd-0.95} v(xlow.ib2)={vdd-0.95} v(xlow.ib3)={vdd-0.95} v(xlow.io1)={vdd-0.8}
+ v(xlow.io2)={vdd-0.9} v(xlow.io3)={vdd-0.8}
* op-amps
.nodeset v(xlow.xcore_xoa1_tail)={vdd/2+0.65} v(xlow.xcore_xoa1_n1)=0.8 v(xlow.xcore_xoa1_n2)=0.75
+ v(xlow.xcore_xoa1_cc)=0.75 v(xlow.xcore_xoa1_ps7)={vdd} v(xlow.xcore_xoa1_ns6)=0
+ v(xlow.xcore_xoa1_pr)={vdd-0.5} v(xlow.xcore_xoa1_nrep)=0
.nodeset v(xlow.xcore_xoa2_tail)={vdd/2+0.65} v(xlow.xcore_xoa2_n1)=0.8 v(xlow.xcore_xoa2_n2)=0.75
+ v(xlow.xcore_xoa2_cc)=0.75 v(xlow.xcore_xoa2_ps7)={vdd} v(xlow.xcore_xoa2_ns6)=0
+ v(xlow.xcore_xoa2_pr)={vdd-0.5} v(xlow.xcore_xoa2_nrep)=0
.nodeset v(xlow.xcore_xoa3_tail)={vdd/2+0.65} v(xlow.xcore_xoa3_n1)=0.8 v(xlow.xcore_xoa3_n2)=0.75
+ v(xlow.xcore_xoa3_cc)=0.75 v(xlow.xcore_xoa3_ps7)={vdd} v(xlow.xcore_xoa3_ns6)=0
+ v(xlow.xcore_xoa3_pr)={vdd-0.5} v(xlow.xcore_xoa3_nrep)=0
* bias
.nodeset v(xlow.xbias_nb)=0.9 v(xlow.xbias_nc)=0.9 v(xlow.xbias_nbo)=0.9 v(xlow.xbias_pg)={vdd-1.05}
+ v(xlow.xbias_st)=0
* clamp drivers
.nodeset v(xlow.xclamp_gn)=0 v(xlow.xclamp_gn1)={vdd} v(xlow.xclamp_gp)={vdd} v(xlow.xclamp_gp1)=0

.control
set num_threads=1
* Each noise run finds its own operating point, so each is kept as a plot of its
* own, op1 and op2, and the state is checked where its noise was taken.
option keepopinfo
noise v(out_high) vnoise_in dec 30 20 20k 1
noise v(out_low) vnoise_in dec 30 20 20k 1

* output levels and flop states
setplot op1
let out_high_v = v(out_high)
let flop_high_v = v(xhigh.xcore_xsw_d)
let high_reached = (flop_high_v gt 0.5*v(avdd_high)) and (out_high_v gt v(vcm_high))
echo "out_high_v = $&out_high_v"
echo "flop_high_v = $&flop_high_v"
setplot op2
let out_low_v = v(out_low)
let flop_low_v = v(xlow.xcore_xsw_d)
let low_reached = (flop_low_v lt 0.5*v(avdd_low)) and (out_low_v lt v(vcm_low))
echo "out_low_v = $&out_low_v"
echo "flop_low_v = $&flop_low_v"

* both states reached
* A copy whose flop or output sits on the wrong side would give a figure for
* the other state, so the run stops with an error and no figure.
if op1.high_reached eq 0 or low_reached eq 0
  echo "Error: the operating point missed a flop state, high $&op1.high_reached, low $&low_reached"
  quit 1
end

setplot noise2
let inband_uvrms = onoise_total * 1e6
echo "inband_uvrms = $&inband_uvrms"
setplot noise4
let inband_uvrms = onoise_total * 1e6
echo "inband_uvrms = $&inband_uvrms"
rusage time
.endc
.end

* audiodac: channel top, logic buffers, level shifters, bias, filter core, clamp

.include filter_core.sp
.include bias.sp
.include clamp.sp
.include level_shifter.sp
.include level_shifter_high.sp

.subckt audiodac avdd dvdd vss vrefp vrefn vcm out data dac_clk sw_en bias_en drive_en clamp

* logic-side buffers
xbuf_data    data_d    data     dvdd vss sg13g2_buf_1
xbuf_clk     clk_d     dac_clk  dvdd vss sg13g2_buf_1
xbuf_sw      sw_en_d   sw_en    dvdd vss sg13g2_buf_1
xbuf_bias    bias_en_d bias_en  dvdd vss sg13g2_buf_1
xbuf_drive   drive_d   drive_en dvdd vss sg13g2_buf_1
xbuf_clamp   clamp_d   clamp    dvdd vss sg13g2_buf_1

* level shifters, clamp line powers up high
xls_data  data_d    data_h  data_hb  dvdd avdd vss level_shifter
xls_clk   clk_d     clk_h   clk_hb   dvdd avdd vss level_shifter
xls_sw    sw_en_d   en_h    en_hb    dvdd avdd vss level_shifter
xls_bias  bias_en_d bias_h  bias_hb  dvdd avdd vss level_shifter
xls_drive drive_d   drive_h drive_hb dvdd avdd vss level_shifter
xls_clamp clamp_d   clamp_h clamp_hb dvdd avdd vss level_shifter_high

* bias
xbias bias_h bias_hb ib1 io1 ib2 io2 ib3 io3 avdd vss bias

* filter
xcore data_h data_hb clk_h clk_hb en_h en_hb bias_h bias_hb drive_h drive_hb
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 out avdd vss filter_core

* wake-up clamp
xclamp clamp_h clamp_hb out vcm x1 v1 x2 out avdd vss clamp

.ends audiodac

* filter_core: dac switch, three op-amps, resistor and capacitor arrays
* OA1 and OA3 start their output stages with the bias, only OA2 waits for drive

.subckt filter_core data data_b clk clk_b en en_b bias_en bias_en_b drive drive_b
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 v2 out avdd vss

* dac switch
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd vss dac_switch

* first integrator, lossy
xoa1 vcm x1 v1 ib1 io1 bias_en bias_en_b bias_en bias_en_b avdd vss opamp

* second integrator, drives the pin
xoa2 vcm x2 v2 ib2 io2 bias_en bias_en_b drive drive_b avdd vss opamp

* inverter
xoa3 vcm x3 v3 ib3 io3 bias_en bias_en_b bias_en bias_en_b avdd vss opamp

* passives
xres sw x1 v1 x2 v2 x3 v3 vss res_array
xcap x1 v1 x2 v2 cap_array

* route from OA2 to the pin, about 20 squares of metal
rw_out v2 out 1

* estimated wire loads
cw_sw sw vss 50f
cw_x1 x1 vss 50f
cw_x2 x2 vss 50f
cw_v2 v2 vss 50f
cw_v1 v1 vss 10f
cw_x3 x3 vss 10f
cw_v3 v3 vss 10f

.ends filter_core

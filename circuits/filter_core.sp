* filter_core: dac switch, three op-amps, resistor and capacitor arrays
* OA1 and OA3 start their output stages with the bias, only OA2 waits for drive

.include opamp.sp
.include dac_switch.sp
.include res_array.sp
.include cap_array.sp

.subckt filter_core data data_b clk clk_b en en_b bias_en bias_en_b drive drive_b
+ vrefp vrefn vcm ib1 io1 ib2 io2 ib3 io3 x1 v1 x2 out avdd vss

* dac switch
xsw data data_b clk clk_b en en_b vrefp vrefn sw avdd vss dac_switch

* first integrator, lossy
xoa1 vcm x1 v1 ib1 io1 bias_en bias_en_b bias_en bias_en_b avdd vss opamp

* second integrator, its output is the pin
xoa2 vcm x2 out ib2 io2 bias_en bias_en_b drive drive_b avdd vss opamp

* inverter
xoa3 vcm x3 v3 ib3 io3 bias_en bias_en_b bias_en bias_en_b avdd vss opamp

* passives
xres sw x1 v1 x2 out x3 v3 vss res_array
xcap x1 v1 x2 out x3 v3 cap_array

.ends filter_core

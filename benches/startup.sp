startup: bias start-up from the enable edge
* The bias runs from its own supply source so that its reference branches
* can be read apart from the op-amps that load its outputs.

.include $ROOT/circuits/opamp.sp

vavdd  avdd  0 {vdd}
vabias avdd_bias 0 {vdd}
vdvdd  dvdd  0 {vdd_logic}
vvcm   vcm_s 0 {vdd/2}
rvcm   vcm_s vcm 10

* enable through the logic buffer and its level shifter
ven en_s 0 pwl(0 0 2u 0 2.001u {vdd_logic})
ren en_s en_in 50
xbuf en_d en_in dvdd 0 sg13g2_buf_1
xls en_d en en_b dvdd avdd 0 level_shifter

xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd_bias 0 bias

* the three op-amps as followers load the outputs
xoa1 vcm o1 o1 ib1 io1 en en_b en en_b avdd 0 opamp
xoa2 vcm o2 o2 ib2 io2 en en_b en en_b avdd 0 opamp
xoa3 vcm o3 o3 ib3 io3 en en_b en en_b avdd 0 opamp
co2 o2 0 100p

cw_ib1 ib1 0 10f
cw_io1 io1 0 10f
cw_ib2 ib2 0 10f
cw_io2 io2 0 10f
cw_ib3 ib3 0 10f
cw_io3 io3 0 10f
cw_en  en  0 30f
cw_enb en_b 0 30f

.control
set num_threads=1
save v(en_in) v(en) i(vabias) v(avdd)
tran 2n 30u 0 20n
let iref = -i(vabias)
meas tran t_enable when v(en_in)=0.5 rise=1
meas tran i_final avg iref from=25u to=30u
let high = 1.1 * i_final
let low = 0.9 * i_final
let outside = (iref gt high) + (iref lt low)
let late = time * outside * (time lt 25u)
let t_last = vecmax(late)
let t_start_us = (t_last - t_enable) * 1e6
let i_ref_ua = i_final * 1e6
echo "i_ref_ua = $&i_ref_ua"
echo "t_start_us = $&t_start_us"
rusage time
.endc
.end

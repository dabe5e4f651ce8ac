opamp noise: input-referred noise of the op-amp as a follower, biased by the bias block

.include $ROOT/circuits/opamp.sp

* supplies and bias
vdd avdd 0 {vdd}
vcm vcm 0 {vdd/2}
ven en 0 {vdd}
venb en_b 0 0
xbias en en_b ib1 io1 ib2 io2 ib3 io3 avdd 0 bias
rdum1 io1 avdd 100k
rdum2 ib2 avdd 100k
rdum3 io2 avdd 100k
rdum4 ib3 avdd 100k
rdum5 io3 avdd 100k

* follower with the oa1 load
vin inp vcm dc 0 ac 1
xoa inp out out ib1 io1 en en_b en en_b avdd 0 opamp
rload out vcm 24k
cload out 0 2p

* rppd noise check, one unit against an ideal resistor of the same value
vrn rna 0 dc 0 ac 1
xrn rna rnb 0 rppd w=2u l=139.37u
rrn rnb 0 18.045k
vrm rma 0 dc 0 ac 1
rrma rma rmb 18.045k
rrmb rmb 0 18.045k

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let runit = v(rna)
noise v(out) vin dec 20 10 10meg
setplot noise1
let nv = inoise_spectrum*1e9
let f = frequency
* points fall on decades, 1 khz is index 40 and 100 khz index 80
let en_1k_nv = nv[40]
let en_white_nv = nv[80]
let nc = en_white_nv*sqrt(2)
let k = 0
let fc_hz = 0
while k < 80
  if nv[k] > nc
    let fc_hz = f[k]
  end
  let k = k+1
end
echo "en_1k_nv = $&en_1k_nv"
echo "en_white_nv = $&en_white_nv"
echo "flicker_corner_hz = $&fc_hz"

* rppd must add thermal noise, the ratio is 1 when it does and 0.71 when it is silent
noise v(rnb) vrn lin 1 1e3 1e3
let rppd_nv = onoise_spectrum
set rppd_value = $&rppd_nv
noise v(rmb) vrm lin 1 1e3 1e3
let rppd_noise_ratio = $rppd_value/onoise_spectrum
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end

model units: one rppd unit and one cap_cmim unit of the filter, and the lead capacitor
* The unit carries 0.1 V about vcm with its body on vss, as in res_array.

vtop rtop 0 {vdd/2+0.05}
vbot rbot 0 {vdd/2-0.05}
xr rtop rbot 0 rppd w=2u l=139.37u

* capacitors about vcm, top plates on the driven side as in cap_array
vcu cutop 0 dc {vdd/2} ac 1
vcb cubot 0 {vdd/2}
xcu cutop cubot cap_cmim w=36.5u l=36.5u
vlt ltop 0 dc {vdd/2} ac 1
vlb lbot 0 {vdd/2}
xcl ltop lbot cap_cmim w=35u l=35u

.control
set num_threads=1
set numdgt=12
op
let r_unit_ohm = 0.1 / abs(i(vtop))
print r_unit_ohm
ac lin 1 20k 20k
let c_unit_pf = abs(imag(i(vcu))) / (2 * pi * 20e3) * 1e12
let c_lead_pf = abs(imag(i(vlt))) / (2 * pi * 20e3) * 1e12
print c_unit_pf
print c_lead_pf
.endc
.end

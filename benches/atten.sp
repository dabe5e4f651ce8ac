atten: switch node to output, switch held on the vrefp side

.include $ROOT/benches/held_channel.sp

xhigh out held_channel data_level=1
.nodeset v(xhigh.xcore.xsw_m1)={vdd} v(xhigh.xcore.xsw_d)={vdd}

.control
set num_threads=1
* When gmin and source stepping fail, ngspice falls back to a transient of
* 10 us, which leaves the 44 kHz filter unsettled. This one runs 300 us.
optran 1 1 1 100n 300u 0
alter @v.xhigh.xboard.xrefs.vvrefp[acmag] = 1
ac lin 1 5.6448meg 5.6448meg
let sw_to_out_db = db(v(xhigh.xcore.sw)) - db(v(out))
print sw_to_out_db
ac lin 1 6.144meg 6.144meg
let sw_to_out_48k_db = db(v(xhigh.xcore.sw)) - db(v(out))
print sw_to_out_48k_db
ac lin 1 20k 20k
let atten20k_db = db(v(xhigh.xcore.sw)) - db(v(out))
print atten20k_db

* response out over sw for the datasheet
ac dec 20 10 20meg
let response_db = db(v(out)) - db(v(xhigh.xcore.sw))
let response_deg = cph(v(out)/v(xhigh.xcore.sw)) * 180/pi
set wr_singlescale
set wr_vecnames
wrdata response.txt response_db response_deg
rusage time
.endc
.end

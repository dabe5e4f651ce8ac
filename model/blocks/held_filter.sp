model held filter: attenuation at 20 kHz and output noise of the held channel
* The transistor filter that the model is compared with, and the noise that
* the model draws, both from the channel held with the switch on the vrefp side.

xhigh out held_channel data_level=1
.nodeset v(xhigh.xcore.xsw_m1)={vdd} v(xhigh.xcore.xsw_d)={vdd}
* The bias's running state is a hint as well. Without it the search found no
* operating point at ss_cold on the extracted bias with the planted switch
* fault, and every node went to NaN.
.nodeset v(xhigh.xbias.nb)=0.9 v(xhigh.xbias.nc)=0.9 v(xhigh.xbias.nbo)=0.9 v(xhigh.xbias.pg)={vdd-1.2}
+ v(xhigh.xbias.st)=0

* reference input for the noise analysis only, not connected to the channel
vnoise_in nin 0 dc 0 ac 1
rnoise_in nin 0 1k

.control
set num_threads=1
set numdgt=12
* When gmin and source stepping fail, ngspice falls back to a transient of
* 10 us, which leaves the 44 kHz filter unsettled. This one runs 300 us.
optran 1 1 1 100n 300u 0
op
let out_v = v(out)
print out_v
alter @v.xhigh.xboard.xrefs.vvrefp[acmag] = 1
ac lin 1 20k 20k
let atten20k_db = db(v(xhigh.xcore.sw)) - db(v(out))
print atten20k_db
alter @v.xhigh.xboard.xrefs.vvrefp[acmag] = 0
noise v(out) vnoise_in dec 30 20 20k 1
setplot noise1
wrdata output_noise.txt onoise_spectrum
setplot noise2
let inband_uvrms = onoise_total * 1e6
print inband_uvrms
.endc
.end

noise: in-band output noise with the switch held high, then low
* ngspice has no periodic noise analysis, so each switch state is a .noise run
* about its own operating point. This is an estimate of the clocked circuit.
* Two copies hold the two states.

.include $ROOT/benches/held_channel.sp

xhigh out_high held_channel data_level=1
xlow  out_low  held_channel data_level=0

* reference input for the analysis only, not connected to the channel
vnoise_in nin 0 dc 0 ac 1
rnoise_in nin 0 1k

* The retiming flop holds its state with the clock stopped, so the state is
* given as a hint to the operating point search. The hint does not always
* hold: where stepping or the transient fallback decides the flop, both copies
* can end in one state, which out_high_v and out_low_v show. The node names
* are the extracted core's, where the switch's m1 is xsw_m1.
.nodeset v(xhigh.xcore.xsw_m1)={vdd} v(xhigh.xcore.xsw_d)={vdd}
.nodeset v(xlow.xcore.xsw_m1)=0 v(xlow.xcore.xsw_d)=0

.control
set num_threads=1
* When gmin and source stepping fail, ngspice falls back to a transient of
* 10 us, which leaves the 44 kHz filter unsettled. This one runs 300 us.
optran 1 1 1 100n 300u 0
op
let out_high_v = v(out_high)
let out_low_v = v(out_low)
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"

noise v(out_high) vnoise_in dec 30 20 20k 1
setplot noise2
let inband_uvrms = onoise_total * 1e6
echo "inband_uvrms = $&inband_uvrms"
print all > noise_high.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_high_density.txt onoise_spectrum

noise v(out_low) vnoise_in dec 30 20 20k 1
setplot noise4
let inband_uvrms = onoise_total * 1e6
echo "inband_uvrms = $&inband_uvrms"
print all > noise_low.txt
rusage time
.endc
.end

Design failures
===============

Failures met while the first cut of the channel was designed, each with its
symptom, cause and fix.

Op-amp input noise
------------------
The op-amp's input noise was 42 nV/rtHz at 1 kHz at tt. The NMOS mirror's
flicker noise (w16/l4, gm ratio 0.31) gave 27 nV per device. The mirror was
made w20/l10, which brought the total to 24 nV/rtHz.

Op-amp gain at ss_hot
---------------------
OA1's gain into 24 kOhm fell to 69 dB at ss_hot. The output NMOS (w200/l0.6)
put the first-stage output at 0.66 V, under the mirror's saturation voltage.
The output NMOS was lengthened to 1 um and the mirror's W/L set to 2, which
gives 82 dB.

Open-loop bench at ff_cold
--------------------------
The op-amp's open-loop gain bench read -277 dB at ff_cold. Its operating point
had failed silently and landed in a wrong state. The follower is now closed
through a large inductor with a nodeset.

Loop gain cut at the output
---------------------------
The first stability bench cut each loop at the op-amp output and read phase
margins of 8 to 16 degrees at 2 MHz, which a step response did not show. Six
probed copies of the filter shared one board, so each injection reached the
other copies through the 10 Ohm references. A cut at the output also opens the
op-amp's own Miller loop. Each copy now has its own board, and the loop is cut
at the op-amp's inverting input.

Phase margin printed past one turn
----------------------------------
The stability bench printed margins of 466 and 472 degrees for OA1 at ff_cold
and ss_cold. The unwrapped phase gains a turn at the filter's own notch. The
margin is now folded into one turn about zero.

Level shifter on a fast supply ramp
-----------------------------------
At ss_cold with a 100 ns avdd ramp and dvdd absent, a level shifter sat with
its output at 0.3 V and its latch undecided for about 100 us. The off-side
pull-up conducts before the latch has gain, and the keeper is slow. A 3 um
square cap_cmim from avdd to the safe-side node fixed it.

Level shifter delay
-------------------
The capacitor above slowed the shifter to 4.05 ns at ss_hot. The pull-downs
were widened to 5 um, the pull-ups set to 1u/0.8u and 0.6u/0.8u, and the
capacitor shrunk to 3 um, which gives 2.8 ns.

Switch edge skew
----------------
The first dac_switch had -272 ps of edge skew at tt. Its NOR input loaded its
delay chain with 4.15 um of gate against 2.5 um for the NAND. After the gates
were matched, the skew still moved from -106 to +46 ps across the corners,
because the break-before-make chain sat in each make path. The switch now
opens on every clock edge and both make edges start from one phase edge, so
the chain left the skew path. Three sizings of that switch were run in its
block bench at the four corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Skew (ps) tt, ss_hot, ff_cold, ss_cold
   * - 1
     - rppd delay l = 38 um, pb 6 um, ng pull-up 16 um, na stack 3 um
     - +78, +112.8, +58, +97.6
   * - 2
     - l = 25 um, pb 8 um, ng pull-up 13 um, na stack 2.5 um
     - +16.4, +17.6, +13.3, +27.6
   * - 3 (kept)
     - l = 19 um, na stack 2.2 um
     - -10.6, -23.0, -7.0, +0.5

Narrowing the na stack slowed the N path by more than estimated, because ng
also slowed through its slower input edge. The skew at ss_hot stays open in
signoff/pending.

Break-before-make gap at the slow corners
-----------------------------------------
The first return-to-open switch had a gap of 3.88 ns at ss_hot and 3.43 ns at
ss_cold. Its rppd delay (l = 38 um) was too long. At l = 19 um the gap is 1.27
to 2.89 ns across the corners.

Bench measure shadowing a node
------------------------------
In the switch bench a measure named like a node (o1) shadowed v(o1), and later
readings were wrong. Every measure name there now starts with m_.

Switch bench run time
---------------------
A 5 ps print step forced a 5 ps maximum step, and one run took 9.5 minutes.
The maximum step is now 0.2 ns (about 40 s).

Asynchronous reset at time zero
-------------------------------
The logic's outputs stayed unknown with reset asserted at time zero. Inputs set
to 0 in their declarations make no falling edge, so the asynchronously reset
flip-flops never reset. The tests drive rst_n and enable from x, and the
co-simulation wrapper lowers rst_n after start-up.

Operating point of the whole macro
----------------------------------
The noise and attenuation benches first ran .noise and .ac about the whole
macro. Gmin and source stepping both failed, ngspice fell back to a 10 us
transient, and the filter was left unsettled, with out 0.25 V from its DC
value. The level shifters' latches break source stepping, since they change
state as dvdd rises. The held benches leave the shifters out and hold their
outputs at the running state's rails, and the retiming flop's state is given
as a nodeset.

Whole-channel run time
----------------------
The first whole-channel run had not finished after 25 minutes. The XSPICE
bridges cut trtol to 1, and the 5 ns maximum step and a relative tolerance
of 1e-4 added more time points. The channel deck sets xtrtol to 7 and reltol
to 1e-3 and leaves the maximum step free.

With twelve channel runs, CI then took 35.7 minutes against its 30 minute
target. At tt one run took 1042 s of ngspice time, with 183,000 accepted and
55,000 rejected time points, most of them on the two clock edges of each
cycle. The deck now integrates with the trapezoidal rule and stops at 194 us,
and the same run takes about 768 s, with 126,000 accepted and 37,000 rejected
points. Other simulations shared the 8 cores during both runs. At tt the
figures of the runs were:

.. list-table::
   :header-rows: 1

   * - Method, reltol
     - step_v (V)
     - pop_mv
     - t_wake_us
   * - gear, 1e-3 (before)
     - 0.50120
     - 4.59
     - 34.38
   * - trap, 1e-3 (kept)
     - 0.50154
     - 4.30
     - 34.74
   * - trap, 1e-4 (reference)
     - 0.50128
     - 4.53
     - 34.39
   * - trap, 2e-3 (not used, 558 s)
     - 0.50108
     - 4.53
     - 34.38

The kept setting is within 0.3 mV of the reference in step and pop. A
relative tolerance of 2e-3 would save another quarter of the run time and
stayed as close to the reference at tt, but it was run at tt only.

Retiming flop state in the held benches
---------------------------------------
The noise bench's two copies, one with data held high and one held low, gave
the same output voltage at ss_hot and ff_cold, so both noise figures there are
for one switch state. With the clock stopped the flop is bistable, and ngspice
decides it in gmin stepping, which does not keep a nodeset. Three ways to set
the state were run in the noise and attenuation benches:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1 (kept)
     - nodesets on the flop's master and slave nodes
     - states reached at tt and ss_cold, one state at ss_hot and ff_cold
   * - 2
     - clk_b behind an rc, operating point by a transient with the supplies
       ramped over 50 us (optran 0 0 0 100n 300u 50u)
     - states reached at ss_hot, transient operating point fails at ff_cold
       (timestep too small)
   * - 3
     - clk_b from a source that follows avdd only above 1.5 V, operating
       point by source stepping alone (optran 1 0 1 100n 300u 0)
     - states reached at tt and ss_hot in both benches. Source stepping
       fails in the noise bench at ff_cold, and the attenuation bench misses
       the state at ss_cold. With the threshold at 2 V both benches failed
       at ff_cold.

Where both states were reached the two noise figures differ by under 0.1 %.
The item stays open in signoff/pending.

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

Skew of the drawn switch
------------------------
The first extracted dac_switch gave -22.7, -35.1, -16.7 and -18.2 ps of edge
skew at tt, ss_hot, ff_cold and ss_cold, against -10.6 to +0.5 ps on the
schematic with its estimated wire loads. The drawn wiring is not the uniform
10 fF of the estimates (pg 31 fF, ng 13 fF, pa and na about 10 fF each), and
it slowed the n-side make path against the p side. Four sizings of the n-side
make stack were run on the extraction:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Skew (ps) tt, ss_hot, ff_cold, ss_cold
   * - 1
     - n stack 2.2 to 3.0 um
     - +29.1, +43.7, +23.3, +34.3
   * - 2
     - n stack 2.55 um
     - +4.3, +6.0, +4.2, +8.6
   * - 3
     - n stack 2.5 um
     - +0.4, +0.7, +1.2, +5.1
   * - 4
     - channel tracks reordered (below), n stack 2.5 um
     - -7.2, -15.1, -4.2, -3.4
   * - 5 (kept)
     - reordered tracks, n stack 2.6 um
     - -0.4, -4.3, +0.7, +3.2

Data-dependent gap in the drawn switch
--------------------------------------
With slow devices at 125 C and fast passives the drawn switch's skew went to
+12.4 ps, and ph rose 24 ps later on rising edges than on falling ones. The d
and db tracks ran beside rcb, dlb and ph, and db switches while rc still ramps
slowly through the next inverter's threshold, so the coupled step moved rcb by
the data. With those coupling capacitors deleted from a copy of the extracted
netlist the difference fell to 3 ps. The delay-chain tracks now run at the
bottom of the channel, with the static en track between them and the data
tracks, and the same crossing gives -4.5 ps.

First DRC runs of the drawn cells
---------------------------------
The first op-amp cell failed NW.e1 (the n-tap had less than 0.62 um of NWell
under thick oxide), LU.a (p+ of 20 um fingers more than 20 um from an n-tie),
NBL.b (nBuLay of neighbouring taps too close), V2.c1 and M3.c1 (via arrays past
the ends of wide trunks) and had off-grid shapes. The tap was inset by 0.7 um
with the well starting 0.7 um below it, PMOS fingers taller than 14 um got a
second n-tap, trunk ends were extended by half their width plus 0.15 um, and
every shape is snapped to 5 nm. A single 81.6 um square Cc failed MIM.g, which
limits one MIM device to 5625 um2, so Cc is four 65 um units. A dummy's
TopMetal1 bridge in cap_array ended 0.56 um short of the next plate (TM1.b)
and now overlaps it. The first dac_switch failed NW.e1 and TGO.a, fixed by a
full-width NWell strip around its n-tap and a p-tap moved up by 0.15 um.

Extracted core run time
-----------------------
Magic writes one device for each finger, 1688 in the drawn core against 205
in the schematic, and the noise bench took 8 minutes 16 seconds of CPU on that
netlist against 22 seconds on the schematic. The benches now simulate the
extraction with the fingers of each device merged back into one instance of
the summed width (``tools/merge_fingers.py``, ``make extracted``), which keeps
every wiring capacitor. The noise bench at tt then takes 29 seconds and gives
15.95 uVrms, against 15.92 on the unmerged netlist.

Channel run time on the drawn core
----------------------------------
Twelve channel runs at about 11 CPU minutes each would have taken most of the
150 CPU minutes that CI may use. The code step now follows the first strobe
after 60 us, at 70.5 us, so a run stops at 171 us in place of 194 us, and the
deck fails with an error if the wake-up is still running when the settled
value is taken. Three ways to shorten each time point were run on the
schematic channel of the first landing:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - trapezoidal, reltol 2e-3
     - about a fifth faster; stopped with timestep too small at 31 us at
       ss_cold
   * - 2
     - trapezoidal, reltol 1e-3, trtol 14
     - as fast; its operating point failed at ss_cold
   * - 3
     - gear, reltol 2e-3
     - 692 s a run at ss_hot and ff_cold, as trapezoidal at reltol 1e-3
       (689 s) in the same batch
   * - 4
     - KLU in place of the sparse solver, reltol 1e-3
     - still running at tt after 10.6 CPU minutes when stopped, and its
       operating point failed at ss_cold

rshunt of 1e12 Ohm on every node let the operating point of attempt 2
converge at ss_cold and ff_cold, which is kept. The run then stopped with
timestep too small at 67.9 us at ss_cold on the first landing's circuit, and
at 8.4 us at the fast_slow_passives crossing on the drawn core, both with the
trouble on a reference node. Each reference was 10 Ohm into a fraction of a
pF, a stiff node on which the trapezoidal rule rings, and 10 pF of pin
capacitance at each reference on the board ended the failure at that
crossing. A reference run at reltol 1e-4 (trapezoidal, trtol 7) gave these
figures on the first landing's circuit; its operating point failed at ff_cold
and ss_cold until rshunt was added:

.. list-table::
   :header-rows: 1

   * - Corner
     - step_v (V), reference / kept
     - pop_mv, reference / kept
     - t_wake_us, reference / kept
   * - tt
     - 0.50132 / 0.50112
     - 4.79 / 4.78
     - 34.37 / 34.05
   * - ss_hot
     - 0.50081 / 0.49971
     - 4.84 / 4.99
     - 24.70 / 25.05
   * - ff_cold
     - 0.50139 / 0.50163
     - 5.55 / 5.02
     - 36.13 / 36.14

The kept setting is within 1.1 mV of the reference in step, 0.6 mV in pop and
0.4 us in wake-up. The reference took 25 CPU minutes a run.

Op-amp noise and loop margins
-----------------------------
The op-amp's input noise was 30.8 nV/rtHz at 1 kHz at 125 C against the
12 nV/rtHz planned, and the in-band noise 22.5 uVrms at ss_hot. The input pair
was made four times larger (3200u/2u) and the tail current doubled to 80 uA.
Failures met on the way:

- With a 60u/30u mirror the bias's reference diode showed at the input. The
  mirror's Vgs was 1.37 V against the output device's 0.60 V, so m4 sat in
  triode. A W/L of 16 (240u/15u) keeps m4 saturated.
- A 160u/10u mirror gave 8.3 nV/rtHz of 1/f noise per device at the input,
  which falls as 1/L. The mirror is 15 um long.
- With gm1 doubled, a 10 pF Cc gave OA2 45.5 deg at ss_hot, 20 pF 50 deg at
  ff_cold and 15 pF 39.6 deg. Cc is 25 pF with the original Rz (65.6 deg at
  ff_cold on the schematic).
- OA3 fell to 21 to 27 deg once the pair grew (12.3 pF per input gate). A lead
  capacitor across R6 cancels the pole at x3. At 6 pF it moved the filter's
  own poles and raised the resistor noise from 17.40 to 17.70 uVrms at
  ss_hot; 1.4 pF gave 62.7 deg at ff_cold; 1.9 pF is kept.
- The larger pairs raised the wake-up pop to 10.8 mV. The bias's start-up kick
  stepped every tail in nanoseconds, and the pairs' gate capacitance pushed
  about 1 mA into the 10 Ohm vcm source. The output mirrors of the bias now
  follow its reference through about 62 kOhm and 7.8 pF, which gives 3.0 mV.
  With a 0.5 um wide rppd in that soft start the extracted noise bench failed
  its operating point at ss_cold; with 2 um it converged at every corner.
- A 1 TOhm DC feedback path in the op-amp gain bench put the operating point
  on the rails at the cold corners, and leakage at 125 C corrupted it. The
  bench closes the loop through 1 MOhm and 1 F.

The op-amp still misses its 12 nV/rtHz target at 125 C (14.6), which would
take about twice the pair area and a longer mirror, whose pole would then
enter the loops. The noise row is met at every corner.

Stability bench on the extraction
---------------------------------
On the extraction with one device a finger the stability bench took 5.7 CPU
minutes a corner; on the merged extraction it takes under 2, with a 100 us
transient fallback for its operating point. Its first error filter also
stopped on recoverable stepping warnings, and at ss_cold its operating point
failed until the running state's levels and the flop state were given as
hints.

Model bench figures rounded by echo
-----------------------------------
The first model bench read a switch skew of exactly zero at tt, because
ngspice's echo prints six significant digits, so both make delays read 2389 ps
and each switch charge kept only 0.01 fC. The block decks now print their
figures with numdgt at 12, and the skew is taken inside the deck.

Model bench stopped by stepping warnings
----------------------------------------
The held filter deck stopped the model bench at every corner, because the
bench took any log line with "failed" as an error and ngspice reports the
gmin and source stepping that its operating point falls back from. Only lines
that start with an error and failed measures now stop the bench. The same deck
first could not find the board, because the project's benches include their
parts from $ROOT, which the bench now sets for ngspice.

Model in Icarus
---------------
Icarus refused the model's random-number functions with inout arguments, and
a case statement on a string plusarg never matched. The generator's state
now lives in the noise model, and the model's mode is one of three plusargs.

Switch charge and the time step
-------------------------------
On the schematic switch at tt the skew from the crossings read 6.9, 7.9 and
10.7 ps with maximum steps of 0.5, 0.2 and 0.05 ns, and the charge difference
that acts as skew (Q01 + Q10 - Q00 - Q11) read -0.96, -0.82 and -0.77 fC. The
model's switch deck keeps 0.2 ns, within about 0.05 fC (2 ps) of the finest
run, and measures four periods from the fifth switch edge, where edges 9 to 13
gave the same charges within 0.01 fC. The skew bench of the project's rows
runs at 0.5 ns and carries the same few ps of integration error.

Charge that acts as skew
------------------------
The charge difference Q01 + Q10 - Q00 - Q11 of the schematic switch at tt is
-0.82 fC, which is the charge of 29 ps of skew, while the crossings of sw give
8 ps. The gap and the edges' shapes add to what the crossings show, so the
model takes the charges as measured and moves only the rising edge's charge
by the difference between the skew it takes and the crossings' skew.

THD counted the noise under the harmonics
-----------------------------------------
The first THD summed the window's main lobes at every harmonic in the band,
171 of the 400 bins, so at -3 dBFS it carried 43 % of the in-band noise and
read -85.9 dB at tt where the harmonics alone give -88.2 dB. The lobes are now
taken less the noise floor under them, and THD is reported only where they
stand three standard deviations of that floor clear of it.

Switch-driver fault too weak
----------------------------
The first switch-driver fault cut the p side's break pull-up (xmpg) from
10 um to 2.4 um, the least that its eight fingers allow. The skew moved by
21 ps and the SNDR at tt rose to 85.1 dB, because the break still ended inside
the gap. A tenfold length did not fit the drawn switch's columns. The fault
now draws the n side's break pull-up on na (xmpn3) at 0.3 um, so the n switch
opens after the gap and the charge that acts as skew grows to -5.2 fC on the
schematic.

Logic bench in Icarus
---------------------
Icarus refused a force on the CIC output, a variable driven by a port, so the
bench forces the modulator's input instead, and the reference model follows
the forced value, because the force reaches both. The reset bench counted a
falling edge when clk went from x to 0, so clk starts at 0 where it is
declared.

Clock-stop test stopped late
----------------------------
The short clock-stop test's generator finished the half period in progress
after the stop, so the case named for a clock stopped high dropped enable with
clk low, and the other way round. The generator now stops at once.

Logic flow front end and clock gate
-----------------------------------
Yosys's default reader stopped at the modulator's typed function return, so
the flow reads the RTL through slang. slang maps the clock gate latch's
asynchronous clear into its gate input, and OpenSTA then checked clear_n as a
clock-gating signal and the flow inserted about 150 hold buffers on enable
(hold slack -9.18 ns slow, -54.66 ns fast). The flow drops that inferred check
at every stage, because ORFS rewrites the SDC between stages without it. A
data check built at the dac_clk AND gate paired the wrong edges and read
-89 ns, so that gate's timing is left open in signoff/pending.

Model bench stopped where THD was under the noise floor
-------------------------------------------------------
The first CI run with the model (commit 1d9b492) measured no SNDR at tt and
ss_hot, and the switch-driver fault was refused because its row failed
without the fault. The crossings' skew there was -0.7 and -5.4 ps, so the
model took -15 ps, which cancelled the switch's own charge error, no harmonic
stood clear of the noise, and the bench stopped on a THD it could not tell.
The model now takes the bound on the side that leaves the larger charge
error, and where no harmonic stands clear of the noise it prints the floor as
thd_db with thd_under_noise_floor at 1.

Noise density missing from the noise bench
------------------------------------------
The datasheet's noise plot found no spectrum, because the noise bench printed
only the integrated plot. It now also writes the density with the switch held
high (noise_high_density.txt).

KLayout runs that started together
----------------------------------
A clean-clone CI run went red in the miller_cap fault's build with "No such
file or directory: /tmp/ptap1_code_pre.py" and "pcell pmosHV ... was not
drawn". The kit's PCell library writes each preprocessed module to the
temporary folder under a fixed name, imports it and deletes it, and signoff
builds the two layout faults at once. Every KLayout run that the Makefile
starts now gets a fresh folder of its own under build/tmp.
tests/tools/test_layout_race.py starts four runs of layout/dac_switch.py at
once, three times over, and fails on any that draws fewer devices than the
netlist holds. With one shared folder it failed 3 of 12 runs.

Channel command on a fresh clone
--------------------------------
`make channel` stopped on a fresh clone with "there is no file
build/extracted/filter_core_merged.spice", because it built only the logic.
It now draws and extracts the core first.

Charge error and the time step
------------------------------
The charge error Q01 + Q10 - Q00 - Q11 is about 1e-5 of one period's charge,
and the earlier switch deck (gear, reltol 1e-4, 0.2 ns maximum step) read
-0.185 fC at tt on the extracted switch where finer runs read -0.03 to
-0.05 fC. A maximum step alone did not converge it (gear reltol 1e-5 read
-0.105 fC at 0.2 ns and -0.027 fC at 0.05 ns), because the steps at the edges
are set by the local error. The charge bench runs trapezoidal integration at
reltol 1e-5 with trtol 1 and a 1 ns maximum step, which reads -0.037 fC at tt
against -0.036 fC at reltol 1e-6 and -0.037 fC with gear at reltol 1e-6 and
trtol 0.3, in 23 CPU seconds. The periods after the second switch edge gave
the same charge error as those after the sixth within 0.01 fC, so the bench
stops at 1 us. Its pattern starts one period late, because at ss_hot the
first switch edge found the flop already high and the first period held no
transition.

Switch path resistances
-----------------------
The plan put 0.028 fC on the charge error for each ohm of difference between
the two sides' path resistances, so the switch's 33.7 and 23.8 Ohm at tt
would give about -0.3 fC. On the extracted switch at tt, 10 Ohm more in the
vrefp track moved the charge error by -0.091 fC and 10 Ohm more in the vrefn
track by +0.067 fC, about 0.008 fC per ohm or a third of the plan's figure.
A trial with the n switch cut from
72 to 52 um (its Ron close to the p side's over the corners) and its make
pull-up from 13 to 9.4 um moved every corner by -0.07 to -0.09 fC without
narrowing the spread between corners (-0.233 to -0.016 fC against -0.163 to
+0.055 fC as drawn), so the switch stays as drawn. As drawn, the charge error
lies within -0.268 to +0.160 fC over 8 seeds at each of the four corners,
inside the 0.35 fC design target.

Clock gate without a check
--------------------------
The flow found no clock-gating check at the AND gate that makes dac_clk, and
flow/stage.tcl dropped the check that OpenSTA inferred from the latch's clear,
because slang folds a behavioural latch's clear into its gate. OpenSTA infers
a gating check only where the gate's output clocks a register, and neither
set_clock_gating_check nor a generated clock on the gate's output added one.
The gate is now the kit's reset latch (sg13g2_dllrq_1, clear on RESET_B) and
an sg13g2_and2_1, and the data register is clocked by dac_clk, which runs
whenever data may change. The flow prints the gating check's setup and hold
slack at both corners, and it has no exception left.

Wake-up at ff_cold
------------------
With drive_en at 40 clocks and the release at 72 clocks the wake-up fell from
35.5 to 25.6 us at tt, but stayed at 45.5 us at ff_cold. Means over whole
idle periods of the ff_cold output show the pop decaying to about +0.3 mV by
32 us, then an undershoot to -0.6 mV at 44 us and a rise to the settled level
between 46 and 52 us, so the level before about 47 us lies 0.6 mV below the
one after it, and with 0.5 mV of idle ripple the last 1 mV excursion comes at
45.5 us. Runs with the release at 100 clocks and with drive_en at 20 clocks
gave the same 45.54 us and the same undershoot, so the step is tied to
neither. OA3's output mirrors it, OA2's first-stage output drifts by about
0.1 mV over the same time, and the bias, reference and virtual-ground nodes
stay flat. The cause is open in signoff/pending (wake_time_target).

Logic clock edges in the tone run
---------------------------------
The first tone run at ss_cold, trapezoidal at reltol 1e-4 and trtol 7, gave
an HD2 of the channel's own of -69.8 dBc, which an even charge error of
+5.8 fC on the switch would make. At reltol 1e-5 the same run gave -99.1 dBc.
The input bridge sees the clock cross its threshold only at an analog time
point, and a pulse source's ramp puts none there. The logic's clock edges
fell up to 0.28 ns (70 ps rms) from the source's, and 40 ps later on average
on the bit stream's transitions than elsewhere. At tt, and at ss_cold with
reltol 1e-5, they stayed within 0.5 ps. The tone bench's clock is now a
repeated PWL with a corner 10 ps past the threshold, which puts a time point
there. At ss_cold and reltol 1e-4 the edges then stay within 0.5 ps, and
HD2 is -96.5 dBc. The channel bench and the other decks that clock the logic
still use a pulse clock.

Logic clock edges in the channel bench
--------------------------------------
The channel bench clocked the logic from a pulse source, so its clock edges
reached the logic late by amounts that differed from bit to bit, as in the
tone run. Every deck that clocks the logic (channel, pd, tone and the
wake-sequence block bench) now takes its clock from one definition,
benches/clock.sp, a repeated PWL with a corner 10 ps past the bridge's
threshold on each edge. The channel bench was run at the four corners with
both clocks on the same circuits (commits 0537c27 and abb7c28, blocks other
than the core and switch still schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled level (V), pulse / pinned
     - Step (V)
     - Wake-up (us)
     - Pop (mV)
   * - tt
     - 1.65015 / 1.64862
     - 0.50060 / 0.50198
     - 25.56 / 26.98
     - 3.65 / 5.16
   * - ss_hot
     - 1.50323 / 1.50289
     - 0.49840 / 0.49961
     - 20.43 / 19.72
     - 4.91 / 4.55
   * - ff_cold
     - 1.80194 / 1.80047
     - 0.49991 / 0.50058
     - 45.54 / 26.24
     - 4.07 / 4.78
   * - ss_cold
     - 1.49949 / none
     - 0.50067 / none
     - 25.56 / none
     - 3.08 / none

The settled level fell by 1.5 mV at tt and ff_cold, the step moved by up to
1.4 mV, and the wake-up at ff_cold fell from 45.5 to 26.2 us, so the false
undershoot that set it was the bench's (see Wake-up at ff_cold). The power
moved by under 0.1 %. The pinned run at ss_cold stopped early (next entry).
The pinned clock cost 1.6 % more CPU time over the first 40 us at tt (148.9
against 146.5 s, 23,139 against 20,738 time points).

Channel run stopped by the time step
------------------------------------
With the pinned clock the channel run at ss_cold on commit abb7c28 stopped
at 22.95 us with "Timestep too small" at node vcm, about 4 ns after a
falling clock edge, where the switch makes. On the drawn blocks it passed at
ss_cold but stopped at ss_hot at 122.4 us, at node vrefp. A corner 20 ps past
the threshold, or a truncation tolerance of 7 in place of 14, each carried
the ss_cold run past that point. The Newton iteration fails there at every
step down to ngspice's least, as after trapezoidal ringing on the 10 Ohm,
10 pF reference pins (see Corner crossings). A further try with the corner
20 ps past the threshold stopped at ss_cold at 127.9 us, one with slight
damping of the trapezoidal rule (xmu 0.45) stopped in a mismatch run at tt
at 84.2 us, and more Newton iterations a point (itl4 50) stopped at the same
22.95 us. With the usual truncation tolerance of 7 all eight runs of a test
on the drawn blocks (four corners, four seeds at tt) passed, so the channel
deck now keeps 7. It takes about 40 % more time points (127,000 against
90,000 at tt), and it moves the figures at tt by up to 0.8 mV in the step
and 0.6 mV in the pop (0.50054 against 0.49972 V, 4.85 against 5.49 mV), so
the tolerance of 14 was also costing accuracy. The saved waveforms of the
stopped run show why: after each make edge the references and sw rang from
step to step with about 0.7 of the previous swing, as the trapezoidal rule
does on a node whose time constant (the switch's 20 to 60 Ohm into sw) is far
under the step. Damping the rule harder (xmu 0.35) at a tolerance of 14
carried 8 runs through, but their step and pop stood up to 2.1 and 1.8 mV
from the runs at 7 (0.49828 against 0.50043 V at ss_hot), so it was not
used. A run at tt with gear integration at a tolerance of 14 had not
finished after 14 minutes, longer than the trapezoidal rule at 7 took beside
it (804 s), and was stopped. The channel's figures are not converged in the
truncation tolerance either. At tt a run at 3.5 gave a step of 0.50114 V, a
pop of 3.84 mV and a wake-up of 25.6 us, against 0.50054 V, 4.85 mV and
24.5 us at 7 and 0.49972 V, 5.49 mV and 23.4 us at 14, so each halving moves
the step by about 0.7 mV and the pop by about 1 mV. Every row holds with a
wide margin at each of the three settings, and the open item is listed in
signoff/pending (channel_convergence).

Bias start-up kicked again
--------------------------
The bias's block bench, which times OA1's tail current, gave 5.13 us at
ss_hot on the extraction (schematic 5.03 us) against the 5 us target. The
start-up kicked the loop 5 to 10 times over about a microsecond, and nb fell
to 0.42 to 0.56 V after its first rise. The soft-start RC (62 kOhm, 7.8 pF)
charged straight from the loop's diode node nb and drew about as much
current as the 10 uA reference, so the loop fell back towards its
zero-current state and the weak pull-up kicked it again. A replica branch
(xmpc a copy of xmpa into xmnc, a diode-connected copy of xmna) now feeds the
RC from a node of its own. The start-up kicks once, the block bench gives
2.30 to 3.48 us on the extraction, the six output currents are unchanged to
every printed digit, and the bias draws about 10 uA more.

Start-up node wiring in the bias
--------------------------------
The first drawing of the bias put the start-up devices xsdn, xskk and xpds
in the matched NMOS row, so st crossed the cell on two tracks and a trunk,
about 41 fF, and the start-up at ss_hot took 0.13 us longer. They now stand
next to the pull-up chain, which leaves st about 11 fF.

Bent resistors simulate short
-----------------------------
LVS counts each bend of an rppd as 2 w + ps, about 4.18 um of length, while
the kit's model counts it as about 2.36 um, so a bent rppd that passes LVS
simulates about 1.8 um short for every bend. With xr bent once the bias's
output currents came out 3 % high. xr is drawn as two straight halves joined
in Metal1, which simulate within 0.4 % of the schematic. xrss keeps its
seven bends and simulates 2.7 % short, which only shortens the soft start.

Clamp filter gates coupled to their gate line
---------------------------------------------
In the first drawing of the clamp the x and v columns of the two filter
gates rose over the NMOS half, next to the gn stub. Magic gave 0.52 fF from
gn to x1 against 0.32 fF from gp, and the charge into x1 at release was
-1.48 fC against -0.84 fC on the schematic. The columns now rise in the middle
of the gap between the NMOS and PMOS, with the gate stubs at the outer ends:
0.315 fF from each gate line and -0.79 fC. The charge into out is -330 fC on
the extraction against -200 fC on the schematic, because Magic writes the
out-to-vcm switch as 40 separate devices of one finger, which the kit's
model treats differently from one device of 40 fingers. The merged
extraction that the channel simulates has one device again.

First drawing of the level shifters
-----------------------------------
The 3 um power-up capacitor's 3 um plate tabs met on Metal5 and shorted a to
avdd, and the thin-oxide PMOS PCell draws each of its Metal1 and poly shapes
twice, which broke the device block's finger count. The capacitor block
takes narrower tabs, the device block drops repeated shapes, and a single
short gate gets a poly head for its contact. In that first layout every
block's drain and gate stubs ran 0.4 um apart and the a and b tracks were
neighbours, which put 5.7 fF between a and b and 2.4 fF between a and out,
and level_shifter_high's fall delay at ss_hot was 5.33 ns against 5 ns. Drain
and gate now leave at the two ends of each block with the rails between, and
avdd runs between the a and b tracks: 2.8 fF and 0.8 fF, 4.68 ns. The
planted fault shifter_stubs puts the default stub order back.

Stability bench found its operating point six times
---------------------------------------------------
The stability bench placed one copy of the running filter for each of its
six injections and found the operating point of all six copies through a
100 us transient, 134 CPU seconds at tt. It now places one copy and switches
the injections in turn by alter, each in an AC sweep of its own, so the
operating point is found once: 23 s at tt, with every margin within 0.001 degrees
and every crossover within 0.01 % of the old figures.

Switch extraction with merged fingers
-------------------------------------
Merging the fingers of the switch's extraction, as for the core, cut the
charge deck from 18.5 to 13.2 s, but moved the charge error at tt from
-0.037 to +0.157 fC and the crossing skew from -1.1 to -7 ps, so the charge
error depends on how the fingers are modelled at the scale that the row
bounds. The switch is simulated from Magic's own extraction, one device a
finger, and every other block from its merged one.

Held filter operating point in the switch fault's copy
------------------------------------------------------
The first CI run with every block extracted failed the planted switch_driver
fault: in the fault's copy the model bench's held filter found no operating
point at ss_cold (gmin and source stepping and the transient fallback all
failed, with every node at NaN), so the sndr row gave no figure there and the
fault counted as not caught. The same deck with the bias's schematic
converged. The held filter now gives the bias's running state (nb, nc, nbo,
pg and st) as a nodeset beside the flop's. On the CI run's decks the four
corners then gave the same out_v, attenuation and noise to every printed
digit, and the fault's copy gave an SNDR of 74.18 to 77.24 dB at the four
corners, under the 82 dB row.

First assembly of the macro
---------------------------
The first LVS of the whole macro found the input inverter's PMOS of the data
shifter with its source and n-well on a net of their own. The dvdd bus over
the shifters ran from the first shifter's dvdd stub to the dvdd pin's line,
which stood west of the last shifter's stub. The bus now spans every stub
and the pin's line. DRC then found six Metal2 pads under the buffers' X
vias below the minimum area (0.09 against 0.144 um2), and two Via2 rows
where the clamp's first vcm and out columns land on their channel tracks,
which ended 0.055 um inside the first cut. The pads are 0.3 by 0.5 um and
the tracks run to the column's outer edge. Both are in layout/audiodac.py,
and the macro is DRC and LVS clean with 339 devices and 13 ports.

Macro redrawn in the Miller capacitor fault's copy
--------------------------------------------------
The first CI run with the macro failed the planted miller_cap fault, because
the fault's build stopped in layout/audiodac.py. With the Miller capacitors
cut to a tenth the op-amp cell is 95.6 um lower, so the core's channel moved
down with it, and the macro's heights, given in the core's frame, no longer
met the channel's tracks. Every height of the macro is now taken from the
core's channel and its outline (the lowest track's lower edge, the core's
top and bottom), which drew the same GDS and LEF for the core as drawn (XOR
identical) and a macro that matches its schematic in the fault's copy.

Mute reached zero one sample late
---------------------------------
The first volume register counted every four samples with a free-running
count, so a ramp from rest took its first step one to four samples after
volume or mute changed. Muted from 0 dB, a DC input of 16384 reached zero on
the 513th sample after mute rose in the logic bench (case mute_dc_product),
against the 512 of the plan. The count now waits at its last value while the
gain rests, so the first step comes at the next sample, and zero is reached
on the 510th.

Flow time with the volume multiplier
------------------------------------
With the volume multiplier, the gain table and the test tone, the logic went
from 2206 to 5802 cells, and one flow run took 1421 CPU seconds against 367,
1110 of them in the detailed router, which began with 2060 violations at 40 %
utilisation and 0.60 placement density. Its power estimate rose from 175 uW
to 578 uW, because the vectorless analysis gave the gain register its default
activity and so toggled the whole multiplier every clock. abc now maps for
area (4766 cells) and the floorplan is at 25 % and 0.40, which brought the
run to 560 CPU seconds with no route violation, and the power script holds
the gain and tone registers still, as they are in use at a fixed volume
(335 uW at 6.144 MHz).

Wide Metal2 lines in the level shifters
---------------------------------------
Rule M2.e as the layout rules write it was broken at one place in each level
shifter and at six in the macro. Over the keeper's 0.3 um finger the gate's
Metal2 bar stood 0.21 um from the drain bar, both wider than 0.39 um and
facing over 3.42 um, against 0.24 um. The kit's deck passed it, because its
M2.e takes a line's own wide part as a shield. The gate head now moves up
over a finger narrower than 0.36 um, to 0.24 um from the drain bar, and
tools/layout_rules.py checks Mn.e and Mn.f as written (`make layout-rules`).

Op-amp mirror rows far from a tie
---------------------------------
Rule LU.b as written was broken at 15 places in filter_core and the same 15
in the macro. The upper of each op-amp's two NMOS mirror rows, 20 um fingers
with their tie below, reached 21.5 um from that tie, against 20 um. Only a
PMOS with fingers over 14 um had a tie above it too. The kit's deck passed
it, because its LU.b passes a whole N+Activ area once any part of it lies
near a tie. Every transistor with fingers over 14 um now has a tie above it,
which makes the op-amp cell 3 um taller, the core 684 um and the macro
708 um high, and tools/layout_rules.py checks each part of the diffusion.

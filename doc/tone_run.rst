Tone run
========

The tone bench plays a 6.3 kHz tone at -3 dBFS through the landed logic in
d_cosim into the whole channel, with every analog block as transistors and
the core as extracted with its fingers merged. At 6.3 kHz a tone period is
seven samples, so two whole periods take 1792 clock periods (317.5 us), the
shortest record that keeps the third harmonic in band. The stimulus takes the
tone from the plusargs tone_hz and tone_dbfs and, with tone_bits, writes each
bit that the switch retimes and the time of its dac_clk falling edge. The deck
writes v(out) at ngspice's own time points. Without these plusargs the
stimulus plays the channel bench's code step as before.

``make tone`` runs the bench at tt and ss_cold at trapezoidal reltol 1e-4 and
1e-5, both with trtol 7, then the model bench at both corners and the
measurement. The bench runs from a configuration that tools/tone_config.py
writes under build/, which copies the channel's cells, options and corners
and holds no rows. CI does not run it. At reltol 1e-5 one run of the present
480 us record takes about 2.8 hours.

Measurement
-----------
tools/tone.py takes the output's mean over each clock period from each logged
edge. It fits the bit stream's response through an ideal double pole to those
means by least squares, with the corner frequency, gain, offset and delay
free, and subtracts it. The residual is what the channel adds to its bit
stream, so the datapath's own harmonics, whose third stands near -83 dBc in
the output at this tone, drop out. For the raw output and the residual it reports
the fundamental, the second and third harmonics in dBc of the raw
fundamental, each from one DFT bin without a window, and the in-band rms with
the tone's bin left out. It also gives the even charge error E = Q01 + Q10 -
Q00 - Q11 whose half on each transition would make the residual's second
harmonic, and the share of that harmonic it explains.

The model runs in its tone mode from the parameters.json of its bench run at
the corner, with its noise off and the switch charges as the model bench's
charge deck measured them (the charge bench's deck, benches/charge.sp, not
moved to the row's bound), and is measured the same way. The first model runs
below used the earlier switch deck (gear, reltol 1e-4, 0.2 ns maximum step),
whose charge error was not converged (Design failures, Charge error and the
time step). On the model the fit returns
the switch deck's E within 0.002 fC over one tone period and within 12 %
over two, at tt and ss_cold.

Results
-------
Runs from commit dab1dc0 with this change's working tree. The first four
whole-channel runs used the deck with a pulse clock, kept the output from
60 us and stopped at 400 us. Up to about 90 us the output departs from its
bit stream's ideal response by up to 1.1 mV, and the real-number model does
the same, so only the last tone period (241 to 400 us) is settled and their
figures are taken over it. The bench now keeps its output from 140 us and
stops at 480 us, and two runs measured its two settled periods (162.5 to
480 us), at tt with the pulse clock and at ss_cold with the bench's present
clock. CPU time is ngspice's analysis time, or for those two runs the process
time last read by ps, four runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - HD2 (dBc)
     - HD3 (dBc)
     - E (fC)
     - Raw HD2, HD3 (dBc)
     - CPU (s)
   * - tt
     - transistors, reltol 1e-4
     - -105.5
     - -102.0
     - +0.04
     - -89.7, -82.3
     - 4156
   * - tt
     - transistors, reltol 1e-5
     - -102.9
     - -101.4
     - +0.10
     - -89.3, -82.4
     - 8209
   * - tt
     - transistors, reltol 1e-4, two periods to 480 us
     - -102.1
     - -103.3
     - +0.01
     - -99.9, -83.3
     - about 5000
   * - tt
     - model, charge deck of CI bb776a0 (E -0.037 fC)
     - -106.5
     - -109.2
     - -0.07
     - -86.8, -89.7
     - about 110, the model alone
   * - tt
     - model, earlier switch deck (E -0.315 fC)
     - -95.2
     - -114.9
     - -0.315
     - -84.0, -83.0
     - 110, the whole model bench
   * - ss_cold
     - transistors, reltol 1e-4, clock edges late
     - -69.8
     - -75.9
     - +5.82
     - -69.4, -72.7
     - 4315
   * - ss_cold
     - transistors, reltol 1e-5
     - -99.1
     - -100.5
     - -0.07
     - -90.7, -83.7
     - 8559
   * - ss_cold
     - transistors, reltol 1e-4, two periods to 480 us, present clock
     - -96.5
     - -101.8
     - -0.15
     - -101.7, -84.6
     - about 5230
   * - ss_cold
     - model, charge deck of CI bb776a0 (E -0.163 fC)
     - -99.9
     - -113.8
     - -0.19
     - -90.3, -90.5
     - about 110, the model alone
   * - ss_cold
     - model, earlier switch deck (E -0.434 fC)
     - -91.9
     - -112.9
     - -0.432
     - -84.7, -84.7
     - 151, the whole model bench

The E column of the transistor runs explains between a tenth and seven
tenths of the residual's second harmonic, so it bounds the switch's share
rather than measuring it. Over the two settled periods at
tt the residual's other in-band bins lie at -124 to -129 dBV, 17 to 20 dB
under its harmonics. A single period's figures move with the window, since
the bit stream differs from period to period: at tt and reltol 1e-4 the HD2
of the last period before 400 us is -105.5 dBc and before 480 us -101.0 dBc.

Convergence
-----------
The settings did not converge to within 1 dB in every figure. At tt the two
settings agree in HD3 within 0.6 dB and differ in HD2 by 2.6 dB. The
difference between their outputs is -110.4 dBc at the second harmonic and
-124 dBc at the third, so reltol 1e-4 is good to about -110 dBc there. At
ss_cold reltol 1e-4 put the logic's clock edges at the analog time points,
up to 0.28 ns late and later on the bit stream's transitions (see Design
failures, Logic clock edges in the tone run), and gave an HD2 29 dB above
that of reltol 1e-5. With the clock's time point in place the edges stay
within 0.5 ps, and reltol 1e-4 gave -96.5 dBc HD2 and -101.8 dBc HD3 over
the later record, within 2.6 and 1.3 dB of reltol 1e-5 over its last period.
Those two differ in record and clock, so ss_cold has no like-for-like pair
of settings with the present bench. A run at reltol 1e-6 was not made, since
at 1e-5 a run already takes 2.3 to 2.4 hours.

Transistors against the model
-----------------------------
Against the model with the converged charge deck, the channel's own HD2 lies
3.6 to 4.4 dB over the model's at tt and 0.8 to 3.4 dB over it at ss_cold,
and its HD3 6 to 8 dB over it at tt and 12 to 13 dB at ss_cold. The
channel's residual fits an E of -0.15 to +0.10 fC, beside the charge deck's
-0.037 fC at tt and -0.163 fC at ss_cold. Against the earlier switch deck
(-0.315 and -0.434 fC) the channel's HD2 lay 4.5 to 8 dB under the model's,
which that deck's integration error explains.

The mechanism was looked for with a split run. Its deck (tools/tone_split.py)
plays the same bit stream from an ideal switch into two copies of the
extracted core without its switch, one with its transistor op-amps and one
with linear op-amps of the gain and poles that the model bench measured.
Each copy keeps the extracted passives and parasitic capacitances, and the
figures are taken over the last tone period before 330 us. The operating
points at reltol 1e-4 failed into ngspice's transient start, which had
settled long before the record. At tt and reltol 1e-5 the operating point
failed outright, so that run starts from zero (uic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy
     - Reltol
     - HD2 (dBc)
     - HD3 (dBc)
     - Residual (uVrms)
     - CPU (s)
   * - tt
     - ideal switch, transistor op-amps
     - 1e-4
     - -105.6
     - -104.4
     - 3.5
     - 129, both copies
   * - tt
     - ideal switch, linear op-amps
     - 1e-4
     - -117.6
     - -117.1
     - 0.85
     -
   * - tt
     - ideal switch, transistor op-amps
     - 1e-5
     - -105.3
     - -102.7
     - 4.0
     - 218, both copies
   * - tt
     - ideal switch, linear op-amps
     - 1e-5
     - -117.2
     - -116.8
     - 0.88
     -
   * - ss_cold
     - ideal switch, transistor op-amps
     - 1e-4
     - -99.5
     - -101.3
     - 6.0
     - 141, both copies
   * - ss_cold
     - ideal switch, linear op-amps
     - 1e-4
     - -110.8
     - -117.1
     - 1.4
     -
   * - ss_cold
     - ideal switch, transistor op-amps
     - 1e-5
     - -99.7
     - -101.9
     - 5.8
     - 222, both copies
   * - ss_cold
     - ideal switch, linear op-amps
     - 1e-5
     - -121.6
     - -119.4
     - 0.60
     -

With an ideal switch the channel keeps its own harmonics within 3 dB at tt
and within 1.5 dB at ss_cold. With linear op-amps they fall by 12 to 14 dB at
tt and by 18 to 22 dB at ss_cold (reltol 1e-5). The copy with transistor
op-amps moved by under 2 dB between the two settings at both corners. The
op-amps make the channel's own third harmonic and part of its second, and
the drawn switch adds little to them in the channel. The model's op-amps are
linear, so it leaves this out, and it stays open in signoff/pending
(tone_opamp_distortion). Every harmonic of the channel's own lies at
-96.5 dBc or below, under the model's second harmonic at the charge-error
row's bound (-92.9 to -94.9 dB of THD in the CI runs), so the model's THD
and SNDR stay the more pessimistic figures. The split runs' CPU times at
reltol 1e-4 are wall times, with other runs on the machine.

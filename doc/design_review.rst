Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
no part in it, and a second set of cases came later from reading the plan and
the specification. A third set (DR-16 to DR-20) came from a review of the
drawn core, the model and the CI budget against the first landing, and a
fourth (DR-21 to DR-25) from a review of the margins beyond the rows, the
whole macro and the CI budget against the second. DR-25a came from the
review of the margins work, which ran the channel bench with the clock that
the tone bench uses. A fifth set (DR-31 to DR-35) came from the plan of the
logic modes (volume, mute, 48 kHz and the test tone). Each case below held for
the plan. The table gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures named in the last column are printed by the
benches under ``benches/``, the model bench under ``model/``, the flow under
``flow/`` and the Icarus tests under ``tests/logic/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A modulator started from zero state falls into 1001, a 1.41 MHz tone
       that leaves 1.2 mV of ripple at out and never meets the 1 mV wake
       window.
     - blocks wake_time
     - Both integrators are held at the 1010 limit-cycle state (+FS/4 and 0)
       while the channel is off.
     - ``tests/logic/idle_pattern_test.sv``; logic bench cases
       ``idle_after_reset`` and ``idle_after_enable``; channel bench
       ``t_wake_us``
   * - DR-2
     - A difference between rising and falling edge delays at sw gives
       second-harmonic distortion (20 ps for -90 dBc).
     - blocks sndr
     - data is retimed at 3.3 V by a flip-flop on the falling edge of
       dac_clk. The switch opens on that edge and both make edges start from
       one phase edge, so the break-before-make delay is outside the skew.
     - rows ``skew`` and ``skew_mismatch`` on the extracted switch; the
       model's ``sndr`` row at every corner, which takes the switch's charge
       for each pair of bits; the ``switch_driver`` fault
   * - DR-3
     - When the bias starts, OA2's output stage could push a few hundred uA
       into the closed clamp and the vcm source.
     - blocks wake_pop
     - OA2's output stage waits for drive_en, and while drive is low its
       first-stage output is preset to the balanced gate voltage.
     - channel bench ``pop_mv``; ``benches/blocks/opamp_drive.sp``
   * - DR-4
     - The offset term of the pop is -4 Vos1 + 2 Vos2 + 2 Vos3, larger than
       first budgeted.
     - wake_pop margin
     - Input pairs are sized for 0.6 mV (OA1) and 0.8 mV sigma.
     - channel bench ``pop_mv`` with 8 mismatch samples: 3.5 to 10.9 mV at
       tt (``signoff run``)
   * - DR-5
     - With data toggling in power-down, the data shifter and switch drivers
       draw current from avdd.
     - powerdown margin
     - The logic gates data and dac_clk with sw_en, so every shifter input is
       static while off.
     - pd bench, logic running in d_cosim with the clock on
   * - DR-6
     - The DC gain is R3 R5/(R1 R6), and with narrow rppd units its mismatch
       alone takes most of the 5 mV step allowance.
     - step margin
     - Units are 2 um wide and the switch Ron is 60 Ohm or less.
     - channel bench ``step_v`` at every corner and with 8 mismatch samples:
       0.5006 to 0.5023 V at tt (``signoff run``)
   * - DR-7
     - If the host stops clk and then drops enable, a synchronised enable
       would leave the channel running with its output unclamped.
     - serious in use
     - enable low clears the sequencer asynchronously.
     - ``tests/logic/clock_stop_test.sv``; logic bench cases
       ``clock_stopped_high`` and ``clock_stopped_low``
   * - DR-8
     - With dvdd absent, cross-coupled shifters can power up with bias_en
       and sw_en high and clamp low.
     - serious in use
     - Each shifter powers up in its safe state (clamp high, the others low).
     - pd bench, second ``i_avdd_ua`` with dvdd at 0 and avdd ramped
   * - DR-9
     - Resistor flicker noise and a weak-inversion input pair at 125 C thin
       the noise margin.
     - noise margin
     - Op-amp noise is budgeted at 125 C and the 2 um units halve the
       resistor flicker power.
     - noise bench at ss_hot, 22.5 uVrms; ``make noise-contributions`` gives
       17.4 uVrms from the resistors' thermal noise, 11.5 from OA1, 5.9 from
       OA2, 5.7 from OA3 and 2.1 from resistor flicker noise
   * - DR-10
     - An extra comb register would delay the CIC step by 128 clocks and
       move the step mean by 19 to 30 mV.
     - step timing
     - No extra comb register. The step completes 256 clocks after the new
       sample is taken, and the channel bench changes the code at a clock
       edge between strobes, so the next strobe takes it and the output has
       less than the 100 us to settle.
     - ``tests/logic/cic_step_test.sv``; logic bench case ``step_latency``;
       channel bench ``step_v``
   * - DR-11
     - If dac_switch captured data on the same clock edge that launches it,
       unequal shifter delays could race, so that falls are taken a cycle
       early.
     - blocks step and sndr
     - data is launched on the rising edge of dac_clk and retimed on its
       falling edge, about 88 ns from either data edge.
     - ``benches/blocks/dac_switch.sp``; flow/constraint.sdc holds data and
       dac_clk to leave within 0 to 5 ns of clk, and the routed logic gives
       0.72 to 1.17 ns at the slow corner and 0.31 to 0.49 ns at the fast one
   * - DR-12
     - Releasing the clamp on a switch edge starts v1 from the peak of its
       triangle ripple, which adds about 9 to 11 mV to the pop.
     - wake_pop margin
     - The switch moves on the falling clock edge and clamp on the rising
       one, so the release falls half a period from every switch edge, where
       the v1 triangle crosses zero.
     - channel bench ``pop_mv``
   * - DR-13
     - drive_en 32 clocks after bias_en can turn on OA2's output stage while
       a slow bias is still starting, and the surplus current enters the
       clamp.
     - blocks wake_pop
     - drive_en rises 40 clocks (7.1 us) after bias_en, twice the slowest
       start-up of the bias as drawn (3.5 us at ss_hot) plus first-stage
       settling, and the release follows at 72 clocks (DR-24).
     - ``tests/logic/sequencer_test.sv``; startup bench; channel bench
       ``pop_mv``
   * - DR-14
     - Edge skew is measured only at nominal corners, while mismatch between
       the two break-before-make gaps can move SNDR below 82 dB unseen.
     - blocks sndr
     - A row of the project's own bounds the drawn switch's mismatch with 8
       fixed seeds at every corner, and the model takes that bound. As first
       built the row bounded the crossings' skew at 15 ps. It now bounds the
       charge error itself (DR-22).
     - row ``charge_error`` (``benches/charge.sp``), which took the place of
       the skew rows; model bench ``charge_error_used_fc``
   * - DR-15
     - One bias pin per op-amp fixes the tail-to-output ratio, so OA2 at
       400 uA output current would also get 160 uA of tail and too much
       bandwidth for its 100 pF load.
     - blocks stability_oa2
     - The op-amp has separate tail (ibias) and output-stage (iout) bias
       inputs, carried through bias and filter_core.
     - stability bench, all three loops
   * - DR-16
     - The stability rows came from a schematic copy of the filter, so they
       would not see the drawn loops. OA3's margin of 46.4 deg at ff_cold is
       set by R5 || R6 with the capacitance on x3, which the drawn array and
       gate bus raise.
     - blocks stability on the drawn core
     - The stability bench cuts each loop in the netlist that sign-off
       simulates, the extracted core once drawn, and a lead capacitor across
       R6 cancels the pole at x3. The design target is 55 deg.
     - ``benches/stability.py``, rows ``stability_oa1`` to ``stability_oa3``
       at every corner on the extracted core; the least margin is 68.4 deg
       (OA2 at ff_cold) in the CI run named in the README
   * - DR-17
     - The switch's edge skew moves by about 5 ps per fF on pa and na, so a
       skew taken on the schematic would not hold for the drawn switch.
     - blocks sndr
     - dac_switch is drawn as its own cell with its own layout, so every deck
       that places it alone simulates its extraction, and the skew rows are
       taken there.
     - ``layout/dac_switch.py``; row ``charge_error`` on the extracted
       switch; the model bench runs the charge bench's deck on the extracted
       switch for its charge per pair of bits, and the ``switch_driver``
       fault changes the netlist that the layout script reads, so that the
       redrawn switch carries it
   * - DR-18
     - Twelve channel runs at 12.8 CPU minutes each leave no room in a
       150 CPU minute budget for the drawn core, the faults and the later
       model and flow.
     - CI lands at all
     - The code step follows the first strobe after 60 us, so a run stops at
       171 us, the channel deck integrates with a trtol of 14, and the
       extracted core is simulated with its fingers merged.
     - CPU time per bench and of ``.ci/run`` in the README: 134.6 minutes of
       user time and 24.4 minutes of wall time for the whole CI run
   * - DR-19
     - filter_core had both v2 and out as ports, joined by a 1 Ohm resistor
       that LVS refuses.
     - blocks LVS
     - out is OA2's output and the one port, and the clamp's v2 terminal
       joins out in audiodac.
     - LVS of filter_core (``signoff run signoff/filter_core.toml``), 205
       devices and 25 ports matched
   * - DR-20
     - A model that read the noise bench's spectrum would find it missing,
       because benches share no results.
     - blocks sndr and its fault
     - The model bench runs its own .noise of the held channel.
     - model/blocks/held_filter.sp inside the model bench; a missing or
       garbled spectrum stops the bench (tests/model/test_model_bench.py)
   * - DR-21
     - The SNDR budget and the model leave out the filter's own distortion,
       since the model's op-amps are linear and no run had measured the
       transistor channel's harmonics. OA2's class-A output stage swings
       about a fifth of its 400 uA at -3 dBFS into 10 kOhm.
     - none as measured; the model's claim needs a whole-channel check
     - No fourth term in the budget. A transistor tone run of the whole
       channel, outside CI, is compared with the model's harmonics at the
       same corner and tone, at integration settings shown converged.
     - ``make tone``; doc/tone_run.rst: the channel's own HD2 lies within
       0.8 to 4.4 dB of the model's and its HD3 6 to 13 dB above, at
       -100.5 dBc or below, made by the op-amps (open in signoff/pending)
   * - DR-22
     - The charge error E = Q01 + Q10 - Q00 - Q11 depends on each side's path
       resistance, and the extraction gives none, so unequal reference
       tracks would add to E unseen. The crossings understate E, and the
       model's 15 ps skew bound added 0.3 to 0.5 fC to it.
     - thins the THD target
     - A row of the project's own bounds E of the extracted switch over 8
       seeds at every corner, on a deck that holds the board's references
       and a track resistance on each side, at settings converged to
       0.001 fC. The model takes E at the row's bound on the side of its
       corner's E. The measured sensitivity is about 0.008 fC per ohm, a
       third of the plan's figure, and a trial with the two sides' Ron made
       equal moved every corner alike (Design failures, Switch path
       resistances). At a 0.5 fC bound the model's THD stood at -89.5 dB at
       ss_hot, where the seeded noise adds to the second harmonic's bins,
       so the row bounds E at 0.35 fC, the design target, which the drawn
       switch holds with about 0.08 fC to spare. In the drawn macro vrefp
       and vrefn run on Metal4 from the west edge to the switch's straps,
       vrefp the mirror image of vrefn, 7.15 Ohm each from their squares and
       cuts, and the charge deck puts that resistance on each side.
     - row ``charge_error`` (``benches/charge.sp``); model bench
       ``charge_error_used_fc``, ``thd_db`` and ``sndr_db``; row
       ``sndr_target``; layout/audiodac.py stops if the charge deck's track
       resistances differ from its drawing
   * - DR-23
     - The macro's noise row needs a bench that places the whole flat
       extraction, but the held benches place filter_core, bias and clamp
       apart and give their nodesets on hierarchical names.
     - blocks the macro's noise row
     - The macro's noise bench drives only its pins, gives nodesets on the
       flattened names of every shifter latch and of the flop, prints both
       states and fails unless both were reached. On the flat extraction
       the latch and flop hints alone did not hold, since gmin and source
       stepping restart the macro from zero and lose the flop's state, so
       the bench hints the whole running state and checks each state in the
       operating point that its own .noise used.
     - bench ``noise`` of signoff/macro.toml (benches/macro_noise.sp) on the
       whole macro's merged extraction: both states reached at every corner,
       13.87 to 19.15 uVrms, in the CI run of afdad27; a copy with the low
       copy's flop hinted high stopped with its error and gave no figure
   * - DR-24
     - A 30 us wake-up cannot come from the first counts, since a release at
       about 23 us leaves 7 us to settle, and a channel bench that stopped
       whenever the wake-up ran into its settled window would turn a wake-up
       within the 50 us row into a CI failure once the window moved.
     - targets unreachable as set; bench stricter than the row
     - drive_en at 40 clocks and the release at 72 clocks, from the measured
       start-up of 2.0 to 3.5 us with margin. The pop target is 10 mV at
       three standard deviations over the seeds. The settled window starts
       no earlier than 50 us after enable, and the bench stops with an error
       if it starts earlier.
     - channel bench ``t_wake_us`` and ``pop_mv`` at every corner and seed;
       rows ``wake_time_target``, ``wake_pop_3sigma`` and ``startup_target``
   * - DR-25
     - CI took 140 to 144 CPU minutes against a budget of 150 before the
       macro adds its checks, more extractions in every layout fault and
       channel runs on a larger netlist.
     - CI over budget
     - The settled window is four whole idle periods, so a channel run stops
       at 154 us, and the code step follows the window at any clock. Each
       GDS depends only on its own script, the shared modules and the
       netlists it reads, so a fault rebuilds only what it touches. The skew
       rows gave way to the charge-error row. The macro is extracted and
       merged once (build/extracted/audiodac_merged.spice) and named by path
       in signoff/audiodac.toml and signoff/macro.toml. A channel run at tt
       on the macro, timed before every deck moved to it, took 688.8 s of
       analysis time against 804 s on the blocks placed apart.
     - CPU time per bench and the user and wall time of ``.ci/run`` in the
       README: 186.0 minutes of user time and 34.6 minutes of wall time in
       the CI run of afdad27, and 229.7 and 38.8 in that of 6804b11 with the
       logic modes, over the budget (signoff/pending)
   * - DR-25a
     - The logic's input bridge sees the clock cross its threshold only at an
       analog time point, and a pulse clock puts none there, so the logic's
       edges fell late by up to 0.28 ns, by different amounts on different
       bits. At ff_cold the channel bench read a false undershoot of 0.55 mV
       from 34 to 46 us after enable, a wake-up of 45.5 us and a settled
       level 1.4 mV high.
     - every figure of a deck that clocks the logic; wake-up target
     - Every deck that clocks the logic takes its clock from one definition,
       a repeated PWL with a corner just past the threshold on each edge.
     - channel bench at the four corners with both clocks (doc/design_failures.rst,
       Logic clock edges in the channel bench); ``t_wake_us`` at ff_cold in the
       CI run named in the README
   * - DR-31
     - A gain register that only ramps has no reset value that works. From
       zero, the channel's code step is taken 96 clocks after the step at a
       gain still zero, so the step rows read 0.3 mV against 0.5 V and the
       model records mostly the fade-in. From 0 dB, a host holding volume 127
       gets full level for 11.5 ms.
     - fails locked rows (step, sndr)
     - The register loads its target directly while the CIC is held and
       until the first sample after run is taken, and ramps only after
       that.
     - logic bench cases enable_at_volume_127, enable_with_mute,
       volume_set_in_wake and enable_dropped_while_ramping; the channel's
       step rows and the model's sndr row with volume tied to 0
   * - DR-32
     - A 16-bit coefficient cannot meet 0.5 +- 0.05 dB steps below -52 dB
       (13 steps miss, the worst by 0.224 dB), and a signed one cannot hold
       unity. 32767/32768 at 0 dB gives -94.7 dB of THD on the sndr tone,
       about -90.7 dB in the model at ss_hot against the -90 dB stretch row.
     - thins THD, false claim
     - The coefficient is unsigned, 19 bits, with unity exactly 2^18, and the
       product is rounded to nearest at bit 18. 0 dB is exact, every step is
       within 0.031 dB of 0.5 dB and every level within 0.02 dB of its
       setting.
     - tests/tools/test_logic_tables.py against 10^(-k/40); logic bench cases
       volume_table and zero_db_transparent
   * - DR-33
     - The test tone rounded from an amplitude of 16384 has its 17th harmonic
       at -97.6 dBc and -93 dB of THD, near the channel's own, so a
       production THD test would read the table.
     - test tone unfit for its use
     - Half-sample phase and an amplitude of 16427.6, which gives
       -5.997 dBFS with the worst harmonic at -104.0 dBc.
     - logic bench case test_tone, bit for bit; the table's harmonics in
       tests/tools/test_logic_tables.py
   * - DR-34
     - The model's mute check (no output step larger than the envelope's)
       fails a correct design. The 1 kHz tone itself moves 100.8 mV between
       samples against an envelope step of 39.6 mV, and the last step to
       zero removes the whole remaining level.
     - check cannot be measured as written
     - A bit-exact logic bench check of the product for a DC input of 16384
       takes its place: never growing, each change at most 5.6 % of the
       previous value plus 1 LSB, the last at most 22 LSB, zero within 512
       samples. The model has no mute run.
     - logic bench case mute_dc_product
   * - DR-35
     - The new model runs add about 8.6 CPU minutes to a CI already at 158,
       with a 6.144 MHz charge deck at every corner and the planted switch
       fault rerunning everything in the model bench.
     - CI over budget
     - The 6.144 MHz charges come from the corner's own 5.6448 MHz deck with
       the held parts scaled by the period, and the 48 kHz and volume runs
       form a model bench of their own (model_modes) that the fault does not
       rerun. It took 7.7 CPU minutes over the four corners, 2.9 of them in
       its block decks.
     - CPU time per bench and the user time of ``.ci/run`` in the README:
       229.7 minutes in the CI run of 6804b11, over the budget
       (signoff/pending)

Limits of the drawn blocks' rows
--------------------------------
The bias, the clamp and the two level shifters each have one row of the
project's own in signoff/blocks.toml, judged on the block's merged
extraction alone at the four corners. Each limit follows from the channel's
budgets as below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Row
     - Limit
     - Derivation
   * - bias_startup
     - 7 us
     - OA2's output stage starts 40 clocks (7.09 us) after bias_en, and the
       op-amps' tails must by then lie within 10 % of their final current,
       or the surplus enters the clamp (DR-13). The bench times OA1's tail
       current from the enable edge at the bias. The 5 us design target is
       the stretch row bias_startup_target on the same figure.
   * - clamp_ron
     - 20 Ohm
     - From drive_en to the release OA2's output stage works against the
       clamp and can source its 400 uA of quiescent current into out. Held
       within 8 mV of vcm at that current, the clamp's share of the pop
       leaves the 20 mV pop row about 12 mV for the offset
       (-4 Vos1 + 2 Vos2 + 2 Vos3, about 3.3 mV sigma, so 10 mV at three
       sigma), and 8 mV over 0.4 mA is 20 Ohm.
   * - shifter_rise, shifter_fall, shifter_high_rise, shifter_high_fall
     - 5 ns
     - data is launched on the rising edge of clk and retimed by the
       switch's flop on the falling edge of dac_clk half a period (88.6 ns)
       later, and the logic holds both within 0 to 5 ns of clk (DR-11). At
       5 ns a shifter leaves data settled at the flop more than 75 ns before
       the falling edge, so the timing alone would allow a much slower
       shifter. The limit is the plan's sizing target for the shifter at
       the slow corners with dvdd at 1.08 V, which keeps that margin wide.

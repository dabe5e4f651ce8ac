Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
no part in it, and a second set of cases came later from reading the plan and
the specification. A third set (DR-16 to DR-20) came from a review of the
drawn core, the model and the CI budget against the first landing. Each case below held for the plan. The table gives the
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
       sample is taken, and the channel bench changes the code right after a
       sample_load strobe.
     - ``tests/logic/cic_step_test.sv``; logic bench case ``step_latency``;
       channel bench ``step_v``
   * - DR-11
     - If dac_switch captured data on the same clock edge that launches it,
       unequal shifter delays could race, so that falls are taken a cycle
       early.
     - blocks step and sndr
     - data is launched on rising clk and retimed on the falling edge of
       dac_clk, about 88 ns from either data edge.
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
     - drive_en rises 80 clocks (14.2 us) after bias_en, beyond the 10 us
       start-up limit plus first-stage settling. The release stays at 128
       clocks.
     - ``tests/logic/sequencer_test.sv``; startup bench; channel bench
       ``pop_mv``
   * - DR-14
     - Edge skew is measured only at nominal corners, while mismatch between
       the two break-before-make gaps can move SNDR below 82 dB unseen.
     - blocks sndr
     - A row of the project's own bounds the skew of the drawn switch at
       15 ps with 8 fixed mismatch seeds at every corner. The model is to
       take the larger of its corner's skew and that bound.
     - rows ``skew`` and ``skew_mismatch`` (``benches/skew.sp``); model bench
       ``skew_used_ps``. Where the crossings' skew lies within the bound, the
       model takes the bound on the side that leaves the larger charge error
       (Q01 + Q10 - Q00 - Q11), not the side of the corner's sign. Near zero
       that sign is arbitrary, and at tt (-0.7 ps) it cancelled the switch's
       own charge error and raised the SNDR.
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
       at every corner on the extracted core; the least margin is 68.5 deg
       (OA2 at ff_cold) in the CI run named in the README
   * - DR-17
     - The switch's edge skew moves by about 5 ps per fF on pa and na, so a
       skew taken on the schematic would not hold for the drawn switch.
     - blocks sndr
     - dac_switch is drawn as its own cell with its own layout, so every deck
       that places it alone simulates its extraction, and the skew rows are
       taken there.
     - ``layout/dac_switch.py``; rows ``skew`` (-4.3 to +3.2 ps) and
       ``skew_mismatch`` (-8.7 to +7.7 ps over 32 seeds); the model bench's
       switch deck (model/blocks/switch_charge.sp) simulates the extracted
       switch for its charge per pair of bits and its make delays, and the
       ``switch_driver`` fault changes the netlist that the layout script
       reads, so that the redrawn switch carries it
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

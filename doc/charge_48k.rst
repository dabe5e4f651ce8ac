Switch charges at 6.144 MHz
===========================

Written by model/charge_48k.py (make charge-48k). The charge deck ran at its own
period, 177.154ns, and at 162.76ns. The 48 kHz charges are derived from the
first run as the model bench model_modes derives them, the held pairs scaled by the
period and the transitions moved by as much as the held pair of their new bit, which
keeps the charge error E = Q01 + Q10 - Q00 - Q11. The deck prints each charge to
0.01 fC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - 44.1 kHz, measured (pC)
     - 48 kHz, derived (pC)
     - 48 kHz, measured (pC)
     - Derived less measured (fC)
   * - tt
     - 00
     - -2.45809
     - -2.25837
     - -2.25878
     - +0.41
   * - tt
     - 01
     - 2.46920
     - 2.26945
     - 2.26992
     - -0.47
   * - tt
     - 10
     - -2.46885
     - -2.26913
     - -2.26954
     - +0.41
   * - tt
     - 11
     - 2.45848
     - 2.25873
     - 2.25920
     - -0.47
   * - ss_hot
     - 00
     - -2.19024
     - -2.01228
     - -2.01264
     - +0.36
   * - ss_hot
     - 01
     - 2.18386
     - 2.00591
     - 2.00629
     - -0.38
   * - ss_hot
     - 10
     - -2.18390
     - -2.00594
     - -2.00631
     - +0.37
   * - ss_hot
     - 11
     - 2.19014
     - 2.01219
     - 2.01258
     - -0.39
   * - ff_cold
     - 00
     - -2.75150
     - -2.52794
     - -2.52839
     - +0.45
   * - ff_cold
     - 01
     - 2.77182
     - 2.54819
     - 2.54874
     - -0.55
   * - ff_cold
     - 10
     - -2.77103
     - -2.54747
     - -2.54792
     - +0.45
   * - ff_cold
     - 11
     - 2.75235
     - 2.52872
     - 2.52927
     - -0.55
   * - ss_cold
     - 00
     - -2.25210
     - -2.06911
     - -2.06948
     - +0.37
   * - ss_cold
     - 01
     - 2.26068
     - 2.07768
     - 2.07809
     - -0.41
   * - ss_cold
     - 10
     - -2.26063
     - -2.07764
     - -2.07799
     - +0.35
   * - ss_cold
     - 11
     - 2.25233
     - 2.06933
     - 2.06974
     - -0.41

.. list-table::
   :header-rows: 1

   * - Corner
     - E at 44.1 kHz, kept at 48 kHz (fC)
     - E at 48 kHz, measured (fC)
     - Kept less measured (fC)
   * - tt
     - -0.046
     - -0.050
     - +0.004
   * - ss_hot
     - 0.051
     - 0.043
     - +0.008
   * - ff_cold
     - -0.062
     - -0.063
     - +0.001
   * - ss_cold
     - -0.174
     - -0.171
     - -0.003

A held period's charge is not wholly in proportion to its length. The retiming edge
of each period kicks the switch node whether the bit changes or not, and the part of
Q11 and Q00 that does not scale with the period, from the two runs, is below. The
derivation scales it, which leaves the derived charges short by (1 - r) times it, r
the ratio of the periods, and moves each transition with its held pair, so E stays.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q11 part not scaling (fC)
     - Q00 part not scaling (fC)
   * - tt
     - 5.8
     - -5.1
   * - ss_hot
     - 4.8
     - -4.4
   * - ff_cold
     - 6.8
     - -5.6
   * - ss_cold
     - 5.1
     - -4.5

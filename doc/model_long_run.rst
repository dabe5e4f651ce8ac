Model long run at tt
====================

Written by model/sweep.py (make model-long) from the parameters that the
model bench wrote at tt. 1 kHz tone, 20 kHz band, 20 ms records
unless stated.

.. list-table::
   :header-rows: 1

   * - Level (dBFS)
     - SNDR (dB)
     - THD (dB)
   * - -80
     - 8.79
     - -14.75
   * - -70
     - 18.88
     - -23.47
   * - -60
     - 29.25
     - -37.24
   * - -50
     - 38.01
     - -42.80
   * - -40
     - 50.89
     - below the noise floor
   * - -30
     - 60.74
     - below the noise floor
   * - -20
     - 71.38
     - below the noise floor
   * - -10
     - 80.36
     - -89.49
   * - -6
     - 83.46
     - -91.24
   * - -3
     - 83.81
     - -88.18
   * - -1
     - 83.59
     - -85.90
   * - 0
     - 51.41
     - below the noise floor
   * - -3, 80 ms
     - 83.50
     - -87.10

Code step from mid-scale to half scale: 0.50117 V, mean over the 10 us ending
100 us after the new sample is taken; within 5 mV (1 %) of that value 79.7 us
after it is taken.

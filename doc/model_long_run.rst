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
     - -11.28
   * - -70
     - 18.89
     - -20.98
   * - -60
     - 29.26
     - -32.21
   * - -50
     - 38.02
     - -40.18
   * - -40
     - 50.90
     - -54.11
   * - -30
     - 60.75
     - -64.76
   * - -20
     - 71.39
     - -74.90
   * - -10
     - 80.37
     - -83.50
   * - -6
     - 83.47
     - -86.38
   * - -3
     - 83.83
     - -85.85
   * - -1
     - 83.61
     - -84.82
   * - 0
     - 51.41
     - -55.50
   * - -3, 80 ms
     - 83.52
     - -86.60

Code step from mid-scale to half scale: 0.50117 V, mean over the 10 us ending
100 us after the new sample is taken; within 1 mV of that value 99.7 us
after it is taken.

Corner crossings
================

The sign-off corners pair slow devices with slow passives and fast devices
with fast passives. The specification's ranges also allow the crossings below,
and each bench of the channel and each block bench was run once at every one
of them, outside CI, by ``make crossings``. That target writes its own
configuration (``tools/crossings.py``) with the channel's cells and benches and
every binding row whose bench runs there, and simulates the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 3.0
     - -25
     - wcs
   * - fast_hot_low
     - ff
     - 3.0
     - 125
     - bcs
   * - slow_fast_passives
     - ss
     - 3.0
     - 125
     - bcs
   * - fast_slow_passives
     - ff
     - 3.6
     - -25
     - wcs

slow_cold is the sign-off corner ss_cold under another name, and is kept so
that the crossing table stands on its own. The logic supply is 1.08 V at the
first three crossings and 1.32 V at the last.

Results
-------

Every figure below comes from one ``make crossings`` run on the extracted
core, before the board gained its reference pin capacitance, except the
channel at fast_slow_passives, which was run again with it (see Findings). The rows the
figures are held to are the specification's, given in the last column; power
is bound at typical only and is listed for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
     - Row
   * - In-band noise (uVrms)
     - 14.81
     - 17.94
     - 18.02
     - 14.74
     - at most 24
   * - Attenuation at 5.6448 MHz (dB)
     - 80.5
     - 76.6
     - 76.3
     - 80.7
     - at least 70
   * - Step (V)
     - 0.49975
     - 0.50093
     - 0.49915
     - 0.49846
     - 0.495 to 0.505
   * - Wake-up (us)
     - 34.1
     - 34.4
     - 29.8
     - 27.2
     - at most 50
   * - Pop (mV)
     - 2.28
     - 3.59
     - 4.09
     - 6.56
     - at most 20
   * - Supply power (mW)
     - 2.23
     - 4.06
     - 4.16
     - 2.73
     - at typical only
   * - Power-down current (uA)
     - not measured
     - 0.055
     - 0.017
     - 0.0004
     - at most 2
   * - Phase margin OA1 / OA2 / OA3 (deg)
     - 115.2 / 81.8 / 82.7
     - 108.8 / 69.3 / 70.9
     - 108.6 / 67.7 / 71.9
     - 116.4 / 73.0 / 84.3
     - at least 45
   * - Bias start-up (us)
     - 3.19
     - 2.40
     - 2.57
     - 2.77
     - at most 10
   * - Switch edge skew (ps)
     - +3.2
     - -5.3
     - -4.6
     - +1.1
     - within 15
   * - Switch gap, least of rise and fall (ns)
     - 1.74
     - 1.45
     - 1.66
     - 1.53
     - design 1 to 3
   * - Level shifter delay, rise / fall (ns)
     - 2.39 / 2.33
     - 1.46 / 1.97
     - 2.46 / 2.73
     - 0.83 / 1.21
     - design under 5
   * - Op-amp input noise at 1 kHz (nV/rtHz)
     - 10.4
     - 13.1
     - 13.7
     - 9.9
     - design 12
   * - Op-amp DC gain, OA1 load (dB)
     - 92.5
     - 89.3
     - 90.2
     - 92.5
     - design 80
   * - Clamp current peak when OA2's output stage starts (uA)
     - 87
     - 143
     - 177
     - 104
     -

Findings
--------

The whole channel at fast_slow_passives stopped with "timestep too small" at
8.4 us, with the trouble at vrefp. The channel deck's trapezoidal run with a
trtol of 14 rang on the references, which the board then modelled as 10 Ohm
into a fraction of a pF. A run with a trtol of 7 passed the same point. The
board now carries 10 pF of pin capacitance at each reference, and the channel
at that crossing was run again with it, in a run of its own
(``signoff sim build/crossings/crossings.toml channel --corner
fast_slow_passives``), which gives the figures in the table.

The power-down bench's operating point failed at slow_cold. Its row is judged
at 125 C only, where the operating point converges at every corner, so the
failure touches no row. It is listed in signoff/pending.

The supply power exceeds the 3.8 mW of typical at the two hot crossings with
fast passives (4.06 and 4.16 mW). Every op-amp current follows the bias
reference, which the startup bench gives as 30.2 and 31.8 uA there against
17.1 uA at slow_cold. The specification bounds power at typical only.

The op-amp's input noise at 1 kHz is above the 12 nV/rtHz design target at
the hot crossings, as at ss_hot. The noise row is met at every crossing.

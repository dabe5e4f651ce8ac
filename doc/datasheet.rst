gaspless-audiodac
=================

gaspless-audiodac is one audio output channel for a broadcast radio receiver
chip on IHP SG13G2. It is delivered as an analog hard macro (``audiodac``) and
a block of synthesised logic (``audiodac_logic``). The logic runs from 1.2 V
on sg13g2_stdcell, interpolates 16-bit samples at 44.1 kHz by 128 in a
three-stage CIC filter and feeds a second-order single-bit Boser-Wooley
modulator clocked at 5.6448 MHz (6.144 MHz at 48 kHz). Six level shifters carry its outputs into the
3.3 V analog section on sg13_hv devices. There a CMOS switch retimes the bit
stream on the falling clock edge and connects R1 to vrefp or vrefn, and a
Tow-Thomas active-RC biquad with a real double pole at 44.1 kHz, built from
three two-stage Miller op-amps, removes the shaped quantization noise and
drives the line output. The logic also runs at 48 kHz with a 6.144 MHz clock,
and applies a volume in 0.5 dB steps with soft ramps, a mute and a test tone
to the samples before the CIC (Volume, mute and test tone).

::

                1.2 V logic (sg13g2_stdcell)        level shifters           3.3 V analog (sg13_hv)
    sample[15:0] -> CIC x128 -> modulator -> data ---> ls -+
    clk ---------->  3 stages    2nd order  dac_clk -> ls -+-> dac_switch -> sw -R1-> x1 [OA1] v1 -R2-> x2 [OA2] v2 = out -> 10k || 100p
    enable ------> sequencer --------------- sw_en --> ls -+   (retimed on the  C1 || R4 (v1..x1)  C2 (v2..x2)   |
    sample_load <-            -------------- bias_en -> ls -> bias -> OA1..OA3  falling clock edge)  x1 <-R3- v3 [OA3] x3 <-R5- v2
                              -------------- drive_en -> ls -> OA2 output stage                    (R6 from v3 to x3)
                              -------------- clamp ---> ls -> clamp: out to vcm, C1 and C2 shorted

Features
--------

The output is single-ended about VCM. The filter has unity DC gain from the
switch average to the output, so a code of n gives out = VCM + n/32768 x
(vrefp - VCM), and full scale is VCM +- 1.0 V with the specified references.
The main figure is in-band output noise, 15.94 uVrms from 20 Hz to 20 kHz at
typical (Electrical characteristics). Nothing is trimmed.

The channel has a power-down state in which the switch is open on both sides,
the bias and op-amps are off and a clamp holds the output at VCM. It wakes
without a click. A sequencer raises the bias, the switch and then OA2's output
stage in turn and releases the clamp 72 clocks (12.8 us) after wake-up
starts, while the modulator idles in its 1010 limit cycle, so the output
leaves VCM only by the filter's own offset.

The filter core (the switch, the three op-amps, the resistor array and the
capacitor array), the bias, the clamp and the two level shifters are each
drawn from the kit's PCells and assembled with six kit buffers into the
macro's top cell, 1013 um by 708 um, with its abstract for the chip's
integrator (Macro layout). The channel's figures below are simulated on the
whole macro's extraction where the Netlist column says so.

Pins
----

The macro's pins are the ports of ``audiodac`` in circuits/audiodac.sp. Its six
logic inputs are driven only by the outputs of the same name of
``audiodac_logic``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - 3.3 V
     - analog supply of the shifters, switch, bias, op-amps and clamp
   * - dvdd
     - supply
     - 1.2 V
     - supply of the logic-side buffers and the shifters' inputs
   * - vss
     - ground
     - both
     - common ground of both domains, and the body of the resistor array
   * - vrefp
     - input
     - 3.3 V analog
     - positive reference, VCM + 1.0 V, connected to R1 while data is 1
   * - vrefn
     - input
     - 3.3 V analog
     - negative reference, VCM - 1.0 V, connected to R1 while data is 0
   * - vcm
     - input
     - 3.3 V analog
     - mid-supply reference of the three op-amps and of the clamp
   * - out
     - output
     - 3.3 V analog
     - line output about VCM, OA2's output
   * - data
     - input
     - 1.2 V logic
     - bit stream, retimed by the switch on the falling edge of dac_clk
   * - dac_clk
     - input
     - 1.2 V logic
     - clock of the switch, 128 times the sample rate, gated by sw_en
   * - sw_en
     - input
     - 1.2 V logic
     - high lets the switch close, low opens both sides
   * - bias_en
     - input
     - 1.2 V logic
     - high starts the bias and the op-amps' first stages
   * - drive_en
     - input
     - 1.2 V logic
     - high turns on OA2's output stage
   * - clamp
     - input
     - 1.2 V logic
     - high ties out to vcm and shorts C1 and C2

Each pin lies on one edge of the macro, on the metal and at the place that
its abstract, build/layout/audiodac.lef, gives (layout/audiodac.py writes
both). Coordinates are from the macro's lower left corner, and the centre is
that of the pin's shape in the abstract. avdd and vss are the west and east
sides of two TopMetal1 rings that run round the whole macro, avdd outside.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 16 16 28

   * - Pin
     - Layer
     - Edge
     - Centre x (um)
     - Centre y (um)
     - Width (um)
   * - avdd
     - TopMetal1
     - west, east
     - 2.0, 1011.0
     - 354.0
     - 4.0, ring side
   * - vss
     - TopMetal1
     - west, east
     - 8.0, 1005.0
     - 354.0
     - 4.0, ring side
   * - dvdd
     - Metal2
     - north
     - 161.77
     - 707.5
     - 2.0
   * - vrefp
     - Metal4
     - west
     - 0.5
     - 465.70
     - 7.1
   * - vrefn
     - Metal4
     - west
     - 0.5
     - 440.95
     - 7.1
   * - vcm
     - Metal2
     - east
     - 1012.5
     - 419.80
     - 3.0
   * - out
     - Metal2
     - east
     - 1012.5
     - 416.20
     - 3.0
   * - clamp
     - Metal2
     - north
     - 25.09
     - 707.5
     - 0.3
   * - bias_en
     - Metal2
     - north
     - 46.53
     - 707.5
     - 0.3
   * - drive_en
     - Metal2
     - north
     - 74.17
     - 707.5
     - 0.3
   * - sw_en
     - Metal2
     - north
     - 101.81
     - 707.5
     - 0.3
   * - dac_clk
     - Metal2
     - north
     - 129.45
     - 707.5
     - 0.3
   * - data
     - Metal2
     - north
     - 157.09
     - 707.5
     - 0.3

The logic's ports are those of ``audiodac_logic`` in rtl/audiodac_logic.sv.
Every port is in the dvdd domain and every flip-flop is clocked by clk.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Port
     - Direction
     - Domain
     - Function
   * - clk
     - input
     - 1.2 V logic
     - 5.6448 MHz clock (128 x 44.1 kHz), or 6.144 MHz (128 x 48 kHz)
   * - rst_n
     - input
     - 1.2 V logic
     - asynchronous reset, active low, forces the power-down state
   * - enable
     - input
     - 1.2 V logic
     - channel enable. The rising edge is synchronised to clk, and low
       clears the sequencer to power-down without a clock
   * - sample[15:0]
     - input
     - 1.2 V logic
     - two's complement sample, taken at the clk edge that ends the
       sample_load cycle
   * - volume[6:0]
     - input
     - 1.2 V logic
     - attenuation in 0.5 dB steps, 0 is 0 dB and 127 is -63.5 dB
       (Volume, mute and test tone)
   * - mute
     - input
     - 1.2 V logic
     - high ramps the gain to zero and holds it there, low ramps it back
       to volume
   * - test_tone
     - input
     - 1.2 V logic
     - high replaces sample with an internal sine of 44 samples a period
       (1002.3 Hz at 44.1 kHz) at -5.997 dBFS
   * - sample_load
     - output
     - 1.2 V logic
     - one-clock strobe every 128 clocks while the channel is awake
   * - data, dac_clk, sw_en, bias_en, drive_en, clamp
     - output
     - 1.2 V logic
     - to the macro's pins of the same name. data and dac_clk are held low
       while sw_en is low

Macro layout
------------

The macro is one block of 1013 um by 708 um (0.717 mm2) with its origin at
the lower left corner, drawn on Metal1 to TopMetal1 and obstructed on every
one of those layers outside its pins, so the chip's router passes over it
on TopMetal2 only. It is DRC and LVS clean against circuits/audiodac.sp with
339 devices, and its abstract passes signoff's LEF check
(signoff/macro.toml). It also meets the wide-metal spacings M1.e to M5.f and
the latch-up rule LU.b as the kit's layout rules write them, which the kit's
deck reads more loosely and `make layout-rules` checks.

.. image:: audiodac_layout.png
   :width: 100%

The filter core fills the east. The logic strip of six buffers and six
shifters runs along the north edge at the west, inside a vss guard ring of
its own, and dvdd reaches nothing else. The switch lines run down a bundle
beside the core's west edge between two vss shields into the switch at the
core's north-west. The bias stands west of OA1 under the core's signal
channel and the clamp above that channel's west end. vrefp and vrefn reach
the switch from the west edge on Metal4 tracks drawn as mirror images,
7.15 Ohm each from their drawn squares and cuts, which the charge-error row
includes on each side. out reaches its pin from OA2's output through about
10 Ohm of Metal2, outside the filter's loop, 0.1 % of a 10 kOhm load. The
extraction holds capacitance only, so these resistances are not in the
macro's netlist.

Operating conditions
--------------------

These are the conditions of the specification, under which every figure of
this datasheet was simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -25
     -
     - 125
     - C
   * - vcm
     -
     - avdd/2
     -
     - V
   * - vrefp, vrefn
     -
     - VCM +- 1.0
     -
     - V
   * - Load at out
     -
     - 10 kOhm || 100 pF
     -
     -
   * - clk
     -
     - 5.6448
     -
     - MHz
   * - Samples
     -
     - 16-bit at 44.1
     -
     - kHz

The sign-off corners pair the supplies and temperature with the kit's
process and passive corners as follows. Typical figures are those at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - avdd (V)
     - dvdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 3.0
     - 1.08
     - 125
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - 1.32
     - -25
     - bcs
   * - ss_cold
     - ss
     - 3.0
     - 1.08
     - -25
     - wcs

Electrical characteristics
--------------------------

Min and max are taken over the four corners, and a row run at tt alone has a
typical figure only. Every figure with a run named CI 87be664 was printed by
one ``.ci/run`` on a clean clone of commit 87be664 on 8 cores, the run that
the README's Results section reports, in which all four sign-off
configurations end in SIGNOFF PASS. The response at 20 kHz
comes from the datasheet runs of the atten bench described under Curves. In
the Netlist column, macro means the whole macro's extraction with its
fingers merged, the kit's buffers and all wiring between the blocks included,
and the logic as RTL in d_cosim. Extracted means the core, bias and clamp
placed apart, each from its own extracted layout, with the shifters left out
and their outputs held (the held benches), and schematic means that the
row's bench uses schematics alone. Model means the real-number model with its
parameters from block runs at the same corner (the switch and the held filter
extracted, the op-amp a schematic), RTL the logic in Icarus, and flow the
routed logic from the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 16 12 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Netlist
     - Run
   * - In-band output noise, 20 Hz to 20 kHz, switch held, .noise estimate
       (uVrms)
     - 13.87
     - 15.94
     - 19.15
     - at most 24
     - extracted
     - CI 87be664
   * - In-band output noise at tt, stretch goal (uVrms)
     -
     - 15.94
     -
     - at most 14, not met
     - extracted
     - CI 87be664
   * - In-band output noise, both switch states reached, driven at the pins
       only, .noise estimate (uVrms)
     - 13.87
     - 15.94
     - 19.15
     - at most 24
     - macro
     - CI 87be664
   * - Output change, code step from mid-scale to half scale (V)
     - 0.4997
     - 0.5012
     - 0.5012
     - 0.495 to 0.505
     - macro
     - CI 87be664
   * - Output change under mismatch, 8 seeds at tt (V)
     - 0.5000
     -
     - 0.5014
     - 0.495 to 0.505
     - macro
     - CI 87be664
   * - Supply power at mid-scale, avdd and dvdd pins (mW)
     -
     - 3.18
     -
     - at most 3.8 at tt
     - macro
     - CI 87be664
   * - Attenuation, sw to out at 5.6448 MHz (dB)
     - 76.1
     - 78.8
     - 81.0
     - at least 70
     - extracted
     - CI 87be664
   * - Response, out over sw at 20 kHz (dB)
     - -2.17
     - -1.47
     - -0.98
     - none
     - extracted
     - datasheet runs
   * - Wake-up, enable edge to within 1 mV of the settled output (us)
     - 15.8
     - 25.6
     - 26.6
     - at most 50
     - macro
     - CI 87be664
   * - Wake-up pop, peak (mV)
     - 3.9
     - 3.9
     - 4.8
     - at most 20
     - macro
     - CI 87be664
   * - Wake-up pop under mismatch, 8 seeds at tt (mV)
     - 3.6
     -
     - 6.7
     - at most 20
     - macro
     - CI 87be664
   * - Power-down current from avdd at 125 C, logic clocked (uA)
     - 0.018
     - 0.029
     - 0.062
     - at most 2
     - macro
     - CI 87be664
   * - Power-down current from avdd at 125 C, dvdd at 0 (uA)
     - 0.017
     - 0.028
     - 0.061
     - at most 2
     - macro
     - CI 87be664
   * - Phase margin of OA1 in the filter loop (deg)
     - 112.1
     - 112.8
     - 115.2
     - at least 45
     - extracted
     - CI 87be664
   * - Phase margin of OA2 with 10 kOhm and 100 pF (deg)
     - 68.4
     - 71.1
     - 73.8
     - at least 45
     - extracted
     - CI 87be664
   * - Phase margin of OA3 in the filter loop (deg)
     - 75.0
     - 78.4
     - 84.3
     - at least 45
     - extracted
     - CI 87be664
   * - Bias start-up, enable to within 10% of the reference current (us)
     - 0.16
     - 0.21
     - 0.24
     - at most 10
     - extracted
     - CI 87be664
   * - Bias start-up, enable to within 10% of OA1's tail current (us)
     - 2.30
     - 2.79
     - 3.48
     - at most 7, project row
     - extracted bias
     - CI 87be664
   * - Clamp on-resistance, out to vcm at mid-supply (Ohm)
     - 5.1
     - 8.2
     - 15.9
     - at most 20, project row
     - extracted clamp
     - CI 87be664
   * - level_shifter delay into 200 fF, rise / fall (ns)
     - 0.91 / 1.44
     - 1.51 / 2.12
     - 3.08 / 3.60
     - at most 5, project rows
     - extracted shifter
     - CI 87be664
   * - level_shifter_high delay into 200 fF, rise / fall (ns)
     - 0.77 / 1.62
     - 1.19 / 2.49
     - 2.08 / 4.66
     - at most 5, project rows
     - extracted shifter
     - CI 87be664
   * - Switch charge error Q01 + Q10 - Q00 - Q11 (fC)
     - -0.176
     - -0.048
     - +0.048
     - none
     - extracted switch
     - CI 87be664
   * - Switch charge error under mismatch, 8 seeds at each corner (fC)
     - -0.283
     -
     - +0.151
     - within 0.35, project row
     - extracted switch
     - CI 87be664
   * - SNDR, 1 kHz at -3 dBFS, 20 kHz band (dB)
     - 84.75
     - 85.61
     - 85.90
     - at least 82
     - model
     - CI 87be664
   * - THD, 1 kHz at -3 dBFS (dB)
     - -94.91
     - -94.41
     - -92.89
     - at most -90, stretch goal
     - model
     - CI 87be664
   * - Model against transistors, attenuation at 20 kHz (dB)
     - 0.0049
     - 0.0060
     - 0.0070
     - within 0.2
     - model
     - CI 87be664
   * - Logic bench, mismatches against the reference
     -
     - 0
     -
     - 0
     - RTL
     - CI 87be664
   * - Logic outputs unknown after reset, Icarus
     -
     - 0
     -
     - 0
     - RTL
     - CI 87be664
   * - Setup slack of the logic at 162.76 ns, slow / fast corner, 5% derate (ns)
     -
     - 3.55 / 4.38
     -
     - at least 0
     - flow
     - CI 87be664
   * - Hold slack of the logic, slow / fast corner, 5% derate (ns)
     -
     - 0.29 / 0.10
     -
     - at least 0
     - flow
     - CI 87be664
   * - Clock-gating setup slack at the dac_clk gate, slow / fast corner (ns)
     -
     - 80.73 / 81.10
     -
     - at least 0, project row
     - flow
     - CI 87be664
   * - Clock-gating hold slack at the dac_clk gate, slow / fast corner (ns)
     -
     - 0.37 / 0.16
     -
     - at least 0, project row
     - flow
     - CI 87be664
   * - Setup slack from sample through the volume multiplier to the first
       integrator, slow / fast corner (ns)
     -
     - 117.46 / 125.22
     -
     - none
     - flow
     - CI 87be664
   * - Detailed-route violations of the logic
     -
     - 0
     -
     - 0
     - flow
     - CI 87be664
   * - Logic power at 6.144 MHz, volume held (mW)
     -
     - 0.335
     -
     - none
     - flow estimate
     - CI 87be664

The noise is an estimate from .noise with the switch held high and then low,
because ngspice has no periodic noise analysis. Where the operating point
search leaves the retiming flip-flop in one state in both held copies, the
two figures of a corner are for that one state, and the phase margins move
with that state as well. In the datasheet runs at tt and ss_hot both copies
reached their own state (out at VCM + 1.0 V and VCM - 1.0 V). The supply
power is that of the avdd and dvdd pins with the logic as RTL, so it holds
the kit buffers at dvdd but not the logic's own power.

The SNDR and THD rows are the real-number model's, on the logic's bit stream
with the switch's charge for each pair of bits taken from the extracted
switch. The switch's charge error Q01 + Q10 - Q00 - Q11 sets the second
harmonic, and where it lies within the 0.35 fC bound of the project's
charge-error row, the model moves it to that bound on the side of the
corner's own sign, so the figures hold for every mismatch seed within it. The
long model runs at tt (``make model-long``, doc/model_long_run.rst) were last
made on the model of 43923cf, which took the earlier 15 ps skew bound and gave
83.81 dB at -3 dBFS against 85.61 dB now. They give the SNDR against level:
80.36 dB at -10 dBFS, 83.81 dB at -3 dBFS, 83.59 dB at -1 dBFS and 51.41 dB
at 0 dBFS, where the second-order modulator overloads. Keep the input at
-1 dBFS or below.

The in-band noise by block, from model/noise_contributions.py on a schematic
run of the noise bench with the switch held high, as the README's Results
section reports it, is given below in uVrms. The contributions add as powers.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
   * - Resistors, thermal
     - 14.68
     - 17.49
   * - OA1
     - 4.74
     - 6.05
   * - OA2
     - 2.45
     - 3.17
   * - OA3
     - 2.37
     - 3.02
   * - Resistors, flicker
     - 2.09
     - 2.10
   * - Bias
     - 0.73
     - 1.05
   * - Total
     - 15.95
     - 19.16

Not measured: clock jitter, supply and reference rejection, a load other
than 10 kOhm || 100 pF, the output during power-down, and a wake-up that
starts before the output has returned to VCM.

Power-up and power-down
-----------------------

While enable or rst_n is low the channel is in power-down. A rising edge of
enable passes two synchronising flip-flops, and the sequencer enters its wake
state on the following clock. Times below count from the enable edge in
clocks of 177.15 ns. The sequence is that of rtl/audiodac_sequencer.sv, and
the clock counts are checked by the Icarus test sequencer_test (``make
logic-test``, 52 checks passed in this tree).

.. list-table::
   :header-rows: 1
   :widths: 46 16 20 18

   * - Event
     - Clocks after enable
     - Time after enable
     - Source
   * - enable rises, clamp high, switch open, bias off
     - 0
     - 0
     -
   * - bias_en and sw_en rise, CIC and modulator start in the 1010 pattern
     - 2 to 3
     - 0.35 to 0.53 us
     - RTL, Icarus test
   * - first dac_clk pulse at the switch
     - 3 to 4
     - 0.53 to 0.71 us
     - RTL, Icarus test
   * - bias reference current within 10% of its final value
     -
     - 0.16 to 0.24 us after bias_en
     - startup bench, CI 87be664
   * - op-amp tail currents within 10% of their final value
     -
     - 2.3 to 3.5 us after bias_en
     - bias block bench, CI 87be664
   * - drive_en rises, OA2's output stage on (40 clocks after bias_en)
     - 42 to 43
     - 7.45 to 7.61 us
     - RTL, Icarus test
   * - clamp falls, out released (72 clocks, 12.8 us after bias_en)
     - 74 to 75
     - 13.12 to 13.28 us
     - RTL, Icarus test
   * - out within 1 mV of its settled mid-scale value
     -
     - 15.8 to 26.6 us
     - channel bench, CI 87be664

The bias brings the op-amps' tails up over one to two microseconds, so that the
input pairs' gate charge does not kick vcm. OA2's first stage settles with
both inputs held at VCM before its output stage is turned on, so little
current flows into the clamp when drive_en rises.

enable low clears the sequencer to power-down at once, with or without a
running clock. sw_en, bias_en and drive_en fall, clamp rises, and data and
dac_clk are held low. In RTL this is checked 1 ns after the edge (Icarus tests
sequencer_test and clock_stop_test), and the level shifters add 0.8 to 4.7 ns
(extracted, all four corners, table above). Only leakage then flows from
avdd, 0.017 to 0.062 uA at 125 C (table above). The power-down bench
holds enable low from the start, so the transition from a running channel to
power-down and the output's path back to VCM were not simulated.

Curves
------

The response and noise curves come from the datasheet runs of ``make
datasheet-plots``, which runs ``signoff sim signoff/audiodac.toml atten
--corner C --samples 0`` at the four corners and the noise bench the same way
at tt and ss_hot, and draws them with tools/plot_datasheet.py. They were run
on the circuits and benches of commit 43923cf with the noise bench's spectrum
output added. Their attenuation at 5.6448 MHz and in-band noise equal the CI
run's figures.

.. figure:: response.png

   Response from the switch node sw to out at the four corners, extracted
   core, with the band from 20 to 100 kHz beside it and the ideal double pole
   at 44.1 kHz dashed.

.. figure:: noise_spectrum.png

   Output noise density with the switch held high at tt and ss_hot, .noise
   estimate on the extracted core. The legend gives each run's in-band
   figure.

.. figure:: channel_tt.png

   out through wake-up and the step from mid-scale to half scale at tt, the
   whole extracted macro with the logic as RTL, from the channel bench's tt
   run in the CI run of 87be664, drawn by tools/plot_channel.py.

.. figure:: model_spectrum.png

   Output spectrum of the real-number model at tt, 1 kHz at -3 dBFS, 80 ms
   record with a Blackman-Harris window, written by model/sweep.py (``make
   model-long``) from the parameters that the model bench wrote at tt, the
   corner with the least SNDR in the CI run. Its SNDR in the 20 kHz band is
   83.50 dB (Model long run at tt).

.. figure:: model_levels.png

   SNDR of the real-number model against input level at tt, 1 kHz, 20 ms
   records, from the same long runs.

.. figure:: filter_core_layout.png

   The drawn filter core, 795 um by 684 um (0.54 mm2), written by
   layout/filter_core.py. The switch sits at the left edge beside R1's first
   unit and OA2 at the right.

Application notes
-----------------

References
~~~~~~~~~~

vrefp and vrefn set the full scale, and their noise and ripple reach out as
the signal does. The benches drive every reference pin through 10 Ohm with
10 pF at the pin for the pad, protection and trace, from sources that are
otherwise noiseless, so the noise figures hold the 10 Ohm resistors' own
noise and nothing of the reference circuit. A source of higher impedance or
with less capacitance at the pin was not simulated. vcm must sit at
mid-supply, where every bench puts it, and no other value was simulated. R1
draws 1.0 V / 72.18 kOhm, about 13.9 uA, from the
selected reference, in steps at the clock rate, and vcm carries no DC current
while the clamp is open. These currents follow from the design values and were
not measured. Each reference should be decoupled to vss at the pin.

Load
~~~~

out drives 10 kOhm in parallel with 100 pF. The benches return the 10 kOhm to
a separate mid-supply source and the 100 pF to ground, and OA2's phase margin
is given for that load. A heavier resistor, more capacitance or a resistor
returned to ground was not simulated. While the clamp is closed, out is tied
to vcm.

Supply sequencing
~~~~~~~~~~~~~~~~~

With dvdd absent, each level shifter powers up in its safe state from avdd
alone: clamp high and every other line low, so the switch is open, the bias is
off and out is clamped to vcm. The power-down bench ramps avdd over 10 us with
dvdd at 0 and measures 0.017 to 0.061 uA at 125 C. dvdd may therefore follow
avdd, and enable should stay low until both supplies and clk are stable.
Other orders, such as dvdd before avdd, were not simulated.

Clock
~~~~~

clk runs at 5.6448 MHz, 128 times the sample rate (6.144 MHz at 48 kHz, see
Sample rates). The logic launches data on
the rising edge of dac_clk and the switch retimes it on the falling edge, so
the falling edge of clk sets every switching instant, and its jitter reaches
the output directly. The benches drive clk through 50 Ohm with 1 ns edges and a
50% duty cycle, from a repeated PWL source whose every edge has a corner just
past the logic's input threshold, so that the simulated logic sees each edge
at its true time. Jitter and other duty cycles were not
simulated. If clk stops while the channel is awake, enable low still powers
the channel down (Icarus test clock_stop_test).

Sample interface
~~~~~~~~~~~~~~~~

sample_load is high for one clock every 128 clocks while the channel is awake,
and sample is taken at the rising clk edge that ends that cycle. The host
should change sample on that same edge, which gives it the whole sample period
to settle. sample_load stays low in power-down, and the CIC and modulator are
held until wake-up starts. The wake-up and pop figures were taken with sample
at zero, so a host should present mid-scale until the clamp has released and
the output has settled. The CIC completes a code step 256 clocks (45 us)
after the sample that carries it is taken (Icarus test cic_step_test), and the
filter's own settling follows.

Sample rates
~~~~~~~~~~~~

The channel runs at 44.1 kHz with clk at 5.6448 MHz and at 48 kHz with clk at
6.144 MHz, 128 times the sample rate in both. The logic and the macro are the
same for both, and the flow times the logic at 162.76 ns, which covers both.
The filter's double pole stays at its 44.1 kHz design, so the band's droop is
the same and the attenuation at the clock rises by about 1 dB. The switch's
charge error acts 9 % more often, so the second harmonic rises a little.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 16

   * - Parameter at 48 kHz
     - Min
     - Typ
     - Max
     - Limit
     - Run
   * - Attenuation, sw to out at 6.144 MHz (dB)
     - 77.05
     - 79.66
     - 81.85
     - at least 70, project row
     - CI 87be664
   * - SNDR, 1 kHz at -3 dBFS, 20 kHz band, model (dB)
     - 84.78
     - 85.43
     - 85.78
     - at least 82, project row
     - CI 87be664
   * - THD, 1 kHz at -3 dBFS, model (dB)
     - -93.44
     - -92.57
     - -91.20
     - none
     - CI 87be664

The model takes its 6.144 MHz switch charges from the corner's own charge deck
at 5.6448 MHz. The charges of a held bit, Q00 and Q11, are scaled by the
period, and each transition's charge moves with the held charge of its new
bit, which keeps the charge error and the make delays. The model then takes
the charge error at the charge-error row's bound on its corner's side, as at
44.1 kHz. Checked once against the same deck run at 6.144 MHz (``make
charge-48k``, doc/charge_48k.rst), the derivation keeps the charge error
within 0.008 fC at every corner. Each derived charge is 0.35 to 0.55 fC
(about 0.02 %) short of the deck's, because the retiming edge kicks the
switch node every period, whether the bit changes or not, and that part does
not scale with the period. It changes the gain by about 0.002 dB and not the
charge error. At tt the 48 kHz tone with the 6.144 MHz deck's own charges in
place of the derived ones gave the same SNDR and THD (85.43 dB and
-92.57 dB, a run outside CI).

Volume, mute and test tone
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain is applied to each sample at the CIC's input, in the logic alone, so
the macro and its figures do not depend on it. A gain register holds a setting
from 0 to 128. Settings 0 to 127 select the unsigned 19-bit coefficient
round(2^18 x 10^(-k/40)), and 128 is zero. The product of the sample and the
coefficient is rounded to nearest at bit 18 (ties upwards), so 0 dB passes
every sample unchanged and a small volume adds no DC. The coefficients are
written by tools/gain_table.py into rtl/audiodac_gain_table.sv.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Property
     - Value
   * - Range
     - 0 dB to -63.5 dB in 128 steps of 0.5 dB, then zero under mute
   * - Step accuracy
     - each step within 0.031 dB of 0.5 dB
   * - Level accuracy
     - each setting within 0.02 dB of -k/2 dB
   * - Ramp rate
     - one step every four samples (90.7 us at 44.1 kHz), the whole range in
       128 steps, 11.6 ms
   * - Ramp start
     - from rest, the first step at the next sample taken after volume or
       mute changes
   * - Mute
     - the gain ramps to -63.5 dB and then to zero, and holds there
   * - Unmute
     - the gain ramps from zero back to volume
   * - Latency
     - none added, the product feeds the comb that takes the sample

The register moves toward its target (volume, or 128 with mute high) by one
step every four samples, and a change of volume or mute while it ramps only
moves the target. While the channel is in power-down or waking and until the
first sample after wake-up is taken, the register loads its target directly,
so a channel enabled at any volume or with mute high starts at that gain with
no fade. For a DC input of 16384 the muted product never grows, each change is
at most 5.6 % of the previous value plus 1 LSB, the last step to zero is 11
LSB and zero is reached 510 samples after mute rises (logic bench case
mute_dc_product). volume, mute and test_tone are sampled by clk like sample,
and may change at any clock.

test_tone replaces sample with a sine of 44 samples a period,
round(16427.6 sin(2 pi (n + 1/2) / 44)), held as a quarter-period table. Its
level is -5.997 dBFS and its worst harmonic in the table lies at -104.0 dBc
(tests/tools/test_logic_tables.py). The tone starts at n = 0 with the first
sample taken after test_tone rises, and the volume and mute act on it as on
any sample. The logic bench checks every coefficient, the ramps in both
directions, volume and mute changed while ramping, enable dropped while
ramping, the gain of the first sample taken, 0 dB transparency, the mute
product and the tone, bit for bit against its reference.

Through the model at tt (bench model_modes, noise off, two whole tone
periods after one period of settling), the test tone's fundamental at out is
-6.0096 dBV at volume 0 and -26.0098 dBV at volume 40, so the -20 dB setting
lies 0.0002 dB from -20 dB (project row volume_level, within 0.1 dB, CI
87be664).


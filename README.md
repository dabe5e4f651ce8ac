# gaspless-audiodac

gaspless-audiodac is a hard-macro 1-bit delta-sigma audio DAC on IHP SG13G2,
the audio output of a broadcast radio receiver chip. A 1.2 V logic datapath
interpolates 16-bit samples at 44.1 kHz by 128 in a CIC filter, and a
second-order modulator turns them into a 5.6448 MHz bit stream. The stream
drives a CMOS switch that connects R1 to VREFP or VREFN, and a Tow-Thomas
active-RC biquad with a real double pole at 44.1 kHz, built on 3.3 V sg13_hv
devices, removes the shaped quantization noise. The channel wakes from
power-down without a click. Its main figure is in-band output noise. The
logic also runs at 48 kHz (6.144 MHz), and has a volume from 0 to -63.5 dB in
0.5 dB steps with soft ramps, a mute and a test tone. Every
analog block (the filter core with its switch, the bias, the clamp and the
two level shifters) is drawn in KLayout from the kit's PCells and
assembled with six kit buffers into the macro's top cell, with its pins and
abstract, and the transistor rows are judged on the whole macro's
extraction. The integrator's reference is the datasheet,
[doc/datasheet.rst](doc/datasheet.rst).

Two commands cover most use, from a fresh clone with the tools listed under
Using it on the machine:

| Command | What it does |
|---|---|
| `make channel` | draws and extracts the analog blocks and the macro, then simulates the whole macro at tt and writes doc/channel_tt.png |
| `make test` | builds everything, runs the Icarus and Python tests and the layout rules check, then `signoff run` on each configuration; CI runs this through `.ci/run` |

```
             1.2 V logic (sg13g2_stdcell)        level shifters           3.3 V analog (sg13_hv)
 sample[15:0] -> CIC x128 -> modulator -> data ---> ls -+
 clk ---------->  3 stages    2nd order  dac_clk -> ls -+-> dac_switch -> sw -R1-> x1 [OA1] v1 -R2-> x2 [OA2] v2 = out -> 10k || 100p
 enable ------> sequencer --------------- sw_en --> ls -+   (retimed on the  C1 || R4 (v1..x1)  C2 (v2..x2)   |
                           -------------- bias_en -> ls -> bias -> OA1..OA3  falling clock edge)  x1 <-R3- v3 [OA3] x3 <-R5- v2
                           -------------- drive_en -> ls -> OA2 output stage                    (R6 from v3 to x3)
                           -------------- clamp ---> ls -> clamp: out to vcm, C1 and C2 shorted
```

## Operation

While enable is low the switch is open on both sides, the bias and op-amps
are off, every level-shifter input is static and the clamp holds the output
at VCM. After enable is synchronised, bias_en and sw_en rise, OA2's output
stage follows 40 clocks later, and the clamp releases 72 clocks (12.8 us)
after wake-up starts. The bias brings the op-amps' tails up over one to two
microseconds, so that the input pairs' gate charge does not kick the vcm
reference. The modulator runs its 1010 limit cycle from the first clock, so
the output leaves VCM only by the filter's own offset.

The filter has H(s) = w0^2/(s + w0)^2 with f0 = 44.1 kHz and unity DC gain,
so out = VCM + (switch average - VCM). R1, R2, R3, R5 and R6 are 72.18 kOhm
(four rppd units of 18.045 kOhm, 2 um wide), R4 is 36.09 kOhm, and C1 and C2
are 50 pF of 25 cap_cmim units each. A 1.9 pF capacitor across R6 cancels the
pole that R5 || R6 makes with OA3's input capacitance.

## Blocks

| Block | File | Function |
|---|---|---|
| level_shifter, level_shifter_high | circuits/level_shifter*.sp, layout/level_shifter.py | 1.2 V to 3.3 V, zero static current, safe state with dvdd absent (clamp high, the others low) |
| dac_switch | circuits/dac_switch.sp, layout/dac_switch.py | flip-flop retiming data on the falling edge of dac_clk; the switch opens on that edge and closes one gap (1.1 to 2.5 ns) later on the side data selects, PMOS to vrefp and NMOS to vrefn; drawn as a cell of its own |
| opamp | circuits/opamp.sp | two-stage Miller, 3200u/2u PMOS input pair on an 80 uA tail, 240u/15u NMOS mirror, Cc of 25 pF in four cap_cmim units, separate tail (ibias) and output-stage (iout) bias, output stage enabled by drive |
| bias | circuits/bias.sp, layout/bias.py | beta multiplier on rppd with start-up and power-down; its output mirrors follow a replica of the reference branch through about 62 kOhm and 7.8 pF, so the op-amps' tails rise over one to two microseconds |
| clamp | circuits/clamp.sp, layout/clamp.py | transmission gates out to vcm, x1 to v1 and x2 to out |
| res_array, cap_array | circuits/res_array.sp, circuits/cap_array.sp | 22 rppd units; 50 cap_cmim units and OA3's 1.9 pF lead capacitor across R6 |
| filter_core | circuits/filter_core.sp, layout/filter_core.py | switch, three op-amps and the arrays; the drawn core, whose one output port out is OA2's output |
| audiodac | circuits/audiodac.sp, layout/audiodac.py | the macro: six kit buffers, six shifters, bias, core and clamp, with its supply rings and pins |
| logic | rtl/*.sv | volume and mute at the CIC's input, test tone, CIC interpolator, Boser-Wooley modulator, sequencer and clock gate; rtl/audiodac_gain_table.sv is written by tools/gain_table.py |

## Layout

layout/filter_core.py draws filter_core in KLayout from the kit's SG13_dev
PCells, one PCell call a device, with the sizes read from circuits/*.sp. Each
input pair is split into interdigitated halves in a common centroid (A B over
B A) with dummies, in its own n-well on tail inside a guard ring, and each
NMOS mirror is A B B A with dummies. A transistor whose fingers are over
14 um wide has a tie above it as well as below, so that no part of its
diffusion lies more than 20 um from a tie. One op-amp cell is placed three
times.
The 22 resistor units stand at one pitch with a dummy at each end, their legs
nested about the centre so that every leg shares the array's centroid. C1 and
C2 alternate by column in one unit array with dummy columns and a dummy row.
The switch, drawn by layout/dac_switch.py as a cell of its own, sits beside
R1's first unit at the core's left edge, and OA2 (out) at the far right. The
core is 795 um by 684 um (0.54 mm2).

The blocks around the core are drawn in the same style, each by a short
script that reads its sizes from its netlist and places the kit's PCells in
rows over Metal2 channels (layout/blocks.py holds the device blocks and the
channels that every script shares). The bias has its PMOS mirror and
replica as a c b b c a with dummies, and its 1:4 NMOS pair as b b a b b with
dummies in a guard ring, and takes its six output lines to one edge on
Metal4. The clamp's out-to-vcm gate is two rows of 40 fingers under eight
Metal3 columns that alternate out and vcm, and its two filter gates are one
drawn cell placed twice. Each level shifter has its pull-downs and
cross-coupled pull-ups side by side in one orientation, a and b on tracks of
equal length with avdd between them, and the 1.2 V input inverter in an
n-well of its own outside the thick oxide, with its input and dvdd on the
bottom edge and its outputs on the top.

| Block | Size (um) | Area (um2) |
|---|---|---|
| filter_core, with dac_switch | 795 x 684 | 543,000 |
| bias | 139.2 x 156.1 | 21,735 |
| clamp | 81.4 x 47.7 | 3,880 |
| level_shifter, level_shifter_high | 24.6 x 39.5 | 973 each |

layout/audiodac.py assembles the macro. It reads the drawn blocks' GDS
files and the kit's sg13g2_buf_1 from the kit's standard-cell GDS, drops the
placed cells' own labels (in the flat macro they would name nets of other
names), places the cells, draws straight tracks between them and two supply
rings, labels every port in the top cell and writes build/layout/audiodac.gds
with its abstract build/layout/audiodac.lef. The core fills the east. The
logic strip runs along the north edge over the west column, the six buffers
over their shifters inside a vss guard ring of their own, and dvdd reaches
nothing else. The twelve switch and enable lines leave the strip down a
bundle beside the core's west edge between two vss shields, and the six
switch lines turn east into the switch. The bias stands west of OA1 under
the core's channel, its six outputs rising on Metal4 into the channel's
tracks. The clamp sits above the channel's west end, upside down, its x1,
v1, x2, out and vcm columns dropping into the same tracks. The plan put the
clamp between OA2 and the capacitor array, but the drawn core leaves 21 um
there for the clamp's 47.7 um, and the west end is where the tracks of all
five of its nets begin. vrefp and vrefn run on Metal4 from the west edge to
the switch's reference straps, one the mirror image of the other about the
straps' middle, 7.1 um wide and 3 um between the switch's capacitor pads.
The script computes each track's resistance from its squares and cuts
(7.15 Ohm each), and stops if benches/charge.sp, which puts that resistance
in each side's path, holds another figure. out and vcm leave the channel's
east end, 3 um wide, for the east edge. avdd and vss are two TopMetal1
rings, strapped to both ends of the core's channel rails and to the rails of
the bias, the clamp and the shifters.

| Block | Size (um) | Area (um2) |
|---|---|---|
| audiodac, the whole macro | 1013 x 708 | 717,204 |

![macro layout](doc/audiodac_layout.png)

The picture is written by the same script after `make layout`, as
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd
png=doc/audiodac_layout.png -r layout/audiodac.py`.

`make layout` writes every GDS file under build/layout, and none is
committed.

![filter core layout](doc/filter_core_layout.png)

The picture is written by the same script, run from the project's root as
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd
png=doc/filter_core_layout.png -r layout/filter_core.py`.

Magic extracts the core with 16.4 pF of wiring capacitance (the whole macro
with 19.1 pF), 1.6 pF of the core's on
x1 and x2 and 1.1 pF on x3, and writes one device for each finger. The
benches simulate that netlist with the fingers of each device merged back into
one instance (`make extracted`, tools/merge_fingers.py), which keeps every
capacitor and cuts the noise bench from 8.3 to 0.5 CPU minutes. signoff
matches the merged netlist against the schematic and compares its capacitance
with Magic's before the benches use it. DRC and LVS of filter_core and
dac_switch run in signoff/filter_core.toml, those of the bias, the clamp
and the two shifters in signoff/blocks.toml, where each block's row is judged
on its own merged extraction, and those of the whole macro with its LEF check
in signoff/macro.toml.

`make layout-rules` (tools/layout_rules.py), which `make test` runs before
signoff, checks every drawn layout against the wide-metal spacings M1.e to
M5.f and the latch-up rule LU.b as the kit's layout rules write them. The
kit's deck reads these more loosely. Its Mn.e and Mn.f take a line's own
wide part as a shield and so pass two wide lines at any space, and its LU.b
passes a whole N+Activ area once any part of it lies near a tie. Each line
of the check's output names one rule of one layout, as
configuration:drc:cell/rule, and a miss stops `make test`.

The macro is extracted once and its fingers merged
(build/extracted/audiodac_merged.spice), and every deck that places the whole
channel (channel, pd) simulates that netlist, named by path in both
signoff/audiodac.toml and signoff/macro.toml. A deck that places one block
alone simulates that block's own extraction, merged for every block but the
switch, whose charge error moved when its fingers were merged
(doc/design_failures.rst, Switch extraction with merged fingers).

## Model

model/ holds a real-number SystemVerilog model of the analog channel, run in
Icarus on the bit stream of the landed RTL. The switch model delivers, each
clock period, the charge that the drawn switch delivered into R1 for the same
pair of successive bits (00, 01, 10, 11), so edge skew, the break-before-make
gap and Ron act as they do in the transistors. The filter model steps the
Tow-Thomas node equations 32 times a period, each op-amp being
A0/((1 + s/p1)(1 + s/p2)), with R and C at the corner. A seeded noise source
at the switch node, white plus 1/f from summed one-pole sections, is shaped
so that the model's output noise follows the held channel's .noise, within
about 1 % in band (15.78 against 15.95 uVrms at tt).

The model bench (model/bench.py, a command bench at every corner) first runs
four block decks through signoff's header and netlist at that corner:

| Deck | Gives |
|---|---|
| model/blocks/units.sp | one rppd unit (R1 to R6) and one cap_cmim unit (C1, C2), and the lead capacitor |
| model/blocks/opamp_open_loop.sp | each op-amp's gain, first pole, unity-gain frequency and phase there, in the loads of OA1 and OA2 (schematic op-amp) |
| benches/charge.sp | the extracted switch's charge into R1 for each pair of bits, its charge error and its make delays (the charge bench's own deck) |
| model/blocks/held_filter.sp | the held channel's attenuation at 20 kHz and its output noise spectrum (extracted core) |

What distorts is the switch's charge error E = Q01 + Q10 - Q00 - Q11, the
charge that a non-return-to-zero switch adds to every transition. The
project's row charge_error holds E of the extracted switch within 0.35 fC
over 8 mismatch seeds at every corner. Where the corner's own E lies within
that bound, the model moves it to the bound on the side of the corner's sign,
sharing the change equally between the 01 and 10 charges, so its SNDR and THD
hold for every seed that the row admits. It then runs a 1 kHz tone at
-3 dBFS for 20 ms after 2 ms of settling and prints model.sndr_db and
model.thd_db from model/measure.py (coherent FFT, 4-term Blackman-Harris
window), and runs a 20 kHz sine straight into the filter model for
model.atten20k_error_db, the difference from the held channel's attenuation
at 20 kHz. No model parameter is taken from that response. A missing or
garbled block result stops the bench. Where no harmonic stands three standard
deviations clear of the noise floor, thd_db is that floor and
thd_under_noise_floor is 1.

The bench model_modes (model/modes.py) runs the same block decks and then the
logic's other modes, in a bench of its own so that the planted switch fault,
which reruns the model bench, does not rerun them. The model's clock is its
period parameter. At 48 kHz it runs the same 1 kHz tone at 6.144 MHz for
20 ms after 2 ms and prints model_modes.sndr_48k_db (row sndr_48k, at least
82 dB at every corner). Its switch charges come from the corner's 5.6448 MHz
charge deck: Q00 and Q11 scaled by the period, and each transition's charge
moved with the held charge of its new bit, which keeps E and the make
delays, and then E at the row's bound as above. `make charge-48k` checked
that derivation once against the deck run at 6.144 MHz at the four corners
(doc/charge_48k.rst): E within 0.008 fC, each charge within 0.55 fC of
2.0 to 2.55 pC. The bench then plays the logic's test tone at volume 0 and at
volume 40 with the noise off, over two whole tone periods after one, and
prints model_modes.volume_error_db, the distance of the level change from
-20 dB (row volume_level, within 0.1 dB at tt).

The model's harmonics were compared with the transistor channel's in a tone
run outside CI (doc/tone_run.rst, `make tone`). With the converged charge
deck the channel's own second harmonic lies within 0.8 to 4.4 dB of the
model's, and its third harmonic, which the op-amps make and the model's linear
op-amps leave out, 6 to 13 dB above it, at -100.5 dBc or below. The channel
bench's integration settings serve the step and wake-up rows but not a
distortion run, which needs the tone bench's.

`make model-long` runs the model bench at MODEL_CORNER (default tt) and then
model/sweep.py from the parameters that it wrote: a level sweep from -80 to 0
dBFS, an 80 ms record at -3 dBFS and the code step. Its last result is
doc/model_long_run.rst, with doc/model_spectrum.png and doc/model_levels.png,
last run on the model and circuits of 43923cf, which took the earlier 15 ps
skew bound (83.81 dB at -3 dBFS against 85.61 dB in the CI run named under
Results). On that model the SNDR peaks at 83.81 dB at -3 dBFS, is 83.59 dB at
-1 dBFS and falls to 51.41 dB at 0 dBFS, where the second-order modulator
overloads, so the input is best kept at -1 dBFS or below. Below -40 dBFS the
THD column counts whatever stands above the noise floor in the harmonics'
bins.

## Logic verification and flow

The logic bench (benches/logic.py, rows logic_bench and logic_reset) compiles
tests/logic/bench/ with Icarus: a self-checking testbench against a bit-exact
reference of the volume, test tone, CIC, modulator and sequencer written
from the architecture's equations, with 30 named cases (random codes,
full-scale steps both ways, overload, enable toggling, the clock stopped high
and low before enable drops, the 256-clock step latency, the 1010 idle
pattern, every volume coefficient, the ramps both ways, volume, mute and
enable changed while ramping, the gain of the first sample, 0 dB
transparency, the mute product for a DC input and the test tone), and a reset
bench that counts every look at which an output, the volume and tone
registers or the product at the CIC's input is unknown. The reference
computes the coefficients and the tone from their formulas, and
tests/tools/test_logic_tables.py checks the RTL's tables against the same
formulas (steps, levels, the tone's level and harmonics). The short tests in
tests/logic/ run in `make logic-test`.

flow/run.py takes the logic through the kit's stock OpenROAD flow (ORFS in
$FLOW_HOME, platform ihp-sg13g2) with CORNERS = slow fast, a 5 % derate early
and late, and the slang front end, at a clock of 162.76 ns (6.144 MHz, which
covers 44.1 kHz and 48 kHz), and prints the worst setup and hold slack at each
corner, the setup slack of the path from the sample port through the volume
multiplier and the combs to the first integrator, the slack of the
clock-gating check at the gate that makes dac_clk, the detailed-route
violations and the power at typical. abc maps for area and the floorplan is
at 25 % utilisation, since the multiplier more than doubled the cell count
and the detailed router's time with it, and the datapath has over 100 ns of
slack. The gate is
the kit's reset latch (sg13g2_dllrq_1), open while clk is low and cleared
with enable, and an sg13g2_and2_1, so that dac_clk falls when enable drops
even with clk stopped high. OpenSTA infers the gating check because dac_clk
also clocks the data register, and the flow has no timing exception. Its
constraints hold data and dac_clk to leave within 0 to 5 ns of clk, which
bounds their skew at the level shifters. One run takes about 9 CPU minutes
on 2 threads.

## Results

Every figure below was printed by one `.ci/run` on a clean clone of commit
87be664 on 8 cores with an empty HOME, in which all four configurations end
in SIGNOFF PASS. The channel and power-down benches simulate the whole
macro's extraction with its fingers merged, the kit's buffers and all wiring
between the blocks included, with the logic as RTL in d_cosim and its clock
edges pinned (benches/clock.sp). The held benches (noise, atten, stability
and the model's held filter) place the core, bias and clamp apart, each from
its own merged extraction with the shifters left out, and the macro's own
noise bench (signoff/macro.toml) places the whole macro driven at its pins. The model rows are the real-number model's,
with its parameters from block runs at the same corner (see Model). The
noise figure is an estimate from .noise with the switch held high and then
low, because ngspice has no periodic noise analysis, and where the operating
point search leaves the retiming flop in one state in both held copies the
two figures are for that one state (see `signoff/pending`). The macro's
noise bench reached both states at every corner, and its figures equal the
held bench's to 0.01 uVrms. The channel
bench's figures move by about 0.7 mV in the step and 1 mV in the pop for each
halving of its truncation tolerance (see `signoff/pending`,
channel_convergence).

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| In-band noise, switch held (uVrms), .noise estimate, blocks extracted | at most 24 | 15.94 | 19.15 | 13.87 | 14.81 |
| In-band noise, both switch states (uVrms), whole extracted macro | at most 24 | 15.94 | 19.15 | 13.87 | 14.81 |
| Step, mid-scale to half scale (V) | 0.495 to 0.505 | 0.5012 | 0.4997 | 0.5011 | 0.5007 |
| Step under mismatch, 8 seeds at tt (V) | 0.495 to 0.505 | 0.5000 to 0.5014 | | | |
| Supply power at mid-scale, analog pins (mW) | at most 3.8 at tt | 3.18 | | | |
| Attenuation, sw to out at 5.6448 MHz (dB), extracted | at least 70 | 78.8 | 81.0 | 76.1 | 80.5 |
| Wake-up to within 1 mV (us) | at most 50 | 25.6 | 15.8 | 26.6 | 23.1 |
| Wake-up pop (mV) | at most 20 | 3.9 | 4.8 | 4.7 | 3.9 |
| Wake-up pop under mismatch, 8 seeds at tt (mV) | at most 20 | 3.6 to 6.7 | | | |
| Power-down current at 125 C, logic running / dvdd at 0 (uA) | at most 2 | 0.029 / 0.028 | 0.018 / 0.017 | 0.062 / 0.061 | 0.018 / 0.017 |
| Phase margin OA1 / OA2 / OA3 in the drawn loops (deg) | at least 45 | 112.8 / 71.1 / 78.4 | 112.1 / 73.8 / 80.1 | 112.7 / 68.4 / 75.0 | 115.2 / 71.0 / 84.3 |
| Bias start-up, reference current within 10 % (us) | at most 10 | 0.21 | 0.24 | 0.16 | 0.20 |
| Switch charge error, extracted switch, model bench (fC) | | -0.048 | +0.048 | -0.072 | -0.176 |
| Switch charge error, 8 seeds at each corner (fC), drawn tracks of 7.15 Ohm, project row | within 0.35 | -0.161 to +0.035 | -0.109 to +0.151 | -0.162 to +0.001 | -0.283 to -0.105 |
| SNDR, 1 kHz at -3 dBFS, 20 kHz band (dB), model | at least 82 | 85.61 | 84.75 | 85.85 | 85.90 |
| THD, 1 kHz at -3 dBFS (dB), model, stretch | at most -90 | -94.41 | -92.89 | -94.52 | -94.91 |
| Model against transistors, attenuation at 20 kHz (dB) | within 0.2 | 0.0060 | 0.0070 | 0.0049 | 0.0069 |
| Attenuation at 20 kHz, transistors / model (dB) | | 1.4747 / 1.4687 | 2.1710 / 2.1640 | 0.9788 / 0.9739 | 2.0732 / 2.0663 |
| Bias start-up, OA1's tail current within 10 % (us), extracted bias, project row | at most 7 | 2.79 | 3.25 | 2.30 | 3.48 |
| Clamp on-resistance, out to vcm (Ohm), extracted clamp, project row | at most 20 | 8.2 | 15.9 | 5.1 | 10.6 |
| level_shifter delay, rise / fall (ns), extracted, project rows | at most 5 | 1.51 / 2.12 | 3.08 / 3.60 | 0.91 / 1.44 | 2.94 / 2.95 |
| level_shifter_high delay, rise / fall (ns), extracted, project rows | at most 5 | 1.19 / 2.49 | 2.08 / 4.66 | 0.77 / 1.62 | 1.89 / 3.97 |
| Logic bench mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | | | |
| Setup / hold slack at 162.76 ns, slow corner (ns), flow, 5 % derate | at least 0 | 3.55 / 0.29 | | | |
| Setup / hold slack at 162.76 ns, fast corner (ns), flow, 5 % derate | at least 0 | 4.38 / 0.10 | | | |
| Setup slack, sample through the volume multiplier to the first integrator, slow / fast (ns), flow | | 117.46 / 125.22 | | | |
| Clock-gating setup / hold slack at the dac_clk gate, slow corner (ns), project row | at least 0 | 80.73 / 0.37 | | | |
| Clock-gating setup / hold slack at the dac_clk gate, fast corner (ns), project row | at least 0 | 81.10 / 0.16 | | | |
| Detailed-route violations of the logic, flow | 0 | 0 | | | |
| Attenuation, sw to out at 6.144 MHz (dB), extracted, project row attenuation_48k | at least 70 | 79.66 | 81.85 | 77.05 | 81.32 |
| SNDR at 48 kHz, 1 kHz at -3 dBFS (dB), model, project row sndr_48k | at least 82 | 85.43 | 84.78 | 85.78 | 85.68 |
| THD at 48 kHz, 1 kHz at -3 dBFS (dB), model | | -92.57 | -91.20 | -93.44 | -91.80 |
| Test tone at volume 40 against volume 0, distance from -20 dB (dB), model, project row volume_level | within 0.1 at tt | 0.0002 | 0.0002 | 0.0002 | 0.0002 |

The model's SNDR and THD take the charge error at the row's 0.35 fC bound, on
the side of each corner's own sign. The reference current now starts within
a quarter of a microsecond, because the bias's replica branch lets it kick
once (doc/design_failures.rst, Bias start-up kicked again), while the
op-amps' tails follow through the soft start in 2.3 to 3.5 us. The design
targets beyond the rows are printed by the same run as stretch rows of the
project's own:

| Design target | Target | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| SNDR (dB), model | at least 84 | 85.61 | 84.75 | 85.85 | 85.90 |
| Wake-up (us) | at most 30 | 25.6 | 15.8 | 26.6 | 23.1 |
| Wake-up pop, mean plus three standard deviations of 8 seeds at tt (mV) | at most 10 | 7.94 | | | |
| Bias start-up, reference current (us) | at most 5 | 0.21 | 0.24 | 0.16 | 0.20 |
| Bias start-up, OA1's tail current (us), extracted bias | at most 5 | 2.79 | 3.25 | 2.30 | 3.48 |

The wake-up of 45.5 us that earlier runs printed at ff_cold was the bench's:
its pulse clock reached the logic late by amounts that differed from bit to
bit (doc/design_failures.rst, Logic clock edges in the channel bench).

The supply power is that of the analog pins and the kit buffers at dvdd. The
logic datapath runs as RTL in d_cosim and draws nothing in the simulation, so
its power is not in the figure. The flow estimates the routed logic's power
at 335 uW at typical and 6.144 MHz (tt Liberty, vectorless, the sample bits
toggling once in 256 clocks, the volume, mute and test tone inputs and the
gain and tone registers held), which with the 3.18 mW above gives about
3.52 mW for the channel. Before the volume multiplier it was 175 uW at
5.6448 MHz. The planted faults are each caught in the same run: the comb without
its sign extension by logic_bench (1878657 mismatches), the slowed switch
driver by sndr (73.96 to 76.93 dB), the cut Miller capacitor by
stability_oa2 (2.95 to 6.18 deg), the resistor unit wired into R1's leg by
filter_core's LVS, the shifters' stubs left in their default order by
shifter_high_fall (5.02 ns at ss_hot against 5 ns, a narrow catch), the
op-amp mirror rows without their upper tie by `make layout-rules` (LU.b in
filter_core), and the keeper's gate head at the top of its finger by the
same check (M2.e in each shifter).

The in-band noise by block at ss_hot, from model/noise_contributions.py on a
schematic run of the noise bench (switch high, in a copy whose nodesets name
the schematic's nodes, because the grouping does not yet work on the
extraction; see `signoff/pending`), is 17.49 uVrms from the resistors'
thermal noise, 6.05 from OA1, 3.17 from OA2, 3.02 from OA3, 2.10 from the
resistors' flicker noise and 1.05 from the bias, 19.16 uVrms in all. At tt the
same run gives 14.68, 4.74, 2.45, 2.37, 2.09 and 0.73, 15.95 uVrms in all.
The stretch goal of 14 uVrms at tt lies below the resistor floor of the
specification's values.

The corners that the specification's ranges allow beyond the sign-off ones
(slow and cold, fast and hot at low supply, passives against transistors) are
in doc/corner_crossings.rst. Design failures met so far are in
doc/design_failures.rst, and the design review's cases in
doc/design_review.rst.

The bias, clamp and level-shifter block benches are the benches of
signoff/blocks.toml, and their rows are in the Results table. The other block
benches under `benches/blocks/` were run with the kit's corner models outside
sign-off. Their figures that no row judges are these (schematic with the
extracted switch where named, all four corners):

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| dac_switch break-before-make gap, rise/fall (ns), extracted switch | 1.77/1.50 | 2.50/2.08 | 1.35/1.15 | 2.06/1.74 |
| dac_switch Ron, P/N (Ohm), extracted switch | 33.7/23.8 | 48.9/37.6 | 25.2/17.6 | 37.7/21.6 |
| op-amp input noise at 1 kHz (nV/rtHz), design 12 at 125 C | 11.3 | 14.6 | 9.3 | 10.4 |
| op-amp DC gain (dB) | 88.8 to 94.2 over the corners | | | |

## Using it

`signoff` is a tool the project needs on the machine. It judges what the
project builds and runs the benches itself. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failure is on the list in `signoff/pending`. `signoff/audiodac.limits.toml`
and `signoff/filter_core.limits.toml` are unchanged copies of the
specification's locked corners and rows. signoff/audiodac.toml judges the
channel (kind models), signoff/filter_core.toml the drawn core and switch
(kind analog: DRC, LVS, extraction and the extracted core's noise row), and
signoff/blocks.toml the drawn bias, clamp and level shifters (kind analog:
DRC, LVS, extraction and one row of the project's own on each block, with
its planted layout faults). The blocks share one configuration because they
share the corners and the clamp's bench drives the clamp through the drawn
level_shifter_high.

| Command | What it does |
|---|---|
| `make test` | builds the logic, the layouts and the merged extraction, runs the Icarus tests, the Python tests and the layout rules check, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make layout` | draws every block's GDS under build/layout |
| `make layout-rules` | checks every drawn layout against M1.e to M5.f and LU.b as the kit's layout rules write them (tools/layout_rules.py) |
| `make extracted` | extracts the drawn core and blocks with Magic through `signoff extract` and merges their fingers into build/extracted/CELL_merged.spice |
| `make channel` | simulates the whole channel at tt (RTL in d_cosim with Icarus, the macro as transistors from its extraction) and writes `doc/channel_tt.png` |
| `make crossings` | every bench at the corner crossings of doc/corner_crossings.rst, outside CI |
| `make noise-contributions` | the noise bench at one corner (NOISE_CORNER, default ss_hot), grouped by block |
| `make logic-test` | the Icarus tests alone |
| `make model-test` | the Python tests of the measurements, the model benches, the stability cut, the finger merge, the logic and flow report readers and the volume and tone tables |
| `make model-long` | the model's long runs at MODEL_CORNER (default tt), outside CI, written to doc/model_long_run.rst and two plots |
| `make flow` | the logic through the stock ORFS flow in build/flow, outside signoff |
| `make charge-48k` | the charge deck at 5.6448 and 6.144 MHz at the four corners, against the 6.144 MHz charges that model_modes derives, outside CI; last result in doc/charge_48k.rst |
| `make tone` | the transistor channel playing 6.3 kHz at -3 dBFS at tt and ss_cold at two integration settings, and the model at the same tone, outside CI (several CPU hours), recorded in doc/tone_run.rst |
| `make datasheet-plots` | the atten bench at the four corners and the noise bench at tt and ss_hot, drawn into doc/response.png and doc/noise_spectrum.png |

The tools are ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog,
KLayout with the kit's PCells, Magic and Netgen (through signoff), OpenROAD,
Yosys and the ORFS flow in $FLOW_HOME, Python 3 with numpy and pytest, and
matplotlib for the plots. The IHP SG13G2 kit is read from
`$PDK_ROOT`.

![out through wake-up and the step](doc/channel_tt.png)

The plot is the channel bench's tt run in the CI run named under Results
(the whole extracted macro), drawn by tools/plot_channel.py, the drawing that
`make channel` makes. `make channel` on a fresh clone of 99b110e with an
empty HOME, the channel run alone on the machine, passed in 755 s of wall
time (751 s of user time, the layouts and extractions included) with the
same tt figures as the CI run: step 0.50116 V, pop 3.93 mV, wake-up
25.57 us and 3.18 mW.

## Run times

CPU time of every bench in the CI run of 87be664 named under Results, summed
over its runs by `python3 tools/run_times.py build/signoff`. Each deck prints
ngspice's analysis time (`rusage time` at the end of its control section) and
each command bench its own CPU time with that of its children (cpu_s). The
channel's eight mismatch runs and four corners ran eight at a time beside the
other benches, so each of its runs took about 905 s.

| Configuration | Fault | Bench | Runs | CPU s | CPU min |
|---|---|---|---|---|---|
| audiodac | | channel | 12 | 10865 | 181.1 |
| audiodac | | charge | 32 | 734 | 12.2 |
| audiodac | | flow | 1 | 568 | 9.5 |
| audiodac | | pd | 4 | 432 | 7.2 |
| audiodac | | model_modes | 4 | 373 | 6.2 |
| audiodac | | model | 4 | 336 | 5.6 |
| audiodac | switch_driver | model | 4 | 312 | 5.2 |
| audiodac | | noise | 4 | 218 | 3.6 |
| filter_core | | noise | 4 | 146 | 2.4 |
| audiodac | | stability | 4 | 122 | 2.0 |
| audiodac | miller_cap | stability | 4 | 115 | 1.9 |
| audiodac | | atten | 4 | 83 | 1.4 |
| audiodac | comb_sign | logic | 1 | 56 | 0.9 |
| audiodac | | logic | 1 | 49 | 0.8 |
| blocks | | bias | 4 | 33 | 0.5 |
| audiodac | | startup | 4 | 15 | 0.2 |
| blocks | | level_shifter | 4 | 13 | 0.2 |
| macro | | noise | 4 | 13 | 0.2 |
| blocks | | clamp | 4 | 10 | 0.2 |
| blocks | shifter_stubs | level_shifter | 4 | 9 | 0.1 |

The benches took 241.7 CPU minutes in all. The whole run, `.ci/run` on a
clean clone of 87be664 with an empty HOME on 8 cores and nothing else
running, took 2530 s (42.2 minutes) of wall time and 250.9 minutes of user
time, which `.ci/run` prints at its end, against a budget of 150 CPU minutes
and 30 minutes of wall time (see `signoff/pending`, ci_cpu_budget). On a
2-core machine the same user time is about 125 minutes of wall time, over
the 120 minute cut-off. The channel runs took 181.1 CPU minutes of it. On the
netlist before the mirror rows' upper ties they took 132.6, 157.4, 161.7 and
171.6 CPU minutes in four runs (afdad27, 0ce9952, 6804b11, 89f01eb), so one
netlist's CPU time varies by up to 30 % between runs on this machine. The
layout rules check took 1.1 s on the run's layouts, and the faults of
signoff/blocks.toml and signoff/filter_core.toml, two in each and one of
them planted for that check, took 45 s and 38 s of wall time. A second clean-clone run on 99b110e, whose
only change to what CI runs is that the check flattens each metal once,
took 235.1 minutes of user time and 2342 s (39.0 minutes) of wall time, the
channel runs 166.8 of it, every configuration SIGNOFF PASS, with the same
figures wherever they were compared (the step, wake-up, pop, OA3 margin,
48 kHz attenuation and shifter rows). The logic modes took about 20 CPU minutes in the run of
6804b11: the bench model_modes 7.7, the flow 10.8 against 5.5 (the
multiplier more than doubled the logic's cells, and a flow run with the
earlier floorplan and mapping took 23.7 CPU minutes alone), the logic bench
1.8 against 0.2 with its fault, and the 6.144 MHz point of the atten bench.
The macro's own configuration (DRC, LVS, extraction,
LEF, its noise bench and the switch_lines fault) adds about 3 CPU minutes,
and its extraction in the build about half a minute. The channel bench fell
from 166.1 to 132.6 CPU minutes when it moved from the blocks placed apart
with estimated wire loads to the whole macro's extraction: before every deck
moved, one channel run at tt on the first drawing of the macro took 688.8 s
of analysis time beside other runs, against 804 s for the blocks placed
apart in a like run (doc/design_failures.rst, Channel run stopped by the time
step), with the step within 0.6 mV and the pop within 0.8 mV of that run.
Before the macro, a channel run at tt took 127,406 time points
(102,825 accepted, 24,447 rejected) and 497,007 Newton iterations at 7,
against 93,161 points and 396,648 iterations at 14, with `rusage all` on a
copy of the deck.

# gaspless-audiodac

gaspless-audiodac is a hard-macro 1-bit delta-sigma audio DAC on IHP SG13G2,
the audio output of a broadcast radio receiver chip. A 1.2 V logic datapath
interpolates 16-bit samples at 44.1 kHz by 128 in a CIC filter, and a
second-order modulator turns them into a 5.6448 MHz bit stream. The stream
drives a CMOS switch that connects R1 to VREFP or VREFN, and a Tow-Thomas
active-RC biquad with a real double pole at 44.1 kHz, built on 3.3 V sg13_hv
devices, removes the shaped quantization noise. The channel wakes from
power-down without a click. Its main figure is in-band output noise.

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
stage follows 80 clocks later, and the clamp releases 128 clocks (22.7 us)
after wake-up starts. The modulator runs its 1010 limit cycle from the first
clock, so the output leaves VCM only by the filter's own offset.

The filter has H(s) = w0^2/(s + w0)^2 with f0 = 44.1 kHz and unity DC gain,
so out = VCM + (switch average - VCM). R1, R2, R3, R5 and R6 are 72.18 kOhm
(four rppd units of 18.045 kOhm, 2 um wide), R4 is 36.09 kOhm, and C1 and C2
are 50 pF of 25 cap_cmim units each.

## Blocks

| Block | File | Function |
|---|---|---|
| level_shifter, level_shifter_high | circuits/level_shifter*.sp | 1.2 V to 3.3 V, zero static current, safe state with dvdd absent (clamp high, the others low) |
| dac_switch | circuits/dac_switch.sp | flip-flop retiming data on the falling edge of dac_clk; the switch opens on that edge and closes one gap (1.3 to 2.9 ns) later on the side data selects, PMOS to vrefp and NMOS to vrefn |
| opamp | circuits/opamp.sp | two-stage Miller, large PMOS input pair, separate tail (ibias) and output-stage (iout) bias, output stage enabled by drive |
| bias | circuits/bias.sp | beta multiplier on rppd with start-up and power-down |
| clamp | circuits/clamp.sp | transmission gates out to vcm, x1 to v1 and x2 to v2 |
| res_array, cap_array | circuits/res_array.sp, circuits/cap_array.sp | 22 rppd units, 50 cap_cmim units |
| filter_core | circuits/filter_core.sp | switch, three op-amps and the arrays |
| audiodac | circuits/audiodac.sp | channel top with the logic buffers, shifters, bias, core and clamp |
| logic | rtl/*.sv | CIC interpolator, Boser-Wooley modulator, sequencer and clock gate |

## Results

Every figure below is from transistor-level schematic netlists with estimated
wire loads; no layout exists yet. Each was printed by the command in its row,
run from the project's root. `signoff sim` prints a bench's figures at one
corner, and `signoff run` runs every bench at every corner. The noise figure
is an estimate from .noise with the switch held high and then low, because
ngspice has no periodic noise analysis. At ss_hot and ff_cold the operating
point search leaves the retiming flop in one state in both held copies, so
both noise figures there are for that one state (see `signoff/pending`). The
rows that name `signoff run` come from one whole run of the configuration on
8 cores; the others from `signoff sim` at each corner C after the held benches
gained a 300 us transient fallback for their operating point.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | Run |
|---|---|---|---|---|---|---|
| In-band noise, switch held (uVrms), .noise estimate | at most 24 | 18.48 | 22.48 | 15.92 | 17.03 | `signoff sim signoff/audiodac.toml noise --corner C` |
| Step, mid-scale to half scale (V) | 0.495 to 0.505 | 0.5015 | 0.5009 | 0.5013 | 0.5006 | `signoff run signoff/audiodac.toml` |
| Step under mismatch, 8 seeds at tt (V) | 0.495 to 0.505 | 0.5006 to 0.5023 | | | | `signoff run signoff/audiodac.toml` |
| Supply power at mid-scale (mW) | at most 3.8 at tt | 2.75 | | | | `signoff run signoff/audiodac.toml` |
| Attenuation, sw to out at 5.6448 MHz (dB) | at least 70 | 79.3 | 82.6 | 76.1 | 83.0 | `signoff sim signoff/audiodac.toml atten --corner C` |
| Wake-up to within 1 mV (us) | at most 50 | 34.7 | 24.0 | 36.1 | 30.5 | `signoff run signoff/audiodac.toml` |
| Wake-up pop (mV) | at most 20 | 4.3 | 4.4 | 4.7 | 3.7 | `signoff run signoff/audiodac.toml` |
| Wake-up pop under mismatch, 8 seeds at tt (mV) | at most 20 | 3.5 to 10.9 | | | | `signoff run signoff/audiodac.toml` |
| Power-down current at 125 C, logic running / dvdd at 0 (uA) | at most 2 | 0.026 / 0.026 | 0.016 / 0.015 | 0.059 / 0.059 | 0.016 / 0.015 | `signoff run signoff/audiodac.toml` |
| Phase margin OA1 (deg) | at least 45 | 108.0 | 108.2 | 106.0 | 111.6 | `signoff sim signoff/audiodac.toml stability --corner C` |
| Phase margin OA2 (deg) | at least 45 | 61.9 | 73.0 | 57.8 | 63.5 | `signoff sim signoff/audiodac.toml stability --corner C` |
| Phase margin OA3 (deg) | at least 45 | 51.5 | 53.9 | 46.4 | 54.7 | `signoff sim signoff/audiodac.toml stability --corner C` |
| Bias start-up (us) | at most 10 | 0.18 | 0.21 | 0.17 | 0.20 | `signoff run signoff/audiodac.toml` |
| SNDR, THD, model against transistors | | not built | | | | |
| Logic bench, reset test row, flow slack | | not built | | | | |

The in-band noise by block, from `make noise-contributions` (schematic,
ss_hot, where both held copies ended with the switch on the vrefn side), is 17.4 uVrms from the resistors' thermal
noise, 11.5 from OA1, 5.9 from OA2, 5.7 from OA3 and 2.1 from the resistors'
flicker noise, 22.5 uVrms in all. At tt the same run gives 14.6, 9.1, 4.6,
4.5 and 2.1, 18.5 uVrms in all.

Block benches under `benches/blocks/` were run with the kit's corner models
outside sign-off. Their figures that the rows do not judge are these
(schematic, all four corners):

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| dac_switch edge skew (ps), design target 20 | -10.6 | -23.0 | -7.0 | +0.5 |
| dac_switch break-before-make gap, rise/fall (ns) | 2.04/1.65 | 2.89/2.30 | 1.56/1.27 | 2.37/1.91 |
| dac_switch Ron, P/N (Ohm) | 33.7/23.8 | 48.9/37.6 | 25.2/17.6 | 37.7/21.6 |
| level shifter delay, rise/fall (ns) | 1.31/1.70 | 2.55/2.82 | 0.81/1.17 | 2.39/2.33 |
| clamp out-to-vcm Ron (Ohm) | 8.2 | 15.9 | 5.1 | 10.6 |
| op-amp input noise at 1 kHz (nV/rtHz) | 24.2 | 30.8 | 20.0 | 21.9 |

## Using it

`signoff` is a tool the project needs on the machine. It judges what the
project builds and runs the benches itself. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failure is on the list in `signoff/pending`. `signoff/audiodac.limits.toml`
is an unchanged copy of the specification's locked corners and rows.

| Command | What it does |
|---|---|
| `make channel` | simulates the whole channel at tt (RTL in d_cosim with Icarus, every analog block as transistors) and writes `doc/channel_tt.png` |
| `make test` | builds the logic, runs the Icarus tests and the measurement tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make noise-contributions` | the noise bench at one corner (NOISE_CORNER, default ss_hot), grouped by block |
| `make logic-test` | the Icarus tests alone |

The tools are ngspice 45 with its d_cosim and Icarus bridge, Icarus Verilog,
Python 3 with pytest, and matplotlib for the plot. The IHP SG13G2 kit is read
from `$PDK_ROOT`.

![out through wake-up and the step](doc/channel_tt.png)

## Run times

CPU time of one run of each bench at tt, single-threaded ngspice, schematic
netlists, as printed by `time` around `signoff sim ... --corner tt
--samples 0`. The channel figure is instead the total time that ngspice
reported for that run, from `rusage all` added to a copy of the deck, while
four other channel runs shared the 8 cores.

| Bench | CPU time |
|---|---|
| channel | 12.8 min (768 s) |
| pd | 66 s |
| stability | 21 s |
| noise | 14 s |
| atten | 4.6 s |
| startup | 4.0 s |

`make test` took 1543 s (25.7 minutes) of wall time on 8 cores, run on a
copy of the working tree, and its `signoff run` took 1541 s of it. Most of
that is the twelve channel runs (four corners and eight mismatch seeds), which
the tool runs eight at a time. The Icarus and Python tests take seconds.

The whole CI run, `.ci/run` on a clean clone of the commit before this text
with an empty HOME on 8 cores, took 1764 s (29.4 minutes), under the 30 minute
target with little to spare. There eight channel runs side by side took about
14.5 minutes each, against 12.8 minutes with five.

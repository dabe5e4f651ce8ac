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
| dac_switch | circuits/dac_switch.sp | flip-flop retiming data on the falling edge of dac_clk, break-before-make drivers, PMOS to vrefp and NMOS to vrefn |
| opamp | circuits/opamp.sp | two-stage Miller, large PMOS input pair, separate tail (ibias) and output-stage (iout) bias, output stage enabled by drive |
| bias | circuits/bias.sp | beta multiplier on rppd with start-up and power-down |
| clamp | circuits/clamp.sp | transmission gates out to vcm, x1 to v1 and x2 to v2 |
| res_array, cap_array | circuits/res_array.sp, circuits/cap_array.sp | 22 rppd units, 50 cap_cmim units |
| filter_core | circuits/filter_core.sp | switch, three op-amps and the arrays |
| audiodac | circuits/audiodac.sp | channel top with the logic buffers, shifters, bias, core and clamp |
| logic | rtl/*.sv | CIC interpolator, Boser-Wooley modulator, sequencer and clock gate |

# woodstack datasheet

woodstack is a charge-sensitive amplifier channel for silicon detector readout
on IHP SG13G2 at 1.2 V. The charge of a hit on the detector node is integrated
on a feedback capacitor CF, shaped by a CR-(RC)^2 filter to a 1 us peaking
time, and buffered to the output pin, where it appears as a negative-going
pulse from a baseline near 0.66 V. The gain stage is made of eight identical
folded-cascode slices in parallel. You set the number of slices that run (k)
with `en[7:0]` and the feedback capacitance with `cf[2:0]`, and so trade power
against noise and charge range against gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | detector node, at the VGS of the input devices (0.16 to 0.34 V) |
| out | output | shaped pulse, for a load of 10 pF and 1 MOhm to vss |
| iref | input | 10 uA reference current sunk by the channel; the pin sits at the shaper reference, 0.59 to 0.78 V |
| en[7:0] | input | slice enables, 1.2 V CMOS, k is the number of ones; keep en0 high and turn on en1 upward, because en1 to en7 also switch the CSA's loop compensation; all low powers the CSA down |
| cf[2:0] | input | CF = (1 + cf) pF |
| vdd, vss | supply | 1.2 V nominal |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.14 | 1.2 | 1.26 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current iref | | 10 | | uA |
| Detector capacitance | | 10 | | pF |
| Output load | | 10 pF and 1 MOhm | | |
| Full-scale charge | | 0.4 x CF | | pC (pF) |

`en` and `cf` are static settings. Change them only while the channel is idle,
and wait for the settling given below.

## Characteristics

Unless a row says otherwise, k = 8 and CF = 1 pF, with a 10 pF detector and
the output load above. "Extracted" means the slice array simulated from the
extraction of its drawn layout with the other blocks as schematics. "CI run"
is `signoff run signoff/woodstack.toml` in `.ci/run` on commit 8f68692, and
"datasheet runs" is `make datasheet-runs` on the same circuit, whose full table
is [datasheet_runs.md](datasheet_runs.md). The minimum and maximum are over
tt, slow_cold and fast_hot, and for the datasheet runs also over ff and fs at
1.26 V, -20 C, where the feedback chain is weakest. The corner of each extreme
is given in parentheses.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| ENC | 1 us peaking | 162.5 (slow_cold) | 180.0 | 210.4 (fast_hot) | e- rms | extracted | CI run, enc |
| ENC, model | 1 us peaking, tt | | 176.2 | | e- rms | model | CI run, model |
| Model against transistors | tt | | 2.08 | 15 (limit) | % | model | CI run, model |
| ENC at k = 1 over k = 8 | tt | 1.6 (limit) | 2.27 | | | extracted | CI run, enc_scaling |
| ENC spread under mismatch | 30 samples, tt | | 0.0094 | | sigma/mean | extracted | CI run, enc |
| CSA loop phase margin | CF = 8 pF, every k | 62.4 (slow_cold, k = 8) | 72.0 | | deg | extracted | CI run, loop |
| Shaper OTA phase margin | k and CF at 1 and 8 | 67.2 (fast_hot) | 75.9 | | deg | schematic shaper | CI run, shaper_loop |
| Peaking time | | 0.967 (fast_hot) | 1.035 | 1.093 (slow_cold) | us | extracted | CI run, pulse |
| Output peak over Q/CF | | 0.771 (slow_cold) | 0.834 | 0.904 (fast_hot) | | extracted | CI run, pulse |
| Charge gain, model | tt | | 0.845 | | mV/fC | model | CI run, model |
| Charge gain | tt | | 0.834 | | mV/fC | extracted | CI run, model |
| Gain change, k = 1 against 8 | 1 pC, CF = 8 pF | 0.77 (slow_cold) | 0.95 | 1.59 (fast_hot) | % | extracted | CI run, gain |
| Gain change, k = 1 against 8 | 3.2 pC, CF = 8 pF | 0.21 (fast_hot) | 0.78 | 0.83 (slow_cold) | % | extracted | CI run, gain_full |
| Gain change under mismatch | 30 samples, 1 pC, CF = 8 pF, tt | 0.90 | | 1.065 | % | extracted | CI run, gain |
| Peak nonlinearity | 0 to 3.2 pC, CF = 8 pF, k = 1 and 8 | 0.126 (slow_cold) | 0.175 | 0.440 (fast_hot) | % FS | extracted | CI run, linearity |
| Peak nonlinearity, cap_cmim 10% low | 0 to 3.91 pC, slow_cold | 0.415 | | 0.419 | % FS | extracted | CI run, linearity |
| Power | tt | | 2.06 | 2.6 (limit) | mW | extracted | CI run, power |
| Reset capacity of the feedback chain | CF = 1 pF, CSA level up 0.1 V | 84 (ff, 1.26 V, -20 C) | 138 | 210 (fast_hot) | pA | extracted | datasheet runs, reset |
| Reset capacity of the feedback chain | CF = 8 pF | 3.08 (slow_cold) | 3.49 | 4.58 (fast_hot) | nA | extracted | datasheet runs, reset |
| Highest rate, peak within 1% | 0.1 pC, CF = 1 pF | 761 (ff, 1.26 V, -20 C) | 1254 | 2130 (fast_hot) | Hz | extracted | datasheet runs, rate |
| Highest rate, peak within 1% | 3.2 pC, CF = 8 pF | 1092 (slow_cold) | 1237 | 2029 (fast_hot) | Hz | extracted | datasheet runs, rate |
| Output back within 1% of full scale | after 3.2 pC, CF = 8 pF | 9.01 (ff cold) | 10.6 | 11.4 (slow_cold) | us | extracted | datasheet runs, recovery |
| Test pulse normal after 10x overload | 32 pC, CF = 8 pF | 0.46 (fast_hot) | 1.10 | 1.21 (slow_cold) | ms | extracted | datasheet runs, recovery |
| Test pulse normal after 10x overload | 4 pC, CF = 1 pF | 3.17 (fast_hot) | 5.75 | 5.87 (ff cold) | ms | extracted | datasheet runs, recovery |
| Output within 1 mV after power-up | 1 us supply ramp | 3.64 (fast_hot) | 11.6 | 90.2 (fs, 1.26 V, -20 C) | ms | extracted | datasheet runs, powerup |
| Test pulse normal after power-up | 1 us supply ramp | 2.9 (fast_hot) | 4.81 | 49.1 (fs, 1.26 V, -20 C) | ms | extracted | datasheet runs, powerup |
| False pulse, en 8 to 1 | | -313 (slow_cold) | -264 | -218 (fast_hot) | fC | extracted | datasheet runs, change |
| CSA settled after en 8 to 1 and back | | 0.73 (fast_hot) | 1.92 | 2.42 (slow_cold) | ms | extracted | datasheet runs, change |
| False pulse, cf 1 to 8 pF | | 568 (fs cold) | 613 | 629 (ff cold) | fC | extracted | datasheet runs, change |
| CSA settled after a cf change | | 0.40 (ff cold) | 0.54 | 0.66 (ff cold) | ms | extracted | datasheet runs, change |

Every datasheet-run figure comes from one run of `make datasheet-runs
JOBS=3` (33 min), in which every bench gave its figures at every corner.

The charge gain is the output peak per charge at the pin. Wait for the settling
after power-up and after any change of `en` or `cf` before you take data. The
reset capacity bounds the detector leakage that the channel can take until the
leakage compensation stage is built.

## ENC against k and CF

![ENC against k](enc_k.png)

The lines come from the channel's model at tt (`woodstack/model.py`), whose
parameters are fitted by `make model` from block runs of one slice, the feedback
chain, the feedback bank and the shaper at the same corner, with the wiring of
the extracted array. The circles are transistor runs of the whole channel with
the extracted slice array (`make sweep`). The model gives the ENC, the charge
gain, the CSA's dominant pole and its damping at all 64 settings in
[sweep.md](sweep.md).

The spot checks at tt (model against transistors, e- rms):

| k | CF = 1 pF | CF = 4 pF | CF = 8 pF |
|---|---|---|---|
| 1 | 394.6 / 409.3 | 606.2 / 617.8 | 939.2 / 951.0 |
| 4 | 240.5 / 246.8 | 465.9 / 471.6 | 811.2 / 816.4 |
| 8 | 176.2 / 180.0 | 427.0 / 432.0 | 782.9 / 786.8 |

The model reads 0.5 to 3.6% low at every spot check. Its worst ENC over the
64 settings is 939.2 e- at k = 1, CF = 8 pF. The ENC measured from an 84 ms
shaped-noise record of each setting agrees with the spectral one within 1%.

## Output pulse and noise

![Output pulse](pulse.png) ![Output noise](noise.png)

Both come from `make schem` at tt, k = 8, CF = 1 pF, with the slice array
simulated from its extraction and the other blocks as schematics.

## Area

![Slice array](layout.png)

The drawn slice array is 328.0 by 81.98 um (26 889 um2). The other blocks are
not drawn yet. Their device area, the sum of w l m over every device of each
netlist (`python3 doc/area.py`), is:

| Block | cap_cmim (um2) | resistors (um2) | MOS gates (um2) | Total (um2) |
|---|---|---|---|---|
| bias | 298900 | 4562 | 251 | 303713 |
| fbank | 5304 | 0 | 8 | 5312 |
| rfb | 0 | 1070 | 444 | 1514 |
| ota | 13345 | 0 | 10742 | 24086 |
| shaper_net | 139281 | 181 | 0 | 139462 |
| buffer | 129994 | 402 | 1614 | 132009 |
| all undrawn blocks | | | | 606096 |

The MIM capacitors of the bias filters, the shaper and the buffer make up 97%
of it, so a drawn channel will be about 0.7 mm2.

## Departures and limits

- Each slice of the specification has its own bias mirror. In woodstack the
  slices share four gate lines that are filtered once in the bias block. A
  variant with a mirror for every slice (`benches/mirror_variant.sp`, tt)
  gave 191.1 e- and 2.812 mW against 180.1 e- and 2.104 mW with the shared
  lines.
- The specification asks for an own script that measures the LU.b and
  wide-metal spacing rules. It is not built. The kit's DRC deck that the
  sign-off runs holds both rules, and the drawn array has zero DRC errors.
- The detector-leakage compensation stage is not built yet. Until it is, the
  feedback chain alone returns the detector's leakage, and the reset capacity
  in the table above bounds it.
- The buffer's sink gate is filtered through pseudo-resistors, which sets the
  output's settling after power-up (up to 90 ms at fs, 1.26 V, -20 C).
- The peaking time leaves 0.75 to 1.3 us at some crossings whose resistors and
  capacitors run against the temperature. See NOTES.md, Crossings.

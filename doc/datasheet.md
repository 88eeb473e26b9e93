# woodstack datasheet

woodstack is a charge-sensitive amplifier channel for silicon detector readout
on IHP SG13G2 at 1.2 V. The charge of a hit on the detector node is integrated
on a feedback capacitor CF, shaped by a CR-(RC)^2 filter to a 1 us peaking
time, and buffered to the output pin, where it appears as a negative-going
pulse from a baseline near 0.64 V. The gain stage is made of eight identical
folded-cascode slices in parallel. You set the number of slices that run (k)
with `en[7:0]` and the feedback capacitance with `cf[2:0]`, and so trade power
against noise and charge range against gain.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | detector node, at the VGS of the input devices (0.16 to 0.34 V) |
| out | output | shaped pulse, for a load of 10 pF and 1 MOhm to vss |
| iref | input | 10 uA reference current sunk by the channel; the pin sits at the shaper reference, 0.62 to 0.82 V over the corners and crossings (`levels` runs, NOTES.md), so a source from vdd keeps at least 0.32 V |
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
is `signoff run signoff/woodstack.toml`, the run that `.ci/run` makes, on
commit d0ce159. The
minimum and maximum are over tt, slow_cold and fast_hot, and the corner of each
extreme is given in parentheses. "Datasheet runs" is `make datasheet-runs` on
commit b942b41, before the changes to the reference, C1 and the compensation,
and was not rerun on this circuit. Its full table is
[datasheet_runs.md](datasheet_runs.md), and its extremes also cover ff and fs
at 1.26 V, -20 C, where the feedback chain is weakest.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| ENC | 1 us peaking, 1 kHz to 1 GHz | 180.8 (slow_cold) | 198.9 | 229.1 (fast_hot) | e- rms | extracted | CI run, enc |
| ENC, model | 1 us peaking, 1 kHz to 1 GHz, tt | | 195.7 | | e- rms | model | CI run, model |
| Model against transistors | tt | | 1.60 | 15 (limit) | % | model | CI run, model |
| ENC at k = 1 over k = 8 | 1 kHz to 1 GHz, tt | 1.6 (limit) | 2.12 | | | extracted | CI run, enc_scaling |
| ENC spread under mismatch | 30 samples, tt | | 0.0090 | | sigma/mean | extracted | CI run, enc |
| CSA loop phase margin | CF = 8 pF, every k | 90.1 (fast_hot, k = 8) | 92.6 | | deg | extracted | CI run, loop |
| CSA loop phase margin, open input | CF = 8 pF, every k, 0.5 or 3 pF detector | 76.7 (slow_cold, k = 8, 0.5 pF) | 80.3 | | deg | extracted | CI run, loop |
| Shaper OTA phase margin | k and CF at 1 and 8 | 67.0 (fast_hot) | 80.3 | | deg | schematic shaper | CI run, shaper_loop |
| Peaking time | | 0.949 (fast_hot) | 1.019 | 1.079 (slow_cold) | us | extracted | CI run, pulse |
| Output peak over Q/CF | | 0.770 (slow_cold) | 0.835 | 0.911 (fast_hot) | | extracted | CI run, pulse |
| Charge gain, model | tt | | 0.843 | | mV/fC | model | CI run, model |
| Charge gain | tt | | 0.835 | | mV/fC | extracted | CI run, model |
| Gain change, k = 1 against 8 | 0.1 and 1 pC, CF = 8 pF | 0.30 (slow_cold) | 0.53 | 1.41 (fast_hot) | % | extracted | CI run, gain |
| Gain change, k = 1 against 8 | 0.1 pC, CF = 1 pF | 3.06 (slow_cold) | 4.15 | 6.80 (fast_hot) | % | extracted | CI run, gain |
| Gain change, k = 1 against 8 | 3.2 pC, CF = 8 pF | 0.061 (tt) | 0.061 | 0.37 (fast_hot) | % | extracted | CI run, gain_full |
| Gain change under mismatch | 30 samples, CF = 8 pF, tt | 0.50 | | 0.62 | % | extracted | CI run, gain |
| Peak nonlinearity | 0 to 3.2 pC, CF = 8 pF, k = 1 and 8 | 0.066 (tt) | 0.167 | 0.612 (fast_hot) | % FS | extracted | CI run, linearity |
| Peak nonlinearity, cap_cmim 10% low | 0 to 3.91 pC, slow_cold | 0.140 | | 0.155 | % FS | extracted | CI run, linearity |
| Peak nonlinearity, fast transistors, bcs passives, -20 C | 0 to 3.2 pC, 1.14 and 1.26 V | 0.201 | | 0.331 (1.14 V, k = 8) | % FS | extracted | CI run, linearity |
| Supply rejection, 1 mV on vdd, 1 kHz to 10 MHz | k = 1 and 8 | 47.0 (tt, k = 1) | 51.9 | 126.6 (fast_hot, k = 8) | e- | extracted | CI run, psrr |
| Supply rejection at CF = 8 pF | k = 8, tt | | 327 | | e- | extracted | psrr curve below |
| ENC from 10 nV/rtHz white noise on vdd | k = 1 and 8 | 0.52 (tt, k = 1) | 0.56 | 0.99 (fast_hot, k = 8) | e- rms | extracted | CI run, psrr |
| Shaper reference vref | | 0.618 (fast_hot) | 0.718 | 0.815 (slow_cold) | V | extracted | CI run, psrr |
| Output baseline | | 0.604 (fast_hot) | 0.637 | 0.675 (slow_cold) | V | extracted | CI run, psrr |
| Output baseline spread | 30 samples, tt | | 0.76 | 2 (limit) | mV sigma | extracted | CI run, enc |
| Power | tt | | 2.03 | 2.6 (limit) | mW | extracted | CI run, power |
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

ENC is the output noise from 1 kHz to 1 GHz over the output peak per
electron. Noise below 1 kHz, which reaches out after the CR and rises as 1/f,
is left out. It moves the baseline slowly, so take each pulse height against
the baseline just before the pulse.

The charge gain is the output peak per charge at the pin. Wait for the settling
after power-up and after any change of `en` or `cf` before you take data. The
reset capacity bounds the detector leakage that the channel can take until the
leakage compensation stage is built.

## Supply rejection and reference

![Supply rejection](psrr.png)

The shaper reference vref is the iref pin voltage, the reference current
through a 41 kOhm rppd resistor into an NMOS diode, filtered to vss. Nothing
ties it to vdd, and the channel meets vdd in the CSA, the OTA and the buffer,
where each path has its own cancellation (NOTES.md, Supply rejection). The
curve is the output's response to 1 mV on vdd, referred to input charge, at
tt and k = 8 (`make plots`). At CF = 8 pF the output per electron is eight
times smaller, so the same output ripple counts eight times as many electrons.

rppd drifts little with temperature, and the diode's VGS follows the output
follower's, so the output baseline stays within 0.57 to 0.71 V over the corners
and crossings (NOTES.md, Levels with the new reference). It spreads by 0.76 mV
(sigma, 30 mismatch samples, CI run). vref moves with the reference current by
the 41 mV per uA across rref and the diode's share, so the rows hold at 10 uA.
They were not run with iref away from 10 uA. A review run with the earlier
38 kOhm rref read 44 mV per uA, and 1.18% FS of nonlinearity at fast_hot,
1.14 V with iref at 9 uA. Keep iref close to 10 uA.

## Charge gain against k

The charge gain changes with k because one slice alone drives the CSA output
at k = 1, so the CSA rises more slowly and its open-loop gain is lower. The
change from k = 8 to k = 1 with 0.1 pC, transistors from the CI run (extracted
array) and the model at tt beside them:

| CF (pF) | tt (%) | slow_cold (%) | fast_hot (%) | model, tt (%) |
|---|---|---|---|---|
| 1 | 4.15 | 3.06 | 6.80 | 3.29 |
| 2 | 1.66 | 1.20 | 3.40 | 1.53 |
| 3 | 1.04 | 0.75 | 2.45 | 1.12 |
| 4 | 0.78 | 0.56 | 2.02 | 0.92 |
| 5 | 0.63 | 0.46 | 1.77 | 0.79 |
| 6 | 0.53 | 0.16 | 1.61 | 0.71 |
| 7 | 0.47 | 0.34 | 1.49 | 0.64 |
| 8 | 0.42 | 0.30 | 1.41 | 0.58 |

The project's row holds this change to 2% and is missed at CF = 1 pF at every
corner and at 2 to 4 pF at fast_hot. The model takes in the CSA's two poles
and the chain's discharge of CF, but not the fall of the open-loop gain with
k, so it reads low at CF = 1 and 2 pF. If you need the gain to hold over k at
small CF, calibrate it per setting.

The CSA's loop compensation is switched with `en1` to `en7`, one 2 pF unit per
slice, so keep `en0` high and turn slices on from `en1` upward. Any other
pattern stays stable but carries more units at the same k, which slows k = 1.

## ENC against k and CF

![ENC against k](enc_k.png)

The lines come from the channel's model at tt (`woodstack/model.py`), whose
parameters are fitted by `make model` from block runs of one slice, the feedback
chain, the feedback bank and the shaper at the same corner, with the wiring of
the extracted array. The circles are transistor runs of the whole channel with
the extracted slice array (`make sweep`). The model gives the ENC, the charge
gain, the CSA's dominant pole and its damping at all 64 settings in
[sweep.md](sweep.md).

The spot checks at tt (model against transistors, e- rms, `make sweep` on
commit 43c78a7):

| k | CF = 1 pF | CF = 4 pF | CF = 8 pF |
|---|---|---|---|
| 1 | 425.4 / 421.5 | 701.5 / 698.4 | 1153.9 / 1145.0 |
| 4 | 260.1 / 262.0 | 572.8 / 570.4 | 1044.5 / 1035.1 |
| 8 | 195.7 / 198.9 | 537.5 / 538.1 | 1018.5 / 1011.7 |

The model is within 1.6% of every spot check. Its worst ENC over the 64
settings is 1153.9 e- at k = 1, CF = 8 pF. At the larger CF codes the noise
past the CSA dominates, and the smaller C1 (26 pF, against 52 pF before) raised
ENC at k = 8, CF = 8 pF from 786.8 to 1011.2 e-. The ENC measured from an
84 ms shaped-noise record of each setting agrees with the spectral one within
1%. [sweep.md](sweep.md) also gives the gain change at every CF code beside the
transistors.

## Output pulse and noise

![Output pulse](pulse.png) ![Output noise](noise.png)

Both come from `make schem` at tt, k = 8, CF = 1 pF, with the slice array
simulated from its extraction and the other blocks as schematics.

## Area

![Slice array](layout.png)

The drawn slice array is 328.0 by 81.98 um (26 889 um2). The other blocks are
not drawn yet. Their device area, the sum of w l m over every device of each
netlist (`python3 doc/area.py`, a meandered resistor counted with all its legs), is:

| Block | cap_cmim (um2) | resistors (um2) | MOS gates (um2) | Total (um2) |
|---|---|---|---|---|
| bias | 298900 | 5152 | 241 | 304293 |
| fbank | 5304 | 0 | 8 | 5312 |
| rfb | 0 | 4100 | 420 | 4520 |
| ccomp | 9326 | 0 | 2 | 9328 |
| vcg_balance | 2448 | 0 | 2 | 2450 |
| ota | 35332 | 17798 | 10742 | 63872 |
| shaper_net | 109535 | 4510 | 0 | 114045 |
| buffer | 134618 | 878 | 1614 | 137109 |
| all undrawn blocks | | | | 640928 |

The MIM capacitors of the bias filters, the shaper and the buffer make up 93%
of it, so a drawn channel will be about 0.7 mm2. The OTA's rx (about 0.018 mm2 of rsil) and the supply cancellation capacitors are new with the supply-rejection rows.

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
- The charge gain changes by more than 2% from k = 1 to k = 8 at CF = 1 pF
  (and at 2 to 4 pF at fast_hot). See Charge gain against k.
- The buffer's sink gate is filtered through pseudo-resistors, which sets the
  output's settling after power-up. The datasheet runs on the earlier circuit
  (commit b942b41) gave up to 90 ms at fs, 1.26 V, -20 C, and the present
  circuit takes longer there. Those runs were not repeated on it.
- The peaking time leaves 0.75 to 1.3 us at some crossings whose resistors and
  capacitors run against the temperature. See NOTES.md, Crossings.

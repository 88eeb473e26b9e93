# woodstack

woodstack is a configurable charge-sensitive amplifier channel for silicon
detector readout on IHP SG13G2 at 1.2 V. A negative charge on the detector node
is integrated by a charge-sensitive amplifier (CSA), shaped by a CR-(RC)^2
filter to a 1 us peaking time and buffered to the output pin. The CSA gain stage
is built from eight identical NMOS-input folded-cascode slices in parallel, and
`en[7:0]` selects how many of them (k) run, so you trade power for noise. The
feedback capacitance CF is (1 + `cf[2:0]`) pF. All MOS devices are sg13_lv.

```
             +--------- fbank, CF = 1..8 pF ---------+
             +--------- rfb, NMOS chain -------------+
             |                                       |
 in ---+-----+---[ slice 0 ]--+                      |
       |     +---[ slice 1 ]--+----- csa ------------+
  CD   |     :      ...       |
 10 pF |     +---[ slice 7 ]--+---> C1 -> OTA with R2 || C2 -> R3 C3 -> buffer -> R4 -> out
       |                                                                          |
      vss                                                                   Cout + load
 bias: iref -> filtered gate lines of the slices, OTA, buffer and rfb currents, vref
```

The output pulse is negative-going from a baseline near 0.64 V. Full scale is
0.4 V at the CSA output at nominal CF, that is 3.2 pC at 8 pF and 0.4 pC at 1 pF.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | detector node, at the VGS of the input devices (0.16 to 0.34 V) |
| out | output | shaped pulse through R4; the load (10 pF and 1 MOhm to vss) is part of the last pole |
| iref | input | 10 uA reference current sunk by the channel; the pin sits at the shaper reference, 0.62 to 0.82 V over the corners and crossings (`levels` runs, NOTES.md), so a source from vdd keeps at least 0.32 V |
| en[7:0] | input | slice enables, 1.2 V CMOS, k = number of ones; keep en0 high and turn on en1 upward, because en1 to en7 also switch the CSA's loop compensation; all low powers the CSA down |
| cf[2:0] | input | CF = (1 + cf) pF |
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |

`en` and `cf` are static settings. Change them only while the channel is idle.

## Results

The figures below come from the sign-off run `signoff run signoff/woodstack.toml`
on commit d0ce159, with the slice array simulated from the extraction of its
drawn layout and every other block as a schematic. The woodstack configuration
ends in SIGNOFF OPEN, open only on the pending row `gain_change_all`, and
slice_array in SIGNOFF PASS. The corners are tt (1.2 V, 27 C), slow_cold (ss,
1.14 V, -20 C, resistors and capacitors wcs) and fast_hot (ff, 1.26 V, 85 C,
resistors and capacitors bcs). The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives them with the recorded runs
outside CI.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| ENC, k = 8, CF = 1 pF, noise from 1 kHz to 1 GHz (e- rms) | at most 250 | 198.9 | 180.8 | 229.1 | met |
| ENC at k = 1 over k = 8 | at least 1.6 | 2.12 | | | met |
| CSA loop phase margin, CF = 8 pF, k = 1 to 8 (deg) | at least 55 | 92.6 | 92.7 | 90.1 | met (worst k = 8) |
| Same with a 0.5 or 3 pF detector (deg) | at least 55 | 80.3 | 76.7 | 80.2 | met (worst k = 8, 0.5 pF) |
| Charge gain change, k = 1 against 8, CF = 8 pF, 0.1 and 1 pC (%) | at most 2 | 0.53 | 0.39 | 1.41 | met |
| Same with 0.1 pC at every CF code (%) | at most 2 | 4.15 | 3.06 | 6.80 | missed at CF = 1 pF, pending |
| Same at 3.2 pC (%) | at most 2 | 0.061 | 0.30 | 0.37 | met |
| Same at 3.91 pC with cap_cmim 10% low (%) | at most 2 | | 0.21 | | met |
| Gain change under mismatch, 30 samples (%) | at most 2 | 0.62 worst | | | met |
| Shaped peak nonlinearity, CF = 8 pF, k = 1 and 8 (% FS) | at most 1 | 0.167 | 0.093 | 0.612 | met |
| Same with cap_cmim 10% low (% FS) | at most 1 | | 0.155 | | met |
| Same with fast transistors, bcs passives, -20 C, 1.14 and 1.26 V (% FS) | at most 1 | | | 0.331 | met |
| Supply rejection, k = 1 and 8, CF = 1 pF (e- per mV on vdd) | at most 250 | 51.9 | 76.6 | 126.6 | met |
| Output baseline spread, 30 samples (mV sigma) | at most 2 | 0.76 | | | met |
| Power, k = 8 (mW) | at most 2.6 | 2.03 | | | met |
| Peaking time (us) | 0.9 to 1.1 tt, 0.75 to 1.3 | 1.019 | 1.079 | 0.949 | met |
| Output peak over Q/CF | 0.6 to 1.6 tt, 0.45 to 2.0 | 0.835 | 0.770 | 0.911 | met |
| Shaper OTA phase margin, k and CF at 1 and 8 (deg) | at least 55 | 80.3 | 87.9 | 67.0 | met (worst k = 1, CF = 1 pF) |
| Model ENC against transistors, k = 8, CF = 1 pF (%) | at most 15 | 1.60 | | | met (model 195.7 e-) |
| ENC at tt, stretch (e- rms) | at most 150 | 198.9 | | | missed |
| ENC mismatch spread, 30 samples, stretch | at most 0.05 | 0.0090 | | | met |

The specification's rows are ENC, its ratio over k, the CSA loop margin, the
gain change at CF = 8 pF, the nonlinearity, the power and the model's
agreement, with the two stretch rows. The peaking time, the output peak and
the shaper OTA margin are the sign-off's rows for the main function and
stability. The other rows are the project's own, added after the
specification's rows were met. The gain change at CF = 1 pF
comes mostly from the CSA's open-loop gain, which falls with k, and is listed
in `signoff/pending` with three recorded attempts.

The drawn slice array is 328.0 by 81.98 um, with zero DRC errors and an LVS
match in `signoff run signoff/slice_array.toml`, which also judges the gain
change on the extracted array alone. The specification asks for an own script
that measures LU.b and the wide-metal spacing rules. It is not built, because
the sign-off's DRC runs the kit's deck, which holds LU.b, M1.e, Mn.e and TM2.bR,
and the project writes no check that the sign-off makes.

The slices share four gate lines filtered once in the bias block instead of
each slice having its own bias mirror. A per-slice-mirror variant
(`benches/mirror_variant.sp`, run at tt on the final circuit) draws 0.71 mW
more and gives 11 e- more ENC, which is what the shared lines buy.

![Output pulse](doc/pulse.png) ![Output noise](doc/noise.png)

The two plots come from the typical enc run (`make schem`), drawn by
`doc/plots.py` (`make plots`, which needs matplotlib).

Open items, with their reasons, are listed in `signoff/pending`, which CI
prints. Design notes, the level table and the noise breakdown are in NOTES.md,
and the review of the architecture is in doc/design_review.rst.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout
and netgen, Python 3 with the packages in `requirements.txt`, and the sign-off
command `signoff`, which is a tool the project needs and does not contain. Only a
run whose last line reads SIGNOFF PASS is signed off. While items are pending, a
clean run ends in SIGNOFF OPEN.

Debian's python3 refuses to install packages into the system, so make a virtual
environment first:

    python3 -m venv build/venv
    build/venv/bin/python -m pip install -r requirements.txt
    export PATH=$PWD/build/venv/bin:$PATH
    make schem    # netlist the schematics, typical pulse and noise into runs/typ/
    make test     # pytest, then signoff run on every configuration in signoff/

`make corners` runs every row with the mismatch samples, copies the table to
runs/ and runs the slice-order comparison under a width gradient.
`make crossings` runs every row at the crossings of the specification's ranges
(crossings/crossings.toml), outside CI. `make model` fits the channel's model
at tt, slow_cold and fast_hot from block runs and prints every parameter with
the run it came from. `make sweep` writes the model's ENC, gain, dominant pole
and damping at all 64 (k, CF) settings to doc/sweep.md, with transistor spot
checks at k = 1, 4, 8 and CF = 1, 4, 8 pF beside them. `make datasheet-runs`
measures the feedback chain's reset capacity and pulse rate, recovery,
power-up and the settling after a change of `en` or `cf` (doc/datasheet_runs.md).
`make plots` draws the datasheet's curves. Set `JOBS` for the cores these long
runs may use.

No logic is needed: `en` and `cf` are static pins that drive the slices and
the feedback bank directly, so there is no SystemVerilog and no digital flow.

## Measuring ENC

    python -m woodstack.enc runs/typ/noise.raw --peak 1u
    python -m woodstack.breakdown runs/typ/noise.raw --group

With `--peak T`, `woodstack.enc` weighs the input-referred current noise of a
`.noise` run with an ideal CR-(RC)^2 of equal time constants peaking at T.
Without it, the file must also hold a transient plot with `v(out)` and the
injected `charge`, and the ENC is the output noise over the peak per electron,
which is how the `enc` bench measures it. Both take the band of the raw file,
which the `enc` bench runs from 1 kHz to 1 GHz. Noise below 1 kHz, which
reaches out after the CR and rises as 1/f, is left out, so an integral from a
lower frequency gives more. It moves the baseline slowly, so take each pulse
height against the baseline just before the pulse. `woodstack.breakdown` gives each
device's share. Both read ngspice raw files, binary or ASCII, with a reader of
their own (`woodstack/rawfile.py`): spicelib 1.6.4 reads good files correctly
but accepts damaged ones silently (a lowered point count, a cut plot, trailing
data), and a damaged file must stop the measurement.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols, and the script that writes rfb's |
| layout | the Magic script that draws the slice array, its capacitance summary and the finger merge of its extraction |
| crossings | the crossings configuration and its table script |
| datasheet | the configuration and table script of the datasheet runs |
| spice | slice_array, csa, shaper and woodstack as SPICE subcircuits |
| benches | ngspice testbenches, one for each figure of the specification |
| signoff | sign-off configuration, the locked limits and the pending list |
| woodstack | ENC measurement, noise breakdown and the channel's model |
| tests | pytest cases, their input decks and the planted faults |
| doc | datasheet, model sweep, design review and the scripts of their plots and area table |

# Design notes

These notes record the choices behind the port of the slice-based CSA of
Slice-Based Analog Design (Walker, Ochoa-Ricoux and Abusleme, Section V) to
SG13G2 at 1.2 V, and every design failure met on the way. Figures name the
bench that made them. Figures before the section Slice array layout come from the first landing, on the schematic with
estimated wire loads, unless they say otherwise.

## Channel as built

| Block | Kind | Ports | Content |
|---|---|---|---|
| slice | xschem | in out vbp vcg vcn vbn en vdd vss | MI with its cascode MCI, degenerated PMOS source MF, PMOS cascode MCF, long sink ML, power switches in the MF and ML sources, a switch on the MCF gate (mcg passes vcg while en is high, mcu pulls the gate to vdd while en is low) |
| slice_array | SPICE | in out vbp vcg vcn vbn en0..en7 vdd vss | eight slices placed centre out, drawn, and simulated from its extraction |
| fbank | xschem | in out cf0 cf1 cf2 vdd vss | 1 pF fixed, switched groups of 1, 2 and 4 pF |
| rfb | xschem | in out ib vbn en0..en7 cf0..cf2 vdd vss | ten-device NMOS chain with its source on in, gate replica, one current leg per off slice and per on feedback group, level shift of about 77 mV |
| ccomp | xschem | out en1..en7 vss | loop compensation, 2.0 pF from the CSA output to vss per slice 1 to 7, switched by its en |
| vcg_balance | xschem | vcg en1..en7 vss | 0.55 pF from the MCF gate line to vss per slice 1 to 7, switched by its en, for supply rejection |
| csa | SPICE | in out vbp vcg vcn vbn ibr en0..en7 cf0..cf2 vdd vss | slice_array, fbank, rfb, ccomp, vcg_balance |
| ota | xschem | inp inn out ib vdd vss | Miller two-stage OTA, class-AB sink, triode PMOS nulling device biased from a replica of the output stage, rx (four times R2) lifting the output rest level, supply cancellation onto inp |
| shaper_net | xschem | csa sum ota rc vss | C1 about 26 pF, C2 about 18 pF (G1 1.43), R2 (122 kOhm) and R3 in rsil, C3 about 120 pF |
| shaper | SPICE | csa rc ib vref vdd vss | ota and shaper_net |
| buffer | xschem | in out ib vdd vss | NMOS follower, filtered sink with 7 pF from vdd to its gate, R4 about 1.8 kOhm into Cout about 150 pF |
| bias | xschem | iref vbp vcg vcn vbn ibo ibb ibr vref vdd vss | reference mirrors, four filtered slice gate lines, current outputs, vref from the iref pin filtered to vss |
| woodstack | SPICE | in out iref en0..en7 cf0..cf2 vdd vss | the channel |

The schematics were first typed out from first-cut SPICE netlists by a one-off
conversion step, which is not kept, and they are the source of the cells since.
rfb is the exception. Its schematic and symbol are written by `cells/rfb_sch.py`
(ten chain devices and eleven current legs). After editing the script, run
`make schematic`, because the netlist is made from the committed files and a
pytest case fails when they differ from the script's output.

### Departures from the architecture

The woodstack architecture (Blocks) gave each slice its own bias mirror from a current `ib` with every
bias gate RC-filtered at the slice. That filter cannot be built here. A resistor
filter at the MF gate must have R C^2 of about 1e-14 s F to keep its own noise
below MF's, which asks for about 100 MOhm with 10 pF in every slice, and the
thin-oxide MF gate leaks 165 pA at tt (476 pA at fast_hot), so such a resistor
would move the gate by tens of millivolts. The gate lines of MF, MCF, MCI and ML
are therefore shared by the eight slices and filtered once in the bias block,
with 6 to 14 MOhm of rhigh and 15 to 66 pF of cap_cmim each. Noise on a shared
line adds in phase over the slices, which the filters allow for. A slice turns
off through PMOS and NMOS switches in the sources of MF and ML, so no switch
sits in the signal path.

MI's drain would sit near 0.95 V under the plain folded cascode. At fast_hot its
gate-drain tunnelling then reached 300 pA per slice, 2.4 nA in all, and the shot
noise of that current alone was near 150 e-. A cascode MCI on MI holds the drain
0.15 V above the gate and cuts the tunnelling to 2 pA per slice.

The CSA baseline follows MI's VGS, 0.16 V at fast_hot, where ML cannot stay
saturated. rfb carries a 90 mV level shift (rsil with a 10 uA sink from the ML
line), so the baseline sits that much above in. rsil's process and temperature
shifts cancel at the locked corners (0.86 x 1.18 at fast_hot, 1.14 x 0.85 at
slow_cold), so the shift holds within 3% there.

rfb also takes `en0..en7` and `cf0..cf2`, which the woodstack architecture
(Blocks) does not give it. The chain must carry the gate current that leaves in,
and that current depends on the setting. An off slice holds VGS = VGD on MI's
whole gate and leaks two to four times as much as an on slice, and an on
feedback group's switch leaks into in. A chain sized for the worst setting
(k = 1) costs its shot noise at k = 8, where the ENC row is judged, so the chain
current is set per setting. See the rfb section below.

## Supply and output swing

Levels from the `levels` bench (3.2 pC at CF = 8 pF, k = 8), schematic:

| Node | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| in at rest | 0.254 | 0.336 | 0.162 | MI's VGS |
| csa at rest | 0.343 | 0.425 | 0.182 | ML saturated |
| csa at full scale | 0.739 | 0.785 | 0.620 | fold minus MCF's Vdsat |
| fold | 0.962 | 0.933 | 0.986 | vdd minus rs drop minus MF's Vdsat |
| OTA output at rest / lowest | 0.931 / 0.431 | 0.856 / 0.401 | 1.008 / 0.466 | at least 0.15 V |
| rc at rest / lowest | 0.931 / 0.543 | 0.856 / 0.502 | 1.008 / 0.582 | follower VGS + 0.1 V |
| out at rest / lowest | 0.665 / 0.348 | 0.529 / 0.238 | 0.808 / 0.462 | at least 0.1 V |

Saturation margins of slice 0 at rest, VDS minus Vdsat in mV, from the model's
operating point in the same setting:

| Device | tt | slow_cold | fast_hot |
|---|---|---|---|
| MI | 284 | 368 | 197 |
| MCI | 443 | 366 | 513 |
| MF | 34 | 19 | 59 |
| MCF | 495 | 400 | 660 |
| ML | 193 | 297 | 7 |

MF at slow_cold and ML at fast_hot are the weak points. ML's margin at
fast_hot is small only at CF = 8 pF, where the on feedback-bank switches leak
1.2 to 1.7 nA into in and rfb, running in reverse, pulls the baseline 70 mV
down. The CSA output keeps 0.15 V of MCF headroom at full scale at slow_cold.

The table and the paragraphs below describe the channel before the
supply-rejection change, when vref was set 0.22 V below vdd by rppd from the
reference current. vref is now the iref pin voltage, and the levels of the
present channel are in Supply rejection, Levels with the new reference. In the old channel the OTA's
input pair kept its headroom at 1.14 V and the first RC node keeps the buffer
in range at full scale with cap_cmim 10% low (row `linearity_lowcap`, 0.139% FS
at slow_cold then, 0.155% FS now). In that case (`levels` at slow_cold with `--at scale=1.2222`) the
CSA output reaches 0.865 V, 68 mV below the fold, so MCF leaves saturation at
the top of the pulse, rc falls to 0.423 V and out to 0.174 V, and the shaped
peak stays linear.

## cap_cmim feedback

The feedback bank uses 1 pF units (25.75 um square, 1.00 pF with the edge term)
with the top plate toward in, because the bottom plate carries the larger
parasitic and out is the low-impedance node. A group's switched plate goes to in
when its bit is high and to out when low. The in-side switches are NMOS with
an on-resistance of 140, 280 and 560 Ohm for the 4, 2 and 1 pF groups at tt, so
R x C is 0.56 ns per group. That is above the 0.2 ns that the architecture (Budgets) asks for,
and the loop rows pass with it. Wider switches would leak more into in.

Thin-oxide gate current makes the on switches leak 1.2 to 1.7 nA at fast_hot
with CF = 8 pF. rfb carries it in reverse, where it conducts like a diode, so
the operating point holds, but the CSA baseline drops by 65 mV and gain_change
reaches 1.86% there against 2%.

## Thin-oxide flicker noise and gate leakage

MI (200 um by 0.5 um per slice, 5 um fingers) runs at gm/ID 24.6 at tt. Its
flicker corner, where the flicker current noise equals the thermal one, is
316 kHz at tt, 349 kHz at slow_cold and 271 kHz at fast_hot (from the model's
sfl and sid at the operating point of the `levels` bench). MF's corner is 367
kHz at tt. Flicker noise therefore dominates both devices over the shaper band.

The gate current of the eight MI devices is the other limit. rfb must carry the
net current that leaves in. It is largest at k = 1, when seven off slices hold
VGS = VGD = VGS(MI) across their whole gate. From the operating point of the
`enc` setting (CF = 1 pF):

| Setting | tt | slow_cold | fast_hot |
|---|---|---|---|
| net current out of in, k = 8 (pA) | 52 | 25 | 1 |
| net current out of in, k = 1 (pA) | 118 | 46 | 348 |
| chain current IF, k = 8 (pA) | 91 | 73 | 149 |
| chain current IF, k = 1 (pA) | 680 | 596 | 709 |
| chain resistance UT/IF at k = 8 (MOhm) | 284 | 297 | 207 |

At k = 8 and fast_hot the off switches of the feedback bank leak about as much
into in as the MI gates draw out of it, so the net current is small there.

## Feedback resistor bias

The chain's current IF must stay above the net current out of in, or the CSA
output runs to the rail, and its shot noise sets the rfb term of the ENC. The
first replica (one 100 um device with 10 um fingers over a 1 um diode) let IF
follow the narrow chain devices' threshold, so IF grew tenfold from slow_cold
to fast_hot, and a chain sized for k = 1 at slow_cold gave 137 e- at fast_hot.

rfb now sets IF in three ways:

- The replica xma is 150 devices of the chain's own 0.15 um width, and its
  source diode xmb is one 5 um finger of MI at a quarter of MI's current density.
  IF is then a fixed fraction of ibr, scaled by ibr over MI's current, and
  grows by a factor of 2.0 from slow_cold to fast_hot at k = 8 (73 to 149 pA)
  instead of 9.6.
- Each slice that is off adds a 0.2 uA leg to the replica current, so IF rises
  from 91 pA at k = 8 to 680 pA at k = 1 (tt). Because xmb's VGS rises with the
  same current, IF grows with the square of the replica current.
- Each feedback group that is on adds a leg in proportion to its switch width.
  The group switches leak into in, which the chain carries in reverse, and the
  legs hold the CSA baseline at fast_hot with CF = 8 pF (0.182 V against 0.123 V
  without them).

The ENC row is judged at k = 8, so the k = 1 legs cost no ENC there, and the
ENC at k = 1 only rises, which helps the `enc_ratio` row.

## Slice array layout

The slice array is drawn by `layout/slice_array.tcl` (`make layout`) from the
kit's Magic device generators. Each slice is 41.0 um wide and 81.98 um tall,
and the array is 328.0 by 81.98 um. Slices abut left to right in the order
6 4 2 0 1 3 5 7. The in, out, vbp, vcg, vcn, vbn, vdd and vss trunks are
horizontal Metal3 and run straight through every slice. Each en is a Metal4
pin on the top edge. MI sits at the bottom, with the in trunk below it between
grounded trunks, so no fold, out or en line crosses in. The
108 um rsil degeneration is drawn as eight straight 13.5 um segments in series.

MI and MF are each one row of equal fingers centred on the slice axis, so a
gradient along the row cancels across each device's own fingers, and every
slice puts its devices on the same centroids. They are not interdigitated with
each other. MI is an NMOS in the substrate and MF a PMOS in the n-well, so they
cannot share a row, and a common centroid across the slice height would need a
second n-well below MI and bring fold and out across the in trunk. A gradient
along the slice height is the same in every slice, so it moves the operating
point of all slices alike and leaves the matching between slices, which sets
the gain change and the ENC spread, as it was. The gradient bench shows this
(Slice order under a gradient, below): the same gradient along the height
moves the k = 1 ENC by 0.13 e- and its gain change by 0.002 points.

From `signoff extract signoff/slice_array.toml` and `python3 layout/caps.py`:

| Net | Per slice | Array |
|---|---|---|
| in | 41.0 fF | 328.0 fF |
| out | 32.1 fF | 256.8 fF |
| in to out | 0.000 fF | 0.000 fF |

All wiring adds 3037 fF. The first landing estimated 25 fF, 25 fF and 2 fF per
slice. Most of the in load is MI's own gate bars.

The extracted array has about a thousand single-finger devices, and its
operating point failed gmin and source stepping at tt. ngspice then fell back to
a transient op that left the filtered bias lines unsettled (vcn 0.41 V instead
of 0.72 V), and the enc bench read 348.6 e-. Every deck now sets `.nodeset` on
the bias lines and channel nodes, as a line in the supply through the sign-off
corners' values, and `make test` fails when a sign-off run log shows a
transient op.

Magic extracts each finger as its own device, 1120 in all, and a channel run on
that netlist took about four times as long as one on the schematic's 96
devices. `make layout` therefore merges the fingers that share all four nets
and every size into one device with `m` (`layout/merge_fingers.py`, 200
devices), and both configurations sign off on that netlist through their
`extracted` key. The kit's mismatch term scales with m w l, so the merged
device draws the same spread as its fingers together. At slow_cold the enc
bench gave 162.478 e- on Magic's netlist and 162.471 e- on the merged one, in
101 s against 24 s (one ngspice run each, outside CI, before the MCF gate
switch). The planted layout fault
is now refused by `make layout` itself, because `signoff extract` runs the LVS
match before it writes the netlist.

### Extracted against schematic

The rows judged on the extracted array, from the CI run of commit 89921f7
(extracted) and from `signoff sim signoff/woodstack.toml enc loop gain --corner
tt,slow_cold,fast_hot --schematic` on the same commit (schematic array), tt /
slow_cold / fast_hot:

| Row | Extracted | Schematic |
|---|---|---|
| enc (e-) | 180.0 / 162.5 / 210.4 | 175.6 / 158.6 / 205.8 |
| csa_phase_margin at k = 8 (deg) | 72.0 / 62.4 / 78.3 | 71.0 / 61.5 / 77.1 |
| csa_phase_margin at k = 1 (deg) | 98.6 / 98.7 / 99.6 | 99.0 / 99.1 / 99.8 |
| gain_change (%) | 0.95 / 0.77 / 1.59 | 0.84 / 0.69 / 1.31 |

The wiring adds 2.2 to 2.5% to the ENC, mostly through the 328 fF on in, and
0.08 to 0.28 points to the gain change through the out load that every slice
adds. The extra load on out at k = 8 lowers the CSA loop's crossover a little,
which gains about 1 deg of margin.

## Repairs after the first landing

The changes below answer the review of the first landing (Design review of the
channel plan, section Review of the first landing) and are entered in
doc/design_review.rst.

| Block | Change | Reason |
|---|---|---|
| rfb | level-shift sink 10 uA to 2.5 uA through 30 kOhm of rsil (75 mV) | the sink flowed through the one slice on at k = 1 |
| rfb | replica feed mpb 2u/3u (0.8 uA at k = 8), feedback-group legs four times larger | chain capacity at ff and fs, -20 C, and the reverse drop at CF = 8 pF |
| bias | vbp filter 1 MOhm with 242 pF, MF replica at 1/14.5 | MF gate leakage moved vbp 51 mV with k |
| bias | MCF line 34 mV lower, ML line at 6 uA, ML and MCI line filters doubled | MF headroom, CSA loop margin at slow_cold, noise |
| slice | rs in rsil 2u by 108u, MF power switch 80u | degeneration grows hot, where headroom is spare, and switch 1/f noise |
| ota | triode PMOS nulling device from a replica of m5, Miller capacitance 18 pF, tail 300 uA | the rsil nulling resistor drifted from 1/gm of m5 |
| shaper_net, buffer | C1 about 52 pF, C3 about 120 pF, Cout about 150 pF, R4 about 1.8 kOhm | noise behind the CSA |

### Noise after the repairs

From the whole sign-off run, extracted array, `python3 -m woodstack.breakdown
build/signoff/woodstack/spec/enc/CORNER_cf_1_k_8/noise.raw --group`. The array's
thousand fingers each fall below the listing, so the array is the remainder.

| Source | tt (e- rms) | fast_hot (e- rms) |
|---|---|---|
| total | 180.4 | 210.7 |
| slice array (remainder) | 131.0 | 156.8 |
| feedback chain | 73.7 | 82.4 |
| shaper R2 | 64.6 | 68.0 |
| buffer R4 | 36.4 | 38.4 |
| OTA loads m4, m3 | 29.3, 27.7 | 31.7, 29.7 |
| shaper R3 | 26.5 | 27.8 |
| vbp filter rfp | 16.5 | 25.0 |
| feedback switch si2 | | 23.0 |
| OTA pair m2, m1 | 20.1, 19.8 | 22.1, 21.3 |
| vref filter rfr | 14.1 | 19.0 |

### Saturation margins after the repairs

Slice 0, VDS minus Vdsat in mV, `levels --schematic` at rest and at full scale
(3.2 pC at CF = 8 pF, once the step has settled).

| Corner | k | CF | MI | MCI | MF | MCF | ML | MF full | MCF full |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 8 | 238 | 463 | 54 | 468 | 182 | 41 | 83 |
| tt | 8 | 8 | 279 | 414 | 62 | 470 | 178 | 48 | 84 |
| slow_cold | 1 | 8 | 335 | 375 | 48 | 383 | 279 | 33 | 34 |
| slow_cold | 8 | 8 | 366 | 339 | 53 | 383 | 278 | 39 | 32 |
| fast_hot | 1 | 8 | 142 | 539 | 62 | 575 | 48 | 47 | 150 |
| fast_hot | 8 | 8 | 185 | 486 | 75 | 588 | 35 | 60 | 160 |

The table is of the circuit before the MCF gate switch below. At the
crossings every device kept at least 42 mV at rest. Slice 0's MCF is still
below zero at full scale with cap_cmim 10% low (-47 mV at k = 1 and -44 mV at
k = 8, 3.91 pC, slow_cold, after the switch). The shaped peak stays linear,
because out only needs MCF to carry ML's current.

### Off slices at full scale

An off slice keeps its MI gate on in, so MI conducts. With the MCF gate on the
shared vcg line, an off MCF turned on backwards once out rose more than a
threshold above vcg (0.39 V at slow_cold), and each off slice sank current from
out through its fold node and MCI. At slow_cold, k = 1, 3.91 pC the seven off
slices drew 16 uA, the on slice's MCF carried 48 uA instead of 28 uA, in
settled 9 mV low, and the peak at k = 1 fell 4.5% below k = 8. Each slice now
switches its own MCF gate. mcg (4 um by 0.13 um) passes vcg while en is high.
At 1 um its resistance cost 7 degrees of CSA loop margin at slow_cold, k = 8
(62.8 to 55.5 deg, 61.3 at 2 um, 62.1 at 4 um). mcu (0.5 um by 1 um) pulls the
gate to vdd while en is low, and leaks 0.11 nA into vcg per on slice at
fast_hot, where a 1 um by 0.13 um pull-up leaked 2.6 nA and moved vcg 16 mV.

| Figure, schematic unless named | Before | After |
|---|---|---|
| linearity_lowcap, k = 1 (% FS) | 2.557 | 0.402 |
| linearity, k = 1, ss_114_cold_rwcs_cbcs (% FS) | 2.49 | 0.413 |
| peak at k = 1 against k = 8, slow_cold, 3.56 pC (%) | -2.09 | -0.75 |
| CSA loop margin, slow_cold, k = 8 (deg) | 62.77 | 62.15 |
| ENC, fast_hot, extracted array (e-) | 210.4 | 210.39 |

The rows `gain_change_full` (k = 1 against 8 at 3.2 pC, every corner) and
`gain_change_lowcap` (slow_cold with every charge raised by 1.1/0.9) run
`benches/gain_full.sp` and hold this case. The circuit before the switch failed
the second with 4.51%.

### Buffer at the lowest first RC node

From `levels` at slow_cold, CF = 8 pF, schematic. The buffer's sink leaves
saturation at the bottom of the largest pulses, and linearity still holds
(0.40% FS at 3.91 pC).

| Charge | rc lowest (V) | follower margin (mV) | sink margin (mV) | follower headroom (mV) |
|---|---|---|---|---|
| 3.56 pC, k = 1 / 8 | 0.422 / 0.416 | 512 / 506 | -27 / -31 | 54 / 50 |
| 3.91 pC, k = 1 / 8 | 0.380 / 0.374 | 512 / 505 | -59 / -62 | 19 / 15 |

### Per-slice mirror variant

`benches/mirror_variant.sp` gives each slice its own 10 uA reference and the
bias block's four line generators, with one eighth of the filter capacitance
each, and the drawn array's in and out wiring as lumped capacitors. Run at tt
on the final circuit (`signoff sim signoff/woodstack.toml mirror_variant
--corner tt`, schematic slices): ENC 191.1 e-, power 2.812 mW and gain change
0.71% at 1 pC, CF = 8 pF, against 180.1 e-, 2.104 mW and 0.97% with the shared
lines (whole run, extracted array). The shared lines save 0.71 mW and 11 e-.
On the first-landing circuit the variant gave 205.3 e-, 2.665 mW and 0.77%
against 200.8 e-, 1.841 mW and 0.93%.

### Slice order under a gradient

`benches/gradient.py` (`make corners`) widens every device of a slice by 0.5%
per slice pitch from the array centre, then compares centre-out placement with
plain order 0 to 7. A fourth case puts the same strength of gradient along the
slice height into every slice, with each device widened by its row's distance
from the slice centre as `make layout` prints it (MI at the bottom 0.42%
narrower, MF at the top 0.34% wider). At tt on the final slices (`signoff sim signoff/woodstack.toml gradient
--corner tt`, schematic array), ENC in e- at CF = 1 pF and the shaped peak at
1 pC, CF = 8 pF, against k = 8:

| k | ENC centre-out | ENC plain | gain change centre-out (%) | gain change plain (%) |
|---|---|---|---|---|
| 1 | 401.01 | 403.33 | -0.846 | -0.862 |
| 2 | 309.25 | 310.71 | -0.284 | -0.285 |
| 4 | 241.68 | 242.27 | -0.087 | -0.087 |
| 8 | 175.56 | 175.56 | 0 | 0 |

With no gradient, k = 1 gives 400.62 e- and -0.845%, and with the gradient
along the slice height 400.49 e- and -0.843% (k = 8 175.41 e-). Centre-out
placement keeps k = 1 within 0.1% of the gradient-free figures, and plain order
moves it by 0.7% in ENC and 0.017 points in gain. On the first-landing slices
the same run gave 424.5 against 427.1 e- at k = 1.

## Supply rejection

vref is the iref pin voltage filtered to vss, so nothing between vdd and the
OTA's reference carries a signal. The rest of the channel meets vdd in three
places, and each has its own cancellation. The figures below are the
`supply_rejection` row (`psrr` bench, CF = 1 pF, extracted array), and the
split comes from copies of the same deck with the bias and CSA, the OTA and
the buffer each on a supply of its own.

| Path | Mechanism | Remedy |
|---|---|---|
| CSA | vcg follows vdd, so the fold does, and MCI passes about 4% of it to MI's drain. MI's gate-drain capacitance carries that into in, in proportion to k. With vcg held still instead, MF's degenerated output conductance passes about four times as much, independent of k. | `vcg_balance` switches 0.55 pF from vcg to vss for each of slices 1 to 7, so vcg follows vdd fully at k = 1 and by about 0.8 at k = 8, where the two terms cancel. |
| OTA | da follows vdd. The Miller current for fb comes out of the first stage, and xm1's gate-drain capacitance injects into the summing node. | xcmd (13 pF, da to vss) lets xm4 supply the Miller current. xcpa, xrpa and xcpb put a matching share of vdd onto inp, high-passed at the summing node's corner. |
| Buffer | The follower's drain is on vdd (gm/gds about 29). | xcfv (7 pF, vdd to the sink gate) raises the sink current by the follower's change, above the 50 Hz corner of the gate filter. |

rref is 41 kOhm of rppd, which drifts by +170 ppm/K and spreads by 10%. The
VGS of mn0 tracks the buffer follower's, so the output's rest level follows
rref alone and stays within 0.57 to 0.71 V at every corner and crossing
(Levels with the new reference).

Response in e-/mV, k = 8 / k = 1, at tt, slow_cold and fast_hot:

| Path | Before | After |
|---|---|---|
| CSA, k = 8 | 318 / 215 / 397 | 25 / 94 / 117 |
| OTA, k = 8 | 191 / 216 / 173 | 46 / 56 / 61 |
| Buffer, k = 8 | 209 / 232 / 189 | 18 / 14 / 40 |
| CSA, k = 1 | 37 / 121 / 48 | 38 / 123 / 59 |
| OTA, k = 1 | 199 / 226 / 182 | 51 / 62 / 72 |
| Buffer, k = 1 | 234 / 255 / 223 | 21 / 16 / 47 |
| Channel, k = 8 | 356 / 290 / 434 | 51 / 137 / 88 |
| Channel, k = 1 | 244 / 288 / 253 | 78 / 168 / 104 |

The largest remaining term is the CSA at slow_cold, k = 1. It comes from
the off slices' MF gates, whose sources float at 0.74 of vdd, so vbp follows
vdd by 0.998 only and the one MF that is on passes the difference. The OTA
term below 4 kHz is the class-AB coupling: xcab makes fb follow vdd by 0.71
instead of the first stage's own share, and the first stage's gain of 26
leaves the difference at its input.

The OTA cancellation follows xm1's gate-drain capacitance over C1 + C2, and
its corner is (R2 || rx)(C1 + C2), 4.2 us. If you scale R2 up and C1 and C2
down by the same factor, the injected term grows by that factor while the
corner stays, so xcpb and xcpa must grow by the factor and xrpa shrink by it.
rx stays four times R2 as before.

Three ways were tried, each on the what-if copies with the extracted array,
with C1 at 52 pF:

| Attempt | Change | k = 8 | k = 1 | Why it fell short |
|---|---|---|---|---|
| 1 | vcg filter split 0.82 to vdd and 0.18 to vss, with the OTA and buffer remedies | 51 / 99 / 104 | 287 / 381 / 205 | the MI term scales with k and the MF term does not, so a fixed split cancels at one k only |
| 2 | vcg to vss with 4 pF from the ML line to vdd (interpolated from runs at 0 and 1.1 pF), or 1 pF from vbp to vss with vcg as before | ML line 132 / 186 / 192, vbp 141 / 46 / not run | ML line 216 / 110 / 254, vbp 229 / 306 / not run | the ML term has another frequency shape and also moves rfb's legs, and the vbp term is again independent of k |
| 3 | per-slice switched units on vcg (`vcg_balance`) | 51 / 137 / 88 | 78 / 168 / 104 | met, worst frequency 168 kHz at slow_cold |

The figures above were taken with C1 at 52 pF. With C1 at 26.2 pF (Gain
change at every feedback code) C1 + C2 halved, and the channel read up to
254.6 e-/mV at slow_cold, k = 1. xcpa and xcpb were doubled to 18 and 2 pF
and xrpa halved to 210 kOhm, which keeps the 4.2 us corner. Copies of the
psrr runs with the three parts scaled by 1.5, 1.75 and 2 gave a worst of 172,
131 and 128 e-/mV. With the factor of 2, `signoff sim signoff/woodstack.toml
psrr --corner tt,slow_cold,fast_hot` (extracted array) gives, in e-/mV at
k = 8 / k = 1:

| Corner | e-/mV | Worst frequency | ENC from 10 nV/rtHz on vdd (e-) |
|---|---|---|---|
| tt | 52.0 / 56.1 | 1 kHz / 14 kHz | 0.49 / 0.51 |
| slow_cold | 69.0 / 91.6 | 211 / 237 kHz | 0.59 / 0.76 |
| fast_hot | 128.0 / 110.2 | 200 / 47 kHz | 1.01 / 0.76 |

### Levels with the new reference

From `signoff sim crossings/crossings.toml levels ota_levels --schematic` at
the three sign-off corners and the 30 crossings, on commit 5bd7ca6 (3.2 pC at
CF = 8 pF, k = 8, schematic array), in V, and the saturation margins (VDS
minus Vdsat) in mV:

| Node or device | tt | slow_cold (1.14 V) | fast_hot |
|---|---|---|---|
| iref pin | 0.719 | 0.816 | 0.618 |
| vref | 0.718 | 0.815 | 0.618 |
| in at rest | 0.258 | 0.337 | 0.172 |
| csa at rest / at full scale | 0.333 / 0.731 | 0.405 / 0.767 | 0.222 / 0.662 |
| OTA output at rest / lowest | 0.898 / 0.339 | 1.020 / 0.500 | 0.773 / 0.213 |
| rc at rest / lowest | 0.898 / 0.465 | 1.020 / 0.625 | 0.773 / 0.301 |
| out at rest / lowest | 0.637 / 0.285 | 0.675 / 0.353 | 0.604 / 0.223 |
| slice 0 MF at rest / full scale (mV) | 62 / 49 | 53 / 41 | 74 / 61 |
| slice 0 MCF at full scale (mV) | 82 | 36 | 153 |
| slice 0 ML at rest (mV) | 178 | 272 | 41 |
| OTA input pair m1, m2 (mV) | 260, 266 | 124, 124 | 403, 416 |
| OTA worst device (mV) | 192 (m5) | 27 (m5) | 109 (m4) |

Over the 30 crossings the iref pin sits between 0.618 V (ff, 1.14 V, 85 C,
bcs) and 0.816 V (slow_cold), and out rests between 0.570 V (ff, 1.14 V,
-20 C, bcs) and 0.708 V (ss, 1.26 V, 85 C, wcs). At full scale out falls
lowest, to 0.181 V, at ff, -20 C, bcs, where the buffer's sink keeps its
current (linearity 0.33% FS). Every OTA device keeps at least 27 mV at rest
(m5 at slow_cold and at ss_114_cold_rwcs_cbcs) and the input pair at least
121 mV (ss, 1.14 V, 85 C, wcs).

## Loop compensation for an open input

The CSA's dominant pole grows with the slices that are on, so the loop loses
damping as k rises (Slice-Based Analog Design, Section V-A-2). With 0.5 pF on
the input (an unbonded pad) the loop kept 38.1 deg at slow_cold, k = 8,
CF = 8 pF, and 46.0 deg with 3 pF. The ccomp cell switches a 2.0 pF cap_cmim
from the CSA output to vss for each of slices 1 to 7, through an NMOS switch
on that slice's en. Slice 0 has no unit, because en0 is the slice kept on at
k = 1, so k = 1 keeps its rise within 0.01%. Any other single slice on carries
its own unit. At k = 8 the output carries 14 pF more, and the crossover at
slow_cold with 0.5 pF falls from 163 to 80 MHz.

The 2 um switch is 355 Ohm at slow_cold, and its zero near 220 MHz adds lead
at the crossover while leaving 17.6 dB of gain margin. An off switch conducts
29 nS at fast_hot, which loads the CSA output at k = 1 through its unit. The
switch is therefore narrow and at the shortest channel, because a longer
channel leaks more here (threshold 0.19 V at 0.5 um against 0.37 V at
0.13 um, fast_hot). The seven units take 0.0093 mm^2.

Sizing runs, copies of the `loop` run at slow_cold, cdet = 0.5 pF, k = 8,
CF = 8 pF, extracted array:

| Unit, switch | Margin (deg) | Crossover (MHz) | Gain margin (dB) |
|---|---|---|---|
| none | 38.1 | 163 | |
| 1.5 pF, 4 um | 65.8 | 89 | |
| 2.0 pF, 8 um | 68.7 | 77 | |
| 2.0 pF, 4 um | 71.7 | 78 | 19.0 |
| 2.0 pF, 2 um (built) | 77.4 | 80 | 17.6 |
| 2.0 pF, 1 um | 83.3 | 93 | 14.1 |

From `signoff sim signoff/woodstack.toml loop --corner tt,slow_cold,fast_hot`
with cdet at 0.5, 3 and 10 pF, extracted array, worst over k = 1 to 8 at
CF = 8 pF (deg), before the shaper and reference changes below:

| Detector | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 pF | 81.4 | 77.4 | 82.5 |
| 3 pF | 85.4 | 80.6 | 86.7 |
| 10 pF | 97.1 | 92.3 | 97.5 |

The loop bench breaks the loop with both injections in one deck. It skips the
separate `op`, because each `ac` solves its own operating point, and it
sweeps from 100 kHz, since the lowest crossover is near 3.5 MHz (k = 1, fast_hot, CI run). Each run takes
about 6 s. Any bench takes a detector of your own with `--at cdet=3p`.

## Gain change at every feedback code

With 0.1 pC the shaped peak at k = 1 fell 11.0% below k = 8 at CF = 1 pF
(tt, 15.1% at fast_hot), because one slice drove C1 (52 pF) at a feedback
factor near 1/16 and the CSA's rise ate the shaped peak. C1 is now 26.2 pF
(ten 2.62 pF units, C2 seven of them, so G1 stays 1.43), and R2 is 122 kOhm
in 40 legs, which keeps the CR time constant. Attempt 2 below went to 17.5 pF,
and the review of the change (doc/design_review.rst, F2) showed its ENC at
fast_hot at 244 e-, 2.3% under the limit, so C1 went back up to 26.2 pF. The rfb level-shift sink ran at
or past its triode edge at fast_hot (margin +2 to -38 mV) and loaded the CSA
output with 1.5 to 4.2 uS, against about 9 uS for one slice, so it is now
2u/6u at 0.67 uA over 115 kOhm of rsil. The shift is 77 mV at tt and 68 mV at
slow_cold (`levels --schematic`).

What remains at CF = 1 pF comes mostly from the CSA's open-loop gain, which
falls with k. An AC run at 1 kHz (tt, CF = 1 pF) gives 232, 209, 193 and 177
at k = 8, 4, 2 and 1. ML sets each slice's output resistance (about 120 kOhm),
and the on slice's operating point moves with k through the shared lines: at
k = 1 vbn rises 4 mV, vcn falls 49 mV through the off slices' MCI gate
leakage in its 5.4 MOhm filter, and the fold rises 6 mV. Correcting all three
in a what-if copy brought the k = 1 gain only to 190. A what-if with the
chain's off-slice legs removed and the extra gate current fed ideally showed
that the chain accounts for 0.2 to 0.3 points. Split at C1 = 13 pF,
CF = 1 pF: tt 2.48% is about 0.23 chain, 1.3 static and 0.95 rise, and
fast_hot 4.82% is about 0.27 chain, 3.2 static and 1.35 rise.

Attempts, `gain` with 0.1 pC at every CF code, extracted array. Attempts 1 to 3
ran before rx and the supply remedies, and the built row comes from the CI
run of commit 136f4ff. Copies of the enc and gain runs with C1 at 26.2 and
35 pF gave 229.3 and 221.6 e- at fast_hot, and 6.74 and 9.18% at CF = 1 pF.

| Attempt | Change | Worst gain change tt / slow_cold / fast_hot (%) | enc tt / slow_cold / fast_hot (e-) | Why it was not kept |
|---|---|---|---|---|
| 1 | C1 13.1 pF, C2 9.19 pF, R2 244 kOhm | 2.48 / not run / 4.82 | 218.0 / 199.1 / 249.0 | ENC 0.4% under its limit at fast_hot |
| 2, built | C1 17.5 pF, C2 12.3 pF, R2 183 kOhm, rfb sink 2u/6u at 0.67 uA | 2.61 / 1.82 / 4.68 | 205.5 / 187.2 / 236.3 | kept, row still missed at CF = 1 pF and at 2 and 3 pF at fast_hot |
| 3 | attempt 2 with the MF replica 25% stronger, so each slice runs more current | 2.03 / 1.42 / 3.47 | 196.8 / 179.7 / 225.3 | CSA loop 53.1 deg at slow_cold, k = 8, and 2.34 mW at tt |
| built | C1 26.2 pF, C2 18.3 pF, R2 122 kOhm, rfb sink as attempt 2, with rx and the supply remedies | 4.28 / 3.06 / 6.80 | 198.7 / 180.9 / 229.1 | kept for the ENC margin; row listed in `signoff/pending` |

The locked `gain_change` row, judged with 0.1 pC and 1 pC at CF = 8 pF, read
2.54% at fast_hot before, 1.27% after attempt 2 and 1.41% on the built
channel (CI run, 0.75% with 1 pC). Closing
the rest needs a higher output resistance at k = 1 or bias lines that do not
shift with k, in the slice and the bias block.

ENC per device at fast_hot, k = 8, CF = 1 pF, from the enc runs before and
after attempt 2 and on the built channel (extracted array, `python3 -m
woodstack.breakdown ... --group` on the enc run folders, the built column
from the CI run). Blank cells were not read out for that run.

| Device | Before (e-) | Attempt 2 (e-) | Built (e-) |
|---|---|---|---|
| total | 210.8 | 236.7 | 229.5 |
| R2 | 68.0 | 117.2 | 96.1 |
| OTA rx | | | 48.1 |
| feedback chain | 82.4 | 82.5 | 82.6 |
| slice array, all devices | 155.5 | 156.6 | |
| OTA, all devices | 54.6 | 65.3 | |
| OTA loads m4, m3 | 31.7, 29.7 | 36.9, 34.1 | 36.6, 34.8 |
| OTA bias source xbias.xmp2 | 7.0 | 20.4 | |
| R4 | 38.4 | 38.2 | 38.1 |
| R3 | 27.8 | 27.6 | 27.8 |
| feedback switch si2 | 23.0 | 23.0 | |
| vbp filter rfp | 25.0 | 25.0 | |

The OTA's terms grow because its input capacitance, about 8 pF, is large next
to the smaller C1 + C2.

## Crossings

`make crossings` runs every row at the 30 crossings of crossings/crossings.toml.
The last five, with the passives running with the transistors, were added
with the rppd reference, and the tables below that name 25 crossings predate
them. The final circuit was run there for the enc, pulse and shaper_loop benches
(`signoff sim crossings/crossings.toml enc pulse shaper_loop --corner` with
the 25 crossings, slice array extracted, other blocks schematic), tabled by
`crossings/table.py` as the worst value over each row's settings:

| Corner | enc | function_peak | function_gain | shaper_phase_margin |
|---|---|---|---|---|
| ss_114_cold | 164.2 | 0.8913 | 0.839 | 74.77 |
| ss_114_cold_bcs | 168.4 | 0.7126 (missed) | 0.9189 | 74.89 |
| ss_114_hot | 200.4 | 1.228 | 0.8175 | 77.34 |
| ss_114_hot_bcs | 205.6 | 0.982 | 0.8948 | 75.75 |
| ss_126_cold | 164.1 | 0.8855 | 0.8438 | 74.28 |
| ss_126_cold_bcs | 167.9 | 0.7074 (missed) | 0.9246 | 74.02 |
| ss_126_hot | 199.9 | 1.223 | 0.8235 | 75.87 |
| ss_126_hot_bcs | 204.7 | 0.9755 | 0.9018 | 74.05 |
| ff_114_cold | 164.3 | 0.884 | 0.8442 | 74.16 |
| ff_114_cold_wcs | 163.3 | 1.082 | 0.7763 | 75.62 |
| ff_114_hot | 208.4 | 1.217 | 0.8216 | 68.99 |
| ff_114_hot_wcs | 209 | 1.493 (missed) | 0.7564 | 70.61 |
| ff_126_cold | 164.6 | 0.8794 | 0.8485 | 72.89 |
| ff_126_cold_wcs | 164 | 1.079 | 0.7801 | 74.42 |
| ff_126_hot | 208.4 | 1.213 | 0.8261 | 68.76 |
| ff_126_hot_wcs | 209.3 | 1.489 (missed) | 0.7605 | 70.41 |
| fs_114_cold | 164.4 | 0.8941 | 0.8405 | 64.15 |
| fs_114_hot | 202.2 | 1.225 | 0.82 | 71.96 |
| fs_126_cold | 164.4 | 0.8868 | 0.8453 | 69.01 |
| fs_126_hot | 202 | 1.217 | 0.8247 | 73.4 |
| sf_114_cold | 164.3 | 0.8879 | 0.8399 | 76.25 |
| sf_114_hot | 200.4 | 1.224 | 0.8193 | 72.18 |
| sf_126_cold | 164.4 | 0.8828 | 0.8444 | 75.02 |
| sf_126_hot | 200.5 | 1.219 | 0.8234 | 71.08 |
| ss_114_cold_rwcs_cbcs | 159.2 | 0.9091 | 0.9257 | 71.37 |

ENC stays at or below 209.3 e- on the extracted array at every crossing, so
within the 225 e- aimed for on the schematic, and the shaper keeps at least
64.2 deg. The peaking time leaves 0.75 to 1.3 us at four crossings whose
resistors and capacitors run against the temperature, 0.707 and 0.713 us with
slow transistors, cold and bcs passives, and 1.489 and 1.493 us with fast
transistors, hot and wcs passives. Three attempts to hold them were recorded
on the schematic (`pulse` at all 28 corners, k = 8, CF = 1 pF):

| Attempt | Change | Peaking time (us) | Corners outside |
|---|---|---|---|
| none | first landing | 0.705 to 1.491 | 4 |
| 1 | R3 and R4 as about 10% rsil and 90% rhigh in series, scaled 0.96 | 0.750 to 1.308 | 3 (slow_cold 1.308) |
| 2 | 60u/0.5u PMOS in parallel with R4, gate on the buffer's bias line | 0.705 to 1.311 | 4 |
| 3 | R3 0.22 kOhm rsil with 1.82 kOhm rhigh, R4 56 Ohm rsil with 0.34 kOhm rhigh, Cout 450 pF, buffer sink 400 uA | 0.754 to 1.288 | 0 |

rhigh drifts against rsil (-2300 against +3100 ppm/K), but its process spread
of 25% against rsil's 14% eats the gain, so attempt 1 pushes slow_cold out.
The PMOS of attempt 2 stays off at ss and cold. Attempt 3 sets the last pole
partly by the follower's 1/gm, which has no passive corner, and holds every
crossing, but the shorter peaking at fast_hot (0.776 us) makes the shaped peak
more sensitive to the slow CSA rise at k = 1, and `gain_change` missed at
fast_hot with 2.07% on the extracted array. It also added 0.2 mm2 of cap_cmim
and 0.23 mW. Attempt 3 was taken back, and the crossings stay in
`signoff/pending` as out of reach with these figures.

The other rows were run at the crossings on the final circuit as well
(`signoff sim crossings/crossings.toml gain gain_full linearity power loop
--corner` with the 25 crossings, `-j 4`, 127 min, slice array extracted, other
blocks schematic), tabled the same way:

| Corner | csa_phase_margin | gain_change | linearity | power | linearity_lowcap | gain_change_full | gain_change_lowcap |
|---|---|---|---|---|---|---|---|
| ss_114_cold | 64.64 | 1.022 | 0.2381 | 1.786 | 0.6162 | 1.178 | 1.106 |
| ss_114_cold_bcs | 67.46 | 1.423 | 0.3593 | 1.79 | 1.15 (missed) | 1.678 | 1.273 |
| ss_114_hot | 73.21 | 1.011 | 0.222 | 1.864 | 0.5337 | 0.5656 | 0.3247 |
| ss_114_hot_bcs | 75.88 | 1.398 | 0.3617 | 1.87 | 0.89 | 0.7384 | 0.3224 |
| ss_126_cold | 67.5 | 0.9414 | 0.2118 | 2.096 | 0.2973 | 1.114 | 1.223 |
| ss_126_cold_bcs | 70.21 | 1.36 | 0.3095 | 2.101 | 0.4589 | 1.635 | 1.681 |
| ss_126_hot | 74.43 | 0.9566 | 0.1685 | 2.16 | 0.2722 | 0.5702 | 0.4016 |
| ss_126_hot_bcs | 76.94 | 1.334 | 0.2798 | 2.167 | 0.4549 | 0.7454 | 0.4795 |
| ff_114_cold | 68.79 | 1.047 | 0.1993 | 1.97 | 0.3439 | 0.9769 | 0.9174 |
| ff_114_cold_wcs | 66.33 | 0.8284 | 0.1407 | 1.96 | 0.2081 | 0.7554 | 0.7288 |
| ff_114_hot | 75.07 | 1.154 | 0.3101 | 2.017 | 0.5038 | 0.1556 | 0.1855 |
| ff_114_hot_wcs | 72.76 | 0.9286 | 0.1943 | 2.005 | 0.3199 | 0.2014 | 0.07927 |
| ff_126_cold | 69.64 | 1.004 | 0.1962 | 2.295 | 0.2483 | 0.9703 | 0.9291 |
| ff_126_cold_wcs | 67.21 | 0.8126 | 0.1137 | 2.283 | 0.1658 | 0.7851 | 0.7539 |
| ff_126_hot | 75.45 | 1.186 | 0.2633 | 2.326 | 0.4131 | 0.2824 | 0.1214 |
| ff_126_hot_wcs | 73.13 | 0.9631 | 0.1611 | 2.312 | 0.2578 | 0.3074 | 0.03211 |
| fs_114_cold | 69.97 | 1.101 | 0.2205 | 1.848 | 0.329 | 1.072 | 1.042 |
| fs_114_hot | 74.97 | 1.175 | 0.2216 | 1.945 | 0.3383 | 0.552 | 0.3123 |
| fs_126_cold | 70.75 | 1.034 | 0.1667 | 2.176 | 0.2583 | 1.083 | 1.15 |
| fs_126_hot | 75.23 | 1.127 | 0.1599 | 2.255 | 0.2568 | 0.6083 | 0.3555 |
| sf_114_cold | 66.55 | 0.9698 | 0.238 | 1.874 | 0.5032 | 0.9982 | 0.9539 |
| sf_114_hot | 74.69 | 0.9123 | 0.3022 | 1.935 | 0.5827 | 0.1317 | 0.1773 |
| sf_126_cold | 68.68 | 0.9151 | 0.1853 | 2.188 | 0.2595 | 0.9968 | 0.9857 |
| sf_126_hot | 75.61 | 0.9005 | 0.2445 | 2.234 | 0.3879 | 0.1704 | 0.1242 |
| ss_114_cold_rwcs_cbcs | 65.62 | 0.9649 | 0.4118 | 1.781 | 2.402 (missed) | 1.004 | 0.6235 |

Every row holds at every crossing: the CSA loop keeps at least 64.6 deg, the
gain change from k = 1 to 8 stays at or below 1.42% (1.68% at full scale), the
nonlinearity at k = 1 and 8 at or below 0.412% FS, and the power at or below
2.33 mW (ff, 1.26 V, 85 C). Because `signoff sim` runs every setting of a bench
at the corners it is given, the rows that the configuration keeps to slow_cold
(`linearity_lowcap` and `gain_change_lowcap`, every charge raised by 1.1/0.9 for
cap_cmim 10% low) ran at the crossings too. At the crossings with bcs
capacitors, whose cap_cmim is already 10% low, that raise counts the low
capacitance twice (cap_cmim near 19% low, outside the kit's corners), and
`linearity_lowcap` read 1.15% FS at ss_114_cold_bcs and 2.40% FS at
ss_114_cold_rwcs_cbcs. The case that these rows stand for, a 0.44 V CSA step at
slow, cold transistors with cap_cmim 10% low, is the plain `linearity` row at
those crossings, 0.359% and 0.412% FS.

### Linearity at the crossings with the rppd reference

The `linearity` row was run at all 30 crossings on commit d0ce159, one
`signoff sim crossings/crossings.toml linearity` for each pair of supply and
temperature, with `--corner` the crossings of that pair and `--at vdd`,
`--at temp` and `--at scale=1` set to it, so that the rows kept to one corner
ran as the plain row (`-j 8`, 35 min, slice array extracted, other blocks
schematic). Every operating point converged. In % FS at CF = 8 pF:

| Corner | k = 1 | k = 8 |
|---|---|---|
| ss_114_cold | 0.216 | 0.152 |
| ss_114_cold_bcs | 0.234 | 0.297 |
| ss_114_hot | 0.043 | 0.177 |
| ss_114_hot_bcs | 0.184 | 0.366 |
| ss_126_cold | 0.143 | 0.153 |
| ss_126_cold_bcs | 0.165 | 0.267 |
| ss_126_hot | 0.066 | 0.177 |
| ss_126_hot_bcs | 0.139 | 0.356 |
| ff_114_cold | 0.131 | 0.163 |
| ff_114_cold_wcs | 0.065 | 0.093 |
| ff_114_hot | 0.160 | 0.316 |
| ff_114_hot_wcs | 0.036 | 0.174 |
| ff_126_cold | 0.101 | 0.170 |
| ff_126_cold_wcs | 0.066 | 0.107 |
| ff_126_hot | 0.166 | 0.332 |
| ff_126_hot_wcs | 0.060 | 0.178 |
| fs_114_cold | 0.121 | 0.182 |
| fs_114_hot | 0.019 | 0.153 |
| fs_126_cold | 0.094 | 0.174 |
| fs_126_hot | 0.041 | 0.222 |
| sf_114_cold | 0.083 | 0.155 |
| sf_114_hot | 0.147 | 0.246 |
| sf_126_cold | 0.076 | 0.156 |
| sf_126_hot | 0.139 | 0.295 |
| ss_114_cold_rwcs_cbcs | 0.225 | 0.167 |
| ff_114_hot_bcs | 0.424 | 0.625 |
| ff_114_cold_bcs | 0.216 | 0.331 |
| ff_126_cold_bcs | 0.201 | 0.317 |
| ss_114_hot_wcs | 0.045 | 0.086 |
| ss_126_hot_wcs | 0.015 | 0.094 |

The row holds at every crossing. The worst is 0.625% FS with fast transistors,
bcs passives, 1.14 V and 85 C, where the OTA output runs lowest, and the
fast, bcs, cold crossings that failed with the rsil reference read 0.317 and
0.331% FS. The `linearity` column of the table above is of the channel before
the reference and C1 changed.

The reference moves the OTA's operating point, so `psrr` and `shaper_loop`
were run as well at the five new crossings and at ss_114_cold_rwcs_cbcs, where
m5 keeps the least margin (`signoff sim crossings/crossings.toml psrr
shaper_loop --samples 0 -j 8` on commit 70a45e8, worst over k and CF):

| Corner | supply_rejection (e-/mV) | shaper_phase_margin (deg) |
|---|---|---|
| ff_114_hot_bcs | 123.7 | 69.5 |
| ff_114_cold_bcs | 116.8 | 79.4 |
| ff_126_cold_bcs | 93.5 | 76.4 |
| ss_114_hot_wcs | 148.6 | 84.2 |
| ss_126_hot_wcs | 162.5 | 80.4 |
| ss_114_cold_rwcs_cbcs | 116.4 | 84.2 |

Both rows hold there. The other rows were not rerun at the crossings on this
circuit.

### Supply rejection, gain over k and open input at the crossings

The shortest setting of each new row was run once at the 25 crossings on
commit d822a44 (`signoff sim crossings/crossings.toml psrr --at k=8 --at cf=1`,
`gain --at cf=1 --at charge=0.1p` and `loop --at cdet=0.5p --at k=8 --at cf=8`,
each with the 25 crossings and `--samples 0`, slice array extracted, other
blocks schematic):

| Corner | supply_rejection, k = 8 (e-/mV) | gain change, CF = 1 pF, 0.1 pC (%) | CSA loop, 0.5 pF, k = 8 (deg) |
|---|---|---|---|
| ss_114_cold | 107.9 | 4.27 (missed) | 75.7 |
| ss_114_cold_bcs | 149.0 | 6.23 (missed) | 74.7 |
| ss_114_hot | 112.1 | 4.22 (missed) | 81.0 |
| ss_114_hot_bcs | 65.2 | 6.08 (missed) | 79.8 |
| ss_126_cold | 88.4 | 4.06 (missed) | 77.9 |
| ss_126_cold_bcs | 103.7 | 5.92 (missed) | 76.8 |
| ss_126_hot | 130.3 | 4.06 (missed) | 81.3 |
| ss_126_hot_bcs | 90.0 | 5.84 (missed) | 80.1 |
| ff_114_cold | 62.7 | 4.73 (missed) | 78.9 |
| ff_114_cold_wcs | 65.6 | 3.65 (missed) | 79.8 |
| ff_114_hot | 177.2 | 5.06 (missed) | 81.4 |
| ff_114_hot_wcs | 232.3 | 3.84 (missed) | 82.4 |
| ff_126_cold | 67.1 | 4.54 (missed) | 79.2 |
| ff_126_cold_wcs | 63.7 | 3.44 (missed) | 80.1 |
| ff_126_hot | 173.7 | 4.88 (missed) | 81.1 |
| ff_126_hot_wcs | 220.0 | 3.72 (missed) | 82.1 |
| fs_114_cold | 130.0 | 4.69 (missed) | 77.8 |
| fs_114_hot | 98.8 | 5.08 (missed) | 81.5 |
| fs_126_cold | 105.4 | 4.49 (missed) | 78.2 |
| fs_126_hot | 116.1 | 4.76 (missed) | 81.3 |
| sf_114_cold | 60.5 | 4.13 (missed) | 77.2 |
| sf_114_hot | 188.4 | 4.20 (missed) | 81.6 |
| sf_126_cold | 62.6 | 3.95 (missed) | 78.6 |
| sf_126_hot | 182.9 | 4.04 (missed) | 81.6 |
| ss_114_cold_rwcs_cbcs | 78.2 | 4.13 (missed) | 73.8 |

Supply rejection stays at or below 232.3 e-/mV (ff, 1.14 V, 85 C, passives
wcs), and the CSA loop with an unbonded input keeps at least 73.8 deg. The
gain change at CF = 1 pF misses at every crossing, 3.44 to 6.23%, worst with
slow transistors and bcs passives. It is the `gain_change_all` row already in
`signoff/pending`.

## Noise at k = 8, CF = 1 pF, tt (first landing)

From `make schem` (the `enc` bench at tt, then
`python -m woodstack.breakdown runs/typ/noise.raw --group`): 201.2 e- rms of
output noise over the peak per electron, schematic. The eight slices are added
up, and so are the ten devices of the rfb chain.

| Device | Block | e- rms | Share |
|---|---|---|---|
| xs*.xmi | input devices | 98.1 | 23.8% |
| xnet.xr2 | shaper R2 | 84.1 | 17.5% |
| xs*.xmf | folding sources | 72.2 | 12.9% |
| xbuffer.xr4 | buffer R4 | 63.3 | 9.9% |
| xrfb.xr* | feedback chain | 56.6 | 7.9% |
| xnet.xr3 | shaper R3 | 47.4 | 5.6% |
| xota.xm4, xm3 | OTA load | 40.0, 37.8 | 7.4% |
| xs*.xrs | MF degeneration | 34.5 | 2.9% |
| xota.xm1, xm2 | OTA input pair | 27.2, 27.2 | 3.6% |
| xs*.xml | output sinks | 27.1 | 1.8% |
| xs*.xmsp | MF power switches | 20.1 | 1.0% |
| xbias.xrfn | ML line filter resistor | 16.4 | 0.7% |
| xbias.xrfr | vref filter resistor | 15.9 | 0.6% |
| xbias.xrfp | MF line filter resistor | 15.3 | 0.6% |
| xbias.xmn4, xmn0 | vref current source and reference | 12.5, 12.1 | 0.8% |
| xbias.xrfc, xrfcn | MCF and MCI line filters | 11.3, 11.1 | 0.6% |
| buffer follower and sink filter | | 10.7 to 11.6 | 0.9% |
| all others | | 24.6 | 1.5% |

## ENC at fast_hot

The row missed at fast_hot in the first two attempts and is met in the third.
Each attempt is a full run of the `enc` bench at the three corners:

| Attempt | Change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | first integration, rfb at 0.7 uA of bias | 222.5 | 185.4 | 277.9 |
| 2 | rfb bias 0.53 uA, MF and vref line filters from 44 and 59 pF to 66 and 88 pF | 218.5 | 183.4 | 271.8 |
| 3 | rfb replica of the chain's own device, current legs per off slice and per feedback group, Cout 60 pF | 200.8 | 179.6 | 240.8 |

At fast_hot the largest terms are now MI 118.5 e-, MF 95.4, R2 89.4, the chain
73.0 and R4 67.2. The margin of under 4% is all that the extracted array may use.

## Model

`woodstack/model.py` follows the equations of Slice-Based Analog Design,
Sections IV-B, V and VI. The charge gain is q / (CF + C_io + k C_FP) times the
static attenuation A CF / (C_D + k C_gg + (1 + A) CF) times the shaped peak of
a CSA step. The CSA has the dominant pole k Gm CF / (C_L CF + (C_L + CF)(C_D +
k C_gg)) with C_L = k C_Lcsa + C_Lbuf, and the folding node's pole g_mCF / C_x
sets the damping, zeta^2 = (g_mCF / C_x) / (4 |p|). The noise is the series
noise of one slice, white and 1/f and divided by k, on the whole input
capacitance, the shared bias lines' noise, which does not fall with k, the
feedback chain's current noise, and the noise past the CSA. Each term is
weighed by the measured shaper's transfer and the CSA's two poles, which
takes the place of the ideal filter's noise indices in eq. (12). The
chain's noise scales as its current to a power fitted from runs at k = 8 and
k = 1 (0.99 at tt, so close to shot noise). The mismatch of the noise follows
eq. (61) with the random term from 20 fixed-seed samples of one slice and no
gradient term, because the kit has none.

`benches/model.py` runs six block decks in `benches/model/` at the corner
through the sign-off's header and netlist: one slice on the bias block with a
1 GOhm, 1 F bench servo (operating point, open-loop gain, input-referred noise
split into the slice's own devices and the bias block's), its DC transfer over
the swing, its input and in-to-out capacitance on and off, the chain's current
at all 64 settings and its noise, the bank's capacitance at every code, and
the shaper with the buffer driven from an ideal source (load, transfer, output
noise, step response). The in and out wiring comes from the extracted array's
netlist. It then runs the enc deck of the whole channel at k = 8, CF = 1 pF and
prints the difference as `model.enc_error_pct`.

Where the model and the transistors agree and where they do not:

- A slice that is off still loads in with 0.55 pF, more than the 0.51 pF of a
  slice that is on, and the in trunk adds 0.33 pF at every k. The first cut of
  the model scaled the wiring with k and left the off slices out. It gave
  315 e- at k = 1, CF = 1 pF against 409 e- on the transistors (-23%), and
  8.5% low at k = 8. With both terms in, the four spot checks at tt agreed
  within 3.2%.
- The op-point C_gg of MI (0.27 pF) is half the capacitance that in sees
  through a slice (0.51 pF at 1 MHz), because of MI's drain-side charge. The
  model takes the measured one.
- The damping comes out at 2.6 to 16 over the 64 settings, an overdamped CSA, while the loop bench
  gives 63 to 79 deg of phase margin at CF = 8 pF. The single fold-node pole
  leaves out the other poles that set the margin, so the model's damping is an
  upper bound.
- The model's ENC spread at k = 8 (about 0.25%) counts the slices' own noise
  alone, and the 30-sample transistor row (enc_spread) also holds the chain's
  current and the shaper's devices, which is why it reads about three times
  higher.
- The charge gain from the slice's open-loop transfer moves by 0.13% at
  3.2 pC, CF = 8 pF (it rises slightly, as the open-loop gain grows with the
  output level). The shaped-peak nonlinearity of the
  `linearity` rows (up to 0.45% FS) comes mostly from the shaper and buffer,
  which the model does not cover.

The model's charge gain takes in the chain's discharge of CF. The chain
carries (I_F - I_0)(1 - exp(-v / U_T)) more than at rest, with I_F its current
with out 0.3 V above the channel's level and I_0 its current at that level,
both from the rfb block run at every setting, so a small step decays with
U_T CF / (I_F - I_0) and a large one as a ramp. The loop compensation adds one
unit (2.00 pF from `benches/model/ccomp.sp`) to the CSA's load for each slice
on after the first. The CI run of commit 136f4ff gives the gain change from
k = 8 to k = 1 with 0.1 pC at tt as 3.29, 1.53, 0.92 and 0.58% at CF = 1, 2, 4
and 8 pF, against 4.28, 1.91, 0.87 and 0.46% on the transistors. The model
leaves out the fall of the open-loop gain with k, which is why it reads low at
the smallest CF (datasheet, Charge gain against k).

From `make model` (`signoff sim signoff/woodstack.toml model` at each corner,
extracted array) on the circuit before the supply, loop and gain changes:

| Corner | Transistor ENC (e-) | Model ENC (e-) | Error (%) | Transistor gain (mV/fC) | Model gain (mV/fC) | Pole (MHz) | Damping |
|---|---|---|---|---|---|---|---|
| tt | 180.0 | 176.2 | 2.08 | 0.834 | 0.845 | 4.03 | 5.79 |
| slow_cold | 162.5 | 159.3 | 1.96 | 0.771 | 0.781 | 4.38 | 5.65 |
| fast_hot | 210.4 | 202.6 | 3.72 | 0.904 | 0.915 | 3.63 | 5.96 |

The CI run of that circuit gave 2.08% at tt (model_enc row), and the CI run of
commit 136f4ff 1.49% (model 195.7 against 198.7 e-). The earlier model's terms at tt are 65 e-
from the chain, 89 and 95 e- from the slices' white and 1/f series noise, 26 e-
from the shared bias lines and 96 e- past the CSA.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, with
the row that must turn from met to missed. The figures are from the same
sign-off run.

| Patch | Slip | Row | Result |
|---|---|---|---|
| `mf_mirror_width` | the MF replica mirror in bias typed 90 um wide instead of 9 um | power | caught after the repairs, 2.67 mW at tt (schematic) |
| `layout_out_via` | each slice's out line drawn without its via onto the out trunk | `make layout` in the slice_array configuration, whose extraction runs the LVS match | caught, port out lacks its drains |
| `fbank_unit_cap` | the fixed 1 pF feedback capacitor c0 drawn 51.5 um long instead of 25.75 um | function_gain_typ | caught, gain_norm 0.431 at tt (0.838 clean); the model reads CF from the bank at every code, so its gain at CF = 1 pF halves as well |
| `rfb_replica_swapped` | W and L of rfb's replica diode xmb swapped | enc | caught, 342.5 e- at fast_hot (269.1 to 342.5 over the corners) |

The MF mirror fault was caught at 3.02 mW before the chain current was set per
setting. With the weaker chain at k = 8, the tenfold MF current raises MI's
gate voltage and gate current until the chain cannot hold the CSA output, which
rails at rest, and the channel then draws only 2.27 mW at tt. The pulse rows
would show the slip (gain_norm 0.078 at tt, from the `pulse` bench on a patched
copy), but the fault stays aimed at the power row and is listed as a miss.

## Design failures

Each entry gives the failure, its cause and the fix.

1. Per-slice RC bias filters could not be sized. Resistor noise needs R C^2 near
   1e-14 s F, and the thin-oxide gates behind the resistor leak. Fixed with
   shared gate lines filtered in the bias block.
2. The CSA's open-loop gain was about 80 and its step crept for 2 us. ML sat
   near the triode edge, and out coupled into the lightly filtered vcg and vbn
   lines through MCF and ML. Fixed with a longer ML, the level shift in rfb and
   15 to 22 pF on those lines.
3. Gate-drain tunnelling of MI reached 2.4 nA at fast_hot. Fixed with the
   cascode MCI.
4. ML ran in triode at fast_hot, where the CSA baseline followed MI's VGS of
   0.16 V. Fixed with the 90 mV level shift in rfb.
5. MF and MCF ran out of headroom at slow_cold at full scale. Fixed with a
   45 mV degeneration drop, a wider MCF and a cascode gate line that follows
   vdd.
6. The MCI gate line gave 70 e-, because its noise reaches the fold through
   MI's output resistance. Fixed with 29 pF and 5.4 MOhm on that line.
7. vref gave 110 e-, because its noise passes the OTA at a gain near one below
   the CR corner and the 1 kHz edge of the noise band is low. Fixed with an
   88 pF filter near 180 Hz.
8. At k = 1 the CSA output railed up at tt with the rfb current at 70 pA,
   because the off slices draw 117 pA out of in. Fixed by raising the rfb
   bias at the price of its noise, and later by a chain current that rises
   with the number of off slices (entry 12).
9. The `pulse` bench lost its peaking time at one run, because `when
   v(out)=low` found no crossing at the minimum itself. Fixed with `min_at`.
10. In the shaper chain: mirror currents were 25 to 40% off at L = 1 um (fixed
    with L = 2 um), the OTA input pair ran in triode at slow_cold (fixed with
    wide weak-inversion loads), the OTA had 44 degrees of phase margin with a
    zero source resistance (fixed with 10.8 pF and a 1.4 kOhm nulling
    resistor), the buffer sink gate gave 55 e- (fixed with a filter near
    150 Hz and degeneration), an NMOS triode resistor in the class-AB bias gave
    12 e- (replaced by a PMOS near threshold), the follower sink had 0.03 V of
    margin at slow_cold (fixed with a 1200 um follower), and the CR/RC ratio was
    10.2 (fixed with R2 at 81 kOhm).
11. The feedback-bank switches leak into in at fast_hot with CF = 8 pF, which
    thins ML's margin to 7 mV at rest. Not fixed yet.
12. The chain's current grew tenfold from slow_cold to fast_hot, and the chain
    gave 137 e- at fast_hot, because the replica's 10 um fingers did not share
    the narrow chain devices' threshold shift. Fixed with a replica of the
    chain's own device over one MI finger, and with a chain current set by k.
13. With the chain current cut at k = 8, the CSA baseline fell to 0.123 V at
    fast_hot with CF = 8 pF and ML ran in triode at rest. Switches of half the
    width leaked half as much but took the CSA loop margin at slow_cold to
    53.9 degrees. Fixed with one rfb leg per feedback group, which holds the
    baseline at 0.182 V.

14. The level-shift sink took 10 uA from out through the slices that are on, so
    at k = 1 one MCF carried the whole of it and MF ran in triode at full
    scale. Fixed with a 2.5 uA sink and 30 kOhm of rsil.
15. MF gate leakage through the 14 MOhm line moved vbp by 51 mV between k = 1
    and 8 at fast_hot. Fixed with 1 MOhm and 242 pF. The shift is 4.1 mV.
16. Taking the leakage off vbp raised MF, and so MI's gate current, at ff and
    -20 C, and with the replica at 0.6 uA the chain could not carry it at
    k = 8, so the CSA output railed at ff and fs, -20 C. Fixed with 0.8 uA into
    the replica, at the price of the chain's noise at every corner.
17. The extracted array's operating point fell silently into a transient op.
    Fixed with `.nodeset` lines and a check in `make test`.
18. With cap_cmim 10% low at slow_cold, linearity at k = 1 reached 2.49% FS,
    because off slices sank current from out through their MCF, which turned
    on backwards above vcg. It was first put down to the on slice's MCF
    headroom, which is lower still at k = 8, where linearity held. Fixed with a
    switch on each slice's MCF gate.
19. The first MCF gate pass device, 1 um wide, cost 7 degrees of loop margin at
    slow_cold, and a short pull-up leaked 2.6 nA into vcg at fast_hot. Fixed
    with 4 um and a 1 um long pull-up.
20. The OTA's replica sink mzs ran in triode at slow_cold (VDS 90 mV), so the
    nulling device stopped following gm of m5 there, because mzr ran in strong
    inversion. Fixed with mzr as one 10 um finger and mz as nine of them, which
    keeps mzs at least 66 mV in saturation at every corner and crossing
    (`ota_levels`). The OTA input pair m1 keeps only 10 to 12 mV at fs_114_hot
    and ss_114_hot_bcs, not mended.
21. The peaking time misses at four crossings, from rsil's drift on top of the
    passive corners. Not fixed after three attempts (Crossings).
22. The first cut of the model scaled the in and out wiring with k and left out
    the gates of the slices that are off, and read 23% low at k = 1. Fixed by
    measuring the slice's input capacitance on and off and taking the trunk's
    wiring at every k.
23. ngspice numbers the noise plots after every earlier frequency analysis of
    a deck, so a block deck that ran ac before noise wrote no `noise1`. Each
    model block deck now runs its noise analysis first.
24. The datasheet's reset and rate decks failed their operating point at tt
    once the MCF gate switch added a node to each slice. A `.nodeset` on each
    slice's gate node mended the reset deck at CF = 1 pF. The rate deck still
    failed at tt with CF = 8 pF, where the fine leakage sweep began near the
    knee with an operating point of its own. Both decks now begin the fine
    sweep at zero leakage, where the nodesets hold, on the same step, and the
    whole `make datasheet-runs` gave its figures at every corner (reset
    capacities unchanged at the corners that had them).
25. After power-up the output needed up to 90 ms at fs, 1.26 V, -20 C in the
    datasheet runs on the earlier circuit (commit b942b41), and takes longer
    on the present one, because the buffer sink gate is filtered through
    pseudo-resistors that are slow when cold. Not mended, stated in the
    datasheet, and the runs were not repeated.
26. CI on commit f8b21b3 stopped at the package install, because
    scipy 1.18.1 needs Python 3.12 and the CI machine's python3 is 3.11. The
    local runs had used Debian's python3 3.13. scipy is now pinned to 1.17.1,
    which installs on both.

27. The open-input loop kept 38.1 deg at slow_cold with 0.5 pF on in,
    because the CSA's dominant pole grows with k. Fixed with a compensation
    unit switched in for each slice after the first (ccomp).
28. vref followed vdd, and 1 mV of ripple read as 14 400 e-. The first
    reference tied to vss met the baseline spread but left 244 to 435 e-/mV,
    because the CSA, the OTA and the buffer each pass vdd on their own. Fixed
    with one cancellation per path (Supply rejection).
29. rx in the OTA was first sized for the old R2, so with the new R2 the
    OTA rested at the rail and linearity at tt read 1.93% FS (review finding
    F1). Fixed by giving rx the legs of R2, with a pytest case on the ratio.
30. C1 at 17.5 pF left ENC at 244 e- at fast_hot, 2.3% under its limit
    (review finding F2). C1 went back to 26.2 pF, which gives 229.1 e- and
    leaves the gain change at CF = 1 pF at 6.80%.
31. With C1 halved, the OTA's supply cancellation sized for 52 pF left
    254.6 e-/mV at slow_cold, k = 1. Fixed by doubling xcpa and xcpb and
    halving xrpa, since the injected share follows Cgd of xm1 over C1 + C2.
32. The gain change from k = 1 to 8 at CF = 1 pF stays at 3.1 to 6.8%,
    because the CSA's open-loop gain falls with k. Not fixed after three
    attempts (Gain change at every feedback code).
33. With rref in rsil the shaped peak bent by 1.25 to 1.30% FS at k = 8,
    CF = 8 pF with fast transistors, bcs passives and -20 C, at either supply.
    rsil's drift (+3100 ppm/K) and its 14% spread cancel only where a corner
    pairs bcs with hot or wcs with cold, so there the iref pin fell to 0.57 V,
    out rested at
    0.475 V and reached 0.093 V at 3.2 pC, and the buffer's sink left
    saturation. No corner or crossing had paired fast transistors and bcs
    passives with cold. Fixed with rref as 41 kOhm of rppd (+170 ppm/K, 10%
    spread). The VGS of mn0 tracks the follower's, so out now follows rref
    alone. A lower sink degeneration (200 Ohm, rd scaled with it) was tried
    as well on a copy of the schematic cells with rref at 40.5 kOhm, and the
    `linearity` deck at ff, 1.14 V, 85 C, bcs, k = 8 moved only from 0.652 to
    0.617% FS, because there the OTA output, not the sink, runs out of room.
    It was left out. The case is row `linearity_fast_cold`, and the
    crossings gained five corners with the passives running with the
    transistors.

## Open items

The peaking time at four crossings is listed in `signoff/pending` as out of
reach, with figures from the channel before C1 and the reference changed; the
pulse bench was not rerun at the crossings on this circuit. The gain change at
every feedback code (`gain_change_all`) is listed there with three attempts.
ENC at fast_hot keeps an 8.4% margin (output noise from 1 kHz to 1 GHz, the
`enc` bench's band), under the 10% that the review asked for
(finding F2), and the reference current's effect on vref is stated in the
datasheet, not mended (finding F6). The settling after power-up (up to 90 ms at fs, 1.26 V, -20 C in the
datasheet runs on commit b942b41, longer on the present circuit) has no
limit in the specification. It is measured and stated in the datasheet, not
mended. Findings M1 and M3 of the review of the repairs stay open
(doc/design_review.rst).

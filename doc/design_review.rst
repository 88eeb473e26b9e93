Design review
=============

Findings R1 to R10 come from a review of the woodstack architecture made before
any design work, by reading and hand calculation with no simulation (Design
review of the channel plan, opening section). Case S1 comes from a second
reading of the architecture and the specification. The table keeps each failing
case, what was done about it and the run that covers it. Findings marked *open*
are not mended, and misses that stay are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input-noise budget left out MF and ML. At k = 8, CF = 1 pF and
       fast_hot the white term alone reaches 126 to 142 e-, and the OTA line
       missed its noise gain and its 1/f noise.
     - fails ``enc``
     - MF is degenerated and runs near gm/ID 12, ML is long, and the budget
       counts both. The OTA line carries its noise gain (C1 + C2)/C1.
     - ``enc`` at every corner. Per-device breakdown in NOTES.md from
       ``python -m woodstack.breakdown``.
   * - R2
     - A passive R3C3 to R4C4 ladder cannot give two equal poles, and
       gain_norm falls to 0.60.
     - fails ``function_gain_typ``
     - The follower sits between R3C3 and R4 into Cout.
     - ``pulse`` at every corner.
   * - R3
     - The peaking time follows rsil times cap_cmim. Slow passives at 85 C or
       fast passives at -20 C move it outside 0.75 to 1.3 us.
     - fails ``function_peak`` at the crossings
     - None in the circuit, because the shaper must use rsil and there is no
       trim. The crossings are to be run and listed with their figures.
     - Crossing run of ``pulse`` on the final circuit, NOTES.md, Crossings
       (0.707 to 1.493 us, four crossings outside).
   * - R4
     - With MI's VGS near 0.2 V at fast_hot, a cascoded NMOS load leaves the
       output branch in triode.
     - fails ``linearity`` at fast_hot
     - One long ML with no cascode. A 90 mV level shift in rfb also lifts the
       CSA baseline above MI's VGS. At fast_hot with CF = 8 pF the feedback
       switches' gate current still pulls the baseline down, and ML keeps only
       7 mV above its saturation voltage at rest there.
     - ``linearity`` at every corner. Saturation margins in NOTES.md.
   * - R5
     - An NMOS rfb in weak inversion carries at most UT/R, and a PMOS with its
       source on out loses 23% of gain at full scale.
     - fails ``linearity`` (PMOS), wrong datasheet figures (NMOS)
     - NMOS chain with its source on in, near 0.3 GOhm at k = 8 (284 MOhm at
       tt). Each linearity point is its own transient. Rate limit, recovery and
       power-up settling are to be measured.
     - ``linearity``, and ``rate``, ``recovery`` and ``powerup`` in ``make
       datasheet-runs``. Power-up settling is set by the buffer sink gate's
       filter, not by the chain. It took up to 90 ms at fs, 1.26 V, -20 C in
       the datasheet runs on commit b942b41 and takes longer on the present
       circuit.
   * - R6
     - Swings budgeted at nominal CF. With cap_cmim 10% low at slow_cold the
       buffer sink loses current at full scale.
     - fails ``linearity`` at a crossing
     - Swings are budgeted with the capacitors 10% low and the charge raised to
       match (case S1).
     - Row ``linearity_lowcap`` at slow_cold.
   * - R7
     - Turning slices off couples about 20 fC each into in, which drains
       through rfb in milliseconds.
     - other
     - ``en`` and ``cf`` are static settings. The settling time after a change
       is to be measured and stated.
     - ``change`` in ``make datasheet-runs``: ``cf`` 1 to 8 pF makes 63 to
       71 mV, and the CSA settles in 0.6 ms.
   * - R8
     - With unfiltered 1:M bias mirrors, the buffer sink and MF carry M times
       their own noise.
     - fails ``enc``
     - The gate lines of MF, MCF, MCI and ML are shared by the slices and
       filtered in the bias block, the buffer sink gate is filtered in the
       buffer, and vref is filtered near 180 Hz.
     - ``enc``, with the bias devices named in the breakdown.
   * - R9
     - Thin-oxide flicker noise was under-budgeted.
     - margin below 10% on ``enc``
     - MI has 100 um2 of gate per slice and MF is degenerated. The stretch row
       stays out of reach.
     - ``enc`` and the breakdown. MI's 1/f corner in NOTES.md.
   * - R10
     - The CSA and shaper loops interact through C1, and the OTA's feedback
       factor rises to 0.85 at k = 1, CF = 1 pF.
     - fails ``shaper_phase_margin``
     - The OTA is compensated with a nulling resistor for a feedback factor
       near 0.9. ``loop`` runs the CSA with the shaper attached, and
       ``shaper_loop`` is judged at k = 1 and 8 and CF = 1 and 8 pF.
     - ``loop`` and ``shaper_loop`` at every corner.
   * - S1
     - At slow_cold with cap_cmim 10% low, 3.2 pC makes a 0.44 V CSA step, and
       with a CR/RC ratio near 10 the first RC node peaks at 0.77 of the OTA
       jump, so the buffer input can fall below its range. The locked slow_cold
       corner has the capacitors 10% high, so it does not show the case.
     - fails ``linearity`` at a crossing
     - vref holds out at rest between 0.57 and 0.71 V at every crossing, and
       the buffer follower is wide, so its VGS is near 0.26 V. The case is kept
       as a row.
     - Row ``linearity_lowcap``: ``linearity`` at slow_cold with every charge
       raised by 1.1/0.9.

Review of the first landing
---------------------------

Findings L1 to L10 come from a review of the first landing that ran its decks at
the three sign-off corners and ten crossings (Design review of the channel plan,
section Review of the first landing). Figures in the last column name the run.
"Whole run" is ``signoff run signoff/woodstack.toml`` on the final design, with
the slice array extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - ENC 240.8 e- at fast_hot and 248.9 e- at ff, 1.14 V, 85 C, passives
       wcs, before extraction.
     - margin below 5% on ``enc``
     - C1 about 52 pF with a smaller R2, C3 about 120 pF and Cout about
       150 pF against R3 and R4, MF degeneration in rsil, a wider MF power
       switch and more filter capacitance on the ML and MCI lines.
     - Whole run, extracted array: 180.1, 162.5 and 210.4 e- at tt,
       slow_cold and fast_hot. Crossing run of the final circuit (enc bench,
       extracted array): 209.3 e- worst, at ff_126_hot_wcs.
   * - L2
     - The 10 uA level-shift sink flows through the one slice that is on at
       k = 1, and MF leaves saturation at full scale.
     - fails ``linearity`` at k = 1
     - Sink cut to 2.5 uA through 30 kOhm of rsil (75 mV). The rest of the
       miss came from the off slices, whose MCF turned on backwards from out
       at full scale. Each slice now switches its own MCF gate.
     - ``linearity_lowcap`` k = 1 0.402% FS and crossing
       ss_114_cold_rwcs_cbcs 0.413% FS (schematic). Whole run, extracted
       array: ``linearity_lowcap`` 0.415 / 0.419% FS at k = 1 / 8. Crossing
       run of the final circuit (linearity, extracted array): 0.412% FS
       worst, at ss_114_cold_rwcs_cbcs.
   * - L3
     - MF gate leakage moves the shared vbp line 51 mV between k = 1 and 8
       at fast_hot.
     - saturation and gain move with k
     - vbp filter 1 MOhm with 242 pF instead of 14 MOhm with 66 pF, which
       keeps R C^2.
     - ``levels`` at fast_hot: 4.1 mV (schematic).
   * - L4
     - Shaper phase margin 49.7 deg at ff, 1.26 V, 85 C, passives wcs.
     - fails ``shaper_phase_margin`` at a crossing
     - Triode PMOS nulling device biased from a replica of the OTA output
       stage. Finding C2 below shows the replica sink in triode at
       slow_cold.
     - Crossing run of the final circuit (shaper_loop, extracted array):
       64.2 deg worst, at fs_114_cold, k = 1, CF = 1 pF.
   * - L5
     - Peaking time 0.67 to 1.45 us over the crossings.
     - fails ``function_peak`` at crossings
     - Out of reach with rsil and cap_cmim. Three attempts are recorded
       (NOTES.md, Crossings). The best held 0.754 to 1.288 us but missed
       ``gain_change`` at fast_hot (2.07%) and was taken back.
     - Crossing run of the final circuit (pulse): 0.707 to 1.493 us, four
       crossings outside, listed in ``signoff/pending``.
   * - L6
     - The feedback chain's reset capacity bounds the pulse rate.
     - other
     - The chain now returns 84 pA at ff, 1.26 V, -20 C to 210 pA at
       fast_hot (CF = 1 pF). Rate, recovery and power-up are stated per
       corner in the datasheet.
     - ``reset``, ``rate``, ``recovery`` and ``powerup`` in ``make
       datasheet-runs`` (extracted array, doc/datasheet_runs.md).
   * - L7
     - pip refuses to install into Debian's python3.
     - CI fails on a clean machine
     - ``.ci/run`` makes ``build/venv`` and installs into it.
     - ``.ci/run`` with Debian's python3 first on the PATH and an empty HOME.
   * - L8
     - The shared filtered lines depart from the per-slice mirror of the
       specification's slice, unmeasured.
     - departure not measured
     - Kept, because the per-slice mirror costs power (see the run).
     - ``mirror_variant`` at tt on the first-landing circuit: 205.3 e-,
       2.665 mW and 0.77% against 200.8 e-, 1.841 mW and 0.93%.
   * - L9
     - ML with 7 mV and MF with 19 mV of saturation margin.
     - thin margin
     - Larger feedback-group legs, MCF line lower, ML line at 6 uA.
     - ``levels --schematic``: at least 35 mV at rest at every corner and
       crossing, at least 32 mV at full scale at the sign-off corners.
   * - L10
     - Changing ``en`` from 8 to 1 makes a false pulse and settles in
       milliseconds.
     - other
     - Stated in the datasheet. ``en`` 8 to 1 makes -169 to -221 mV (-218 to
       -313 fC), the output settles in 0.27 ms and the CSA in 1.75 ms at most.
     - ``change`` in ``make datasheet-runs`` (extracted array).

Review of the repairs
---------------------

The repairs above were reviewed by one reviewer who had the specification, the
plan and the change (netlists before and after). The reviewer ran own decks
with the extracted per-slice loads as lumped capacitors.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix asked for
     - Covered by
   * - C1
     - slow_cold, CF = 8 pF, 3.56 pC: the shaped peak at k = 1 is 2.09%
       below k = 8, because one slice slews into CF and the larger C1.
     - gain change above 2% at full scale
     - Less C1 load or more output current per slice, and a full-scale
       point in the gain bench. The cause was the off slices' current from
       out (see L2), mended by the MCF gate switch.
     - Rows ``gain_change_full`` (3.2 pC, every corner) and
       ``gain_change_lowcap`` (slow_cold, charge raised by 1.1/0.9) on
       ``benches/gain_full.sp``. Whole run, extracted array: 0.78, 0.83
       and 0.21% at tt, slow_cold and fast_hot, and 0.81% with cap_cmim 10%
       low.
   * - C2
     - slow_cold: the OTA replica sink mzs sees 90 mV, in triode, so the
       nulling device does not track gm of m5 there.
     - the tracking claim fails
     - A lower mr5 plus mzr stack. mzr is now one 10 um finger and mz nine
       of them, so mzs keeps at least 66 mV at every corner and crossing.
     - ``ota_levels`` at every corner and crossing (schematic).
   * - M1
     - fast_hot, CF = 8 pF, 0.4 pC: gain change 1.94%.
     - margin
     - As C1. Not mended: it comes from the k = 1 loop bandwidth (crossover
       1.94 MHz at fast_hot against 69.7 MHz at k = 8). Halving C1 as a
       diagnosis gives 1.30%, and a real mend costs power or ENC.
     - 1.87% at 0.4 pC (schematic), below the 2% of the row. *open*
   * - M2
     - fast_hot, k = 8, CF = 8 pF: CSA baseline 0.216 V against the 0.2 V
       that ML needs.
     - margin
     - Check ML directly, or more level shift hot. ML is shown directly and
       needs no change.
     - ``levels`` prints ``ml_rest``: 34.8 mV at fast_hot, k = 8, CF = 8 pF,
       48.3 mV at k = 1 (schematic).
   * - M3
     - slow_cold, 3.56 pC: the first RC node falls to 0.417 V.
     - plan's level missed, no row fails
     - Confirm the buffer's range by simulation. The follower keeps 0.51 V,
       but the buffer sink leaves saturation by 27 to 31 mV at 3.56 pC and 59
       to 62 mV at 3.91 pC. Not mended, because linearity holds.
     - ``levels`` at slow_cold (NOTES.md, Buffer at the lowest first RC node)
       and ``linearity_lowcap`` at 0.400% FS. *open*
   * - E1
     - The extracted array's operating point failed gmin and source stepping
       at tt, and ngspice's transient op left the filtered lines unsettled
       (348.6 e- read as ENC).
     - wrong figures, silently
     - ``.nodeset`` on the bias lines and channel nodes in the decks, and
       ``make test`` fails on any transient op in a sign-off run log.
     - ``make test``.

Review of the MCF gate switch
-----------------------------

The switch on each slice's MCF gate (mcg and mcu, finding L2) changes the
slice, so it was reviewed by one reviewer who had the specification, the plan
and the change (netlists before and after). The reviewer ran own decks on the
schematic netlists with the drawn array's wiring as lumped capacitors, at the
three sign-off corners and up to five crossings, and found no case that fails a
row or leaves less than 10% margin on one. The worst CSA loop margin after the
change is 63.2 deg at slow_cold, k = 8 (63.8 before). The seven off slices
draw 0.05 to 2.9 nA from out at 3.91 pC, k = 1, against 15.5 uA before at
slow_cold. ENC at fast_hot moves from 208.40 to 208.42 e-. The extracted array,
mismatch and the shaper loop were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Switching seven slices on at once discharges each cg from vdd onto
       the shared vcg filter. vcg steps by 44.0 mV at slow_cold (10.6 mV
       before) and 53.6 mV at fast_hot, and settles within 1 mV in 115 us
       (72 us before). The CSA output moves by 0.5 mV or less.
     - other
     - None in the circuit, because the feedback chain's settling after an
       ``en`` change takes milliseconds. The datasheet's settling after an
       ``en`` change is measured on the final circuit.
     - Reviewer's decks; ``change`` bench of ``make datasheet-runs``.
   * - G2
     - The change's gain figures were quoted at 3.2 pC, where fast_hot gives
       0.003%. The ``gain_change`` row is judged at 1 pC, where fast_hot gives
       1.33% (1.37% before the change).
     - margin, as M1
     - The whole run quotes the 1 pC row beside the full-scale rows.
     - ``gain_change`` and ``gain_change_full`` in the whole run.

Review of the built channel
---------------------------

Findings D1 to D6 come from a review of the channel as built to the
specification, which ran its decks with supply ripple, an unbonded input,
detector leakage, a hit rate and the other charges and feedback codes (Design
review of the channel plan, section Review of the built channel). No row of the
specification caught them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Detector leakage out of ``in`` rails the CSA above about 0.2 nA, and a
       4 fC peak is 63% low at 200 pA and 96% low at 1 nA, while the output
       baseline shows nothing.
     - the channel fails on a DC-coupled detector
     - *open*. The leakage compensation stage (``lcomp``) that carries 0 to
       100 nA is the next part of the work, with its own rows.
     - Leakage rows of the compensation stage, when built.
   * - D2
     - 1 V AC on vdd gives 1.92 V at out at 168 kHz (tt, k = 8, CF = 1 pF),
       because vref was an rppd drop below vdd filtered to vdd and the OTA
       passes it with a noise gain near 1 + C1/C2. 1 mV of ripple there is
       14 400 e-, and the output baseline spreads by 4.1 mV (sigma).
     - supply noise swamps the ENC
     - vref is the iref pin voltage (the reference current through rref into
       the mirror diode mn0), filtered to vss, and rx in the OTA lifts the
       output rest level. New rows ``supply_rejection`` and
       ``baseline_spread``. A first round met
       the baseline row but left 244 to 435 e-/mV. A second round added the
       ``vcg_balance`` cell (0.55 pF from vcg to vss for each of slices 1 to
       7), 13 pF from the OTA's da to vss with a share of vdd onto inp, and
       7 pF from vdd to the buffer sink gate. CI run of commit 136f4ff: 52.0,
       69.0 and 128.0 e-/mV at k = 8 and 56.1, 91.6 and 110.2 e-/mV at k = 1
       (tt, slow_cold, fast_hot), baseline spread 0.72 mV.
     - ``psrr`` at k = 1 and 8, CF = 1 pF, every corner; ``enc`` with 30
       mismatch samples at tt (``baseline_v``). NOTES.md, Supply rejection
       and baseline.
   * - D3
     - The shaped pulse comes back within 1% only after 10.75 us, and 4 fC
       hits at 20 kHz move the baseline by 5.85% of a hit after 30 hits.
     - pile-up at ordinary rates
     - *open*. Pole-zero cancellation or a baseline restorer is designed
       together with the leakage compensation stage, with a ``rate`` row.
     - ``rate`` row of the leakage compensation stage, when built.
   * - D4
     - CSA loop at k = 8, CF = 8 pF with the detector reduced: 46.0 deg at
       3 pF and 38.1 deg at 0.5 pF (slow_cold).
     - unstable at allowed inputs
     - Compensation that grows with the slices on: the ccomp cell switches
       2.0 pF from the CSA output to vss for each of slices 1 to 7 (en0 is the
       slice kept on at k = 1). The detector is a bench parameter ``cdet``.
       New row ``csa_phase_margin_open``. CI run of commit
       136f4ff, worst at k = 8: 80.3, 76.8 and 80.2 deg with 0.5 pF or 3 pF
       (tt, slow_cold, fast_hot), and 92.4, 91.8 and 90.2 deg with 10 pF.
     - ``loop`` at cdet = 0.5 and 3 pF, k = 1 to 8, CF = 8 pF, every corner,
       extracted array. NOTES.md, Loop compensation for an open input.
   * - D5
     - Device area 0.633 mm^2 before routing, 97% of it cap_cmim.
     - not usable many times on a chip
     - *open*. Drawing the back end, with shared bias generation and smaller
       shaper capacitors, is later work with a target of 0.25 mm^2.
     - Area of the drawn channel, when drawn.
   * - D6
     - With 0.1 pC the charge gain changes from k = 1 to 8 by 11.0% at
       CF = 1 pF (15.1% at fast_hot) and by 2.0 to 7.8% at 2 to 4 pF.
     - gain moves with the power setting
     - C1 from 52 to 26.2 pF with C2 and R2 around it, and rfb's level-shift
       sink out of triode at fast_hot. The model's charge gain takes in the
       chain's discharge. New row ``gain_change_all``. *open*: 4.28, 3.06 and 6.80% at
       CF = 1 pF (tt, slow_cold, fast_hot, CI run), listed in
       ``signoff/pending`` with three attempts.
     - ``gain`` with 0.1 pC at every CF code, every corner. NOTES.md, Gain
       change at every feedback code; model beside the transistors in
       doc/sweep.md.

Review of the reference, compensation and shaper change
-------------------------------------------------------

The answers to D2, D4 and D6 change the reference, the CSA's compensation and
C1, so they were reviewed by one reviewer who had the specification, the plan
and the change (netlists before and after, with the designers' figures). The
reviewer ran own decks on those netlists with the extracted slice array, at
the sign-off corners and six crossings, and checked its loop method on a known
loop first. The change it saw had C1 at 17.5 pF. The table keeps each finding
and what was done. F7 was found later at a crossing that no run had paired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - rx was sized for the old R2 (1.33 times the new one), so the OTA
       rested at the rail (1.195 V at tt), the gain at 5 fC fell to half and
       linearity at tt, k = 8 read 1.93% FS.
     - fails ``linearity``
     - rx takes the same legs as R2 at four times their length, and a pytest
       case checks that ratio in the schematics. In the channel that
       landed, rx and R2 both have 40 legs.
     - ``linearity`` and ``pulse`` at every corner; the schematic ratio test.
   * - F2
     - ENC with C1 at 17.5 pF: 244.4 e- at fast_hot and up to 245.8 e- at ff,
       85 C, passives wcs (213.7 at tt), because R2 C1^2 fell from 1.67e8 to
       5.6e7 Ohm pF^2 and rx adds about 64 e- in quadrature.
     - margin under 10% on ``enc``
     - C1 set to 26.2 pF (R2 C1^2 8.4e7 Ohm pF^2), which gives 229.3 e- at
       fast_hot in a copy of the enc run (35 pF gave 221.6 e-), against 4.6
       and 9.2% gain change at CF = 1 pF. CI run of commit 136f4ff: 198.7, 180.9 and 229.1 e- (tt, slow_cold,
       fast_hot), an 8.4% margin at fast_hot, still under the 10% asked for.
       rx gives 48.1 e- of it. *open* for the margin.
     - ``enc`` at every corner, crossing table.
   * - F3
     - Gain change with 0.1 pC at CF = 1 pF: 2.51% at tt, 4.66% at fast_hot,
       3.79% at ff, 1.26 V, -20 C (C1 17.5 pF), and 2.59% at CF = 2 pF at
       fast_hot.
     - fails ``gain_change_all``
     - *open*, listed in ``signoff/pending`` with the attempts. What remains is
       the CSA's open-loop gain falling with k and the rise at k = 1.
     - ``gain_change_all`` at every corner; NOTES.md, Gain change at every
       feedback code.
   * - F4
     - The compensation units follow en1 to en7, not k. With only en7 on
       (k = 1) one unit is on, and the gain loss at CF = 1 pF rises from
       2.51 to 2.84% at tt (C1 17.5 pF).
     - adds to F3
     - en0 is the slice to keep on, so k = 1 carries no unit. The port table
       in the README and the datasheet says so. Loop margin is not hurt by
       any pattern, because en0 on gives the fewest units.
     - Port tables; ``loop`` with every k.
   * - F5
     - Supply rejection 260 to 318 e-/mV at k = 1 and 8, CF = 1 pF, at the
       sign-off corners, peaking at 0.42 to 0.67 MHz.
     - fails ``supply_rejection``
     - Met after the second round described under D2: 52 to 128 e-/mV
       at the sign-off corners in the CI run and at most 232.3 e-/mV over the
       25 crossings.
     - ``psrr`` at every corner; NOTES.md, Supply rejection and baseline.
   * - F6
     - Linearity at fast_hot, 1.14 V, k = 8, CF = 8 pF: 0.78% FS against a
       least-squares line, 0.96% through the origin, with OTA and out 0.18 V
       above ground at full scale. vref moves 44 mV per uA of iref, and with
       iref at 9 uA the row reads 1.18% FS.
     - margin under 10% on ``linearity``; fails at iref 10% low
     - The row keeps its least-squares line with offset, the usual
       definition. rref is 41 kOhm of rppd (F7), out rests at 0.604 V at
       fast_hot, and the CI run reads 0.612% FS there at k = 8. vref still
       moves with iref, so the datasheet states the sensitivity and that the
       rows hold at 10 uA. The rows were not run with iref off its value.
       *open*.
     - ``linearity`` at every corner and crossing.
   * - F7
     - Linearity 1.30% FS at ff, 1.26 V, -20 C, bcs passives, k = 8, because
       the rsil rref put out at 0.475 V.
     - fails ``linearity``
     - rref is 41 kOhm of rppd.
     - Row ``linearity_fast_cold``; ``linearity`` at 30 crossings.

Review of the leakage stage plan
--------------------------------

Findings P1 to P5 come from a review of the first draft of the leakage
compensation stage by hand calculation (Design review of the channel plan,
section Review of the leakage stage plan). The plan was changed before any of
the stage was built, so each row names the part of the work that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - P1
     - At the held level the CSA's own pole drops to 29 to 155 Hz, so an
       integrator crossing at 300 Hz leaves 12 to 42 deg.
     - loop rings or oscillates
     - A proportional path, or a crossover below a third of that pole.
     - *open*. Loop rows of the leakage compensation stage at 1, 10 and
       100 nA, when built.
   * - P2
     - A reference from rfb's replica moves 37 to 70 mV with k and CF, which
       runs the chain in reverse or lifts CF = 8 pF to the level that failed
       ``linearity_lowcap``.
     - fails ``enc`` and ``linearity``
     - Reference from ``in`` itself through a follower, threshold one UT
       above the highest zero-leakage level.
     - *open*. ``enc`` with the stage present and the leakage linearity rows,
       when the stage is built.
   * - P3
     - At the held level the chain keeps only 21 to 80 pA of reset capacity,
       so rate, reset and recovery read 2.5 to 4 times optimistic.
     - wrong datasheet figures
     - Reset, rate and recovery measured with 1 and 100 nA present.
     - *open*. ``make datasheet-runs`` with leakage, when the stage is built.
   * - P4
     - A thin-oxide gate on the integrating node leaks 0.3 to 4.4 pA at
       fast_hot, and the integrator takes over a second to reach 100 nA at
       power-up.
     - start-up takes seconds
     - Source gate through a follower, only cap_cmim on the integrating
       node, a degenerated source and a start path timed from power-up and
       ``en``.
     - *open*. Start-up row of the leakage compensation stage, when built.
   * - P5
     - A 0.5 us peaking mode with only the resistors switched keeps C1, and
       the k = 1 rise costs 3 to 7% of the peak.
     - fails ``gain_change`` in that mode
     - Switch C1 and C2 with R2 in that mode, or limit it to k of 4 or more.
     - *open*. Peaking-time modes are later work, after the back end is
       drawn.

Design review
=============

Findings R1 to R10 come from a review of the woodstack architecture made before
any design work, by reading and hand calculation with no simulation (Design
review of the channel plan, opening section). Case S1 comes from a second
reading of the architecture and the specification. The table keeps each failing
case, what was done about it and the run that covers it. Runs marked *not yet run*
belong to the next step of the work and are listed in ``signoff/pending``.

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
     - Crossing run of ``pulse``, *not yet run*.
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
     - ``linearity``. Rate and recovery run *not yet run*.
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
     - Recorded run of an ``en`` change, *not yet run*.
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
     - vref is set 0.22 V below vdd (0.92 V at 1.14 V), and the buffer follower
       is wide, so its VGS is near 0.26 V. The case is kept as a row.
     - Row ``linearity_lowcap``: ``linearity`` at slow_cold with every charge
       raised by 1.1/0.9.

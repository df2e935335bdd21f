Design review
=============

The plan of ``iref`` went through two reviews before the first cell was
drawn. The first (DR1 to DR8) worked its cases through with short ngspice
runs of the kit. The second (R2.1 to R2.3) was a reading of the plan and the
specification, without simulation. This table keeps each finding with the fix
that was taken and the test or run that covers it today. Where nothing covers
a finding yet, the entry names the step of the plan that will, and the row of
signoff/pending under which it stands.

The cell benches named below are defined in signoff/iref.toml and run with
``signoff sim`` on the schematic netlist of ``iref_ptat``. Their results are
in doc/iref_ptat.md.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The plain PTAT loop moves 22 %/V (1:8 pair, W/L 2/10, tt) against a
       line limit of 4 %/V, because the wide NMOS sees the supply through
       drain-induced barrier lowering.
     - high
     - ``iref_ptat`` cascodes the wide NMOS (MN2C) and the non-diode PMOS
       (MP3C), with the output copy cascoded as well (MP7C). The NMOS cascode
       gate is set by MN5 stacked on R_X = 4 R_P, so MN2 keeps a PTAT drain
       voltage of about 4 I R_P + n phi_t ln 2 at every corner.
     - ``ptat_supply`` at tt, ss_cold and ff_hot, target 1 %/V:
       0.63, 0.58 and 0.97 %/V on the schematic, 0.63, 0.58 and 0.96 %/V
       extracted (doc/iref_ptat.md, commit 907f5b2); the extracted figure is
       the ``ptat_line`` row of ``signoff run``. The line row of
       ``iref_top`` stands under ``iref:spec:line`` until step 5.
   * - DR2
     - The model has no drain term and no width law. A diode at V_DS = V_GS
       carries up to 43 % less than the fit at V_DD predicts, and W = 3 um
       interpolated between 1 and 10 um misses by 21 %.
     - high
     - Drain term (sigma, V_A) fitted per length, a width law at four widths,
       and held-out points at V_GS, V_DD/2 and V_DD and at two unfitted widths.
     - Covered by the held-out proof (``make check-model``, doc/model.md).
       The model evaluates every device at its own drain voltage with
       sigma E(V_DS) and (1 + V_DS/V_A), fitted per length from the drain
       sweeps, and carries a width law in ln W fitted at four widths. The
       proof looks at V_DS = V_GS, V_DD/2 and V_DD and at W = 1, 2 and 6 um,
       and 15558 of its 15840 points land within 15 %. The 282 misses are
       listed in signoff/pending, all in weak or moderate inversion, 127 of
       them diodes (V_DS = V_GS) and 126 PMOS points at -25 °C.
   * - DR3
     - The weak-inversion CTAT loop collapses at ff, 125 °C (loop gain g_m R_C
       of 1.02), and the drift solved at tt reaches 409 to 945 ppm/°C at
       ff_hot.
     - high
     - The sensing device runs in moderate inversion, ketsi refuses a loop
       gain below 3, and a and b are solved for the least worst-case drift.
     - Not covered yet. Step 4 (CTAT loop sized by ketsi), under
       ``ketsi:cell:iref_ctat`` and ``iref:spec:drift``.
   * - DR4
     - With one loop dead the output is 45 % low at tt and only 12 % low at
       ff_hot, and the settle figure still reads about 0.
     - high
     - A run is stuck when a loop's resistor voltage ends below a fixed floor,
       read on nets labelled in the top cell. Three start-up faults.
     - Partly. R_P's top end is the labelled pin RPT of ``iref_ptat``.
       ``ptat_startup`` reports 1000 us when V(RPT) ends below 20 mV (the
       running value is at least 47 mV, the dead value at ss_cold 0.04 mV).
       The faults and the ``iref_top`` bench come with step 5, under
       ``iref:spec:settle`` and the ``ketsi:fault:startup_removed*`` rows.
   * - DR5
     - The shared summing diode and its PMOS feeds move all four sinks
       together, so a source's branch-to-mean 3 sigma reaches 3.6 to 3.9 %.
     - high
     - ketsi predicts branch-to-mean sigma with the shared terms, and every
       device in the path is sized for 2.5 % at 3 sigma.
     - Not covered yet. Steps 4 and 5, under the ``iref:spec:mismatch_*``
       rows.
   * - DR6
     - The CTAT branch at ss, -40 °C, 0.9 V leaves a follower 91 mV, and with
       mirror PMOS at gm/ID 8 it falls into triode.
     - high
     - A PMOS output of the loop feeds R_C (no follower), and ketsi refuses a
       saturated device below 4 phi_t + 50 mV at any corner or crossing.
     - Partly. ``ketsi size iref`` ranks its candidates by the V_DS margins
       above 4 phi_t of the 14 saturated devices of the PTAT loop at the nine
       corners, after the hard constraints, and lists each margin under
       50 mV as a ``ketsi:miss:size_ptat_margin`` row in place of refusing
       the sizing. The margin table of doc/iref_ptat.md (the prediction
       table, commit 340a3cb) sets each predicted margin beside ``ptat_dc``
       at the nine corners on the schematic and at the three locked corners
       on the extracted netlist, all within 15 mV. Every device keeps
       4 phi_t, but the least margin is 28 mV (MN2 at fs_cold_lv) on the
       schematic, and the four 0.9 V crossings stand as
       ``ketsi:crossing:ptat_margin`` rows. The CTAT branch of the finding
       comes with ``iref_ctat``.
   * - DR7
     - An lv NMOS of 1/1 leaks 38.5 nA at ff, 125 °C, as much as the CTAT
       current, and a turn-off keyed on a gate voltage fails across corners.
     - medium
     - The start-up of each loop is turned off by a mirrored copy of its own
       current, and its off-state current at ff, 125 °C stays below 2 % of
       the loop.
     - For the PTAT loop: the detector MND mirrors the loop current, and the
       injectors MS1 and MS2 are stacks of two 0.5/40 devices.
       ``ptat_leak`` gives 1.4 nA at ff_hot, 0.33 % of the loop, on the
       schematic, and ``ptat_startup`` settles within 16.3 us at every corner
       and ramp on the extracted netlist (doc/iref_ptat.md, commit 907f5b2). The
       CTAT start-up comes with step 4.
   * - DR8
     - A listed model miss can improve and then regress with CI green, the
       wildcard ``ketsi:model:*`` covers new misses, and ``--release`` does not
       see ``ketsi:`` rows.
     - medium
     - The model check fails on an unlisted, grown, landing or garbled row,
       and ``make release`` fails while any ``ketsi:`` row stands.
     - Covered. ``ketsi check model`` fails on an unlisted miss, on a
       listed point whose error grew past its recorded figure, on a listed
       point that lands, on a listed point that is not a held-out point, and
       on a wildcard or garbled ``ketsi:`` row (tests/pending.test, with a
       small pending file for each). The locked ``ketsi:model:*`` is
       narrowed to one row a missing point. ``make release`` fails while any
       ``ketsi:`` row stands. The held-out temperatures are -25, 60 and
       100 °C, and the two model faults run against the proof
       (gmid_denominator_proof, phit_frozen_proof, phit_frozen_proof_hot in
       signoff/iref.toml).
   * - R2.1
     - A two-branch CTAT loop, whose sensing NMOS drives the PMOS diode whose
       copy feeds R_C and the NMOS gate, is positive feedback. With g_m R_C
       at least 3 its operating point is unstable, yet an operating point
       bench converges on it.
     - high
     - Held for the plan. The loop opened at the sensing gate
       (tests/cases/ctat_two_branch_loop.spice, tt, 27 °C) crosses at
       V_G = 0.376 V with a gain of +3.8 back to the gate. The CTAT loop
       must close with negative feedback, for example a common-source stage
       between the sensing drain and the PMOS diode, and its stability is
       checked by transient from a perturbed start.
     - Not built yet. Step 4, under ``ketsi:cell:iref_ctat``.
   * - R2.2
     - Settling measured against the value at 200 us passes an output that
       recovers with a 1 ms time constant, or settles at a wrong value.
     - high
     - Held for the plan. The band is taken about the DC operating point of
       the same corner and netlist, and a run whose output ends outside the
       band reports 1000 us.
     - ``ptat_startup`` measures this way for the cell; the cases
       startup-band-inside (1.9 % off at the end) and startup-band-outside
       (2.1 %, reads 1000 us) of tests/benches.test run it on a stand-in
       cell. The ``iref_top``
       start-up bench takes the same measurement in step 5, under
       ``iref:spec:settle``.
   * - R2.3
     - The crossings run only the operating point, which cannot show a dead
       start-up, drift or line failure, and they come last.
     - medium
     - Held for the plan. At each crossing the startup, temp and supply
       benches run against the locked settle, drift and line limits, on the
       schematic before the ``iref_top`` layout and again after extraction.
     - For the PTAT cell on the schematic. ``ptat_dc``, ``ptat_supply``,
       ``ptat_temp`` and ``ptat_startup`` with all four ramps ran at the six
       crossings (crossing table of doc/iref_ptat.md, commit bdfd43e). Every
       run started and settled within 12.4 us and the line figure stayed at
       or below 0.87 %/V. The margins at the four 0.9 V crossings stand as
       ``ketsi:crossing`` rows. The runs on ``iref_top`` and on the extracted
       netlist come with steps 5 and 6.
   * - R3.5
     - The core-current budget left out the PTAT start-up detector branch
       (44 to 49 nA, 19 % of the loop at tt) and took the bias branches at
       their tt ratio (the VCP branch carried 533 nA against a 426 nA loop
       at ff_hot).
     - medium
     - Each line item at its own worst corner, the detector counted in its
       cell, bias branches at most a quarter of the loop at the worst corner.
     - For the PTAT cell. ``ketsi size iref`` counts the detector and both
       bias branches in the core current at 1.2 V at every corner and holds
       each bias branch to a quarter of the loop as hard constraints
       (tests/size.test, cases just past and inside each limit). The sizing
       written at commit de0b6b6 draws 679 nA at ff_hot with 1.2 V on the
       extracted netlist (683 nA on the schematic, 695 nA predicted;
       prediction table of doc/iref_ptat.md, commit 340a3cb), inside the
       cell's 1.0 uA. ketsi predicts the VCN branch at 0.17 and the VCP
       branch at 0.21 of the loop at their worst corners. The CTAT cell and
       the summing diode follow with their own cells.

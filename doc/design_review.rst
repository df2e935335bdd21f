Design review
=============

The plan of ``iref`` went through two reviews before the first cell was
drawn. The first (DR1 to DR8) worked its cases through with short ngspice
runs of the kit. The second (R2.1 to R2.3) was a reading of the plan and the
specification, without simulation. A third (R3.1 to R3.5) read the revised
CTAT loop and the budgets, with ngspice runs. This table keeps each finding with the fix
that was taken and the test or run that covers it today. Where nothing covers
a finding yet, the entry names the step of the plan that will, and the row of
signoff/pending under which it stands.

The cell benches named below are defined in signoff/iref.toml and run with
``signoff sim`` on the schematic netlists of ``iref_ptat`` and ``iref_ctat``.
Their results are in doc/iref_ptat.md and doc/iref_ctat.md.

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
     - The sensing device runs in moderate inversion, ketsi holds the loop
       gain at 1.5 or more (R3.1), and a and b are solved for the least
       worst-case drift.
     - Partly. ``ketsi size iref`` sizes ``iref_ctat`` with g_m R_C of at
       least 1.5 at the nine corners as a hard constraint; the sizing of
       commit c3f82a6 keeps 2.31 at its worst corner (ff, 125 °C, 0.9 V,
       res_wcs). ketsi/size/summing.tcl solves a and b on the model's loop
       currents for the least worst-case box drift: 219, 203 and 237 ppm/°C
       at tt, ss_cold and ff_hot, and 381 ppm/°C at the ss, -40 °C, res_bcs
       crossing, which stands as ``ketsi:miss:size_summing_drift``. The drift
       row itself comes with ``iref_top`` (``iref:spec:drift``).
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
       ``ketsi:crossing:ptat_margin`` rows. ``iref_ctat`` has no follower:
       MP3 feeds R_C directly. ketsi ranks its CTAT candidates by the margins
       of MP1, MN1, MP2, MNS, MP3 and MP4 in the same way; the sizing of
       commit c3f82a6 keeps at least 152 mV above 4 phi_t at every corner,
       and ``ctat_dc`` reads 167 to 335 mV on the schematic at the locked
       corners.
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
       and ramp on the extracted netlist (doc/iref_ptat.md, commit 907f5b2).
       For the CTAT loop: the detector MND is a copy of the sensing device
       (gate RCT) against a pull-up stack of eight, and the injector MI
       charges SD with its source on SD, so it is off with a negative V_GS
       once the loop runs. ``ctat_leak`` gives 0.0008 nA at ff_hot on the
       schematic, and ``ctat_startup`` settles within 15.2 us at every ramp
       of the locked corners (commit c3f82a6).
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
     - ``iref_ctat`` has three branches: the sensing drain SD drives the
       common-source MN1 into the diode MP1. ``ctat_loop`` breaks the loop at
       MN1's gate (CG, a pin of its own that the bench joins to SD) and reads
       a low-frequency gain of 12 to 151 with its phase within 0.05° of 0 at
       the locked corners (commit c3f82a6). ketsi's own loop model takes MP2's
       path into account, so g_m R_C below 1 reads as positive feedback and
       gives no margin (margin-two-branch in tests/size_ctat.test). The
       loop bench on ``iref_top`` comes with step 5.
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
   * - R3.1
     - A bound of g_m R_C of at least 3 cannot be met: (g_m/I_D) V_GS peaks
       near 2.6, and at ff, 125 °C no sizing of 140 reached 2.4.
     - high
     - Bound 1.5 at every corner and crossing. The drift benches at ff_hot
       and at the ff, 125 °C, 0.9 V crossing prove the sizing.
     - ``ketsi size iref`` holds g_m R_C at 1.5 at the nine corners
       (gain-past and gain-inside of tests/size_ctat.test, 1.499 and 1.501).
       g_m R_C is taken as the sensing device's transconductance, by a
       central difference of the model's current, times R_C
       (judge-gain-form). The sizing of commit c3f82a6 keeps 2.31 at
       ff_hot_lv_rwcs and 2.36 at ff_hot. ``ctat_temp`` reads the current
       falling at every step at the locked corners; the crossing table of
       doc/iref_ctat.md holds the ff, 125 °C, 0.9 V run.
   * - R3.2
     - With the sensing NMOS deep in inversion the CTAT share reaches 87 %,
       and the doubled CTAT mirror stays under 400 ppm/°C, so the
       ``ctat_doubled`` fault escapes.
     - high
     - Least-drift sizing; ketsi prints the doubled-mirror drift beside the
       nominal and lists a sizing under which the fault escapes.
     - ketsi/size/summing.tcl prints both drifts per corner and lists
       ``ketsi:miss:ctat_doubled_escapes`` when the doubled mirror stays
       under 400 ppm/°C at every locked corner (doubled-escapes and
       doubled-caught of tests/size_ctat.test). The sizing of commit c3f82a6
       has a CTAT share of 0.75 at tt and predicts 583, 502 and 708 ppm/°C
       with the mirror doubled at tt, ss_cold and ff_hot, so no row stands.
       The fault itself is planted with ``iref_top`` (``ketsi:fault:ctat_doubled``).
   * - R3.3
     - The phase margin sized on the cell alone loses about 17° to the
       summing copies on the PMOS gate.
     - medium
     - ketsi sizes the capacitor with every copy on the gate and extracted
       wiring; the loop bench runs on ``iref_top`` as well.
     - Partly. ketsi's phase margin carries the gate load of the three
       summing outputs, 3 b units of the loop's PMOS on PGC, from the ratio b
       that the summing solve gives; the CTAT search runs again when the
       solved copies differ from those it assumed (judge-copies-cost-margin).
       With 18 copy units ketsi predicts 43.2° at ss_cold, listed as
       ``ketsi:miss:size_ctat_phase_ss_cold``; ``ctat_loop`` on the cell
       alone reads 67.0, 50.1 and 86.6° at tt, ss_cold and ff_hot (commit
       c3f82a6). The extracted wiring and the loop bench on ``iref_top`` come
       with steps 5 and 6.
   * - R3.4
     - The loop bench can pass a dead loop, and the perturbed-start return
       had no time bound.
     - medium
     - The margin counts only with the operating point in its window and a
       low-frequency gain above 1 within ±10° of 0; no unity crossing fails;
       each perturbed start settles within 20 us with the start-up in place.
     - ``ctat_loop`` prints phase_margin_deg = 0 and loop_valid = 0 unless
       V(RCT) lies between 50 and 700 mV, the gain at 1 Hz is above 1 and its
       phase within 10° of 0, and the gain crosses 1 (tests/ctat_benches.test:
       dead, wrong-sign, no-crossing and out-of-window stand-ins; a two-pole
       stand-in against the hand margin). ``return_us`` runs from R_C near
       VSS and near VDD with the start-up in place. On the schematic at the
       locked corners the return took at most 15.8 us except from R_C near
       VSS at ff_hot, 22.7 us, which stands as
       ``iref:spec:ctat_return/schematic`` (commit c3f82a6).
   * - R5.1
     - The plan blamed the eight pull-up gates for the CTAT line miss, but
       the MOS capacitor MC leaks most: 0.54, 2.2 and 8.0 nA from SD at
       ss_cold, tt and ff_hot (schematic of b3194ed), against 0.3 to 2.4 nA
       for the pull-ups at ff_hot. With an ideal 10 pF in its place the loop
       gain at ff_hot went from 12.1 to 33.4. ketsi had no gate current and
       put that gain at 48.
     - high
     - ketsi carries a gate-current law with its split to source and drain,
       fitted from a gate bench and proved at held-out geometries within
       20 % above 1 pA (doc/model.md, Gate current). The CTAT sizer counts
       the gate currents of MC, MN1 and the pull-up stack in the balance at
       SD, in the conductance at SD and so in the loop gain, in the line
       figure and in the summing ratio, and holds the net gate current into
       SD within 1 % of I_C at ff_hot and ff_hot_lv_rwcs as a hard
       constraint, printed at every corner. The PTAT sizer counts the gate
       currents on its cascode bias nodes.
     - ``benches/iref/ctat_gate.sch`` meters each gate group on SD with its
       own 0 V source at the nine corners (``make ctat-gate``), and a study
       copy of the cell with MC as an ideal capacitor runs ctat_dc,
       ctat_supply and ctat_loop (``make ctat-gate-ideal``). doc/iref_ctat.md
       sets ketsi's currents and loop gain beside both (commit 10b87e1).
       On the committed sizing the net gate current into SD at
       ff_hot_lv_rwcs is 1.31 % of I_C in ngspice and 1.03 % in ketsi,
       listed as ``ketsi:miss:size_ctat_gate_share_ff_hot_lv_rwcs``. ketsi's
       loop gain at 1 Hz lands within 3 % of ctat_loop at tt and the cold
       corners and within 8.7 % at sf_hot, and is 17 to 24 % low at ff_hot,
       ff_hot_lv_rwcs and fs_hot, where the three
       ``ketsi:miss:predict_ctat_gain_lf_*`` rows stand. tests/gate.test
       holds the law against hand values and recovers a synthetic law
       through the fit, and tests/size_ctat.test holds the constraint just
       past and just inside 1 %.
   * - R5.4
     - sum_temp, whose tables feed the summing ratio, fell back to a
       transient operating point at ss, -40 °C, res_bcs with 16 units of MC
       and read I_P 136.0 and I_C 339.3 nA at -40 °C against 125.2 and
       353.6 nA from a downward sweep, with no warning. The bench set
       ``.nodeset`` only on RCT and SD.
     - medium
     - Every bench whose table feeds ketsi starts from ``.nodeset`` on the
       labelled nets of its cells at ketsi's voltages, a log check fails
       failed gmin or source stepping and a transient operating point, and
       each swept table is checked for jumps between its 5 °C steps.
     - sum_temp runs as ``bin/ketsi bench sum_temp``, which includes
       ``bin/ketsi nodeset iref``'s voltages of its corner at -40 °C on every
       net of both cells that no source holds, and exits non-zero on a fault
       of the log or of its table (jump bounds of 3.75 % a step on the PTAT
       columns, 4.35 % on the CTAT columns, reasons in doc/iref_ctat.md).
       The case is kept in tests/cases/sum_temp_r54_former_log.txt and its
       table (``make sum-temp-cases`` at commit ea0a520), and fails the log
       check on all three faults and the jump check on I_P, V(RCT) and g_m
       (r54-refused in tests/sum_checks.test, with a clean log, each fault
       alone, and missing, empty and garbled logs and tables). The same
       point from ketsi's nodesets converges with no stepping and reads
       125.2 and 353.6 nA (r54-clean), as do all nine corners in
       ``make ratio``, which ``make test`` runs.
   * - R5.5
     - The slope targets first written (V_GS within 2 mV, slope within 5 %)
       did not bound the summing ratio b/a to 3 %: a slope error of exactly
       5 % moves it by 3.4 to 4.1 %. The model of three fit temperatures put
       the CTAT sensing device 8.4 mV low at -40 °C against 27 °C.
     - medium
     - The slope table of ``ketsi check model`` holds V_GS(T) - V_GS(27 °C)
       within 1 mV, each half-range slope within 2.5 % and the PTAT pair's
       n phi_t ln K within 2 %; the level stays with the current proof. The
       fit takes five temperatures, reads V_T0 at V_S = 0 and carries the
       terms the study in doc/model.md asked for.
     - tests/ratio_bounds.test moves sum_temp's tables in tests/cases by
       exactly each bound, both signs, and solves b/a again. The largest
       moves over the locked and the nine corners: 1 mV tilted across the
       range 2.92 %, 1 mV bowed 0.73 %, both slopes 2.5 % together 2.17 %,
       n phi_t ln K 2 % uniform 2.00 %. n phi_t ln K tilted from -2 % to
       +2 % over the range moves b/a 6.2 % in either sign, so that bound
       alone does not hold b/a to 3 %. Both cases stand as listed misses
       (``ketsi:miss:r55_nphit_tilt_up`` and ``_down``). On the model of
       commit 4108a79 the pair's worst figure is -1.2 % and the sensing
       device lands at every corner (``make check-model``).
   * - R6.1
     - With ``iref_top``'s summing copies on PGC (36 units), ``iref_ctat``
       oscillates at -40 °C, 1.32 V; with copies on PG too, the summed
       output settles after 20 us at ss_cold.
     - high
     - Open; the repair belongs with ``iref_top``.
     - ``iref:spec:settle``.
   * - R6.2
     - With the committed b/a of 1.558 the summed loop currents of the
       built cells drift 508 ppm/°C at ff_hot_lv_rwcs, over the 400 ppm/°C
       of the drift row.
     - high
     - Open; the ratio on simulated loop currents comes with
       ``iref_top``.
     - ``iref:spec:drift``, ``ketsi:miss:ratio_nine``.

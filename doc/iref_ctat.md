# iref_ctat

`iref_ctat` is the CTAT loop of `iref`. It holds the gate-source voltage of the sensing NMOS MNS across the resistor R_C, so the loop current is I_C = V_GS(MNS) / R_C. V_GS falls with temperature while rppd rises only slightly, so I_C falls by 1200 to 2700 ppm/°C over the nine corners, and `iref_top` will sum it against the PTAT loop as sum_a I_P + sum_b I_C. Its output IOUT is a PMOS copy of I_C.

All sizes are in design/iref/sizing.tcl, which `ketsi size iref` writes together with the PTAT sizes and the summing ratios sum_a and sum_b. The schematic (design/iref/iref_ctat.sch) and the layout generator (layout/iref/iref_ctat.tcl) both read the file.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 0.9 V to 1.32 V |
| VSS | ground | |
| IOUT | output | PMOS copy of I_C (ctat_p_m units, as MP2 and MP3) |
| PGC | output | gate of the PMOS mirror, for the summing copies in `iref_top`; what it can carry is under Circuit |
| RCT | output | top of R_C, V(RCT) = V_GS of MNS |
| SD | inout | drain of MNS, the sensing node |
| CG | input | gate of the common-source stack MN1 |

SD and CG are joined outside the cell, in `iref_top` and in every bench. ctat_loop puts its AC source between them, so the loop is opened at the gate of MN1 while the operating point stays that of the closed loop.

## Circuit

The loop has three branches fed by one PMOS mirror on PGC. MP3 drives R_C, so V(RCT) is I_C R_C. MP2 delivers the same current into SD, where MNS, with its gate on RCT, sinks it. SD drives MN1, a stack of four devices with their gates on CG, which draws the current of the diode MP1 and so sets PGC. The loop settles where MNS sinks exactly what MP2 delivers, that is where V(RCT) equals the V_GS of MNS at I_C.

| Group | Devices | Role |
|---|---|---|
| PMOS mirror | MP1 (diode, ctat_pd_m units), MP2, MP3, MP4 (ctat_p_m units each) | copies of the loop current |
| Sensing | MNS (gate RCT, drain SD), R_C | sets I_C = V_GS / R_C |
| Common-source stage | MN1A to MN1D (stack, gates on CG) | turns SD into the diode current of MP1 |
| Compensation | MC (ctat_c_m NMOS capacitor units on SD) | dominant pole of the loop |
| Start-up | MPU1 to MPU8, MND, MI | kicks the loop, then turns itself off |
| Output | MP4 | IOUT |

The feedback is negative. When I_C rises, V(RCT) rises, MNS sinks more than MP2 delivers and SD falls. MN1 then draws less from MP1, PGC rises and every copy of the mirror, MP3 among them, carries less. The gain around the loop at low frequency is high (12 at ff_hot to 151 at ss_cold on the schematic) because SD is a high-impedance node. A two-branch loop, in which the sensing NMOS drives the PMOS diode directly, closes with the opposite sign and is unstable wherever g_m R_C exceeds 1 (design review R2.1). MN1 inverts once more and so makes the loop negative. A change of I_C moves the current of MNS g_m R_C times as much as that of MP2, so the loop is negative only while g_m R_C exceeds 1, and ketsi holds it at 1.5 or more at the nine corners.

R_C is rppd, as R_P of `iref_ptat` is. Its temperature coefficient is small (+122 ppm/K in the fitted model), so the fall of I_C comes from V_GS alone, whereas rhigh (-2350 ppm/K) would cancel most of it. Because both loops use the same resistor, a resistor corner moves I_P and I_C in the same direction and the ratio of the two halves of the sum holds.

SD carries the dominant pole. MC is an NMOS capacitor from SD to VSS, held in inversion by the running V(SD), and it places the unity-gain frequency well below the poles of PGC and RCT. PGC carries every PMOS gate of the mirror, and in `iref_top` also the summing copies, three outputs of sum_b units of I_C each (3 sum_b ctat_p_m PMOS units, 36 for the committed sizing). ketsi sizes MC with those copies on PGC, which lowers the second pole and costs phase margin (design review R3.3). With those copies the loop oscillates at -40 °C and 1.32 V on slow, typical and fast transistors, and at 1.2 V on fast ones, so the cell as sized cannot carry them there (design review R6.1). The cell benches have no copies, so their phase margin is that of the cell alone.

The loop also has a zero-current state, in which PGC sits at VDD, RCT at VSS and SD near VSS. The start-up detects it with MND, ctat_su_det_m copies of MNS with their gate on RCT, against the pull-up stack MPU1 to MPU8, whose gates are on SD. In the dead state MND is off and the stack pulls the node SU high, so the injector MI (drain on VDD, source on SD) charges SD and MN1 starts the mirror. Once the loop runs, MND sinks a copy of the loop current and pulls SU low, and MI stays off with its source above its gate. The turn-off follows the loop current itself and not a fixed gate voltage (design review DR7).

## Benches

The benches are xschem schematics in benches/iref/, netlisted into build/bench/ and run by `signoff sim` on the schematic netlist and on the netlist that signoff extracts from the layout. Each joins SD to CG and holds the output at VDD/2 with a voltage-controlled source, as the PTAT benches do.

| Bench | What it runs | Figures |
|---|---|---|
| ctat_dc | operating point | i_out_na, core_na (current into VDD less the output), v_rct_mv, v_sd_mv, v_pgc_mv, v_su_mv, rct_window (1 when V(RCT) lies between 50 and 700 mV), the V_DS margin above 4 phi_t of MP1, MN1, MP2, MNS, MP3 and MP4 and the least of them |
| ctat_supply | VDD from 0.9 V to 1.32 V | line_pct_per_v |
| ctat_temp | -40 °C to 125 °C in 5 °C steps | drift_ppm_per_c (box), tc_ppm_per_c, falling (1 when every step falls) |
| ctat_startup | VDD ramped from 0 V in tramp (1 us, 10 us, 100 us, 1 ms), then held 200 us | settle_us, 1000 when the run ends dead, latched or outside the band |
| ctat_leak | operating point, then a second with a replica of MI set to V(SU), V(VDD) and V(SD) of the first | startup_na and startup_pct, the channel current of the replica, and shift_uv, the larger move of SD and SU between the two (above 10 uV the run fails) |
| ctat_loop | AC source between SD and CG, then a transient from R_C near VSS (kick=0) or near VDD (kick=1) | gain_lf, phase_lf_deg, ugf_khz, phase_margin_deg, loop_valid, return_us |
| sum_temp | both cells from -40 °C to 125 °C in 5 °C steps at the corner's supply, from ketsi's nodesets | drift_ppm_per_c, drift_doubled_ppm_per_c, drift_out_ppm_per_c, i_sum_27_na, i_p_27_na, i_c_27_na, sum_a, sum_b, and the swept table sum_temp_table.txt |

sum_temp holds `iref_ptat` (xptat) and `iref_ctat` (xctat) side by side, each with its output into VDD/2, and reads sum_a and sum_b from the sizing file through tcleval() as parameters. It sums the quantities that ketsi/size/summing.tcl sums, the loop currents and not the output copies. I_P is the channel current of MP4 in `iref_ptat`, the diode of its mirror, and I_C that of MP3 in `iref_ctat`, which feeds R_C alone. drift_ppm_per_c is the box drift of sum_a I_P + sum_b I_C, (I_max - I_min) / (I(27 °C) x 165 K) with I(27 °C) interpolated between the steps, and drift_doubled_ppm_per_c the same with sum_b doubled, which is the fault of a doubled CTAT mirror. drift_out_ppm_per_c sums the two output copies instead, for comparison. The device currents are named only in the schematic netlist, so sum_temp runs on the schematic alone. ctat_leak avoids the names with a replica of MI in the bench, so it runs on both netlists. tests/sum_bench.test runs it on stand-in cells with set loop currents, one linear and one that bows, against the hand drifts.

The ratio b/a that ketsi solves is held against sum_temp's loop currents (see Summing ratio below), so a run of sum_temp that lands on a wrong operating point moves the ratio with no warning. That happened in R5.4. With 16 units of MC at ss_cold_rbcs, both gmin methods and source stepping failed, ngspice fell back to a transient operating point, and the -40 °C point read I_P 136.0 nA and I_C 339.3 nA, where a sweep run downwards reads 125.2 and 353.6 nA. The bench then set `.nodeset` only on RCT (0.3 V) and SD (0.4 V), and with those two even the committed sizing at tt needed source stepping after both gmin methods had failed.

sum_temp therefore starts from ketsi's own voltages. `make netlists` writes build/sizing/nodeset/CORNER.spice for each of the nine corners with `bin/ketsi nodeset iref`, from the sizing file and the model. Each file holds a `.nodeset` card for every net of both cells that no source holds, at the corner's MOS and resistor corner and supply and at -40 °C, where the sweep solves its operating point. VDD, VSS, HALF and the two outputs are held by sources. ketsi's sizers take a series stack as one long device, so the inner nets of the stacks (the pull-ups, the bias stacks, MN1 and the PTAT injectors) are solved here unit by unit, every unit carrying one current. The pull-up nets matter, because without them the operating point at tt failed gmin stepping even from ketsi's voltages on the other nets. The bench runs as a signoff bench command, `bin/ketsi bench sum_temp`, which puts signoff's header, its cells and the corner's nodeset file ahead of xschem's deck, runs ngspice in the run folder and checks what it wrote. We chose a file per corner because signoff gives a deck no name for its corner and the locked corners cannot carry a parameter of our own, while a command knows its corner. A designer can also read the file, or include it in a deck by hand. From these nodesets sum_temp converges with no stepping at all nine corners, and the R5.4 point reads 125.2 and 353.6 nA (`make sum-temp-cases` and `make ratio` at commit ea0a520).

The bench writes its swept table with wrdata into the run folder as sum_temp_table.txt, one row a 5 °C step.

| Column | Contents |
|---|---|
| temp-sweep | temperature (°C) |
| ip | I_P, the channel current of MP4 in `iref_ptat` (A) |
| ic | I_C, the channel current of MP3 in `iref_ctat` (A) |
| iout_p, iout_c | the two output copies into VDD/2 (A) |
| v_rct | V(RCT) = I_C R_C, the V_GS of MNS (V) |
| v_rpt | V(RPT), the top of R_P (V) |
| gm_mns | g_m of MNS (S), so that g_m R_C = gm_mns v_rct / ic |

ketsi/bench.tcl checks every run, and the command exits non-zero on a fault, so `signoff sim` fails the run. The log fails when it is missing or empty, when it reports no rows of an analysis, and when it shows failed gmin stepping (dynamic, true or spice3), failed source stepping, a transient operating point, an aborted simulation, an iteration limit, a singular matrix or an ngspice error. Stepping that completes is no fault. The table fails when it is missing, has other columns, holds another count of rows than the 34 steps or a row at another temperature, or holds a value that is not a finite number above zero. It also fails at a kink: when the relative step of a column from one 5 °C step to the next changes by more than 2 % of the values between neighbouring steps.

A running loop moves smoothly with temperature, so its steps change slowly even where they are steep, while an operating point that lands on a wrong solution at one temperature bends the curve there. I_C falls fastest at ff_hot_lv_rwcs, where the loop multiplies the slope of V_GS by 1 / (1 - 1 / (g_m R_C)) at the least g_m R_C. On the sizing of b3194ed its steps reached -2.9 % and on the sizing of the refitted model -7.3 % (120 to 125 °C), so a bound on the step itself would refuse a steeper design that runs well. The change of step between neighbours is at most 0.19 % on the first and 0.97 % on the second (ic, ff_hot_lv_rwcs), and 0.04 % on the PTAT columns. The bound of 2 % is twice the largest of these. The R5.4 run changes its step by 8.1 % on ip, 6.4 % on v_rct, 4.2 % on ic, 2.6 % on v_rpt and 23.6 % on gm_mns from -40 °C on, so it fails on every column. A first form of the check bounded the step itself at 1.5 times the steepest step of the first sizing, and refused every hot corner of the second.

`bin/ketsi ratio` applies both checks again to each corner's table and log before it solves. bin/cell-results reads sum_temp's figures through `signoff sim`, where a run that fails the checks fails. tests/sum_checks.test holds the checks to a clean log, each log fault alone, missing, empty, cut and binary logs, tables just inside and just past each bound, short, garbled and non-numeric tables, and the R5.4 case (tests/cases/sum_temp_r54_former_log.txt and its table).

## Layout

The layout generator draws the cell with the kit's device generators and the helpers of layout/lib.tcl, so that it holds only the placement and the nets. The cell is 95.6 um by 64.7 um. From west to east it holds R_C, the capacitor, the NMOS group and the pull-up, each in its own ring, with the PMOS mirror over the NMOS group. Rings of one kind share their sides, which joins VSS and VDD in the rings.

| Group | Devices | Drawn as |
|---|---|---|
| R_C | 54 rppd segments, 0.5 um by 50 um | straight segments joined in Metal1 at alternate ends, RCT at the first, the last on the ring (VSS), p+ ring |
| Capacitor | MC, 11 NMOS units of 10/10 | two columns (six and five units) whose gate bars face each other and are joined to SD; every source and drain strip runs out in Metal1 to the ring |
| NMOS | MN1A to MN1D, MI, MND, MNS | MN1 as one column of four beside a dummy column of four, then MI, then MND, MNS, MND between two dummies, p+ ring |
| Pull-up | MPU1 to MPU8 | a stack folded into two columns of four between dummy columns, n+ ring in the n-well |
| PMOS mirror | MP1 to MP4 | one common-centroid row, MP2 MP3 MP4 MP1 MP4 MP3 MP2, with a dummy at each end, sharing the pull-up ring's top side |

The sensing NMOS MNS and the stack MN1 have different lengths (6 um and 2.5 um), so they do not share a common-centroid row. MNS sits instead between its two detector copies MND, whose ratio to it sets where SU trips. Within each group the nets run as Metal2 tracks over the channels, and the router joins the groups with Metal3 spines and Metal4 lines. VDD and VSS are labelled on the Metal1 of the rings, IOUT, PGC, RCT, SD and CG on their Metal2 tracks, and SU as well, because ctat_dc probes it. The GDS step adds the EXTBlock layer over R_C, which Magic leaves out, and layout/ringcheck.py confirms that every MOS active lies inside a closed ring of the right type.

Most of the area is R_C (1350 um² of resistor body) and the capacitor (1100 um² of gate), as the layout generator prints them. The drawn cell is over the area budget of the CTAT cell with its capacitor, 4500 um², and so is ketsi's own count (ketsi:miss:size_ctat_area). The table below sets the two side by side; ketsi's count falls short by more than its 10 % (ketsi:miss:ctat_area_count).

<!-- Area: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --cell ctat --area build/sizing/check.txt build/signoff/iref/report.json doc/iref_ctat.md` at commit 15aa781, from the table of `ketsi size iref --check` and the figure iref_ctat.area_um2 of the signoff report.

| Area | um2 |
|---|---|
| ketsi's count | 5129 |
| Drawn, signoff's iref_ctat.area_um2 | 6188 |
| Difference | -17.1 % (limit 10 %) |

<!-- End of the area written by bin/cell-results. -->

## Results

The results, prediction and crossing tables below are made by `bin/cell-results --cell ctat`, which starts one `signoff sim` a run with its own output folder under build/cell-results/ctat/ and runs as many at a time as the machine has cores. The targets are those of the cell: line at most 1 %/V, output falling at every step, settling and return at most 20 us, phase margin at least 45°, V(RCT) in its window, a least margin of 50 mV and a start-up current below 2 % of the loop.

<!-- Results: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --cell ctat signoff/iref.toml doc/iref_ctat.md` at commit 8184b28, through `signoff sim` at each corner.

Schematic netlist:

| Figure | Bench | tt | ss_cold | ff_hot | Target | Worst |
|---|---|---|---|---|---|---|
| Output current, copy of I_C (nA) | ctat_dc | 249 | 277 | 180 | 180 to 220 at tt | |
| Core current (nA) | ctat_dc | 678 | 692 | 580 |  | |
| V(RCT), V_GS of MNS (mV) | ctat_dc | 330 | 399 | 220 |  | |
| V(RCT) in its window (1 = yes) | ctat_dc | 1 | 1 | 1 | 1 | 1 at tt |
| Least V_DS margin above 4 phi_t (mV) | ctat_dc | 335 | 302 | 167 | at least 50 | 167 at ff_hot |
| Line, 0.9 V to 1.32 V (%/V) | ctat_supply | 0.197 | 0.728 | 2.38 | at most 1 | 2.38 at ff_hot |
| Drift, box (ppm/°C) | ctat_temp | 1779 | 1505 | 2215 |  | |
| Falling with temperature (1 = yes) | ctat_temp | 1 | 1 | 1 | 1 | 1 at tt |
| Settling, 1 us ramp (us) | ctat_startup | 7.36 | 6.16 | 15.1 | at most 20 | 15.1 at ff_hot |
| Settling, 10 us ramp (us) | ctat_startup | 2.18 | 5.72 | 5.59 | at most 20 | 5.72 at ss_cold |
| Settling, 100 us ramp (us) | ctat_startup | 0 | 0 | 0 | at most 20 | 0 at tt |
| Settling, 1 ms ramp (us) | ctat_startup | 0 | 0 | 0 | at most 20 | 0 at tt |
| Phase margin (deg) | ctat_loop | 67 | 50.1 | 86.6 | at least 45 | 50.1 at ss_cold |
| Unity-gain frequency (kHz) | ctat_loop | 88.3 | 163 | 24.6 |  | |
| Return, R_C started near VSS (us) | ctat_loop | 8.78 | 11.9 | 22.7 | at most 20 | 22.7 at ff_hot |
| Return, R_C started near VDD (us) | ctat_loop | 8.24 | 5.5 | 15.8 | at most 20 | 15.8 at ff_hot |
| Start-up current (% of loop) | ctat_leak | 2.37e-09 | 3.59e-15 | 0.000465 | at most 2 | 0.000465 at ff_hot |
| Targets missed | | none | none | line, return at kick=0 | | |

Extracted netlist (Magic, as signoff simulates it):

| Figure | Bench | tt | ss_cold | ff_hot | Target | Worst |
|---|---|---|---|---|---|---|
| Output current, copy of I_C (nA) | ctat_dc | 247 | 275 | 179 | 180 to 220 at tt | |
| Core current (nA) | ctat_dc | 674 | 688 | 576 |  | |
| V(RCT), V_GS of MNS (mV) | ctat_dc | 329 | 398 | 219 |  | |
| V(RCT) in its window (1 = yes) | ctat_dc | 1 | 1 | 1 | 1 | 1 at tt |
| Least V_DS margin above 4 phi_t (mV) | ctat_dc | 335 | 303 | 167 | at least 50 | 167 at ff_hot |
| Line, 0.9 V to 1.32 V (%/V) | ctat_supply | 0.196 | 0.728 | 2.4 | at most 1 | 2.4 at ff_hot |
| Drift, box (ppm/°C) | ctat_temp | 1781 | 1505 | 2218 |  | |
| Falling with temperature (1 = yes) | ctat_temp | 1 | 1 | 1 | 1 | 1 at tt |
| Settling, 1 us ramp (us) | ctat_startup | 7.63 | 6.91 | 15.5 | at most 20 | 15.5 at ff_hot |
| Settling, 10 us ramp (us) | ctat_startup | 2.2 | 5.91 | 8.58 | at most 20 | 8.58 at ff_hot |
| Settling, 100 us ramp (us) | ctat_startup | 0 | 0 | 0 | at most 20 | 0 at tt |
| Settling, 1 ms ramp (us) | ctat_startup | 0 | 0 | 0 | at most 20 | 0 at tt |
| Phase margin (deg) | ctat_loop | 66.9 | 50 | 86.5 | at least 45 | 50 at ss_cold |
| Unity-gain frequency (kHz) | ctat_loop | 87.1 | 160 | 24.2 |  | |
| Return, R_C started near VSS (us) | ctat_loop | 9.19 | 14.2 | 23.6 | at most 20 | 23.6 at ff_hot |
| Return, R_C started near VDD (us) | ctat_loop | 8.68 | 7.51 | 16.1 | at most 20 | 16.1 at ff_hot |
| Start-up current (% of loop) | ctat_leak | 2.47e-09 | 3.73e-15 | 0.000491 | at most 2 | 0.000491 at ff_hot |
| Targets missed | | none | none | line, return at kick=0 | | |

<!-- End of the results written by bin/cell-results. -->

The committed sizing has a sensing device of 0.5/6 um, MP2 to MP4 of four units and MP1 of three, MN1 units of 0.5/2.5 um, R_C of 54 segments, eleven units of MC, and sum_a = 1.901, sum_b = 2.961. The sizer holds the return from 50 % off to the 20 us of the cell's return row, because a sizing with a 1/6 um sensing device had a return of 36.5 us at ff_hot in ketsi and settled in 28.6 us at ff_hot in ctat_startup (extracted). `signoff run signoff/iref.toml --only drc,lvs,pex,spec` at commit 39ee0ab passed DRC, LVS and extraction and gave on the extracted netlist a settling of 12.4 us at worst (ff_hot, 1 us ramp), a return of 14.4 us (ff_hot, R_C started near VSS), a phase margin of 52.3° (ss_cold) and a line figure of 3.39 %/V at ff_hot, which stays as iref:spec:ctat_line. The results, predictions and crossings below are those of the cell of b3194ed and were not run again on the committed cell.

At the locked corners the loop runs in its window on both netlists, starts within 15.1 us (schematic) and 15.5 us (extracted) at every ramp, keeps at least 167 mV above 4 phi_t on every device and falls with temperature at every step. The start-up current is below 0.0005 % of the loop at ff_hot, where MI leaks most, on both netlists. Two targets are missed at ff_hot. The line figure is 2.38 %/V on the schematic and 2.40 %/V extracted, and the return from R_C near VSS takes 22.7 us and 23.6 us. Both stand in signoff/pending as iref:spec:ctat_line and iref:spec:ctat_return with their extracted figures. The output at tt is 249 nA (247 nA extracted), above the 180 to 220 nA window that ketsi sizes I_C for, because ketsi itself predicts 252 nA for this sizing (ketsi:miss:size_ctat_loop_high_tt). The phase margin of the cell alone is least at ss_cold, 50.1° (50.0° extracted).

## Schematic and extracted

<!-- Extracted: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --cell ctat --extracted build/sizing/figures_ctat.txt signoff/iref.toml doc/iref_ctat.md` at commit ac5797a, through `signoff sim` on both netlists at each corner, from the figures written by `ketsi size iref --model model/sg13g2.tcl --check design/iref/sizing.tcl --figures-ctat build/sizing/figures_ctat.txt`.

ketsi / schematic / extracted (extracted - schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_C, output copy (nA) | 252 / 249 / 247 (-0.7 %) | 271 / 277 / 275 (-0.6 %) | 192 / 180 / 179 (-0.9 %) |
| Core current (nA) | 682 / 678 / 674 (-0.6 %) | 678 / 692 / 688 (-0.6 %) | 595 / 580 / 576 (-0.6 %) |
| V(RCT), V_GS of MNS (mV) | 336 / 330 / 329 (-0.2 %) | 394 / 399 / 398 (-0.1 %) | 231 / 220 / 219 (-0.4 %) |
| Least V_DS margin (mV) | 335 / 335 / 335 (-0.1 %) | 307 / 302 / 303 (+0.1 %) | 178 / 167 / 167 (-0.4 %) |
| Line, 0.9 V to 1.32 V (%/V) | 0.158 / 0.197 / 0.196 (-0.4 %) | 1.49 / 0.728 / 0.728 (-0.1 %) | 1.01 / 2.38 / 2.4 (+0.7 %) |
| Drift, box (ppm/°C) | - / 1779 / 1781 (+0.1 %) | - / 1505 / 1505 (0.0 %) | - / 2215 / 2218 (+0.2 %) |
| Worst settling (us) | - / 7.36 / 7.63 (+3.6 %) | **- / 6.16 / 6.91 (+12.2 %)** | - / 15.1 / 15.5 (+2.3 %) |
| Phase margin (deg) | 61 / 67 / 66.9 (-0.2 deg) | 43.2 / 50.1 / 50 (-0.1 deg) | 78.5 / 86.6 / 86.5 (-0.1 deg) |
| Unity-gain frequency (kHz) | 81.8 / 88.3 / 87.1 (-1.4 %) | 151 / 163 / 160 (-1.6 %) | 26.3 / 24.6 / 24.2 (-1.5 %) |

A cell in bold moves by more than 5 % of the schematic figure, or 5 deg of phase. Moves: Worst settling (us) at ss_cold, 6.16 to 6.91 (+12.2 %).

<!-- End of the extracted comparison written by bin/cell-results. -->

Extraction moves the operating point by less than 1 %. The loop current and V(RCT) are set by MNS and R_C, and the rppd segments joined in Metal1 extract to the same 2600 um of body. The unity-gain frequency falls by 1.4 to 1.6 % because the wiring adds 145 fF to SD (and 17 fF on CG, which the benches join to SD) beside about 10 pF of MC at its running V(SD) (ketsi's capacitor table). The phase margin moves by less than 0.2°.

Settling moves more, because it is the time at which the current's tail enters the 2 % band, and that tail is slow. The worst settling at ss_cold moves from 6.16 us to 6.91 us (+12 %, at the 1 us ramp). ngspice runs of the extracted deck of that run with some of the extracted capacitors taken out give 6.46 us without those on SD, 6.61 us without those on SU (14 fF beside the small gate of MI, so the injector turns off later) and 6.65 us without those on RCT, so the move comes from the wiring capacitance of the three slow nodes together. The 10 us ramp at ff_hot, which is not the worst of its corner, moves from 5.59 us to 8.58 us. The same deck without any wiring capacitor reads 1.97 us there and without those on SU 6.33 us, so the figure at that ramp depends on small capacitances in both directions. The worst settling of every corner stays within 15.5 us on both netlists.

The return of ctat_loop is a time into the same band and moves in the same way (results table above). From R_C near VSS it goes from 11.9 us to 14.2 us at ss_cold and from 22.7 us to 23.6 us at ff_hot, and from R_C near VDD from 5.5 us to 7.5 us at ss_cold. Those moves have not been taken apart by capacitor as the settling has.

## Predictions

`ketsi size iref` predicts the operating point, the loop and the summed drift at the nine corners with its own model. The table below sets those predictions beside ngspice on the schematic netlist.

<!-- Predictions: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --cell ctat --predictions build/sizing/figures_ctat.txt build/sizing/check.txt doc/iref_ctat.md` at commit 10b87e1, through `signoff sim signoff/iref_crossings.toml` with ctat_dc (at each corner's own supply and again at 1.2 V), ctat_loop (kick=0 and kick=1) and sum_temp on the schematic netlist at each corner, from the figures written by `ketsi size iref --model model/sg13g2.tcl --check design/iref/sizing.tcl --figures-ctat build/sizing/figures_ctat.txt`.

Schematic netlist, ketsi / ngspice (ketsi - ngspice):

| Figure | tt | ss_cold | ff_hot | ss_cold_rbcs | ff_hot_lv_rwcs | sf_cold_lv | fs_cold_lv | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| I_C, output copy (nA) | 236 / 237 (-0.2 %) | 269 / 272 (-1.1 %) | 165 / 161 (+2.1 %) | 342 / 346 (-1.4 %) | 115 / 112 (+2.5 %) | 280 / 284 (-1.2 %) | 239 / 242 (-1.1 %) | 214 / 212 (+0.8 %) | 163 / 160 (+1.4 %) |
| Core current at 1.2 V (nA) | 728 / 729 (-0.2 %) | 784 / 791 (-0.9 %) | 571 / 566 (+1.0 %) | 979 / 991 (-1.2 %) | 452 / 446 (+1.2 %) | 847 / 856 (-0.9 %) | 737 / 744 (-1.0 %) | 671 / 668 (+0.5 %) | 534 / 530 (+0.8 %) |
| V(RCT) = V_GS of MNS (mV) | 327.8 / 326.7 (+1.1 mV) | 405.8 / 407.1 (-1.3 mV) | 208.7 / 204.6 (+4.1 mV) | 422.5 / 423.9 (-1.4 mV) | 177.4 / 173.5 (+4.0 mV) | 385.2 / 386.4 (-1.3 mV) | 328.6 / 329.7 (-1.1 mV) | 301.0 / 298.8 (+2.2 mV) | 228.6 / 225.8 (+2.8 mV) |
| Loop gain at 1 Hz | 110 / 112 (-1.3 %) | 211 / 215 (-1.9 %) | **16.8 / 21.5 (-21.6 %)** | 192 / 198 (-2.9 %) | **15.3 / 20 (-23.6 %)** | 189 / 191 (-1.1 %) | 155 / 153 (+1.5 %) | 52.5 / 57.5 (-8.7 %) | **28.9 / 34.8 (-16.9 %)** |
| Phase margin (deg) | **55.6 / 68.1 (-18.4 %)** | **39.5 / 52.6 (-24.9 %)** | 78.1 / 84.8 (-7.8 %) | **43.6 / 55.2 (-21.0 %)** | 78.7 / 85.8 (-8.3 %) | **42.4 / 55.8 (-24.0 %)** | **44.9 / 59.9 (-24.9 %)** | 70.1 / 78.4 (-10.7 %) | 74.4 / 82.4 (-9.7 %) |
| Unity-gain frequency (kHz) | 112 / 119 (-5.7 %) | 200 / 218 (-8.5 %) | 31.9 / 32.1 (-0.8 %) | 215 / 238 (-9.4 %) | 24 / 23.6 (+1.9 %) | 198 / 211 (-6.3 %) | 173 / 179 (-3.4 %) | 51.4 / 56 (-8.1 %) | 35.7 / 37 (-3.4 %) |
| Return, R_C started near VSS (us) | **4.58 / 7.03 (-34.9 %)** | **2.57 / 9.14 (-71.9 %)** | **16.1 / 13.2 (+22.2 %)** | **2.38 / 5.5 (-56.7 %)** | **21.3 / 4.79 (+345.0 %)** | **2.59 / 5.56 (-53.3 %)** | **2.97 / 6.63 (-55.2 %)** | 9.96 / 11.1 (-9.9 %) | 14.3 / 16.6 (-13.6 %) |
| Return, R_C started near VDD (us) | **4.58 / 7.03 (-34.8 %)** | **2.57 / 5.6 (-54.2 %)** | **16.1 / 12.4 (+29.2 %)** | **2.38 / 4.31 (-44.8 %)** | **21.3 / 17.6 (+21.2 %)** | **2.59 / 5.11 (-49.3 %)** | **2.97 / 5.29 (-43.9 %)** | **9.96 / 5.4 (+84.5 %)** | **14.3 / 9.63 (+48.9 %)** |
| Least V_DS margin (mV) | MNS 251.1 / MNS 259.4 (-8.3 mV) | MN1 341.6 / MN1 341.4 (+0.2 mV) | MNS 85.0 / MNS 94.9 (-9.9 mV) | MN1 329.6 / MN1 329.1 (+0.4 mV) | MNS 59.6 / MNS 65.7 (-6.0 mV) | MP1 324.0 / MP1 324.7 (-0.7 mV) | MNS 277.3 / MNS 283.8 (-6.5 mV) | MP1 158.0 / MP1 157.3 (+0.7 mV) | MNS 110.8 / MNS 120.9 (-10.1 mV) |
| Summed drift, box (ppm/°C) | 83.1 / 91.5 (-9.2 %) | **80.3 / 62.7 (+27.9 %)** | **77.5 / 140 (-44.6 %)** | **332 / 194 (+71.6 %)** | **332 / 508 (-34.5 %)** | **135 / 40.1 (+236.8 %)** | **93.9 / 200 (-53.1 %)** | **147 / 43.4 (+238.1 %)** | **79.5 / 188 (-57.8 %)** |
| Summed drift, CTAT mirror doubled (ppm/°C) | **716 / 849 (-15.6 %)** | **592 / 704 (-15.9 %)** | **886 / 1062 (-16.6 %)** | **324 / 448 (-27.6 %)** | 1327 / 1500 (-11.5 %) | **580 / 701 (-17.3 %)** | 913 / 1052 (-13.2 %) | **565 / 692 (-18.4 %)** | 894 / 1041 (-14.1 %) |

The ketsi column of the phase margin, the unity-gain frequency and the return has 36 units of summing copies on PGC, the load that `iref_top` will add, while the ngspice column (ctat_loop) has the cell alone with no copies. Every other row has the same load on both sides. ketsi's return is ln(25) / (2 pi f_u), a loop 50 % off its point coming back within 2 % on its dominant pole, while ctat_loop starts R_C near VSS or near VDD with the start-up in place. The loop gain is |T| at 1 Hz on both sides. The summed drifts are of sum_a I_P + sum_b I_C with sum_a = 1.901 and sum_b = 2.961, where I_P is the current of MP4 in iref_ptat and I_C that of MP3 in iref_ctat on the ngspice side, and the model's loop currents on ketsi's. A cell in bold is a miss, a figure more than 15 % or a voltage or margin more than 20 mV from ngspice. Misses: 38.

<!-- End of the predictions written by bin/cell-results. -->

The operating point is predicted well. The currents land within 2.5 %, V(RCT) within 4.1 mV and the least margin within 10.1 mV, and ketsi names the same least device at every corner. ketsi's phase margin lies 7 to 15° under the bench's, the direction that its 36 units of summing copies on PGC give, and its unity-gain frequency within 9.4 %. The phase-margin misses at tt and the cold corners are of that kind and not like-for-like errors. The loop gain at 1 Hz now carries the gate conductance on SD and lands within 9 % at six corners. At ff_hot, ff_hot_lv_rwcs and fs_hot it is 17 to 24 % low (Gate current on SD below). On the sizing of b3194ed, before the gate current was counted, it was 1.5 to 4 times high at tt and the hot corners.

The return misses at 16 of its 18 cells. ketsi's estimate comes from the unity-gain frequency alone, so it is short at tt and the cold corners (2.6 us against 9.1 us from R_C near VSS at ss_cold) and long at ff_hot_lv_rwcs (21.3 against 4.8 us), and it does not stand for the large-signal start from a rail that ctat_loop runs.

The summed drift misses at eight corners and the doubled-mirror drift at six. The worst corner is ff_hot_lv_rwcs in both, 508 ppm/°C in ngspice against 332 in ketsi, and the model's error lies in the slope of I_C, as on the earlier sizings (Summing ratio below). With the CTAT mirror doubled ngspice reads 704 to 1062 ppm/°C at the locked corners, where ketsi's figures are 15.6 to 16.6 % lower. Each miss is printed as a ketsi:miss:predict_ctat row.

ketsi's line figure is not compared in the table. With the gate current counted it gives 4.25 %/V at ff_hot and 6.67 %/V at ff_hot_lv_rwcs, where the schematic reads 3.36 and 5.51 %/V (Gate current on SD below), and 0.95 %/V at ss_cold against 0.88.

## Summing ratio

ketsi solves the summing ratio b/a of the output a I_P + b I_C on its model, for the least worst box drift over the nine corners. `bin/ketsi ratio --tables DIR` solves it again with the same solver (ketsi/size/summing.tcl) on the loop currents of sum_temp's tables, over the locked corners and over all nine, and prints each with its worst drift beside ketsi's ratio and the worst drift that ketsi's ratio gives on the simulated currents. A model ratio more than 3 % from the simulated one is a miss. `make ratio` runs sum_temp at the nine corners through `signoff sim`, one folder a run and as many at a time as there are cores, then the command, which requires every miss to stand in signoff/pending. It takes about 21 s on 8 cores (4 s for the nine runs, 17 s for ketsi's summing sweep on the model), and `make test` runs it.

`make ratio` at commit ea0a520, on the model and sizing of b3194ed (the tables and logs are kept in tests/cases/sum_temp_tables), and again on the refitted model of five temperatures and its sizing (sensing device 0.5/8 um), in the work tree of the commit that brought them:

| b/a from | Corners | b/a, b3194ed | Worst drift (ppm/°C) | b/a, refitted | Worst drift (ppm/°C) |
|---|---|---|---|---|---|
| sum_temp | tt, ss_cold, ff_hot | 1.3827 | 74 at ff_hot | 1.7226 | 71 at ss_cold |
| ketsi's model | tt, ss_cold, ff_hot | 1.7574 | 353 at ff_hot | 1.8719 | 143 at ff_hot |
| sum_temp | all nine | 1.3535 | 323 at ss_cold_rbcs | 1.6733 | 342 at ff_hot_lv_rwcs |
| ketsi's model | all nine | 1.7574 | 716 at ff_hot_lv_rwcs | 1.8719 | 511 at ff_hot_lv_rwcs |

The drifts are those of each ratio on sum_temp's loop currents. On the first model ketsi's ratio lay 27.1 % above the simulated one over the locked corners and 29.8 % over all nine, from a CTAT loop that fell too slowly in the model. The refitted model follows V_GS over temperature (doc/model.md), and the gap is now +8.7 % and +11.9 %. On the first sizing of the refitted model (sensing device 1/6 um, under Results) it was +3.8 % and +5.6 %. Both misses stand as ketsi:miss:ratio_locked and ketsi:miss:ratio_nine with the figures of the committed sizing. With the committed ratio the summed loop currents drift 508 ppm/°C at ff_hot_lv_rwcs, over the specification's 400 ppm/°C. What is left was not taken apart by a run. The loop gain, which multiplies the slope of V_GS, was the candidate while ketsi had no gate current into SD. With it counted, ketsi's gain misses only at ff_hot, ff_hot_lv_rwcs and fs_hot (Predictions), and no run has tied the gap in b/a to those three.

tests/ratio_bounds.test moves these tables by exactly each bound of the model's slope table and solves b/a again (R5.5). A move of V_GS is carried into I_C through the loop, dI_C / I_C = dV / (V(RCT) (1 - 1 / (g_m R_C))), with V(RCT) and g_m R_C from the tables, and the slope moves are taken on V_GS at the current that MNS carries at 27 °C. V_GS(T) - V_GS(27 °C) off by 1 mV at both ends moves b/a by at most 2.92 % (tilted) and 0.73 % (bowed). The two half-range slopes off by 2.5 % move it by 0.71 % (cold alone), 1.57 % (hot alone), 2.17 % (both) and 0.96 % (opposed). n phi_t ln K off by 2 % everywhere moves it by 2.00 %, but tilted from -2 % at -40 °C to +2 % at 125 °C by 6.23 %, so that bound does not hold b/a to 3 %, and the two tilted cases stand in the test as listed misses.

## Sizing

`ketsi size iref` sizes the cell in ketsi/size/ctat.tcl after the PTAT loop, with the model's loop solved at each corner through the sensing drain SD, the loop's high-gain node: given V(SD), MN1 and MP1 set PGC, MP3 and R_C set RCT, and the point is where MNS sinks what MP2 delivers. Above the point the same balance shows whether a latched state exists near VDD. The hard constraints are I_C between 180 and 220 nA at tt, the core current at 1.2 V at most 0.7 uA at every corner (start-up included), g_m R_C at least 1.5, a phase margin of at least 45° with the summing copies on PGC, no latched state (MNS sinking more than MP2 delivers at a quarter, half and three quarters of the way from the running V(SD) to VDD), V(RCT) at least twice the 50 mV floor and under the 700 mV ceiling, the start-up's off current under 2 % of I_C, SU above VDD/2 in the dead state and below it with RCT at three quarters of its running value, the injector's dead-state current at most 5 times I_C, the start-up's charge of SD within 10 us, the line figure of the output at most 1 %/V and the area (capacitor included) at most 4500 um². Then the least V_DS margin above 4 phi_t ranks the candidates, then the area, as for the PTAT loop.

The phase margin comes from the node equations of PGC, RCT and SD with their conductances taken from the model by central differences and their capacitances from the gate area (8 fF/um² for a saturated gate), the NMOS capacitor's own curve against its V_GS (6.9 to 12.2 fF/um², from an ngspice AC run of a 10/10 device at tt) and a third of R_C's body capacitance (0.19 fF/um²). ketsi/size/summing.tcl then sweeps both loops from -40 to 125 °C at each corner, solves the CTAT share of the 1 uA output at tt for the least worst box drift, and prints that drift beside the drift with the CTAT mirror doubled. The capacitor carries 3 sum_b units of the loop on PGC, so the CTAT search runs again from its winner when the solved copies differ from those it assumed.

The sizing of commit c3f82a6 falls short of several of its own limits, each listed as a ketsi:miss:size_ctat row of signoff/pending. ketsi predicts a phase margin of 43.2° at ss_cold with the copies (the cell alone measures 50.1°), a core current up to 889 nA at ss_cold_rbcs, where I_C reaches 345 nA, an area of 4821 um², I_C of 252 nA at tt, and an injector 5 to 27 times I_C. The weakest injector of the search space (one 0.5/10 device) cannot meet the last limit. The start-up still settled within 15.1 us at every ramp of the locked corners. `make bench-size` ran the CTAT search, both summing sweeps and the second search with the solved copies in 102.3 s on one core (2693658 model evaluations, 455 candidates in 20 steps, at commit 7953654), against an aim of 60 s; the PTAT search took 19.1 s in the same run. With the gate load on SD counted, the same search took 607.4 s (2626701 model and 181349 gate-law evaluations, 440 candidates in 15 steps, `make sizing`'s command with --bench 1 at commit 4a2b7b5) and wrote the sizing now committed: MN1 units of 0.5/2.5 um, MNS 0.5/6 um, 54 segments of R_C and eleven units of MC. Its shortfalls stand as ketsi:miss:size_ctat rows, among them the gate current into SD at ff_hot_lv_rwcs (1.03 % of I_C against 1 %) and the phase margin with the copies at the cold corners.

### Gate leakage

At ff, 125 °C the kit's gate tunnelling reaches the loop through SD. The pull-up stack of the start-up has its eight gates on SD and its channels near VDD, so its gate current into SD grows with the supply, and the MOS capacitor MC leaks a few nA from SD to VSS. ketsi now carries the gate current (doc/model.md, Gate current), and the CTAT search counts it in the balance at SD, the conductance at SD, the line figure and the summing ratio. The next section sets its figures beside ngspice's.

## Gate current on SD

SD is the loop's high-impedance node, so a few nA of gate tunnelling on it move both the operating point and the low-frequency gain. Three gate groups hang on SD. MC (ctat_c_m units of 10/10 um NMOS, eleven in the committed sizing) has its gate on SD and its source, drain and bulk on VSS. The pull-up stack MPU1 to MPU8 has its eight gates on SD and its channels near VDD. MN1A to MN1D have their gates on CG, which every bench joins to SD.

The study bench ctat_gate (benches/iref/ctat_gate.sch) meters each group with its own 0 V source, and a current drawn out of SD reads positive. Vcg sits between SD and CG. MC's and the pull-ups' gates are inside the cell, so the bench runs on iref_ctat_probe, a copy of the cell netlist in which XMC has its gate on the port SDC and XMPU1 to XMPU8 theirs on SDU, and Vmc and Vpu feed those ports from SD. `make netlists` writes the copy, build/netlist/iref_ctat_probe.spice, from build/netlist/iref_ctat.spice with sed, and the rule fails unless exactly the subcircuit line, its pin list, XMC and XMPU1 to XMPU8 changed and no gate of MC or of the stack is left on SD. Its symbol is benches/iref/iref_ctat_probe.sym. The bench and the probe cell stand in signoff/iref_crossings.toml alone, so `signoff run` never sees them.

At the operating point of the corner the bench prints V(SD), the current of each group through its source, their sum, I_C (the channel current of MP3, which feeds R_C alone), the output copy and the sum as a percentage of I_C. As a second reading it sums the same groups from the PSP gate current ige of each device (`@n.xdut.xmc.nsg13_lv_nmos[ige]` and so on). PSP reports ige in the sense of an NMOS, so the current into a PMOS gate is -ige, and the bench turns the sign of the pull-ups. The two readings agree within 3.3 pA at every corner of the run below, the widest at sf_hot (MC 1.007 nA through its source against 1.010 nA from the devices). `make ctat-gate` runs the bench at the nine corners, one folder a run and three at a time, and gathers the lines into build/gate/ctat_gate.txt.

`make ctat-gate` at commit 10b87e1 beside `ketsi size iref --check design/iref/sizing.tcl` at the same commit, schematic netlist, operating point of each corner, ketsi / ngspice (current drawn out of SD positive):

| Corner | V(SD) (mV) | MC (nA) | Pull-ups (nA) | MN1 gates (nA) | Sum (nA) | I_C (nA) | Sum / I_C (%) |
|---|---|---|---|---|---|---|---|
| tt | 354.6 / 362.9 | 1.07 / 1.19 | -0.395 / -0.355 | 0.00769 / 0.00458 | 0.687 / 0.835 | 237.5 / 238.3 | 0.289 / 0.35 |
| ss_cold | 445.8 / 451.9 | 0.383 / 0.406 | -0.00617 / -0.00379 | 0.00294 / 0.00194 | 0.379 / 0.404 | 269.2 / 272.5 | 0.141 / 0.148 |
| ff_hot | 222.2 / 232.1 | 2.75 / 3.11 | -4.07 / -3.56 | 0.0169 / 0.0086 | -1.3 / -0.441 | 165.3 / 162 | -0.787 / -0.272 |
| ss_cold_rbcs | 465 / 470.6 | 0.466 / 0.492 | -0.00445 / -0.00248 | 0.00355 / 0.00233 | 0.465 / 0.491 | 341.9 / 346.8 | 0.136 / 0.142 |
| ff_hot_lv_rwcs | 196.9 / 202.9 | 1.98 / 2.17 | -0.81 / -0.701 | 0.012 / 0.0067 | 1.18 / 1.47 | 115.1 / 112.4 | 1.03 / 1.31 |
| sf_cold_lv | 420.4 / 427.5 | 0.597 / 0.642 | -0.0439 / -0.0345 | 0.00466 / 0.00304 | 0.558 / 0.611 | 280.9 / 284.6 | 0.199 / 0.215 |
| fs_cold_lv | 357.6 / 364.1 | 1.2 / 1.31 | -0.0301 / -0.0244 | 0.00902 / 0.00585 | 1.17 / 1.29 | 239.6 / 242.8 | 0.49 / 0.531 |
| sf_hot | 328.1 / 338.6 | 0.903 / 1.01 | -1.68 / -1.47 | 0.00585 / 0.00323 | -0.773 / -0.461 | 214.7 / 213.7 | -0.36 / -0.216 |
| fs_hot | 248.1 / 258.1 | 1.72 / 1.93 | -0.79 / -0.7 | 0.0109 / 0.00581 | 0.938 / 1.24 | 163.1 / 161 | 0.575 / 0.77 |

MC draws most of the current at every corner but the two with the full supply at 125 °C. There the pull-up stack pushes more into SD than MC draws, because its channels sit near VDD and its gates near V(SD), so the net current turns negative (-0.44 nA at ff_hot, -0.46 nA at sf_hot). At 0.9 V the stack pushes much less, and ff_hot_lv_rwcs carries the largest net current into SD, 1.31 % of I_C, against the 1 % that the sizer holds (ketsi reads 1.03 %, listed as `ketsi:miss:size_ctat_gate_share_ff_hot_lv_rwcs`). The gates of MN1 draw less than 0.01 nA everywhere. ketsi puts V(SD) 5 to 10 mV lower than ngspice, so its MC current is 5 to 12 % low. Its pull-up current is 12 to 18 % high at the hot corners, where the pull-up stack's nodes come from a saturated long-channel profile (ketsi/size/ctat.tcl, GateLoad) rather than a solve of the stack. The hard constraint takes the size of the net current, so the cancellation at ff_hot, which ketsi reads as -0.79 %, passes either way.

The bench also reads MC's capacitance at its bias. Vmc carries 1 V of AC in a second analysis at 1 kHz, and c_mc_pf is the imaginary part of MC's admittance, Im(i(Vmc) / v(SDC)), over 2 pi f. It equals the sum of the PSP variables cgg, cgsol and cgdol to the five digits printed. cgg alone reads 1.1 to 1.2 % low, because it leaves out the two overlap capacitances.

### With MC as an ideal capacitor

`make ctat-gate-ideal` runs `make ctat-gate`, then writes for each corner a copy of the cell netlist in which XMC is replaced by an ideal capacitor CMC from SD to VSS of that corner's c_mc_pf, and a copy of signoff/iref_crossings.toml that names it, both under build/gate/ideal. Each copy must differ from its source in exactly that one line, or the target fails. The copy keeps MC's capacitance and drops its gate current. It exists for this study only and never stands in signoff/iref.toml. ctat_dc, ctat_supply and ctat_loop (R_C started near VSS and near VDD) then run through `signoff sim` on the cell as drawn and on the copy, and build/gate/ctat_gate_ideal.txt holds their lines and the table that bin/gate-table makes of them.

The loop gain at 1 Hz, ketsi against ctat_loop (kick=0) on the cell as drawn, and ctat_loop on the copy with the ideal capacitor. `make ctat-gate-ideal` at commit 10b87e1 and `ketsi size iref --check` at the same commit, schematic netlist:

| Corner | C (pF) | ketsi | ngspice with MC | ketsi / ngspice | ngspice with an ideal C | Line with MC / ideal C (%/V) | Output with MC / ideal C (nA) |
|---|---|---|---|---|---|---|---|
| tt | 11.51 | 110 | 112 | -1.3 % | 135 | 0.247 / 0.264 | 237 / 237.4 |
| ss_cold | 11.85 | 211 | 215 | -1.9 % | 226 | 0.876 / 0.88 | 272.1 / 272.1 |
| ff_hot | 10.79 | 16.8 | 21.5 | -21.6 % | 34.1 | 3.36 / 3.09 | 161.4 / 163.7 |
| ss_cold_rbcs | 11.99 | 192 | 198 | -2.9 % | 208 | 0.939 / 0.942 | 346.5 / 346.6 |
| ff_hot_lv_rwcs | 10.31 | 15.3 | 20 | -23.6 % | 31.8 | 5.51 / 5.14 | 112.1 / 113.9 |
| sf_cold_lv | 11.95 | 189 | 191 | -1.1 % | 207 | 0.727 / 0.732 | 283.9 / 284 |
| fs_cold_lv | 11.96 | 155 | 153 | +1.5 % | 184 | 0.538 / 0.552 | 241.7 / 242 |
| sf_hot | 11.04 | 52.5 | 57.5 | -8.7 % | 68.1 | 0.471 / 0.445 | 212.4 / 212.9 |
| fs_hot | 10.79 | 28.9 | 34.8 | -16.9 % | 50.5 | 0.526 / 0.434 | 160.4 / 161.7 |

With the gate conductance on SD, ketsi's gain lands within 3 % at tt and the cold corners and within 9 % at sf_hot. At ff_hot, ff_hot_lv_rwcs and fs_hot it is 17 to 24 % low, which stands in the prediction table as `ketsi:miss:predict_ctat_gain_lf_*` with its figure. Without the gate current ketsi read 115 against 74.9 at tt and 48 against 12.1 at ff_hot on the sizing of b3194ed. A study of the terms at each corner (doc/study/ctat_gain_terms.md, on the sizing before this one) found that ngspice's gate conductance alone brings ketsi's node equations within 4.2 % of ctat_loop at all nine corners. So the misses left lie in ketsi's own gate conductance at the hot corners, where the pull-up stack's part of it is overstated with its current.

MC's own gate current is a part of the line miss at the ff corners, not the cause. With the ideal capacitor the line figure falls from 3.36 to 3.09 %/V at ff_hot and from 5.51 to 5.14 %/V at ff_hot_lv_rwcs, and the output rises by 1.4 and 1.6 %. The return from R_C near VSS at ff_hot_lv_rwcs lengthens from 4.8 to 10.3 us with the ideal capacitor.

Not run in this study are the extracted netlist, ctat_temp and ctat_startup on the copy, and the tunnelling at the drain edges of MNS and MP2 and the source edge of MI and the junction currents on SD, which no group's source meters. The capacitor of the copy holds the value of the corner's own supply, while ctat_supply sweeps the supply. That does not change the line figure, which is a DC sweep.

## Crossings

The crossings of the specification's ranges are run on the schematic netlist with ctat_dc, ctat_supply, ctat_temp, ctat_startup (all four ramps) and ctat_loop (both kicks), against the cell targets of the results table.

<!-- Crossings: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --cell ctat --crossings signoff/iref_crossings.toml doc/iref_ctat.md ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot` at commit 4c14981, through `signoff sim` on the schematic netlist at each corner.

| Figure | Bench | ss_cold_rbcs | ff_hot_lv_rwcs | sf_cold_lv | fs_cold_lv | sf_hot | fs_hot | Target | Worst |
|---|---|---|---|---|---|---|---|---|---|
| Output current, copy of I_C (nA) | ctat_dc | 353 | 127 | 292 | 254 | 223 | 175 |  | |
| Core current (nA) | ctat_dc | 883 | 353 | 733 | 640 | 647 | 533 |  | |
| V(RCT), V_GS of MNS (mV) | ctat_dc | 416 | 189 | 382 | 334 | 302 | 237 |  | |
| V(RCT) in its window (1 = yes) | ctat_dc | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 at ss_cold_rbcs |
| Least V_DS margin above 4 phi_t (mV) | ctat_dc | 286 | 142 | 335 | 332 | 211 | 221 | at least 50 | 142 at ff_hot_lv_rwcs |
| Line, 0.9 V to 1.32 V (%/V) | ctat_supply | 0.741 | 3.77 | 0.606 | 0.465 | 0.436 | 0.515 | at most 1 | 3.77 at ff_hot_lv_rwcs |
| Drift, box (ppm/°C) | ctat_temp | 1222 | 2715 | 1558 | 2099 | 1534 | 2077 |  | |
| Falling with temperature (1 = yes) | ctat_temp | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 at ss_cold_rbcs |
| Settling, 1 us ramp (us) | ctat_startup | 6.56 | 18 | 5.55 | 6.51 | 8.59 | 12.6 | at most 20 | 18 at ff_hot_lv_rwcs |
| Settling, 10 us ramp (us) | ctat_startup | 6.04 | 12.8 | 4.84 | 3.05 | 0 | 8.27 | at most 20 | 12.8 at ff_hot_lv_rwcs |
| Settling, 100 us ramp (us) | ctat_startup | 0 | 26.8 | 0 | 0 | 0 | 0 | at most 20 | 26.8 at ff_hot_lv_rwcs |
| Settling, 1 ms ramp (us) | ctat_startup | 0 | 0 | 0 | 0 | 0 | 0 | at most 20 | 0 at ss_cold_rbcs |
| Phase margin (deg) | ctat_loop | 53 | 87 | 53.5 | 57.2 | 78.8 | 83.2 | at least 45 | 53 at ss_cold_rbcs |
| Unity-gain frequency (kHz) | ctat_loop | 176 | 19.2 | 158 | 137 | 40.6 | 28.2 |  | |
| Return, R_C started near VSS (us) | ctat_loop | 7.99 | 17.2 | 8.54 | 6.74 | 12.4 | 6.58 | at most 20 | 17.2 at ff_hot_lv_rwcs |
| Return, R_C started near VDD (us) | ctat_loop | 5.75 | 20.2 | 5.16 | 6.58 | 8.94 | 13.1 | at most 20 | 20.2 at ff_hot_lv_rwcs |
| Targets missed | | none | line, settling at tramp=100u, return at kick=1 | none | none | none | none | | |

<!-- End of the crossings written by bin/cell-results. -->

Every crossing runs in its window, falls with temperature at every step and keeps a phase margin of at least 53° and a least margin of at least 142 mV. ff_hot_lv_rwcs (ff, 125 °C, 0.9 V, res_wcs) misses three targets: the line figure, 3.77 %/V, settling after the 100 us ramp, 26.8 us, and the return from R_C near VDD, 20.2 us. The other five crossings meet every target. The three misses stand as ketsi:crossing:ctat rows.

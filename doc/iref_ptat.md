# iref_ptat

`iref_ptat` is the PTAT loop of `iref`. It is the constant-gm self-biased reference of the thesis's Figure 5.5 (section 5.2), with cascodes in place of the gain-boosting amplifier, and it delivers about 150 nA at tt, 27 °C. Its current is set by the pair MN1 (one unit, diode) and MN2 (K = 8 units) with R_P under MN2. R_P also carries the VCN bias branch, I_P / M, where M is the number of units in MP3, MP4 and MP7 (ptat_p_m), so to first order I_P = n phi_t ln(K) / ((1 + 1/M) R_P). Because rppd has a small temperature coefficient, the current rises with temperature, which is the PTAT half that `iref_top` will later sum against the CTAT loop.

All sizes are in design/iref/sizing.tcl, which `ketsi size iref` writes and both the schematic (design/iref/iref_ptat.sch) and the layout generator (layout/iref/iref_ptat.tcl) read. CI writes the file again and fails on a difference, so no number in it is set by hand.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 0.9 V to 1.32 V |
| VSS | ground | |
| IOUT | output | cascoded PMOS copy of the loop current (one unit pair) |
| PG | output | gate of the PMOS mirror, for copies in `iref_top`. IOUT alone meets the settling row; with three summing outputs of sum_a ptat_p_m units on PG (34 for the committed sizing), the summed output settles after 20 us at ss_cold |
| VCP | output | gate of the PMOS cascodes, for the cascodes of the copies on PG; the PG row's case has three 10/1 um cascodes on it |
| VCN | output | gate of the NMOS cascode |
| RPT | output | top of R_P, for reading the running state |

## Circuit

The plain loop fails the line row because the wide NMOS MN2 sees the supply through drain-induced barrier lowering (design review DR1). Every device whose drain would follow the supply is therefore cascoded, so the four devices that set the current (MN1, MN2, MP3, MP4) see drain voltages that do not move with VDD.

| Group | Devices | Role |
|---|---|---|
| PTAT pair | MN1, MN2 (K units), R_P | sets I_P |
| PMOS mirror | MP4 (diode), MP3, MP7 (M units each), MP5 (one unit) | copies of I_P, and I_P / M for the VCN branch |
| Cascodes | MN2C on MN2, MP3C on MP3, MP5C on MP5, MP7C on MP7 | hold the drains of the mirror and of MN2 |
| NMOS cascode bias | MP5/MP5C, MN5A to MN5D (stack, diode) on RPT | VCN |
| PMOS cascode bias | MN6A to MN6F (stack of five, gates on NG) under MN6C, MP6A to MP6D (stack, diode) | VCP |
| Start-up | MPS1 to MPS8, MND, MS1A to MS1D, MS2A to MS2D | kicks the loop, then turns itself off |
| Output | MP7, MP7C | IOUT |

The gate of MN2C is not a plain diode voltage. MP5 is one unit of the mirror, so the VCN branch carries I_P / M, and it flows through MN5A to MN5D, a stack of four NMOS devices with their gates on VCN that acts as one long diode. The stack returns to RPT, not VSS, so VCN sits one stack V_GS above RPT, and the drain of MN2 rests at that V_GS less the V_GS of MN2C above its source.

The VCP branch returns to VSS. MN6A to MN6F (the letter C is taken by the cascode) are five pair units in series with their gates on NG, which act as one device of five times the length of MN1 and carry one fifth of its current. MN6C, one unit of MN2C with its gate on VCN, holds the drain of the stack (X6) near the drain of MN2, so the branch current does not move with VDD. The current is drawn from MP6A to MP6D, a stack of four PMOS devices wired as one long diode, and VCP sits a fixed distance below VDD. Only the VCN branch joins the loop current in R_P, so to first order I_P = n phi_t ln(K) / ((1 + 1/M) R_P). In the earlier form the VCP branch was fed by a copy of the MN5 stack on RPT, and barrier lowering at its drain, which follows VDD, moved the loop current with the supply (-1.7 %/V at tt and -2.4 %/V at ff_hot).

The loop has a second, zero-current state. The start-up detects it with MND, a copy of MN1 (ptat_su_det_m units) that pulls the node SU low when the loop runs. When the loop is dead, the PMOS stack MPS1 to MPS8 pulls SU high, and two injector stacks pull the PMOS mirror gate PG (MS1A to MS1D) and the cascode gate VCP (MS2A to MS2D) low. Both gates are pulled because, in the earlier topology, an injector on PG alone left the two cascode biases holding each other off at ss_cold. The pull-up has its gate on VCN, which is near VSS in the dead state. The turn-off is a mirrored copy of the loop current, not a gate voltage. Each injector is a stack of four long devices, which keeps its off-state current at ff, 125 °C small against the loop.

## Benches

The benches are xschem schematics in benches/iref/, netlisted into build/bench/ and run by `signoff sim` on the schematic netlist and on the netlist extracted from the layout. The output is held at VDD/2 by a voltage-controlled source, so it follows the supply in the supply sweep and during the ramp.

| Bench | What it runs | Figures |
|---|---|---|
| ptat_dc | operating point | i_out_na, core_na (current into VDD less the output), v_rpt_mv, the V_DS margin above 4 phi_t of each saturated device and the least of them (a stack counts as one device, so margin_mn6_mv is taken on V(X6) and margin_mn6c_mv on V(VCP) - V(X6)), and the node voltages v_ng_mv, v_pg_mv, v_vcn_mv, v_vcp_mv, v_n2_mv, v_x6_mv and v_su_mv for comparison with the model |
| ptat_supply | VDD from 0.9 V to 1.32 V | line_pct_per_v, (I_max - I_min) / I(1.2 V) / 0.42 V |
| ptat_temp | -40 °C to 125 °C in 5 °C steps | drift_ppm_per_c (box), tc_ppm_per_c, rising (1 when every step rises) |
| ptat_startup | VDD ramped from 0 V in tramp (1 us, 10 us, 100 us, 1 ms), then held 200 us | settle_us |
| ptat_leak | operating point, schematic netlist only | startup_na and startup_pct, the current of MS1A and MS2A (top devices of the injector stacks) |

Settling is measured against the operating point of the same corner and netlist, not against the value at the end of the run (review case R2.2). settle_us runs from the end of the ramp to the last time the output lies outside ±2 % of that point. A run reports 1000 us when V(RPT) ends below 20 mV, when the operating point itself has V(RPT) below 20 mV, or when the output ends outside the band. The floor lies more than twice below the smallest running value (47 mV at ss_cold) and far above the dead state. With MS1, MS1B, MS2 and MS2B taken out of the schematic netlist and a 10 us ramp, the loop stayed dead at ss_cold with V(RPT) at 0.04 mV (settle_us 1000), started on its own leakage in 33 us at tt, and in under 1 us at ff_hot.

The start-up current is read from the device currents of MS1A and MS2A, which only the schematic netlist names, so ptat_leak runs on the schematic alone. The tests in tests/benches.test run every bench's measurement on stand-in cells with known currents and compare each figure with a hand calculation, and compare startup_na with a second simulation that measures the same current through 0 V sources.

## Results

The tables below are of the sizing that `ketsi size iref` wrote at commit de0b6b6 (K = 8, pair unit 1/10, mirror unit 2/5 with M = 6, R_P of 19 segments), drawn in 3639 um2. `signoff run signoff/iref.toml` in the work tree at that commit passed DRC, LVS and extraction and the three rows of the cell (line, rising current, settling) on the extracted netlist, and ended SIGNOFF OPEN on the rows of `iref_top` that are not built yet.

The cell now draws 428 nA of core current at tt and 683 nA at ff_hot with 1.2 V on the schematic (679 nA on the extracted netlist, from the prediction table below), inside its 1.0 uA budget. The output at tt is 146 nA on the schematic, 3 % under the 150 nA floor of the loop window, because ketsi predicts 150.2 nA and the search drives the loop current down to that floor, where every V_DS is least. This is listed as ketsi:miss:ptat_loop_tt.

<!-- Results: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results signoff/iref.toml doc/iref_ptat.md` at commit 030c5e9, through `signoff sim` at each corner.

Schematic netlist:

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 146 | 94.6 | 247 | 150 to 300 at tt |
| Core current (nA) | ptat_dc | 428 | 229 | 717 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 83 | 59 | 128 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 41.1 | 29.2 | 62.5 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.425 | 0.225 | 0.746 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4448 | 4400 | 4540 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 107 | 94.6 | 123 |  |
| Current at 125 °C (nA) | ptat_temp | 214 | 188 | 247 |  |
| Settling, 1 us ramp (us) | ptat_startup | 5.25 | 13 | 6.36 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 2.6 | 11.8 | 3.07 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 1.09 | 1.16 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Start-up current (% of loop) | ptat_leak | 0.0237 | 8.76e-05 | 1.2 | below 2 |

Extracted netlist (Magic, as signoff simulates it):

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 145 | 94 | 246 | 150 to 300 at tt |
| Core current (nA) | ptat_dc | 425 | 228 | 713 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 82.8 | 58.9 | 128 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 41 | 29 | 62.3 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.433 | 0.274 | 0.751 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4455 | 4406 | 4548 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 107 | 94 | 122 |  |
| Current at 125 °C (nA) | ptat_temp | 213 | 187 | 246 |  |
| Settling, 1 us ramp (us) | ptat_startup | 5.55 | 15.2 | 7.96 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 3.02 | 14 | 3.54 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 1.54 | 1.54 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |

<!-- End of the results written by bin/cell-results. -->

Every device holds more than 4 phi_t, but not every one holds the 50 mV above it that ketsi aims for (design review DR6). The least margins fall at the 0.9 V corners, on MN2, MP3 and MP7 at -40 °C and on MN6C at ff, 125 °C with res_wcs, where 4 phi_t alone is 137 mV. Each shortfall that ketsi predicts stands in signoff/pending as a ketsi:miss:size_ptat_margin row, and the simulated margins at the crossings stand as ketsi:crossing rows.

## Sizing

The committed sizing has a pair unit of 0.5/5 um, a PMOS mirror unit of 4/10 um with M = 6 and R_P of 18 segments. `signoff run signoff/iref.toml --only drc,lvs,pex,spec` at commit 39ee0ab passed DRC, LVS and extraction and gave, on the extracted netlist, a line figure of 0.54 %/V at ff_hot and a settling of 19.5 us at ss_cold after a 1 us ramp, against 1 %/V and 20 us. The drawn cell is 4331 um². The tables of this document are those of earlier sizings and were not run again.

`ketsi size iref` (ketsi/size/ptat.tcl, with the corners, node solver, ranking and search in ketsi/size/common.tcl) sizes the cell with the fitted model at the three locked corners and the six crossings. Each device is evaluated at its own terminal voltages, and the loop is solved for the current at which MN2 carries what the mirror feeds it.

A candidate is ranked in three steps. The hard constraints come first, and their shortfalls, each relative to its limit, are summed. Then come the V_DS margins above 4 phi_t of the 14 saturated devices at the nine corners, in whole mV and counted up to the 50 mV target, compared from the least upwards. Last comes the area. So every candidate that keeps the target everywhere ties on the margins, and the least area wins among those.

| Hard constraint | Limit |
|---|---|
| Loop current at tt | 150 to 300 nA |
| Core current at 1.2 V, start-up detector included | at most 1.0 uA at every corner |
| VCN and VCP branches | at most a quarter of the loop at every corner |
| Start-up off current | below 2 % of the loop at every corner |
| Start-up node SU in the dead state | above VDD/2 at every corner |
| Line of the output, 0.9 V to 1.32 V | at most 1 %/V at every corner |
| Area (1200 um2 plus 1.75 times gate and resistor area) | at most 4500 um2 |

The search starts from the design equations. The loop current is aimed at 85 % of the core budget at ff, 125 °C, R_P follows from I_P = n phi_t ln(K) / ((1 + 1/M) R_P) and is scaled once by the core current that the model gives there, and the pair unit is the smallest one whose diode keeps 4 phi_t + 50 mV at ff_hot. From there every neighbour one step away in one variable is judged, the best becomes the next centre, and where no single step helps, the two variables of one device (or R_P against K, M or the pair width) are stepped together. A judgement stops as soon as the candidate can no longer rank ahead of the best, and starts its node solves from the best's operating points, so most neighbours cost one or two operating points. The sizer always writes its best candidate and prints every shortfall as a pending row. It refuses only bad input (a missing or garbled model or sizing file, the made-up kit nokit, an unknown option).

tests/size.test runs the local search and the exhaustive search on a small grid of the fitted model (tests/cases/size_small_grid.tcl, 18 candidates) and requires the same winner, which it finds.

`make bench-size` runs the search on one core (taskset -c 0). At commit b72998d it took 19.6 s of wall time for 638385 model evaluations and 257 candidates in 6 steps, on this project's 8-core development machine. The first search of the plan walked 1444 loops in 61.7 min and wrote nothing.

The search is local, so it can stop short of the best sizing of its space. The same search started from another point (pair unit 1/5, mirror unit 4/5 with M = 5, R_P of 14 segments) ended at a least margin of 28 mV, where the design-equation start ends at 25 mV.

## Gate current

Gate tunnelling of the lv devices reaches nA at 125 °C. In this cell it counts where gates hang on a node that a small diode branch sets, and `ketsi size iref` counts it in the node solutions of the loop (Loop, Gates and GateLoad in ketsi/size/ptat.tcl). The table names each such node with the diode that sets it, the branch that feeds the diode and the other gates on it.

| Node | Diode | Branch | Other gates |
|---|---|---|---|
| VCN | MN5A to MN5D | MP5, I_P / M | MN2C, MN6C, MPS1 to MPS8 |
| VCP | MP6A to MP6D | MN6C, the current of the MN6 stack | MP3C, MP5C, MP7C |
| NG | MN1 | MP3C, I_P | MN2, MN6A to MN6F, MND |
| PG | MP4 | MN2C, I_P | MP3, MP5, MP7 |

The diode carries its branch less what the other gates draw from the node. An NMOS gate above its source draws current from its node, and a PMOS gate below its source drives current into it, so a node whose gates are mostly PMOS shows a negative figure below. R_P carries the loop current and what the MN5 stack carries, so a gate current on VCN also moves RPT and with it the loop current. A diode's own gates are left out, because their current stays inside the diode, between the two ends of its channel.

A few gates are taken in a simpler way:

- The pull-up stack MPS1 to MPS8 is one long channel in saturation whose potential falls from VDD as V_P (1 - sqrt(1 - x)), as the CTAT sizer takes its own pull-up stack.
- Every unit of the MN6 stack is taken at the bottom unit's V_GS with no V_DS, which bounds its gate current from above. MND is taken with its drain on VSS, where the detector holds SU.
- MP7 and MP7C are taken at P3, which lies within a few mV of P7 because both copies share PG and VCP.
- A gate below its source (above it for a PMOS) lies outside the gate law and is taken at its source. A unit longer than the law's 10 um is extrapolated along the law, which is linear in L.

The gate currents are taken from a seed's nodes before the first solve pass, then once a pass from the settled nodes, and a pass that moves one of them by more than 1e-4 of its branch is repeated. A model without a gate law at a corner that the loop needs is refused, for example with "size iref: the PTAT loop counts the gate current on its bias nodes, and model file model/sg13g2.tcl has no gate current of sg13_lv_nmos at mos_tt".

### Figures of the committed sizing

The figures below are of the sizing before the one now committed (PTAT pair 1/10 um), from `bin/ketsi size iref --model /tmp/model_with_gate.tcl --check design/iref/sizing.tcl --figures build/sizing/figures.txt` at commit 5f067a3, where /tmp/model_with_gate.tcl was the model of that commit with the fitted gate laws added, the same laws that model/sg13g2.tcl now holds. They were taken before the injectors' leakage was counted at PG and VCP (below), which moves none of the gate currents by more than a few percent. Each is taken at the corner's own supply, and a current drawn from the node counts positive. The same figures go into the figures file as gate_vcn_na, gate_vcn_cascode_na, gate_vcn_pullup_na, gate_vcn_pct and gate_vcp_na to gate_pg_pct.

| Figure | tt | ss_cold | ff_hot | ss_cold_rbcs | ff_hot_lv_rwcs | sf_cold_lv | fs_cold_lv | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| Gate current on VCN (nA) | -0.409 | -0.0149 | -2.73 | -0.0128 | -0.471 | -0.0718 | -0.0380 | -1.38 | -0.585 |
| of it MN2C and MN6C (nA) | -0.0013 | 0.0003 | -0.0715 | 0.0004 | -0.0127 | 0.0005 | 0.0012 | -0.0062 | -0.0251 |
| of it MPS1 to MPS8 (nA) | -0.408 | -0.0153 | -2.66 | -0.0132 | -0.458 | -0.0723 | -0.0392 | -1.37 | -0.560 |
| Share of the VCN branch (%) | -1.58 | -0.089 | -6.18 | -0.058 | -1.39 | -0.376 | -0.199 | -3.59 | -1.53 |
| Gate current on VCP (nA) | -0.0016 | -0.0008 | 0.0053 | -0.0009 | -0.0066 | -0.0031 | -0.0013 | 0.0037 | -0.0004 |
| Share of the VCP branch (%) | -0.0052 | -0.0044 | 0.0098 | -0.0038 | -0.0158 | -0.0145 | -0.0058 | 0.0080 | -0.0009 |
| Gate current on NG (nA) | 0.0320 | 0.0071 | 0.257 | 0.0084 | 0.188 | 0.0123 | 0.0288 | 0.0425 | 0.125 |
| Share of the MN1 branch (%) | 0.021 | 0.0070 | 0.097 | 0.0064 | 0.093 | 0.011 | 0.025 | 0.018 | 0.055 |
| Gate current on PG (nA) | -0.0192 | -0.0061 | -0.0518 | -0.0072 | -0.0438 | -0.0214 | -0.0092 | -0.0430 | -0.0160 |
| Share of the loop (%) | -0.012 | -0.0060 | -0.020 | -0.0054 | -0.022 | -0.019 | -0.0080 | -0.019 | -0.0070 |

The NMOS cascodes draw almost nothing. At the hot corners the gate of MN2C lies 0 to 50 mV above its source (7 mV at ff_hot), and the current of the drain overlaps of MN2C and MN6C, which flows the other way, outweighs that of their channels. Nearly all the current on VCN comes from the pull-ups, whose top gates lie up to 1 V below VDD, so VCN sees its gates as a source, not a load. At ff_hot the MN5 stack carries 6.2 % more than its branch, VCN rises 3.2 mV and R_P carries 2.7 nA more, which lowers the loop current from 266.8 to 263.6 nA (the same check at commit 1e660a3 gives the first figures). The drains of MN2 and MN5 follow VCN up, and their margins at ff_hot gain 3.7 mV, the largest change of any margin.

### ketsi beside ngspice

`sh doc/study/ptat_gate_supply.sh` runs ptat_supply at the nine corners through `signoff sim` on the schematic netlist of the committed sizing. It then sweeps the supply again in decks of its own, with the cell as drawn, with the pull-up gates moved to a copy of VCN that a unity-gain source holds (so that the source, not VCN, feeds their gate current), without the injector stacks MS1 and MS2, and with both changes. Its lines land in build/study/ptat_gate/variants.txt. The decks take the header of each `signoff sim` run, and the cell as drawn gives the same line figure as ptat_supply at every corner.

| Corner | Pull-up gate current, ngspice (nA) | ketsi (nA) | Cascode gate current, ngspice (nA) | ketsi (nA) | VCN moved by the pull-up gates, ngspice (mV) | ketsi (mV) |
|---|---|---|---|---|---|---|
| tt | -0.381 | -0.408 (+7 %) | -0.0019 | -0.0013 | +0.56 | +0.56 |
| ss_cold | -0.0121 | -0.0153 (+26 %) | 0.0001 | 0.0003 | +0.02 | +0.01 |
| ff_hot | -2.38 | -2.66 (+12 %) | -0.069 | -0.072 | +2.92 | +3.19 |
| ss_cold_rbcs | -0.0101 | -0.0132 (+31 %) | 0.0002 | 0.0004 | +0.01 | +0.00 |
| ff_hot_lv_rwcs | -0.391 | -0.458 (+17 %) | -0.013 | -0.013 | +0.60 | +0.53 |
| sf_cold_lv | -0.0629 | -0.0723 (+15 %) | 0.0002 | 0.0005 | +0.09 | +0.08 |
| fs_cold_lv | -0.0341 | -0.0392 (+15 %) | 0.0004 | 0.0012 | +0.05 | +0.03 |
| sf_hot | -1.24 | -1.37 (+11 %) | -0.0058 | -0.0062 | +1.75 | +1.91 |
| fs_hot | -0.510 | -0.560 (+10 %) | -0.025 | -0.025 | +0.72 | +0.73 |

ngspice's currents are PSP's gate currents (ige) of the devices at the corner's own supply. ketsi's shift of VCN is the difference of V(VCN) between the check above and the same check at commit 1e660a3, before the gate current was counted. ngspice's is the difference between the cell as drawn and the copy with the pull-up gates held. ketsi's pull-up current is 7 to 31 % above ngspice's, and the shifts of VCN agree within 0.27 mV.

The pull-up gate current grows steeply with VDD, so it also moves the line figure. The table gives the line figure, 0.9 V to 1.32 V, in %/V.

| Corner | ngspice, as drawn | ngspice, no injectors | ngspice, no injectors, pull-up gates held | ketsi, gate current counted | ketsi before |
|---|---|---|---|---|---|
| tt | 0.38 | 0.40 | 0.53 | 0.28 | 0.67 |
| ss_cold | 0.23 | 0.23 | 0.55 | 0.42 | 0.78 |
| ff_hot | 0.70 | 1.43 | 0.61 | 1.69 | 0.58 |
| ss_cold_rbcs | 0.29 | 0.29 | 0.55 | 0.47 | 0.74 |
| ff_hot_lv_rwcs | 0.86 | 2.22 | 0.64 | 2.56 | 0.59 |
| sf_cold_lv | 0.78 | 0.78 | 0.50 | 0.63 | 0.69 |
| fs_cold_lv | 0.18 | 0.18 | 0.49 | 0.18 | 0.71 |
| sf_hot | 0.44 | 0.61 | 0.66 | 0.68 | 0.65 |
| fs_hot | 0.63 | 0.21 | 0.65 | 0.19 | 0.66 |

The column "ketsi, gate current counted" had the gate current in the loop solution but not the injectors' leakage. Against ngspice without the injectors it lies within 0.34 %/V with the gate current counted, as it lay within 0.23 %/V of ngspice with both left out. Against the cell as drawn it is now much closer at the cold corners (0.18 against 0.18 %/V at fs_cold_lv, 0.42 against 0.23 at ss_cold), but it overstates the line at ff_hot (1.69 against 0.70 %/V) and ff_hot_lv_rwcs (2.56 against 0.86 %/V). There the injectors leak from PG and VCP (1.3 % of the loop at ff_hot in ketsi's start-up row), and that leakage rises with VDD and cancels most of the fall that the pull-up gates bring. So the sizer now counts the injectors' leakage in the node solutions of PG and VCP as well, with SU where the pull-up stack meets the detector: MP4 carries the loop current and what MS1 draws from PG, and the MP6 stack its branch and what MS2 draws from VCP. On the same sizing `ketsi size iref --check` at commit 4a2b7b5 then gave 0.25, 0.41, 0.67, 0.47, 0.79, 0.66, 0.17, 0.38 and 0.78 %/V at tt, ss_cold, ff_hot, ss_cold_rbcs, ff_hot_lv_rwcs, sf_cold_lv, fs_cold_lv, sf_hot and fs_hot, within 0.18 %/V of ngspice as drawn at every corner, and neither line shortfall stood.

### Run time

`make bench-size` reads the committed model, which has no gate law, so the same command ran with the other model: `taskset -c 0 bin/ketsi size iref --model /tmp/model_with_gate.tcl --keep design/iref/sizing.tcl --out build/sizing/bench.tcl --bench 1`, at commit 1e660a3 and at commit 5f067a3 (there on core 2). Other work shared the machine during both runs, so the wall times are about three times those of the earlier bench above, and the evaluation counts compare better.

| Search | Commit 1e660a3 | Commit 5f067a3 |
|---|---|---|
| PTAT | 63.0 s, 660914 model evaluations, 271 candidates in 6 steps | 211.7 s, 2328386 model and 22895 gate-law evaluations, 275 candidates in 8 steps |
| CTAT, with the summing | 1494.6 s, 2719364 model evaluations, 494 candidates in 18 steps | 1633.5 s, 2906047 model and 519137 gate-law evaluations, 494 candidates in 18 steps |

With the gate current counted and the injectors left out, the PTAT search took another path at commit 5f067a3. Its start already fell short of the line at ff_hot and ff_hot_lv_rwcs, which the shortfall ranks ahead of every margin, so its first steps traded the margins for the line, and it ended on a least margin of -34 mV (MN6C at ff_hot_lv_rwcs). With the injectors' leakage counted too, `make sizing` at commit 4a2b7b5 on the committed model and an idle machine, one core, took 55.3 s for the PTAT search (804358 model and 8993 gate-law evaluations, 169 candidates in 5 steps) and 607.4 s for the CTAT search with the summing (2626701 model and 181349 gate-law evaluations, 440 candidates in 15 steps). The PTAT search ends on a new sizing (pair 0.5/5 um, mirror 4/10 um, PMOS cascodes 10/1 um) with a least margin of 30 mV where the sizing before held 27 mV. The CTAT search counts the gate load on SD at every step of the loop's solves and at every temperature of the summing sweeps, which takes it from 102.3 s to 607.4 s, against an aim of 60 s.

## Predictions

`ketsi size iref` predicts the operating point of the cell at the nine corners with its own transistor model. The tables below set those predictions beside ptat_dc in ngspice, on the schematic netlist at all nine corners and on the extracted netlist at tt, ss_cold and ff_hot, for the output and core currents, the node voltages and the V_DS margin of each device.

<!-- Predictions: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --predictions build/sizing/figures.txt doc/iref_ptat.md` at commit f1a9ae1, through `signoff sim signoff/iref_crossings.toml ptat_dc` at each corner's own supply and again at 1.2 V, from the figures written by `ketsi size iref --check design/iref/sizing.tcl --figures build/sizing/figures.txt`.

Schematic netlist, ketsi / ngspice (ketsi - ngspice):

| Figure | tt | ss_cold | ff_hot | ss_cold_rbcs | ff_hot_lv_rwcs | sf_cold_lv | fs_cold_lv | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| Output current (nA) | 150 / 146 (+3.0 %) | 92.1 / 94.6 (-2.6 %) | 254 / 247 (+2.7 %) | 120 / 123 (-2.5 %) | 193 / 189 (+2.0 %) | 104 / 107 (-2.8 %) | 104 / 107 (-2.9 %) | 221 / 214 (+3.0 %) | 220 / 214 (+2.8 %) |
| Core current at 1.2 V (nA) | 434 / 428 (+1.5 %) | 286 / 290 (-1.2 %) | 695 / 683 (+1.7 %) | 348 / 353 (-1.5 %) | 560 / 552 (+1.5 %) | 348 / 352 (-1.1 %) | 342 / 347 (-1.4 %) | 596 / 584 (+1.9 %) | 590 / 579 (+2.0 %) |
| V(RPT) (mV) | 85.2 / 83.0 (+2.3 mV) | 57.7 / 59.0 (-1.3 mV) | 131.6 / 128.5 (+3.1 mV) | 61.4 / 62.7 (-1.3 mV) | 122.1 / 119.3 (+2.8 mV) | 59.5 / 60.9 (-1.4 mV) | 59.4 / 60.9 (-1.5 mV) | 127.1 / 123.9 (+3.2 mV) | 126.7 / 123.4 (+3.3 mV) |
| V(VCN) (mV) | 344.0 / 342.0 (+2.1 mV) | 366.3 / 374.2 (-7.9 mV) | 332.4 / 334.5 (-2.1 mV) | 380.1 / 388.2 (-8.2 mV) | 302.0 / 300.9 (+1.0 mV) | 353.6 / 361.9 (-8.3 mV) | 315.5 / 324.0 (-8.5 mV) | 373.8 / 373.8 (-0.1 mV) | 335.1 / 333.5 (+1.6 mV) |
| V(VCP) (mV) | 710.5 / 716.0 (-5.4 mV) | 387.3 / 383.4 (+3.9 mV) | 854.7 / 864.6 (-9.9 mV) | 369.7 / 365.8 (+3.9 mV) | 469.4 / 478.7 (-9.4 mV) | 455.3 / 450.4 (+5.0 mV) | 402.8 / 398.3 (+4.5 mV) | 846.9 / 859.4 (-12.5 mV) | 791.1 / 802.0 (-10.8 mV) |
| V(NG) (mV) | 279.1 / 275.3 (+3.8 mV) | 320.0 / 324.0 (-4.1 mV) | 235.8 / 231.1 (+4.7 mV) | 331.5 / 335.7 (-4.2 mV) | 210.9 / 206.9 (+4.0 mV) | 306.6 / 311.2 (-4.6 mV) | 269.5 / 274.9 (-5.3 mV) | 278.7 / 273.3 (+5.4 mV) | 241.1 / 236.2 (+4.9 mV) |
| V(PG) (mV) | 874.7 / 874.5 (+0.2 mV) | 501.6 / 497.6 (+4.1 mV) | 1093.9 / 1101.5 (-7.6 mV) | 494.0 / 489.9 (+4.1 mV) | 688.4 / 695.6 (-7.1 mV) | 570.7 / 566.1 (+4.7 mV) | 521.9 / 517.6 (+4.3 mV) | 1076.0 / 1083.5 (-7.5 mV) | 1026.5 / 1033.4 (-6.9 mV) |
| V(N2) (mV) | 229.6 / 227.5 (+2.1 mV) | 168.4 / 171.5 (-3.1 mV) | 328.3 / 328.2 (+0.1 mV) | 174.7 / 178.0 (-3.3 mV) | 305.6 / 301.1 (+4.5 mV) | 170.6 / 174.1 (-3.6 mV) | 165.5 / 169.2 (-3.7 mV) | 326.8 / 324.6 (+2.2 mV) | 321.1 / 317.3 (+3.9 mV) |
| V(X6) (mV) | 234.2 / 232.5 (+1.6 mV) | 172.8 / 176.5 (-3.6 mV) | 332.3 / 331.8 (+0.5 mV) | 178.8 / 182.6 (-3.9 mV) | 307.6 / 303.0 (+4.5 mV) | 175.0 / 179.0 (-4.0 mV) | 169.6 / 173.8 (-4.2 mV) | 331.1 / 328.8 (+2.3 mV) | 325.0 / 320.9 (+4.0 mV) |
| MN1 V_DS margin (mV) | 175.7 / 171.8 (+3.8 mV) | 239.6 / 243.7 (-4.1 mV) | 98.5 / 93.8 (+4.7 mV) | 251.1 / 255.4 (-4.2 mV) | 73.7 / 69.7 (+4.0 mV) | 226.2 / 230.8 (-4.6 mV) | 189.2 / 194.5 (-5.3 mV) | 141.5 / 136.0 (+5.4 mV) | 103.9 / 98.9 (+4.9 mV) |
| MN2 V_DS margin (mV) | 40.9 / 41.1 (-0.2 mV) | 30.3 / 32.1 (-1.8 mV) | 59.5 / 62.5 (-3.1 mV) | 32.9 / 34.9 (-2.0 mV) | 46.3 / 44.6 (+1.6 mV) | 30.7 / 32.9 (-2.2 mV) | 25.7 / 28.0 (-2.3 mV) | 62.4 / 63.4 (-1.0 mV) | 57.2 / 56.6 (+0.6 mV) |
| MN2C V_DS margin (mV) | 541.6 / 543.5 (-1.9 mV) | 252.9 / 245.7 (+7.1 mV) | 628.3 / 636.0 (-7.6 mV) | 239.0 / 231.5 (+7.4 mV) | 245.6 / 257.2 (-11.6 mV) | 319.8 / 311.6 (+8.2 mV) | 276.0 / 268.0 (+8.0 mV) | 612.0 / 621.7 (-9.6 mV) | 568.1 / 578.9 (-10.8 mV) |
| MN5 V_DS margin (mV) | 155.4 / 155.6 (-0.2 mV) | 228.2 / 234.9 (-6.6 mV) | 63.6 / 68.8 (-5.2 mV) | 238.3 / 245.1 (-6.9 mV) | 42.6 / 44.4 (-1.8 mV) | 213.7 / 220.7 (-6.9 mV) | 175.7 / 182.8 (-7.0 mV) | 109.4 / 112.7 (-3.3 mV) | 71.1 / 72.8 (-1.7 mV) |
| MN6 V_DS margin (mV) | 130.7 / 129.1 (+1.6 mV) | 92.5 / 96.1 (-3.6 mV) | 195.1 / 194.5 (+0.5 mV) | 98.4 / 102.3 (-3.8 mV) | 170.3 / 165.8 (+4.5 mV) | 94.6 / 98.7 (-4.0 mV) | 89.2 / 93.4 (-4.2 mV) | 193.9 / 191.5 (+2.3 mV) | 187.7 / 183.7 (+4.0 mV) |
| MN6C V_DS margin (mV) | 372.9 / 380.0 (-7.1 mV) | 134.1 / 126.6 (+7.5 mV) | 385.1 / 395.6 (-10.4 mV) | 110.5 / 102.8 (+7.7 mV) | 24.6 / 38.5 (-13.9 mV) | 200.0 / 191.0 (+9.0 mV) | 152.9 / 144.2 (+8.7 mV) | 378.5 / 393.4 (-14.9 mV) | 328.9 / 343.8 (-14.9 mV) |
| MP3 V_DS margin (mV) | 54.2 / 49.1 (+5.1 mV) | 28.5 / 29.4 (-0.9 mV) | 93.9 / 87.5 (+6.3 mV) | 37.5 / 38.6 (-1.0 mV) | 75.1 / 68.8 (+6.2 mV) | 27.6 / 29.4 (-1.8 mV) | 32.2 / 33.7 (-1.4 mV) | 85.4 / 76.7 (+8.7 mV) | 92.0 / 84.3 (+7.7 mV) |
| MP3C V_DS margin (mV) | 659.7 / 668.7 (-8.9 mV) | 390.8 / 385.9 (+4.9 mV) | 715.9 / 726.9 (-11.0 mV) | 370.2 / 364.9 (+5.3 mV) | 339.5 / 349.8 (-10.2 mV) | 405.1 / 398.7 (+6.4 mV) | 437.5 / 430.7 (+6.7 mV) | 681.4 / 695.6 (-14.1 mV) | 712.4 / 725.1 (-12.7 mV) |
| MP4 V_DS margin (mV) | 221.8 / 222.0 (-0.2 mV) | 318.0 / 322.1 (-4.1 mV) | 88.9 / 81.3 (+7.6 mV) | 325.6 / 329.7 (-4.1 mV) | 74.3 / 67.2 (+7.1 mV) | 248.9 / 253.6 (-4.7 mV) | 297.7 / 302.1 (-4.3 mV) | 106.7 / 99.3 (+7.5 mV) | 156.3 / 149.3 (+6.9 mV) |
| MP5 V_DS margin (mV) | 104.2 / 98.3 (+5.9 mV) | 66.1 / 67.2 (-1.1 mV) | 162.7 / 153.4 (+9.3 mV) | 75.7 / 76.8 (-1.2 mV) | 143.0 / 133.9 (+9.1 mV) | 65.7 / 67.6 (-1.9 mV) | 70.2 / 71.7 (-1.6 mV) | 153.7 / 142.1 (+11.6 mV) | 160.1 / 149.6 (+10.5 mV) |
| MP5C V_DS margin (mV) | 544.9 / 552.8 (-8.0 mV) | 306.8 / 297.8 (+9.0 mV) | 550.4 / 557.6 (-7.2 mV) | 283.6 / 274.2 (+9.3 mV) | 180.5 / 190.7 (-10.2 mV) | 320.0 / 309.8 (+10.2 mV) | 353.6 / 343.5 (+10.1 mV) | 518.1 / 529.6 (-11.5 mV) | 550.3 / 562.4 (-12.1 mV) |
| MP6 V_DS margin (mV) | 386.0 / 380.6 (+5.4 mV) | 432.4 / 436.2 (-3.9 mV) | 328.1 / 318.2 (+9.9 mV) | 450.0 / 453.8 (-3.9 mV) | 293.4 / 284.0 (+9.4 mV) | 364.3 / 369.3 (-5.0 mV) | 416.8 / 421.3 (-4.5 mV) | 335.9 / 323.4 (+12.5 mV) | 391.6 / 380.8 (+10.8 mV) |
| MP7 V_DS margin (mV) | 53.9 / 48.8 (+5.1 mV) | 28.4 / 29.2 (-0.8 mV) | 93.5 / 87.0 (+6.5 mV) | 37.4 / 38.4 (-1.0 mV) | 74.8 / 68.4 (+6.4 mV) | 27.5 / 29.2 (-1.7 mV) | 32.1 / 33.4 (-1.3 mV) | 85.0 / 76.3 (+8.8 mV) | 91.6 / 83.8 (+7.9 mV) |
| MP7C V_DS margin (mV) | 339.1 / 344.3 (-5.1 mV) | 260.9 / 260.0 (+0.8 mV) | 292.0 / 298.5 (-6.5 mV) | 251.8 / 250.9 (+1.0 mV) | 100.7 / 107.2 (-6.4 mV) | 261.8 / 260.1 (+1.7 mV) | 257.2 / 255.8 (+1.3 mV) | 300.5 / 309.3 (-8.8 mV) | 293.9 / 301.8 (-7.9 mV) |
| Least V_DS margin (mV) | MN2 40.9 / MN2 41.1 (-0.2 mV) | MP7 28.4 / MP7 29.2 (-0.8 mV) | MN2 59.5 / MN2 62.5 (-3.1 mV) | MN2 32.9 / MN2 34.9 (-2.0 mV) | MN6C 24.6 / MN6C 38.5 (-13.9 mV) | MP7 27.5 / MP7 29.2 (-1.7 mV) | MN2 25.7 / MN2 28.0 (-2.3 mV) | MN2 62.4 / MN2 63.4 (-1.0 mV) | MN2 57.2 / MN2 56.6 (+0.6 mV) |

Extracted netlist (Magic, as signoff simulates it), ketsi / ngspice (ketsi - ngspice):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output current (nA) | 150 / 145 (+3.7 %) | 92.1 / 94 (-2.0 %) | 254 / 246 (+3.4 %) |
| Core current at 1.2 V (nA) | 434 / 425 (+2.0 %) | 286 / 288 (-0.8 %) | 695 / 679 (+2.3 %) |
| V(RPT) (mV) | 85.2 / 82.8 (+2.4 mV) | 57.7 / 58.9 (-1.2 mV) | 131.6 / 128.2 (+3.4 mV) |
| V(VCN) (mV) | 344.0 / 341.5 (+2.6 mV) | 366.3 / 373.9 (-7.6 mV) | 332.4 / 333.7 (-1.3 mV) |
| V(VCP) (mV) | 710.5 / 716.6 (-6.0 mV) | 387.3 / 383.8 (+3.4 mV) | 854.7 / 865.5 (-10.8 mV) |
| V(NG) (mV) | 279.1 / 274.9 (+4.3 mV) | 320.0 / 323.7 (-3.8 mV) | 235.8 / 230.4 (+5.4 mV) |
| V(PG) (mV) | 874.7 / 874.8 (-0.1 mV) | 501.6 / 497.8 (+3.9 mV) | 1093.9 / 1101.8 (-7.9 mV) |
| V(N2) (mV) | 229.6 / 227.3 (+2.3 mV) | 168.4 / 171.3 (-2.9 mV) | 328.3 / 327.8 (+0.5 mV) |
| V(X6) (mV) | 234.2 / 232.3 (+1.9 mV) | 172.8 / 176.3 (-3.5 mV) | 332.3 / 331.3 (+1.0 mV) |
| MN1 V_DS margin (mV) | 175.7 / 171.4 (+4.3 mV) | 239.6 / 243.4 (-3.8 mV) | 98.5 / 93.2 (+5.4 mV) |
| MN2 V_DS margin (mV) | 40.9 / 41.0 (-0.1 mV) | 30.3 / 32.1 (-1.7 mV) | 59.5 / 62.3 (-2.8 mV) |
| MN2C V_DS margin (mV) | 541.6 / 544.0 (-2.4 mV) | 252.9 / 246.1 (+6.8 mV) | 628.3 / 636.8 (-8.5 mV) |
| MN5 V_DS margin (mV) | 155.4 / 155.2 (+0.2 mV) | 228.2 / 234.6 (-6.4 mV) | 63.6 / 68.2 (-4.6 mV) |
| MN6 V_DS margin (mV) | 130.7 / 128.8 (+1.9 mV) | 92.5 / 96.0 (-3.5 mV) | 195.1 / 194.1 (+1.0 mV) |
| MN6C V_DS margin (mV) | 372.9 / 380.8 (-7.9 mV) | 134.1 / 127.1 (+6.9 mV) | 385.1 / 396.9 (-11.8 mV) |
| MP3 V_DS margin (mV) | 54.2 / 48.8 (+5.4 mV) | 28.5 / 29.2 (-0.7 mV) | 93.9 / 87.1 (+6.8 mV) |
| MP3C V_DS margin (mV) | 659.7 / 669.4 (-9.7 mV) | 390.8 / 386.3 (+4.5 mV) | 715.9 / 728.0 (-12.2 mV) |
| MP4 V_DS margin (mV) | 221.8 / 221.8 (+0.1 mV) | 318.0 / 321.9 (-3.9 mV) | 88.9 / 80.9 (+8.0 mV) |
| MP5 V_DS margin (mV) | 104.2 / 97.9 (+6.2 mV) | 66.1 / 67.0 (-0.8 mV) | 162.7 / 152.9 (+9.8 mV) |
| MP5C V_DS margin (mV) | 544.9 / 553.7 (-8.8 mV) | 306.8 / 298.4 (+8.4 mV) | 550.4 / 558.9 (-8.5 mV) |
| MP6 V_DS margin (mV) | 386.0 / 380.0 (+6.0 mV) | 432.4 / 435.8 (-3.4 mV) | 328.1 / 317.3 (+10.8 mV) |
| MP7 V_DS margin (mV) | 53.9 / 48.5 (+5.5 mV) | 28.4 / 29.0 (-0.6 mV) | 93.5 / 86.5 (+6.9 mV) |
| MP7C V_DS margin (mV) | 339.1 / 344.6 (-5.5 mV) | 260.9 / 260.2 (+0.6 mV) | 292.0 / 299.0 (-6.9 mV) |
| Least V_DS margin (mV) | MN2 40.9 / MN2 41.0 (-0.1 mV) | MP7 28.4 / MP7 29.0 (-0.6 mV) | MN2 59.5 / MN2 62.3 (-2.8 mV) |

The loop current is compared through the output copy (MP7 into VDD/2 at the corner's own supply), which is the current that ptat_dc measures. The core current is compared at 1.2 V at every corner. A cell in bold is a miss, a current more than 15 % or a voltage or margin more than 20 mV from ngspice. Misses: 0 on the schematic netlist, 0 on the extracted netlist.

<!-- End of the predictions written by bin/cell-results. -->

No figure misses. The currents land within 4 %, the node voltages within 13 mV and the margins within 15 mV, and the largest errors are on MN6C and the PMOS cascodes at the hot corners, where ketsi takes the MN6 and MP6 stacks as one long device. ketsi is pessimistic about the line figure, which the table does not compare. It predicts 0.77 %/V at ss_cold and 0.74 %/V at ss_cold_rbcs, where the schematic gives 0.23 %/V and 0.29 %/V, so its line constraint holds with room to spare.

## Layout

The layout generator draws the NMOS pair as one common-centroid row with a dummy at each end, the PMOS mirror likewise, a p+ ring tied to VSS around every NMOS group and an n+ ring in the n-well tied to VDD around every PMOS group, and R_P and R_X as straight rppd segments joined in metal. The GDS step adds the EXTBlock layer (111/0) over the resistors, which Magic leaves out. layout/ringcheck.py confirms that every MOS active lies inside a closed ring of the right type.

## Crossings

The crossings of the specification's ranges are run on the schematic netlist with ptat_dc, ptat_supply, ptat_temp and ptat_startup (all four ramps), against the cell targets of the results table and the V_DS margin that ketsi holds.

<!-- Crossings: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results --crossings signoff/iref_crossings.toml doc/iref_ptat.md ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot` at commit 340a3cb, through `signoff sim` on the schematic netlist at each corner.

| Figure | Bench | ss_cold_rbcs | ff_hot_lv_rwcs | sf_cold_lv | fs_cold_lv | sf_hot | fs_hot | Target |
|---|---|---|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 123 | 189 | 107 | 107 | 214 | 214 |  |
| Core current (nA) | ptat_dc | 296 | 484 | 271 | 269 | 616 | 610 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 62.7 | 119 | 60.9 | 60.9 | 124 | 123 |  |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 34.9 | 38.5 | 29.2 | 28 | 63.4 | 56.6 | at least 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.292 | 0.841 | 0.866 | 0.202 | 0.491 | 0.689 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4522 | 4417 | 4453 | 4425 | 4470 | 4454 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Settling, 1 us ramp (us) | ptat_startup | 12.4 | 9.57 | 9.42 | 10.2 | 5.95 | 6.36 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 11.2 | 3.44 | 7.85 | 8.85 | 5.43 | 2.49 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 0 | 0 | 1.09 | 1.01 | 0.338 | 0.263 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | 0 | 0 | 0 | at most 20 |
| Targets missed | | margin | margin | margin | margin | none | none | |

<!-- End of the crossings written by bin/cell-results. -->

Every crossing starts and settles within 12.4 us at every ramp, and the line figure stays at or below 0.87 %/V. The least margin falls short of 50 mV at the four 0.9 V crossings (MN2 at ss_cold_rbcs and fs_cold_lv, MN6C at ff_hot_lv_rwcs, MP7 at sf_cold_lv, as the prediction table names them), and each stands as a ketsi:crossing row.

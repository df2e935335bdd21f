# iref_ptat

`iref_ptat` is the PTAT loop of `iref`. It is the constant-gm self-biased reference of the thesis's Figure 5.5 (section 5.2), with cascodes in place of the gain-boosting amplifier, and it delivers about 220 nA at tt, 27 °C. Its current is set by the pair MN1 (one unit, diode) and MN2 (K = 4 units) with R_P under MN2. R_P also carries the VCN bias branch, I_P / M, where M is the number of units in MP3, MP4 and MP7 (ptat_p_m), so to first order I_P = n phi_t ln(K) / ((1 + 1/M) R_P). Because rppd has a small temperature coefficient, the current rises with temperature, which is the PTAT half that `iref_top` will later sum against the CTAT loop.

All sizes are in design/iref/sizing.tcl, which both the schematic (design/iref/iref_ptat.sch) and the layout generator (layout/iref/iref_ptat.tcl) read.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 0.9 V to 1.32 V |
| VSS | ground | |
| IOUT | output | cascoded PMOS copy of the loop current (one unit pair) |
| PG | output | gate of the PMOS mirror, for copies in `iref_top` |
| VCP | output | gate of the PMOS cascodes |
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

The cell was resized at commit bbf9ffa from a `ketsi size iref` result (ketsi/size.tcl), with MN2C lengthened from 1 um to 5 um by hand. `signoff run signoff/iref.toml` in the work tree at that commit gave, on the extracted netlist, a worst line figure of 0.80 %/V (ss_cold; 0.37 to 0.80 over the three corners), a current rising at every step, and a worst settling time of 10.0 us (ss_cold, 1 us ramp), with DRC, LVS and extraction passing and a drawn area of 3077 um2 (8977 um2 before). The schematic netlist at tt gave 217 nA out and 592 nA of core current (1057 nA at ff_hot with its 1.32 V, over the 1.0 uA budget of the cell; the core figure at 1.2 V and ff, 125 °C was not simulated); these schematic figures are of the same topology with MN2C at 1 um, run before the lengthening.

The tables below were made on the hand-sized cell before the resize and have not been made again; the prediction table of ketsi against the extracted netlist and the crossing table of the resized cell are not made yet (signoff/pending, ketsi:crossings:iref and ketsi:sizing:iref).

<!-- Results: written by bin/cell-results from here to the end marker; do not edit. -->

Made by `bin/cell-results signoff/iref.toml doc/iref_ptat.md` at commit 907f5b2, through `signoff sim` at each corner.

Schematic netlist:

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 253 | 168 | 428 | about 250 at tt |
| Core current (nA) | ptat_dc | 1076 | 672 | 1886 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 64.7 | 47.3 | 99.4 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 66.3 | 56.3 | -43.9 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.627 | 0.582 | 0.972 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4224 | 4073 | 4500 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 189 | 168 | 215 |  |
| Current at 125 °C (nA) | ptat_temp | 366 | 319 | 428 |  |
| Settling, 1 us ramp (us) | ptat_startup | 9.12 | 14.4 | 4.2 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 6.53 | 13 | 0.499 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Start-up current (% of loop) | ptat_leak | 0.00924 | 8.25e-05 | 0.329 | below 2 |

Extracted netlist (Magic, as signoff simulates it):

| Figure | Bench | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|---|
| Output current (nA) | ptat_dc | 252 | 167 | 426 | about 250 at tt |
| Core current (nA) | ptat_dc | 1072 | 669 | 1879 |  |
| V(RPT), R_P drop (mV) | ptat_dc | 64.7 | 47.2 | 99.4 | above 20 mV floor |
| Least V_DS margin above 4 phi_t (mV) | ptat_dc | 66.1 | 56.1 | -44.1 | 50 |
| Line, 0.9 V to 1.32 V (%/V) | ptat_supply | 0.625 | 0.582 | 0.962 | at most 1 |
| Drift, box (ppm/°C) | ptat_temp | 4230 | 4077 | 4507 |  |
| Rising with temperature (1 = yes) | ptat_temp | 1 | 1 | 1 | 1 |
| Current at -40 °C (nA) | ptat_temp | 189 | 167 | 214 |  |
| Current at 125 °C (nA) | ptat_temp | 364 | 318 | 426 |  |
| Settling, 1 us ramp (us) | ptat_startup | 9.72 | 16.3 | 3.99 | at most 20 |
| Settling, 10 us ramp (us) | ptat_startup | 7.06 | 14.8 | 0.919 | at most 20 |
| Settling, 100 us ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |
| Settling, 1 ms ramp (us) | ptat_startup | 0 | 0 | 0 | at most 20 |

<!-- End of the results written by bin/cell-results. -->

One figure falls short of the margin that ketsi will enforce once it sizes the block (design review DR6). The diode MN1 sits at V_DS = V_GS of about 94 mV at ff_hot, 44 mV below 4 phi_t (137 mV), because the pair runs in weak inversion at W/L = 1. A narrower pair raises V_GS but moves the loop into moderate inversion and changes the ff_hot line figure, so the choice is left to the ketsi sizing. The PMOS mirror had 49.4 mV to 49.7 mV above 4 phi_t at ss_cold with MP6 at 1/8; MP6 at 0.9/8 lowers VCP and gives 56 mV, at the cost of a ff_hot line figure of 0.97 %/V on the schematic (0.96 on the extracted netlist) against 0.96 before. The cell also draws about 1.1 uA at tt and 1.9 uA at ff_hot, where the plan budgets 0.5 uA for the PTAT loop. Four branches carry the loop current (the two loop branches, the VCN branch and the VCP branch), and the core-current row of `iref_top` will need the loop current or the bias branches scaled down.

## Predictions

`ketsi size iref` predicts the operating point of the cell at the nine corners with its own transistor model. The tables below set those predictions beside ptat_dc in ngspice, on the schematic netlist at all nine corners and on the extracted netlist at tt, ss_cold and ff_hot, for the output and core currents, the node voltages and the V_DS margin of each device.

<!-- Predictions: written by bin/cell-results from here to the end marker; do not edit. -->

The tables are not made yet. They wait for the figures file that `bin/ketsi size iref --check design/iref/sizing.tcl --figures FILE` writes.

<!-- End of the predictions written by bin/cell-results. -->

## Layout

The layout generator draws the NMOS pair as one common-centroid row with a dummy at each end, the PMOS mirror likewise, a p+ ring tied to VSS around every NMOS group and an n+ ring in the n-well tied to VDD around every PMOS group, and R_P and R_X as straight rppd segments joined in metal. The GDS step adds the EXTBlock layer (111/0) over the resistors, which Magic leaves out. layout/ringcheck.py confirms that every MOS active lies inside a closed ring of the right type.

## Crossings

The crossings of the specification's ranges are run on the schematic netlist with ptat_dc, ptat_supply, ptat_temp and ptat_startup (all four ramps), against the cell targets of the results table and the V_DS margin that ketsi holds.

<!-- Crossings: written by bin/cell-results from here to the end marker; do not edit. -->
<!-- End of the crossings written by bin/cell-results. -->

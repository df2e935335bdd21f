# ketsi

ketsi sizes current references and bias distribution for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh). It is written in plain Tcl for tclsh 8.6, with no compiled extension. Where a lookup-table gm/ID tool characterises one temperature at zero V_SB and the typical corner, ketsi carries temperature through phi_t = kT/q, body bias and process corners, so a reference sized with it still holds at 125 °C.

The tool proves itself on blocks it sizes. The first is `iref`, a 1 uA reference with four sinks and two sources built from a PTAT and a CTAT self-biased loop. The second is `ring`, a five-stage ring oscillator fed by replica bias.

## State

Two cells of `iref` exist so far. `iref_ptat` is the PTAT loop, drawn in xschem (design/iref/iref_ptat.sch) and laid out by a Magic Tcl generator (layout/iref/iref_ptat.tcl) that reads the sizing file. `iref_ctat` is the three-branch CTAT loop with its compensation and start-up, drawn in xschem (design/iref/iref_ctat.sch) and laid out by layout/iref/iref_ctat.tcl from the same sizing file. `ketsi size iref` (ketsi/size/) sizes both loops with the fitted model at the locked corners and the crossings, solves the summing ratios a and b of the output a I_P + b I_C for the least worst-case drift, always writes its best sizing into design/iref/sizing.tcl, and prints each shortfall as a row of signoff/pending. CI writes the file again and fails on a difference or on a shortfall that the pending list does not hold with its figure. doc/iref_ptat.md and doc/iref_ctat.md describe the cells, their sizing, their results, ketsi's predictions beside ngspice and the crossings.

The tool itself has its model: the UICM with a drain term, a mobility term and temperature laws, a gate-current law, the resistor model and the mismatch coefficients (ketsi/), fitted by `ketsi fit` to the characterisation runs of char/ into model/sg13g2.tcl. `ketsi check model` proves the fitted model against ngspice at every held-out point, and holds V_GS at a held current over temperature in a slope table (the CTAT sensing device and the PTAT pair among its points) and the gate current in a third table. The points that miss stand in signoff/pending with their errors. doc/model.md describes the model, its extraction and the proof. Everything that is not built or not met yet stands in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, benches and layouts from source and runs `signoff run` on each configuration |
| `make test` | runs every test: the unit tests (model, fit, proof, sizing, command line, characterisation, benches, layout checks), the characterisation grid, the fit against the committed model, the held-out proof, the sizing written again, the summing ratio against sum_temp, the build and `signoff run`, then prints signoff/pending |
| `make netlists` | xschem netlists of the cells into build/netlist/ and of the benches into build/bench/ |
| `make gds` | Magic layouts into build/gds/ |
| `make sim BENCH=ptat_supply CORNER=tt` | one bench on the schematic netlist through `signoff sim` |
| `make char` | runs the characterisation grid on the kit into build/char/ (`bin/ketsi characterise`) |
| `make model` | fits the model again from build/char/ and compares it with model/sg13g2.tcl (`bin/ketsi fit`) |
| `make check-model` | the held-out proof of model/sg13g2.tcl (`bin/ketsi check model`), the level table in build/check/model.txt, the slope table in build/check/slope.txt and the gate-current table in build/check/gate.txt |
| `make release` | `make test`, then `signoff run --release`; fails while signoff/pending holds a `ketsi:` row |
| `make sizing` | `bin/ketsi size iref` from model/sg13g2.tcl into build/sizing/, compared with design/iref/sizing.tcl, and its shortfalls with signoff/pending |
| `make ratio` | sum_temp at the nine corners through `signoff sim`, then `bin/ketsi ratio`: the summing ratio b/a solved on the simulated loop currents beside ketsi's, its misses held against signoff/pending (about 21 s on 8 cores) |
| `make ctat-gate` | ctat_gate at the nine corners: the gate current that MC, the pull-up stack and MN1 draw from SD, through 0 V sources and from the device variables, and MC's capacitance, into build/gate/ctat_gate.txt |
| `make ctat-gate-ideal` | ctat_dc, ctat_supply and ctat_loop at the nine corners on iref_ctat and on a copy with MC replaced by an ideal capacitor of its measured value, side by side in build/gate/ctat_gate_ideal.txt |
| `make sum-temp-cases` | writes the R5.4 case of sum_temp (16 units of MC at ss, -40 °C, res_bcs) and its clean run into tests/cases |
| `make bench-size` | the sizing search of each loop on one core, with its wall time, model and gate-law evaluations and candidates |
| `bin/ketsi size iref --check SIZING --figures FILE --figures-ctat FILE` | ketsi's tables and shortfalls of a given sizing at every corner, the figures of each loop in a file; exits non-zero on a hard constraint |
| `bin/ketsi nodeset iref --sizing FILE --out DIR` | ketsi's node voltages of both cells at each corner and -40 °C, as the `.nodeset` cards that sum_temp starts from |
| `bin/ketsi ratio --tables DIR [--pending FILE] [--keep DIR]` | checks sum_temp's logs and tables, and solves b/a on them over the locked corners and over all nine beside ketsi's |
| `bin/cell-results --predictions FILE doc/iref_ptat.md` | the figures of ketsi beside ptat_dc in ngspice, written into the document |
| `bin/cell-results --cell ctat [--jobs N] ...` | the results (schematic and extracted), the comparison of ketsi, schematic and extracted, the crossing and prediction tables and the area count of iref_ctat, written into doc/iref_ctat.md, one `signoff sim` a run and N runs at a time |
| `bin/ketsi fit --out model/sg13g2.tcl` | writes the fitted model after a change to the model or the grid |
| `bin/ketsi device MODEL DEVICE CORNER --w W --l L --temp T --vg V --vd V --vs V --vb V` | one operating point from a parameter file |
| `bin/ketsi resistor MODEL NAME CORNER --w W --l L --temp T` | one resistor value from a parameter file |

The tools come with the machine: xschem, ngspice, Magic, netgen, KLayout with its Python module ($PYTHON_EXE), and the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the Debian packages that a fresh machine lacks and then calls `make test`.

## Sign-off

The project needs the `signoff` command, which judges what the project has built: DRC, LVS and extraction of each cell, and the specification's rows over corners and mismatch on the extracted netlists. signoff/iref.toml names the cells, netlists and benches of `iref`, and includes signoff/iref.limits.toml, the locked specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in signoff/pending, and is not a sign-off.

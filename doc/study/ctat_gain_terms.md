# CTAT loop gain, term by term

ketsi predicts the low-frequency loop gain of `iref_ctat` from the node equations of PGC, RCT and SD in Return (ketsi/size/ctat.tcl), with the loop broken at the gate of MN1 (CG) as ctat_loop breaks it. At 1 Hz the capacitances hardly count, and the gain is

    T = (gm1 / gp1) (k3 gms / grct - k2) / gsd

Here gm1 is the transconductance of the MN1 stack and gp1 the conductance at PGC (the diode MP1 and the drain of the stack). k2 and k3 are the transconductances of MP2 and MP3 and gms that of MNS. grct is the conductance at RCT (R_C and the drain of MP3) and gsd the conductance at SD (the drains of MP2 and MNS). Finish takes each of them by a central difference of the model's currents.

On the committed sizing ketsi reads 119.9 at tt where ctat_loop reads 90.2, and 38.1 at ff_hot against 16.1. We took ngspice's own terms at the loop's operating point at the nine corners, set them beside ketsi's, and looked for the terms that carry the difference. Most of the difference lies in a term that Return does not have. The gate current of MC puts a conductance on SD, and it makes up 7 to 62 % of the conductance at SD in ngspice. With ngspice's gate conductance added to ketsi's gsd, ketsi's gain lands within 4.2 % of ctat_loop at all nine corners, and with MC's part of it alone within 6.0 %.

## How the terms were taken

ctat_loop ran at kick 0 on the schematic netlist at each corner through `signoff sim`. For each corner the study script (doc/study/ctat_gain_terms.tcl) takes the header of that run (models, temperature, supply and cells) and the bench's own elements, and runs two decks of its own in ngspice.

The first deck is the closed loop as the bench has it. It gives the node voltages, PSP's operating-point variables of every device and -v(SD)/v(CG) at 1 Hz, which equals gain_lf to all printed digits at every corner.

The second deck is a replica of the cell at those voltages. Every device of the cell is placed once, and each terminal on PGC, SD, RCT or CG is taken through its own 0 V source to a source held at the closed loop's voltage. The inner nets of the stacks and SU stay free, as in the cell. Each held net is moved 1 mV up and down, and every terminal current gives its dI/dV by a central difference (reltol 1e-6). The terms are formed exactly as Finish forms them, from drain currents, with 1/R_C from R_C's own current. The gate conductance on SD is dI/dV(SD) of the gate currents of MC and MPU1 to MPU8 together with the source current of MI (at most 0.13 nS), with SU left to follow SD. This amounts to two operating points a small DC step apart, taken on a replica so that no other net moves with SD.

Two checks hold the replica. Its drain derivatives of MNS, MP2 and MP3 equal PSP's gm and gds of the closed loop within 0.002 % at every corner. A step of 0.1 mV at tt moves the terms of Return and the gate conductance by at most 0.11 % and the gain built from them by 0.03 %.

The same two decks ran a second time with the gate current switched off in MC and in the eight pull-ups (PSP's swigate = 0 in each instance's model copy, through altermod), to see the channels alone. At ss_cold that closed loop needed source stepping and then a transient operating point, and it landed 0.04 mV from the point with the gate current on.

ketsi's terms come from operate and Loaded on the committed sizing and model, as `ketsi size iref --check` forms them but with no summing copies on PGC, because the bench has none. The copies do not move the gain at 1 Hz. The nine gains equal the gain_lf figures that `bin/ketsi size iref --check design/iref/sizing.tcl --figures-ctat FILE` writes. The script forms ketsi's terms once more from the model and stops unless they equal those of Finish. It also takes ketsi's terms at ngspice's node voltages, which separates the model's error from that of its operating point.

## The gain rebuilt from ngspice's terms

| Corner | ctat_loop gain_lf | ngspice terms in Return | every terminal | ketsi | ketsi with ngspice's gate conductance | the same, MC alone | ngspice, gate current off on SD | ketsi against it |
|---|---|---|---|---|---|---|---|---|
| tt | 90.2 | 90.2 (0.0 %) | 90.2 (0.0 %) | 119.9 (+32.9 %) | 88.3 (-2.1 %) | 90.1 (-0.1 %) | 122.0 | -1.7 % |
| ss_cold | 177.4 | 177.4 (0.0 %) | 177.4 (0.0 %) | 185.0 (+4.3 %) | 172.6 (-2.7 %) | 172.7 (-2.6 %) | 190.1 | -2.7 % |
| ff_hot | 16.1 | 16.1 (0.0 %) | 16.1 (0.0 %) | 38.1 (+136.3 %) | 15.5 (-3.8 %) | 17.1 (+6.0 %) | 43.7 | -12.8 % |
| ss_cold_rbcs | 160.8 | 160.8 (0.0 %) | 160.8 (0.0 %) | 167.2 (+4.0 %) | 155.9 (-3.1 %) | 155.9 (-3.0 %) | 172.2 | -2.9 % |
| ff_hot_lv_rwcs | 16.8 | 16.8 (+0.1 %) | 16.8 (0.0 %) | 33.2 (+97.8 %) | 16.2 (-3.7 %) | 16.8 (-0.1 %) | 39.6 | -16.3 % |
| sf_cold_lv | 157.2 | 157.2 (0.0 %) | 157.2 (0.0 %) | 172.9 (+10.0 %) | 154.3 (-1.8 %) | 154.9 (-1.4 %) | 175.5 | -1.5 % |
| fs_cold_lv | 123.4 | 123.5 (0.0 %) | 123.4 (0.0 %) | 159.3 (+29.1 %) | 122.5 (-0.7 %) | 122.8 (-0.5 %) | 159.2 | +0.1 % |
| sf_hot | 46.6 | 46.6 (0.0 %) | 46.6 (0.0 %) | 66.0 (+41.5 %) | 44.7 (-4.2 %) | 48.2 (+3.5 %) | 69.3 | -4.7 % |
| fs_hot | 26.7 | 26.7 (0.0 %) | 26.7 (0.0 %) | 47.6 (+78.6 %) | 25.7 (-3.5 %) | 26.5 (-0.7 %) | 52.1 | -8.6 % |

Return fed with ngspice's terms and ngspice's gate conductance on SD gives gain_lf within 0.1 % at every corner. A full solve of every terminal of the replica, including the gate currents on PGC and RCT and that of MN1, which Vloop carries from SD, agrees within 0.05 %. Return's three node equations therefore hold the loop once gsd carries the gate conductance. The gate conductance on PGC is at most 0.55 nS beside a gp1 of 1.5 to 4.8 uS, and that on RCT at most 0.46 nS beside a grct of 600 to 780 nS, so neither counts.

The column with the gate current switched off is a closed loop of its own, with its own operating point. It shows what ketsi's node equations would have to match if SD carried no gate current.

## What carries the error

The next table splits the ratio of ketsi's gain to ngspice's into the three factors of T. Each column is ketsi's factor over ngspice's, and the conductance at SD counts against the gain. "gsd with gate" adds ngspice's gate conductance to both sides.

| Corner | gm1/gp1 | k3 gms/grct - k2 | gsd, channels | gsd with gate | gate share of SD | ketsi / gain_lf | ketsi with gate / gain_lf |
|---|---|---|---|---|---|---|---|
| tt | 0.962 | 0.998 | 0.974 | 0.981 | 26 % | 1.329 | 0.979 |
| ss_cold | 0.951 | 0.997 | 0.972 | 0.974 | 7 % | 1.043 | 0.973 |
| ff_hot | 0.964 | 1.049 | 1.139 | 1.052 | 62 % | 2.363 | 0.962 |
| ss_cold_rbcs | 0.946 | 0.993 | 0.967 | 0.969 | 7 % | 1.040 | 0.969 |
| ff_hot_lv_rwcs | 0.964 | 1.094 | 1.217 | 1.095 | 56 % | 1.978 | 0.963 |
| sf_cold_lv | 0.952 | 0.996 | 0.962 | 0.966 | 10 % | 1.100 | 0.982 |
| fs_cold_lv | 0.956 | 1.002 | 0.955 | 0.965 | 22 % | 1.291 | 0.993 |
| sf_hot | 0.963 | 1.001 | 1.009 | 1.006 | 33 % | 1.415 | 0.958 |
| fs_hot | 0.964 | 1.043 | 1.081 | 1.042 | 48 % | 1.786 | 0.965 |

The gate conductance on SD carries the error at every corner. ketsi's ratio to gain_lf follows the gate's share of the conductance at SD. At ss_cold and ss_cold_rbcs the share is 7 % and ketsi reads 4 % high, while at ff_hot it is 62 % and ketsi reads 2.36 times gain_lf. The gate current is not a hot-corner effect alone. MC's conductance is 16.8 nS at tt (27 °C) and 18.1 nS at fs_cold_lv (-40 °C), against 4.5 nS at ss_cold. It follows the NMOS corner and V(SD) more than the temperature. Its current over its conductance is 89 to 108 mV, so it rises e-fold in about 100 mV of V(SD). MC carries most of it, and the pull-ups add up to 10.2 nS at ff_hot.

| Corner | MC gate current (nA) | MC gate conductance (nS) | current / conductance (mV) | pull-up gates (nS) | V(SD), ketsi - ngspice (mV) |
|---|---|---|---|---|---|
| tt | 1.62 | 16.8 | 96 | 1.39 | -3.6 |
| ss_cold | 0.46 | 4.5 | 103 | 0.05 | -2.8 |
| ff_hot | 5.34 | 56.2 | 95 | 10.23 | -3.2 |
| ss_cold_rbcs | 0.58 | 5.4 | 108 | 0.03 | -1.9 |
| ff_hot_lv_rwcs | 3.51 | 39.5 | 89 | 2.86 | +0.1 |
| sf_cold_lv | 0.76 | 7.6 | 100 | 0.30 | -3.5 |
| fs_cold_lv | 1.62 | 18.1 | 90 | 0.20 | -3.3 |
| sf_hot | 1.61 | 15.5 | 104 | 4.62 | -3.5 |
| fs_hot | 3.17 | 32.9 | 96 | 2.13 | -3.1 |

Against the loop with the gate current off, ketsi lands within 3 % at the cold corners and tt, 5 % and 9 % low at sf_hot and fs_hot, and 13 % and 16 % low at ff_hot and ff_hot_lv_rwcs (last column of the gain table). At those two corners ketsi's gsd is 14 % and 22 % high, from the drain conductance of MNS, and the factor k3 gms/grct - k2 is 5 % and 9 % high. The second comes from ketsi's operating point, with V(RCT) 5 to 7 mV high and I_C 2 to 4 % high. At ff_hot_lv_rwcs gms is 3.4 % high and k2 and k3 2 % high, which becomes 9 % in that factor, because g_m R_C is only 2.2 there and the factor grows as g_m R_C - 1. At ngspice's voltages ketsi's gms is within 2 % of ngspice's at every corner.

The factor gm1/gp1 is 3.6 to 5.4 % low at every corner. ketsi's gm1 is up to 5.4 % below ngspice's (up to 4.5 % at ngspice's voltages, at the cold corners), and at the hot corners MP1's diode conductance 1 to 3 % above. ketsi takes the MN1 stack as one 0.5/5 device at the stack's terminals with its current divided by four (Current in ketsi/size/common.tcl). That is the likely source of the low gm1, but no run separated it. The same simplification gives the stack a drain conductance 2.4 to 2.7 times ngspice's, which is about 1 % of gp1 and does not matter.

With the gate conductance in place these errors partly cancel, and the rest is -0.7 to -4.2 %. The table below takes one of ketsi's terms at a time from ngspice, with ngspice's gate conductance on SD in every column. gm1 moves the gain most at tt and the cold corners (up by 3 to 6 %) and gsd at ff_hot and ff_hot_lv_rwcs (up by 5 % and 9 %, while it moves the gain down by 3 to 4 % at the cold corners). No single term moves it by more than 10 %.

| Corner | ketsi with gate | gm1 | gp1 | k2 | k3 | gms | gsd | grct | gain_lf |
|---|---|---|---|---|---|---|---|---|---|
| tt | 88.3 | 91.2 | 88.8 | 88.2 | 88.3 | 89.2 | 86.5 | 87.4 | 90.2 |
| ss_cold | 172.6 | 181.3 | 172.9 | 172.5 | 173.4 | 175.8 | 168.1 | 169.3 | 177.4 |
| ff_hot | 15.5 | 15.7 | 15.9 | 15.7 | 15.1 | 15.1 | 16.3 | 15.4 | 16.1 |
| ss_cold_rbcs | 155.9 | 164.7 | 155.9 | 155.7 | 156.8 | 159.7 | 151.1 | 152.4 | 160.8 |
| ff_hot_lv_rwcs | 16.2 | 16.2 | 16.7 | 16.4 | 15.5 | 15.2 | 17.7 | 16.1 | 16.8 |
| sf_cold_lv | 154.3 | 161.8 | 154.6 | 154.2 | 155.2 | 157.2 | 149.0 | 151.4 | 157.2 |
| fs_cold_lv | 122.5 | 127.9 | 122.8 | 122.4 | 123.1 | 123.9 | 118.2 | 120.4 | 123.4 |
| sf_hot | 44.7 | 45.8 | 45.3 | 44.8 | 44.4 | 45.0 | 44.9 | 44.4 | 46.6 |
| fs_hot | 25.7 | 26.1 | 26.3 | 25.9 | 25.2 | 25.1 | 26.8 | 25.6 | 26.7 |

## Proposed change

The smallest change is one more conductance in gsd. Once the model gives a gate current, Devices gains an entry for MC (ctat_c_m units of ctat_c_w by ctat_c_l), and Finish adds the derivative of MC's gate current against V(SD), with MC's drain, source and bulk on VSS, to gsd by the same central difference as the other terms. We stood ngspice's conductance of MC in for an accurate model gate current. That puts ketsi's gain within -3.0 % (ss_cold_rbcs) to +6.0 % (ff_hot) of gain_lf at the nine corners. Adding the gate conductance of the pull-ups as well gives -0.7 to -4.2 %. It needs the gate voltage of each unit of the stack, whose inner nets Finish does not solve (ketsi nodeset solves them unit by unit), and it only improves the worst corner from 6.0 to 4.2 %. No other term of Return and no term of the model has to change for 15 %.

ngspice's conductance was taken at ngspice's V(SD), while ketsi's V(SD) lies 0.1 to 3.6 mV lower. With MC's current rising e-fold in 89 to 108 mV, a model gate current taken at ketsi's point gives a conductance up to 4 % smaller. By our estimate from the e-fold this raises ketsi's gain by under 2 %, so the worst corner would move from +6.0 % to about +8 %.

The same gate currents also shift the balance at SD, and so the operating point and the line figure (Gate leakage in doc/iref_ctat.md). This study did not look at that.

## Model terms that remain

With the gate conductance on SD, the errors of the model's drain conductances are diluted, and they are larger than the error they leave in the gain. The table below takes the model's drain conductance of MNS (0.5/8 um) and of MP2 (four 1/5 um units) at ngspice's own voltages, split into the parts of eq. 1.2a, beside ngspice's.

| Device | Corner | V_DS / phi_t | V_A (V) | reverse level (nS) | barrier lowering (nS) | V_A (nS) | model total (nS) | sum of parts (nS) | ngspice (nS) |
|---|---|---|---|---|---|---|---|---|---|
| MNS | tt | 15.8 | 31.2 | 0.01 | 39.17 | 7.19 | 46.37 | 46.37 | 47.95 |
| MNS | ss_cold | 24.1 | 14.4 | 0.00 | 40.40 | 17.42 | 57.82 | 57.82 | 53.35 |
| MNS | ff_hot | 8.7 | 66.5 | 4.97 | 34.41 | 2.44 | 41.83 | 41.83 | 38.06 |
| MNS | ss_cold_rbcs | 25.3 | 14.4 | 0.00 | 45.18 | 22.14 | 67.31 | 67.31 | 61.05 |
| MNS | ff_hot_lv_rwcs | 7.6 | 66.5 | 6.70 | 28.58 | 1.68 | 36.97 | 36.97 | 31.12 |
| MNS | sf_cold_lv | 23.0 | 14.6 | 0.00 | 41.89 | 18.01 | 59.90 | 59.90 | 56.58 |
| MNS | fs_cold_lv | 19.9 | 14.2 | 0.00 | 39.97 | 15.91 | 55.88 | 55.88 | 55.13 |
| MNS | sf_hot | 11.8 | 122.5 | 0.47 | 37.44 | 1.71 | 39.62 | 39.62 | 38.97 |
| MNS | fs_hot | 9.4 | 78.4 | 2.51 | 33.67 | 2.03 | 38.21 | 38.21 | 36.16 |
| MP2 | tt | 30.5 | 33.7 | 0.00 | -3.19 | 6.67 | 3.48 | 3.48 | 4.11 |
| MP2 | ss_cold | 20.7 | 26.9 | 0.00 | -3.65 | 9.42 | 5.78 | 5.78 | 11.79 |
| MP2 | ff_hot | 29.8 | 46.6 | 0.00 | -2.29 | 3.52 | 1.23 | 1.23 | 2.01 |
| MP2 | ss_cold_rbcs | 19.5 | 26.9 | 0.00 | -4.28 | 12.06 | 7.78 | 7.78 | 16.20 |
| MP2 | ff_hot_lv_rwcs | 18.7 | 46.6 | 0.00 | -1.75 | 2.48 | 0.74 | 0.74 | 2.06 |
| MP2 | sf_cold_lv | 21.8 | 26.7 | 0.00 | -3.91 | 10.02 | 6.11 | 6.11 | 11.72 |
| MP2 | fs_cold_lv | 24.9 | 26.8 | 0.00 | -3.44 | 8.48 | 5.04 | 5.04 | 8.63 |
| MP2 | sf_hot | 26.7 | 46.8 | 0.00 | -2.72 | 4.44 | 1.71 | 1.71 | 2.78 |
| MP2 | fs_hot | 29.1 | 47.3 | 0.00 | -2.22 | 3.36 | 1.14 | 1.14 | 1.98 |

MNS's drain conductance is 8 to 19 % high at ss_cold, ss_cold_rbcs, ff_hot and ff_hot_lv_rwcs, and within 6 % elsewhere. The V_A law is not the main part of it at this length. In the model the barrier-lowering term makes up two thirds to 95 % of it, and the V_A factor (V_A of 14 V at -40 °C, 31 V at tt and 66 to 123 V at 125 °C) at most a third. At ff_hot_lv_rwcs V_DS is only 7.6 phi_t, and the reverse level adds 6.7 of the model's 37.0 nS against ngspice's 31.1 nS. Which of these parts is off was not separated. MP2's drain conductance is 0.36 to 0.85 times ngspice's. The fitted barrier-lowering term of the PMOS at 5 um is negative there (-1.8 to -4.3 nS) and takes away a third to 70 % of the V_A part. Neither 8 um nor 5 um is a fitted length (the fit has 3 and 10 um, and the length law interpolates in ln L). Against the loop with the gate current off, ketsi reads 16.3 % low at ff_hot_lv_rwcs, beyond 15 %, and MNS's drain conductance is the largest part of that (gsd 22 % high). On the committed cell, whose SD carries MC's gate current at every corner, the conductance at SD with the gate is at most 9.5 % high (ff_hot_lv_rwcs), and the other factors partly cancel it.

## Runs

Every figure here comes from `doc/study/ctat_gain_terms.sh` at commit 95d5478, on the model and sizing of commit 91cce73, which this branch has not changed. The script runs `make netlists`, then `signoff sim signoff/iref_crossings.toml ctat_loop --corner C --schematic -j 1 --at kick=0 --out build/study/loop/C` at the nine corners, three at a time. It then runs doc/study/ctat_gain_terms.tcl with the gate current on and off, and at tt with a step of 0.1 mV, and doc/study/ctat_gain_summary.tcl and doc/study/drain_parts.tcl, which write the tables of this note into build/study/. The whole script takes about 50 s. `bin/ketsi size iref --model model/sg13g2.tcl --check design/iref/sizing.tcl --figures-ctat build/study/figures_ctat.txt` ran at the same commit for the comparison of ketsi's gains. It exits non-zero because the sizing fails 18 hard constraints, the area first. The same command with `--pending signoff/pending` reports that every shortfall stands in signoff/pending with its figure.

Not done: the extracted netlist, ctat_loop at kick 1 (the gain does not depend on the kick), the finer step at any corner but tt, and any change to ketsi itself. The proposed change was tried only by feeding ngspice's gate conductance into ketsi's Return, not with a model gate current.

## Terms at each corner

Each table sets ketsi's terms at its own operating point and at ngspice's node voltages beside ngspice's, with the ratio of the first to the last. "-" marks a term that ketsi does not have.

### tt

Loop point, ketsi / ngspice: V(SD) 406.3 / 409.9 mV, V(RCT) 343.5 / 341.7 mV, V(PGC) 808.4 / 808.8 mV, I_C 231.7 / 232.0 nA. Gain at 1 Hz: ketsi 119.9, with ngspice's gate conductance 88.3, ctat_loop 90.2.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 1.55 | 1.58 | 1.6 | 0.968 |
| gds of MN1 stack at PGC (nS) | 23.7 | 24.2 | 9.06 | 2.613 |
| MP1 diode (uS) | 3.18 | 3.16 | 3.17 | 1.002 |
| gp1 at PGC (uS) | 3.2 | 3.19 | 3.18 | 1.006 |
| k2, gm of MP2 (uS) | 4.27 | 4.25 | 4.27 | 1.0 |
| k3, gm of MP3 (uS) | 4.28 | 4.25 | 4.28 | 1.0 |
| gms, gm of MNS (uS) | 2.67 | 2.64 | 2.69 | 0.992 |
| 1/R_C (nS) | 674.5 | 674.5 | 679.0 | 0.993 |
| gds of MP3 (nS) | 3.5 | 3.47 | 3.78 | 0.928 |
| grct at RCT (nS) | 678.0 | 678.0 | 682.8 | 0.993 |
| gds of MP2 (nS) | 3.51 | 3.48 | 4.11 | 0.853 |
| gds of MNS (nS) | 47.2 | 46.4 | 48 | 0.984 |
| gsd at SD, channels (nS) | 50.7 | 49.8 | 52.1 | 0.974 |
| MC gate on SD (nS) | - | - | 16.8 | - |
| pull-up gates on SD (nS) | - | - | 1.39 | - |
| gate conductance on SD, with MI (nS) | - | - | 18.2 | - |
| gate conductance on PGC (nS) | - | - | 0.297 | - |
| gate conductance on RCT (nS) | - | - | 0.164 | - |

### ss_cold

Loop point, ketsi / ngspice: V(SD) 481.7 / 484.5 mV, V(RCT) 415.9 / 416.6 mV, V(PGC) 424.1 / 424.0 mV, I_C 256.9 / 259.7 nA. Gain at 1 Hz: ketsi 185.0, with ngspice's gate conductance 172.6, ctat_loop 177.4.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 1.97 | 2 | 2.07 | 0.952 |
| gds of MN1 stack at PGC (nS) | 42.8 | 43.7 | 17.1 | 2.498 |
| MP1 diode (uS) | 4.08 | 4.08 | 4.09 | 0.996 |
| gp1 at PGC (uS) | 4.12 | 4.13 | 4.11 | 1.002 |
| k2, gm of MP2 (uS) | 5.42 | 5.43 | 5.43 | 0.997 |
| k3, gm of MP3 (uS) | 5.43 | 5.44 | 5.45 | 0.996 |
| gms, gm of MNS (uS) | 3.43 | 3.46 | 3.49 | 0.985 |
| 1/R_C (nS) | 617.7 | 617.7 | 623.2 | 0.991 |
| gds of MP3 (nS) | 5.75 | 5.76 | 10 | 0.574 |
| grct at RCT (nS) | 623.4 | 623.4 | 633.2 | 0.984 |
| gds of MP2 (nS) | 5.76 | 5.78 | 11.8 | 0.489 |
| gds of MNS (nS) | 57.5 | 57.8 | 53.4 | 1.079 |
| gsd at SD, channels (nS) | 63.3 | 63.6 | 65.1 | 0.972 |
| MC gate on SD (nS) | - | - | 4.48 | - |
| pull-up gates on SD (nS) | - | - | 0.0462 | - |
| gate conductance on SD, with MI (nS) | - | - | 4.53 | - |
| gate conductance on PGC (nS) | - | - | 0.171 | - |
| gate conductance on RCT (nS) | - | - | 0.0494 | - |

### ff_hot

Loop point, ketsi / ngspice: V(SD) 295.3 / 298.5 mV, V(RCT) 232.6 / 227.5 mV, V(PGC) 1066.3 / 1067.8 mV, I_C 171.6 / 167.8 nA. Gain at 1 Hz: ketsi 38.1, with ngspice's gate conductance 15.5, ctat_loop 16.1.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 1 | 1.02 | 1.01 | 0.99 |
| gds of MN1 stack at PGC (nS) | 13.7 | 13.9 | 5 | 2.745 |
| MP1 diode (uS) | 2.07 | 2.03 | 2.02 | 1.022 |
| gp1 at PGC (uS) | 2.08 | 2.04 | 2.03 | 1.027 |
| k2, gm of MP2 (uS) | 2.78 | 2.72 | 2.74 | 1.015 |
| k3, gm of MP3 (uS) | 2.78 | 2.73 | 2.74 | 1.015 |
| gms, gm of MNS (uS) | 1.7 | 1.65 | 1.67 | 1.016 |
| 1/R_C (nS) | 737.7 | 737.7 | 739.3 | 0.998 |
| gds of MP3 (nS) | 1.27 | 1.23 | 1.91 | 0.665 |
| grct at RCT (nS) | 739.0 | 738.9 | 741.2 | 0.997 |
| gds of MP2 (nS) | 1.27 | 1.23 | 2.01 | 0.631 |
| gds of MNS (nS) | 44.4 | 41.8 | 38.1 | 1.166 |
| gsd at SD, channels (nS) | 45.6 | 43.1 | 40.1 | 1.139 |
| MC gate on SD (nS) | - | - | 56.2 | - |
| pull-up gates on SD (nS) | - | - | 10.2 | - |
| gate conductance on SD, with MI (nS) | - | - | 66.5 | - |
| gate conductance on PGC (nS) | - | - | 0.547 | - |
| gate conductance on RCT (nS) | - | - | 0.457 | - |

### ss_cold_rbcs

Loop point, ketsi / ngspice: V(SD) 507.1 / 508.9 mV, V(RCT) 434.5 / 435.2 mV, V(PGC) 412.2 / 411.8 mV, I_C 327.4 / 331.5 nA. Gain at 1 Hz: ketsi 167.2, with ngspice's gate conductance 155.9, ctat_loop 160.8.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 2.25 | 2.27 | 2.38 | 0.946 |
| gds of MN1 stack at PGC (nS) | 51.5 | 52.2 | 21.2 | 2.432 |
| MP1 diode (uS) | 4.78 | 4.8 | 4.81 | 0.994 |
| gp1 at PGC (uS) | 4.83 | 4.85 | 4.83 | 1.0 |
| k2, gm of MP2 (uS) | 6.35 | 6.37 | 6.37 | 0.996 |
| k3, gm of MP3 (uS) | 6.36 | 6.38 | 6.39 | 0.995 |
| gms, gm of MNS (uS) | 3.96 | 3.98 | 4.04 | 0.981 |
| 1/R_C (nS) | 753.5 | 753.5 | 761.7 | 0.989 |
| gds of MP3 (nS) | 7.71 | 7.76 | 13.4 | 0.576 |
| grct at RCT (nS) | 761.2 | 761.2 | 775.1 | 0.982 |
| gds of MP2 (nS) | 7.72 | 7.78 | 16.2 | 0.477 |
| gds of MNS (nS) | 67 | 67.3 | 61 | 1.097 |
| gsd at SD, channels (nS) | 74.7 | 75.1 | 77.2 | 0.967 |
| MC gate on SD (nS) | - | - | 5.4 | - |
| pull-up gates on SD (nS) | - | - | 0.026 | - |
| gate conductance on SD, with MI (nS) | - | - | 5.42 | - |
| gate conductance on PGC (nS) | - | - | 0.188 | - |
| gate conductance on RCT (nS) | - | - | 0.0563 | - |

### ff_hot_lv_rwcs

Loop point, ketsi / ngspice: V(SD) 260.2 / 260.1 mV, V(RCT) 200.6 / 194.0 mV, V(PGC) 666.8 / 668.7 mV, I_C 121.1 / 117.1 nA. Gain at 1 Hz: ketsi 33.2, with ngspice's gate conductance 16.2, ctat_loop 16.8.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 0.81 | 0.809 | 0.811 | 0.998 |
| gds of MN1 stack at PGC (nS) | 14.3 | 14.3 | 5.51 | 2.595 |
| MP1 diode (uS) | 1.58 | 1.54 | 1.53 | 1.03 |
| gp1 at PGC (uS) | 1.59 | 1.55 | 1.54 | 1.036 |
| k2, gm of MP2 (uS) | 2.11 | 2.06 | 2.07 | 1.023 |
| k3, gm of MP3 (uS) | 2.11 | 2.06 | 2.07 | 1.022 |
| gms, gm of MNS (uS) | 1.36 | 1.29 | 1.31 | 1.034 |
| 1/R_C (nS) | 603.9 | 603.9 | 604.9 | 0.998 |
| gds of MP3 (nS) | 0.772 | 0.735 | 1.91 | 0.405 |
| grct at RCT (nS) | 604.6 | 604.6 | 606.8 | 0.996 |
| gds of MP2 (nS) | 0.773 | 0.736 | 2.06 | 0.374 |
| gds of MNS (nS) | 39.6 | 37 | 31.1 | 1.272 |
| gsd at SD, channels (nS) | 40.4 | 37.7 | 33.2 | 1.217 |
| MC gate on SD (nS) | - | - | 39.5 | - |
| pull-up gates on SD (nS) | - | - | 2.86 | - |
| gate conductance on SD, with MI (nS) | - | - | 42.5 | - |
| gate conductance on PGC (nS) | - | - | 0.422 | - |
| gate conductance on RCT (nS) | - | - | 0.337 | - |

### sf_cold_lv

Loop point, ketsi / ngspice: V(SD) 459.4 / 462.9 mV, V(RCT) 396.5 / 397.1 mV, V(PGC) 497.7 / 497.0 mV, I_C 269.1 / 272.3 nA. Gain at 1 Hz: ketsi 172.9, with ngspice's gate conductance 154.3, ctat_loop 157.2.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 2.04 | 2.08 | 2.14 | 0.954 |
| gds of MN1 stack at PGC (nS) | 41.1 | 42.2 | 16 | 2.575 |
| MP1 diode (uS) | 4.24 | 4.28 | 4.26 | 0.996 |
| gp1 at PGC (uS) | 4.28 | 4.32 | 4.27 | 1.002 |
| k2, gm of MP2 (uS) | 5.65 | 5.7 | 5.67 | 0.997 |
| k3, gm of MP3 (uS) | 5.66 | 5.71 | 5.69 | 0.996 |
| gms, gm of MNS (uS) | 3.56 | 3.58 | 3.62 | 0.985 |
| 1/R_C (nS) | 678.8 | 678.8 | 685.6 | 0.99 |
| gds of MP3 (nS) | 6 | 6.1 | 10.1 | 0.595 |
| grct at RCT (nS) | 684.8 | 684.9 | 695.6 | 0.984 |
| gds of MP2 (nS) | 6.01 | 6.11 | 11.7 | 0.513 |
| gds of MNS (nS) | 59.7 | 59.9 | 56.6 | 1.055 |
| gsd at SD, channels (nS) | 65.7 | 66 | 68.3 | 0.962 |
| MC gate on SD (nS) | - | - | 7.62 | - |
| pull-up gates on SD (nS) | - | - | 0.296 | - |
| gate conductance on SD, with MI (nS) | - | - | 7.91 | - |
| gate conductance on PGC (nS) | - | - | 0.38 | - |
| gate conductance on RCT (nS) | - | - | 0.085 | - |

### fs_cold_lv

Loop point, ketsi / ngspice: V(SD) 396.6 / 399.9 mV, V(RCT) 340.6 / 340.9 mV, V(PGC) 453.8 / 453.6 mV, I_C 231.2 / 233.7 nA. Gain at 1 Hz: ketsi 159.3, with ngspice's gate conductance 122.5, ctat_loop 123.4.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 1.91 | 1.95 | 1.99 | 0.958 |
| gds of MN1 stack at PGC (nS) | 37.8 | 38.8 | 14.9 | 2.538 |
| MP1 diode (uS) | 3.8 | 3.81 | 3.82 | 0.996 |
| gp1 at PGC (uS) | 3.84 | 3.85 | 3.83 | 1.002 |
| k2, gm of MP2 (uS) | 5.08 | 5.09 | 5.09 | 0.997 |
| k3, gm of MP3 (uS) | 5.08 | 5.1 | 5.1 | 0.996 |
| gms, gm of MNS (uS) | 3.31 | 3.32 | 3.34 | 0.991 |
| 1/R_C (nS) | 678.8 | 678.8 | 685.6 | 0.99 |
| gds of MP3 (nS) | 5.01 | 5.03 | 7.67 | 0.653 |
| grct at RCT (nS) | 683.9 | 683.9 | 693.2 | 0.986 |
| gds of MP2 (nS) | 5.02 | 5.04 | 8.63 | 0.581 |
| gds of MNS (nS) | 55.9 | 55.9 | 55.1 | 1.013 |
| gsd at SD, channels (nS) | 60.9 | 60.9 | 63.8 | 0.955 |
| MC gate on SD (nS) | - | - | 18.1 | - |
| pull-up gates on SD (nS) | - | - | 0.2 | - |
| gate conductance on SD, with MI (nS) | - | - | 18.3 | - |
| gate conductance on PGC (nS) | - | - | 0.215 | - |
| gate conductance on RCT (nS) | - | - | 0.203 | - |

### sf_hot

Loop point, ketsi / ngspice: V(SD) 401.3 / 404.9 mV, V(RCT) 323.5 / 321.0 mV, V(PGC) 1024.7 / 1025.6 mV, I_C 214.9 / 213.2 nA. Gain at 1 Hz: ketsi 66.0, with ngspice's gate conductance 44.7, ctat_loop 46.6.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 1.11 | 1.13 | 1.14 | 0.976 |
| gds of MN1 stack at PGC (nS) | 16.1 | 16.4 | 6.42 | 2.512 |
| MP1 diode (uS) | 2.43 | 2.41 | 2.41 | 1.01 |
| gp1 at PGC (uS) | 2.45 | 2.42 | 2.42 | 1.014 |
| k2, gm of MP2 (uS) | 3.27 | 3.23 | 3.25 | 1.004 |
| k3, gm of MP3 (uS) | 3.27 | 3.24 | 3.25 | 1.004 |
| gms, gm of MNS (uS) | 1.91 | 1.89 | 1.92 | 0.995 |
| 1/R_C (nS) | 664.1 | 664.1 | 665.3 | 0.998 |
| gds of MP3 (nS) | 1.74 | 1.71 | 2.58 | 0.676 |
| grct at RCT (nS) | 665.9 | 665.8 | 667.9 | 0.997 |
| gds of MP2 (nS) | 1.74 | 1.71 | 2.78 | 0.626 |
| gds of MNS (nS) | 40.4 | 39.6 | 39 | 1.037 |
| gsd at SD, channels (nS) | 42.1 | 41.3 | 41.8 | 1.009 |
| MC gate on SD (nS) | - | - | 15.5 | - |
| pull-up gates on SD (nS) | - | - | 4.62 | - |
| gate conductance on SD, with MI (nS) | - | - | 20.1 | - |
| gate conductance on PGC (nS) | - | - | 0.396 | - |
| gate conductance on RCT (nS) | - | - | 0.122 | - |

### fs_hot

Loop point, ketsi / ngspice: V(SD) 318.4 / 321.5 mV, V(RCT) 252.7 / 247.9 mV, V(PGC) 987.9 / 989.8 mV, I_C 167.8 / 164.6 nA. Gain at 1 Hz: ketsi 47.6, with ngspice's gate conductance 25.7, ctat_loop 26.7.

| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |
|---|---|---|---|---|
| gm1, MN1 stack gate (uS) | 0.979 | 0.993 | 0.993 | 0.986 |
| gds of MN1 stack at PGC (nS) | 14.1 | 14.4 | 5.32 | 2.658 |
| MP1 diode (uS) | 2 | 1.96 | 1.97 | 1.018 |
| gp1 at PGC (uS) | 2.02 | 1.97 | 1.97 | 1.022 |
| k2, gm of MP2 (uS) | 2.69 | 2.62 | 2.66 | 1.013 |
| k3, gm of MP3 (uS) | 2.69 | 2.63 | 2.66 | 1.012 |
| gms, gm of MNS (uS) | 1.67 | 1.62 | 1.64 | 1.015 |
| 1/R_C (nS) | 664.1 | 664.1 | 665.3 | 0.998 |
| gds of MP3 (nS) | 1.2 | 1.14 | 1.86 | 0.642 |
| grct at RCT (nS) | 665.3 | 665.3 | 667.2 | 0.997 |
| gds of MP2 (nS) | 1.2 | 1.14 | 1.98 | 0.606 |
| gds of MNS (nS) | 40 | 38.2 | 36.2 | 1.107 |
| gsd at SD, channels (nS) | 41.2 | 39.4 | 38.1 | 1.081 |
| MC gate on SD (nS) | - | - | 32.9 | - |
| pull-up gates on SD (nS) | - | - | 2.13 | - |
| gate conductance on SD, with MI (nS) | - | - | 35.1 | - |
| gate conductance on PGC (nS) | - | - | 0.153 | - |
| gate conductance on RCT (nS) | - | - | 0.268 | - |

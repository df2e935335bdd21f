# The ketsi transistor model

ketsi sizes with the unified current-control model (UICM) of "Amplifier Topologies for Ultra Low Voltage Applications", section 1.3, with a drain term added for the lv devices of SG13G2. The code is ketsi/model.tcl, and `ketsi device` prints one operating point from a parameter file.

## Equations

Every voltage is referred to the bulk before the model sees it, so a source-bulk voltage enters through V_S and V_D and needs no separate body-effect term. For an operating point we first solve for the pinch-off voltage V_P and then invert eq. 1.1 once for the source and once for the drain.

| Quantity | Expression |
|---|---|
| Pinch-off voltage | V_P n(V_P) = V_G - V_T0 + sigma V_DS |
| Slope factor | n(V_P) = 1 + gamma / (2 sqrt(phi_0 + V_P)) + k_n (T - T_nom) |
| Inversion levels (eq. 1.1) | (V_P - V_S(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1) |
| Drain current | I_D = I_S (i_f - i_r)(1 + V_DS / V_A), I_S = I_SQ W / L |
| Source and drain transconductance (eq. 1.2a) | g_ms(d) = (2 I_S / phi_t)(sqrt(1 + i_f(r)) - 1)(1 + V_DS / V_A) |
| Gate transconductance (eq. 1.2b) | g_mg = (g_ms - g_md) / n |
| gm/ID | 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))) |
| Thermal voltage (eq. 5.3a) | phi_t = kT/q |

The gm/ID line follows from the two above it, because i_f - i_r factors into (sqrt(1 + i_f) - sqrt(1 + i_r))(sqrt(1 + i_f) + sqrt(1 + i_r)). We use the closed form since it keeps its limit at V_DS = 0, where I_D and g_mg both vanish. In saturation it is the familiar 2 / (n phi_t (sqrt(1 + i_f) + 1)), which gives 1/(n phi_t) in weak inversion and 2/(3 n phi_t) at i_f = 3.

Eq. 1.1 is inverted by Newton iteration on y = sqrt(1 + i) - 1. Working on y rather than on sqrt(1 + i) itself keeps the digits of a weak-inversion level, where y is near i/2 and 1 + y would round it away. The residual is concave in y, so once a step lands below the root the iteration climbs to it without overshooting. It converges in under 20 steps from i = 1e-6 to 1e4 (test level-roundtrip), and a run that does not converge in 50 steps is an error. V_P n(V_P) rises monotonically from minus infinity at V_P = -phi_0, so its Newton iteration is bracketed by bisection.

A PMOS is evaluated as an NMOS with every bulk-referred voltage negated, and its drain current is negated back, so both devices share one code path. Where the drain lies below the source the two are swapped and the current reversed.

## Laws in temperature, length and width

Temperature enters through phi_t and the coefficients below, never through a table per temperature. T_nom is the file's tnom (27 °C) and T in the power law is in kelvin.

| Parameter | Law |
|---|---|
| V_T0 | vt0 + dvt_w (1/W - 1) + kvt (T - T_nom) |
| I_SQ | isq (1 + disq_w (1/W - 1)) (T / T_nom)^(2 - amu) |
| n | 1 + gamma / (2 sqrt(phi0 + V_P)) + kn (T - T_nom) |
| sigma | sigma + ksigma (T - T_nom) |
| V_A | va + kva (T - T_nom) |

Each fitted length has its own record. Between two fitted lengths every parameter is interpolated linearly in ln L, except isq and va, which are positive and change by large factors over the range, so they are interpolated in ln isq and ln va. The width terms (W in um, referred to 1 um) carry the narrow-width effect, where at equal current density V_GS is 0.139 V at W = 1 um and 0.108 V at W = 10 um. A request outside the fitted range of L, W, T, V_DS or V_SB is refused with the range in the message, never extrapolated. A forward-biased source (V_SB below zero) is outside every fitted range.

## Resistors

R = R_sh (L / W_eff)(1 + tc1 dT + tc2 dT^2) + R_end, with W_eff = W - dw and dT = T - T_nom. The end resistance of both contacts scales with the width, so the file gives rend in ohm um and the model takes R_end = rend / W_eff. The code is ketsi/resistor.tcl, and `ketsi resistor` prints one value.

## Parameter files

A parameter file is a Tcl script of four commands, read in a safe interpreter that knows only those four. Anything else in the file, a Tcl command included, is refused with its line number and never runs. Units are V, A, um and °C.

```
kit ihp-sg13g2
tnom 27
mos sg13_lv_nmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        1 {vt0 0.35 kvt -1e-3 isq 4e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
    }
}
resistor rppd res_typ {
    range {l {1 100} w {0.5 4} temp {-40 125}}
    rsh 260 dw -0.006 rend 70 tc1 170e-6 tc2 0.4e-6
}
```

The kit must be one that ketsi knows (ketsi/kit.tcl), and every device, resistor and corner must belong to it. A missing key, an unknown key, a value that is not a decimal number, a range that runs backwards, a non-positive isq, va or phi0, a negative gamma, or a device and corner given twice fails the whole file. The fitted file for the kit, model/sg13g2.tcl, is written by the extraction step and does not exist yet. The tests use tests/cases/model_hand.tcl, whose values are chosen for hand calculation and are not fitted to the kit.

## Hand checks

tests/model.test holds the model against values worked out by hand from tests/cases/model_hand.tcl. At V_P = 0.2 V the file gives phi_0 + V_P = 1, so n = 1 + gamma/2 = 1.2 exactly, and a gate at V_T0 + 1.2 x 0.2 V with the source at 0.2 V puts the device at i_f = 3.

| Test | Hand value |
|---|---|
| phit-hot | phi_t at 125 °C is 34.31 mV |
| eq11-if3, level-if3 | at i_f = 3 eq. 1.1 gives V_P = V_S, and back |
| level-roundtrip | the inversion round-trips from i_f = 1e-6 to 1e4 within 1e-9, in under 20 steps |
| device-if3 | i_f = 3, V_P = 0.2 V, n = 1.2 and I_D = 3 I_S = 1.2 uA |
| gmid-if3 | gm/ID = 2/(3 x 1.2 x 25.865 mV) = 21.479 /V |
| gmid-weak | gm/ID = 1/(n phi_t) within 1e-4 at i_f = 2.5e-4 |
| gmg-zero-vds | g_mg and I_D are zero at V_DS = 0, and gm/ID keeps its limit 1/(2 n phi_t) |
| temperature-laws | at 125 °C, V_T0 = 0.252 V and I_S = 460.70 nA |
| length-law, width-law | halfway in ln L, V_T0 halfway and I_SQ the geometric mean; at W = 0.5 um, V_T0 + 10 mV |
| drain-terms | sigma V_DS shifts V_P and I_D scales by 1 + V_DS/V_A |
| pmos-mirror | an NMOS and its mirrored PMOS give equal and opposite currents and equal g_mg |
| resistor-hand | rppd of 0.5/62.5 um at 125 °C is 32911.4 ohm |

Each range limit has a case just inside that passes and one just past that fails. tests/cli.test runs bin/ketsi on bad input (an unknown device, a model file for the made-up kit nokit, a garbled file, values out of range, characterisation without PDK_ROOT) and checks that each prints one clear line, exits 1 and writes nothing.

## Characterisation

The model is fitted to ngspice runs of the kit's own devices, and `ketsi characterise` (ketsi/char.tcl, `make char`) makes those runs. The benches are xschem schematics in char/, one for each extraction step and each device, netlisted once per run of the command into build/char/netlist/. The grid lives in char/grid.tcl, which the runner reads.

| Bench | Schematics | Circuit | Grid |
|---|---|---|---|
| gmid (step 1) | gmid_nmos, gmid_pmos | drain at the far rail, source and bulk at the near rail, V_GS swept from -0.3 V to 1.2 V in 2 mV | fit L x W, at -40, 27 and 125 °C |
| cd (step 2) | cd_nmos, cd_pmos | common drain, source fed with 3 I_S from step 1, gate swept 0 to 1.2 V in 2 mV, so V_S traces V_P(V_G) | fit L x W x T |
| vds (step 3) | vds_nmos, vds_pmos | three devices with their gates at 0.1, 3 and 30 I_S from step 1, V_DS swept 0 to 1.32 V in 5 mV | fit L x W x T |
| holdout | holdout_nmos, holdout_pmos | a diode, a drain at V_S + V_DD/2 and one at V_S + V_DD, the source V_SB off the bulk, V_GS swept from -0.3 V to 1.2 V in 5 mV | 11 held-out geometries, -25, 27, 60 and 100 °C, V_SB of 0, 0.2 and 0.4 V |
| res | res | rppd and rhigh with 0.2 V across and the body at 0, temperature swept from -40 to 125 °C in 5 °C | W 0.5, 1, 2, 4 x L 2, 10, 50 um fitted, W 0.8, 3 x L 5, 25 um held out, at res_typ, res_bcs and res_wcs |
| mc | mc_nmos, mc_pmos | ten repeated devices at mos_tt_mismatch, 27 °C, V_GS swept 0 to 1.2 V in 10 mV | W = L = 1, 3 and 8 um, four fixed seeds each |

The fit set is L of 0.13, 0.3, 1, 3 and 10 um by W of 0.5, 1, 4 and 10 um. The held-out geometries are W of 2 and 6 um at L of 0.5, 2 and 5 um, the same lengths at W = 1 um, and L = 1 um at W of 2 and 6 um. Every MOS bench runs at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, and the temperatures of a run are looped inside its control block. The cd and vds benches need I_S and the gate voltages from step 1, so they run in a second stage after the gm/ID tables are read.

Step 1 reads the channel current of the device's own operating point (ich) and its slope against the gate drive (gmch), not the terminal current and the device's gm. The drain junction and GIDL leak into the latter, and on a 1/10 PMOS at tt and 125 °C they pull the gm/ID plateau from 23.4 /V to 21.2 /V and raise I_S by 44 %. I_S is then I_D/3 where gm/ID has fallen to 2/3 of its greatest value, interpolated in ln I_D. At 3 I_S the device's gm and gmch agree within 1 % (test char-kit-slope).

Each run has its own folder under build/char/runs/ with a copy of the kit's .spiceinit, an include with the corner library and the run's values, and a driver deck that sets the seed with `setseed` before it sources the bench. That is the only order in which the kit's agauss mismatch repeats from run to run. ngspice ignores OMP_NUM_THREADS and starts two threads of its own, which stalled parallel runs for minutes, so the driver sets num_threads to 1. A run that exits non-zero, logs an error, writes a short or non-numeric output, or outlasts its guard of 300 s fails the whole command, which starts no more runs, waits for those under way and names the failed run's log.

The results are plain tables under build/char/BENCH/, one for each geometry, temperature, drain mode, V_SB and seed. The first line says that `ketsi characterise` wrote the file, the header lines give the bench, kit, device, polarity, corner, W, L, temperature and whatever else applies, then the units and the column names. Voltages are absolute terminal voltages, so ketsi refers them to the bulk itself, and id is the current into the drain (negative for a PMOS). build/char/index.txt lists every table with its header.

| Bench | Runs |
|---|---|
| gmid | 200 |
| holdout | 110 |
| res | 48 |
| mc | 24 |
| cd | 200 |
| vds | 200 |
| Total | 782 |

`make char JOBS=8` on a clean clone at 3d74137 ran the 782 runs in 33.4 s and wrote 7080 tables. `make char JOBS=2` on the same 8-core machine took 100.5 s, and an earlier run at d6918cd took 133.2 s, so the figure moves by about a third with the load of the machine. A lookup table of the usual kind was estimated at about 12 min for two devices, five corners and three temperatures, so the grid takes between a fifth and a seventh of that on two workers, not the tenth that was aimed for. Every run holds one geometry, and most of its time goes into starting ngspice and loading the models. A run that holds every geometry of one device and corner would cut that, and is not built yet.

## Planted faults

Two patches in tests/faults/ break the model on purpose. signoff's faults check applies each to a copy of the project and runs `tclsh tests/model.test`, which must fail and print the named test.

| Fault | Patch | Caught by |
|---|---|---|
| gmid_denominator | (sqrt(1 + i_f) - 1) in the gm/ID denominator | gmid-if3, gmid-weak, gmid-strong, gmg-zero-vds |
| phit_frozen | phi_t held at 300.15 K | phit-hot, phit-cold, temperature-laws |

The held-out proof of the fitted model will add its own catch of both.

# The ketsi transistor model

ketsi sizes with the unified current-control model (UICM) of "Amplifier Topologies for Ultra Low Voltage Applications", section 1.3, with a drain term added for the lv devices of SG13G2. The code is ketsi/model.tcl, and `ketsi device` prints one operating point from a parameter file.

## Equations

Every voltage is referred to the bulk before the model sees it. The threshold moves with the source-bulk voltage through a body term, and the pinch-off voltage V_P then follows from the source-referred gate drive. eq. 1.1 is inverted once for the source and once for the drain.

| Quantity | Expression |
|---|---|
| Threshold | V_T = V_T0 + gamma (sqrt(phi_0 + V_SB) - sqrt(phi_0)) |
| Slope factor | n = n0 + (gamma / 2)(1 / sqrt(phi_0 + V_SB) - 1 / sqrt(phi_0)) + k_n (T - T_nom) + k_n2 (T - T_nom)^2 |
| Pinch-off voltage | V_P = V_S + (V_GS - V_T + (sigma + dsigma_b V_SB) E(V_DS)) / n |
| Barrier lowering | E(V_DS) = V_knee ln(1 + V_DS / V_knee) |
| Inversion levels (eq. 1.1) | (V_P - V_S(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1) |
| Mobility term | D = 1 + theta phi_t (q_f + q_r), q = sqrt(1 + i) - 1 |
| Drain current | I_D = I_S (i_f - i_r)(1 + V_DS / V_A) / D, I_S = I_SQ W / L |
| Source and drain transconductance (eq. 1.2a) | g_ms(d) = (2 I_S / phi_t) q_f(r) (1 + V_DS / V_A) / D, less (more) the part of dD |
| Gate transconductance (eq. 1.2b) | g_mg = (g_ms - g_md) / n |
| gm/ID | (2 / (phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))) - theta (q_f / (1 + q_f) + q_r / (1 + q_r)) / D) / n |
| Thermal voltage (eq. 5.3a) | phi_t = kT/q |

With theta = 0 the gm/ID line is the thesis's 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))), which follows from eq. 1.2a and 1.2b because i_f - i_r factors into (sqrt(1 + i_f) - sqrt(1 + i_r))(sqrt(1 + i_f) + sqrt(1 + i_r)). We use the closed form since it keeps its limit at V_DS = 0, where I_D and g_mg both vanish. In saturation it gives 1/(n phi_t) in weak inversion and 2/(3 n phi_t) at i_f = 3.

Three terms go beyond the thesis's equations, each because the kit's devices need it. The figures below come from trial fits made while the model was built, with the term left out. They were not kept as runs.

- The drain term. sigma V_DS alone bends too little. A 1/1 NMOS at tt, 27 °C and 0.1 I_S carries 10.1 nA at V_DS = 0.2 V and 20.4 nA at 1.2 V, and the slope of ln I_D falls from 1.09 /V to 0.44 /V over that range. E(V_DS) is sigma V_DS below the knee and bends over above it. On that device the worst error of the drain sweep at 0.1 I_S fell from 6.9 % to 1.0 % and that at 30 I_S from 3.0 % to 1.1 %. The sweep at 3 I_S keeps up to 5 % at V_DS = 0.2 V.
- Two slope factors. The gate factor of the weak-inversion plateau 1/(n phi_t) is 1.22 on that device, while the common-drain trace moves V_S by 1/1.14 of V_G. In the thesis's model both are the same n. One n can't carry both here, so the slope factor n0 is read from the plateau and the body term from the trace. With a single n taken from the trace, gm/ID came out 7 to 9 % high at every level and I_D about 30 % low at 0.1 I_S (W/L = 2/2 um, tt, 27 °C).
- The mobility term. It vanishes in weak inversion and is about theta (V_P - V_S) in strong inversion. Without it a PMOS at 100 I_S carried up to 24 % more current than ngspice and showed up to 19 % more gm/ID.

Eq. 1.1 is inverted by Newton iteration on y = sqrt(1 + i) - 1. Working on y rather than on sqrt(1 + i) itself keeps the digits of a weak-inversion level, where y is near i/2 and 1 + y would round it away. The residual is concave in y, so once a step lands below the root the iteration climbs to it without overshooting. It converges in under 20 steps from i = 1e-6 to 1e4 (test level-roundtrip), and a run that does not converge in 50 steps is an error.

A PMOS is evaluated as an NMOS with every bulk-referred voltage negated, and its drain current is negated back, so both devices share one code path. Where the drain lies below the source the two are swapped and the current reversed.

## Laws in temperature, length and width

Temperature enters through phi_t and the coefficients below, never through a table per temperature. T_nom is the file's tnom (27 °C), T in the power law is in kelvin, and W is in um.

| Parameter | Law, with x = ln W, d = T - T_nom and t = ln(T / T_nom) |
|---|---|
| V_T0 | vt0 + dvt_w x + dvt_w2 x^2 + kvt d + kvt2 d^2 + kvt_w x d |
| I_SQ | isq exp(disq_w x + disq_w2 x^2 + (2 - amu) t + kisq2 t^2 + kisq_w x t) |
| gamma | gamma + kgamma d + dgamma_w x + dgamma_w2 x^2 |
| n | n0 + body slope + kn d + kn2 d^2 |
| sigma | sigma + ksigma d, and dsigma_b + kdsigma_b d per volt of V_SB |
| V_knee | knee exp(kknee d) |
| V_A | va exp(kva d) |
| theta | theta + ktheta d + ktheta2 d^2 |

Each fitted length has its own record. Between the fitted lengths every parameter follows a shape-preserving cubic in ln L through all of them (Fritsch and Carlson's tangents, the end secants at the ends), taken in the logarithm for isq, va and knee. With a straight line between two neighbours, an NMOS at L = 0.5 um carried 20 to 28 % less current than ngspice in weak inversion in a trial fit, because V_T0 falls steeply from 0.13 to 0.3 um and flattens above 1 um. The width law is a quadratic in ln W because V_T0 is nearly flat from W = 0.5 to 1 um and falls by 35 mV from 1 to 10 um (L = 1 um NMOS at tt, first trial fit), which no law in 1/W follows. The terms in d^2, t^2 and the cross terms in x d and x t come from the study of the temperature slope below, each with the figure that asked for it.

A request outside the fitted range of L, W, T, V_DS or V_SB is refused with the range in the message, never extrapolated. A forward-biased source (V_SB below zero) is outside every fitted range.

## Gate current

Direct tunnelling through the thin gate oxide reaches nA at 125 °C. A 10/10 um NMOS at ff draws 0.6 nA at V_GS = 0.3 V and 3.8 nA at 0.5 V from its gate, and the MOS capacitor on the CTAT loop's sensing drain carries nine such units. ketsi carries this current as a law of its own, `gate DEVICE CORNER {...}` in the parameter file, beside the drain-current record. In NMOS sense, with source and drain ordered so that V_DS >= 0,

I_G = k(W, L, V_GS) [R(V_GS, V_DS) (W L a(V_GS) + L c(V_GS)) + W beta(V_GS) + W beta(V_GD)]

Here a is the channel current per gate area and c a correction per unit length of the channel's side edges. beta is the current of one overlap edge per unit width, a function of that edge's own gate voltage, which turns negative below V_GD = 0. The channel's share of the current falls with V_DS as R, from 1 at V_DS = 0 to 0.3 to 0.45 in saturation, because the channel leaves the gate near the drain. The channel part goes to the drain by the share s(V_GS, V_DS) (0.5 at V_DS = 0) and to the source by the rest, and each overlap current goes to its own terminal. The kit's PSP model sends at most 1e-8 of the gate current to the bulk over the whole grid, so the law sends none there. k is the geometry correction below.

a, c and beta are shape-preserving cubics through their nodes, taken in asinh(J / 1e-16 A), which is the logarithm for any current of interest and stays defined where beta changes sign. Below the first node at 0.04 V the densities fall linearly to zero. R and s are cubics in V_DS on each of eight V_GS nodes and straight lines in V_GS between them. Every node value has a parabola in T about 27 °C. The law ignores V_SB. A request outside its fitted range (W 0.5 to 20 um, L 1 to 10 um, -40 to 125 °C, V_GS 0 to 1.32 V, V_DS 0 to 1.32 V) is refused, as for the drain current. `ketsi device` prints the gate current and its split beside the drain current.

The three terms alone do not follow the NMOS below about 0.3 V. At 0.2 V and 27 °C they left the fit geometries 11 to 26 % off and the held-out 2/5 and 4/4 um devices 40 and 35 % high, because the narrow and short devices' thresholds move the channel density. So the law also carries, at each fit geometry and channel node, the logarithm of the measured current at V_DS = 0 over what the terms give, and k takes it between the fit geometries bilinearly in ln W and ln L. At the fit geometries the law is then exact at V_DS = 0. The gate proof on the same tables gave 211 misses with the law of commit 1e660a3, without the correction, and 106 with the corrected law of commit 5a3a08c.

### Bench and fit

The gate bench (char/gate_nmos.sch, char/gate_pmos.sch) holds sixteen devices of one type and corner on one gate sweep, each gate through its own 0 V ammeter, with source and bulk at VSS (a PMOS has its gate and drain swept below them). The gate steps 0 to 1.32 V in 20 mV, at ten drain voltages from 0 to 1.32 V and at -40, -25, 0, 27, 60, 80, 100 and 125 °C, in one run a device and corner, so ten runs in all. Each device reports its gate current and the part of it that leaves by source, drain and bulk (the PSP operating-point variables ige, igs, igd and igb). The ammeter is an unknown of the solution and held to ngspice's abstol of 1 pA, so the fit requires the two readings to agree within 1 pA and 0.1 %, and takes the device's own. The same check with abstol cut to 1 fA made half of the runs stall past the 300 s guard, so it was left at the default.

The fit geometries are W of 0.5, 1, 10 and 20 um by L of 1 and 10 um, and the fit temperatures those of the drain model. At each temperature and V_GS node, a, c and beta at V_DS = 0 come from a least-squares fit over the eight geometries, each weighted by its own current. beta below zero comes from V_GS = 0, where only the drain edge conducts. R and s at each node of V_GS and V_DS come from the same geometries once the overlap currents are taken off, and the correction from the measured current over the terms. The parabola in T then goes through the five temperatures at every node. `ketsi fit` writes the gate law of each device and corner after its drain record.

### Gate-current proof

The proof takes the eight held-out geometries of the bench (2/5, 6/2, 0.75/10, 4/4, 15/3, 8/8, 3/10 and 10/3 um, among them large-area devices at V_GS of 0.2 to 0.5 V and 125 °C) at -25, 27, 60, 100 and 125 °C, V_GS of 0.2, 0.3, 0.4, 0.5, 0.8 and 1.2 V and V_DS of 0, 0.1 and 0.6 V, at every corner. ketsi's gate current lands within 20 % of ngspice's, where ngspice's exceeds 1 pA. A miss stands in signoff/pending as `ketsi:gate:POINT` with its error, under the rules of the model rows, and `make check-model` prints the summary and writes the table to build/check/gate.txt.

`make check-model` at the commit of this section gave 7200 points, of which 879 carry 1 pA or less, 6215 land and 106 miss. Every miss carries less than 12 pA and lies at V_GS = 0.2 V (96 points) or 0.3 V (10 points). 98 of them have V_DS of 0.1 or 0.6 V, where the channel's part and the drain edge's part of the current are of similar size and opposite sign (PMOS at sf, worst -116 % at 8/8 um and 125 °C, 2.4 pA). The eight misses at V_DS = 0 are NMOS at V_GS of 0.2 and 0.3 V, up to +26.5 %. The devices that the sizers count (MC at 10/10 um, the CTAT pull-ups at 0.5/10 um) are fit geometries, and at the biases of the built cells their currents are tens of pA to nA.

## The temperature slope

The summing ratio of `iref` rests on how V_GS at a held current moves with temperature, so the model must follow that slope and not only the current at each temperature. The first model, fitted at -40, 27 and 125 °C with the laws above less the new terms, put the CTAT sensing device (0.75/10 um NMOS as a diode at 250 nA, tt) 8.4 mV low at -40 °C against 27 °C, a cold slope of 0.194 against 0.319 mV/K in ngspice. The same error appeared on fitted geometries, for example -6.9 mV at -40 °C on 1/10 um at 250 nA, so it was not the width law alone.

We took the extraction apart on single geometries (study scripts outside the repository, on the tables of `make char` at b3194ed and then with five temperatures at the commit of this section). A model built from the values extracted at each temperature, with no law in between, put V_G within 0.4 mV of ngspice at 25 and 250 nA on 1/10 um as soon as V_T0 was read where the common-drain trace crosses V_S = 0. The first fit took V_T0 as the intercept of a body law fitted over the whole trace (V_S from -0.1 to 0.8 V), with one gamma and phi_0 for every temperature. That intercept moved against the gate at V_S = 0 by +1.4 mV at -40 °C and -5.2 mV at 125 °C (W = 1 um), and so carried most of the slope error. The body factor itself rises from 0.253 to 0.294 between -40 and 125 °C with phi_0 held, and the body shift at V_S = 0.4 V differs by 4.5 mV between W = 0.5 and 10 um. So V_T0 is now read at V_S = 0, and gamma has a temperature term and a quadratic in ln W. The body fit fell from 1.8 mV to 0.3 mV rms at L = 10 um.

The other laws were then fitted to the per-temperature values at five temperatures (NMOS and PMOS at tt):

| Law | Form before | Residual before | Added | Residual after |
|---|---|---|---|---|
| I_SQ over W and T, L = 1 um NMOS | power law in T | 6.9 % worst | t^2, x t | 1.2 % worst |
| I_SQ, L = 10 um NMOS | power law in T | 6.2 % worst | t^2, x t | 1.2 % worst |
| I_SQ, L = 1 um PMOS | power law in T | 1.8 % worst | t^2, x t | 0.3 % worst |
| V_T0 over W and T, L = 0.13 um NMOS | quadratic | 2.7 mV worst | x d | 2.5 mV worst |
| n from the plateau | line in T | 0.006 at 27 °C (1.207, 1.207, 1.225 at -40, 27, 125 °C) | d^2 | |
| theta, L = 1 um NMOS | line in T | 0.449, 0.295, 0.230, 0.153, 0.122 /V at -40, 0, 27, 80, 125 °C | d^2 | |

With these laws the level proof still left NMOS diodes at V_SB = 0.2 and 0.4 V up to +25 % in I_D. At V_SB = 0.4 V ketsi's current at 60 °C moved +17.5, +5.6 and +0.1 % against ngspice from a diode to V_DS = V_DD/2 and V_DD, against +5.4 to +3.6 % at V_SB = 0, so the barrier lowering grows with the body bias. The fit set had no drain sweep off the bulk, so the vdsb bench was added, and sigma gets a term in V_SB fitted from it. The term is 0.032 V/V at L = 1 um (sigma 0.077) and 0.014 at L = 10 um (sigma 0.031), NMOS at ss. V_A went negative at -40 °C on the 10 um NMOS at ss with a straight line in T over five temperatures, so V_A follows an exponential in T as the knee does.

On the sensing device the fitted model now gives V_GS(T) - V_GS(27 °C) within 0.4 mV of ngspice from -40 to 125 °C at tt (250 nA), ss (277 nA) and ff (180 nA), against 8.4, 8.9 and 7.4 mV at -40 °C before (model of this commit against a diode deck over temperature). What the slope table still misses lies elsewhere (below): the NMOS at V_SB = 0.2 and 0.4 V in weak inversion, where the slope factor n(V_SB) of the body law moves less than the kit's, and half-range slopes near 0.2 mV/K at i_f = 30, where 2.5 % is 0.3 mV over 67 K.

## Resistors

R = R_sh (L / W_eff)(1 + tc1 dT + tc2 dT^2) + R_end, with W_eff = W - dw and dT = T - T_nom. The end resistance of both contacts scales with the width, so the file gives rend in ohm um and the model takes R_end = rend / W_eff. The code is ketsi/resistor.tcl, and `ketsi resistor` prints one value.

## Parameter files

A parameter file is a Tcl script of five commands, read in a safe interpreter that knows only those five. Anything else in the file, a Tcl command included, is refused with its line number and never runs. Units are V, A, um and °C.

```
kit ihp-sg13g2
tnom 27
mos sg13_lv_nmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        1 {vt0 0.35 kvt -1e-3 kvt2 0 isq 4e-7 amu 1.5 n0 1.2833 gamma 0.2 phi0 0.16 kn 0
           sigma 0 ksigma 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0
           dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
    }
}
resistor rppd res_typ {
    range {l {1 100} w {0.5 4} temp {-40 125}}
    rsh 260 dw -0.006 rend 70 tc1 170e-6 tc2 0.4e-6
}
mismatch sg13_lv_nmos {avt 0.0045 abeta 0.0074}
```

The kit must be one that ketsi knows (ketsi/kit.tcl), and every device, resistor and corner must belong to it. A missing key, an unknown key, a value that is not a decimal number, a range that runs backwards, a non-positive isq, n0, va, knee or phi0, a negative gamma or theta, or a device and corner given twice fails the whole file. `mismatch` gives the pair coefficients A_VT in V um and A_beta as a fraction times um, once per device. The fitted file for the kit is model/sg13g2.tcl, written by `ketsi fit`. The tests use tests/cases/model_hand.tcl, whose values are chosen for hand calculation and are not fitted to the kit.

## Hand checks

tests/model.test holds the model against values worked out by hand from tests/cases/model_hand.tcl. At V_SB = 0.2 V the file gives sqrt(phi_0 + V_SB) = 0.6 against sqrt(phi_0) = 0.4, so the body term is 40 mV and n = n0 - 1/12 = 1.2, and a gate at V_S + V_T0 + 40 mV = 0.59 V puts the device at i_f = 3.

| Test | Hand value |
|---|---|
| phit-hot | phi_t at 125 °C is 34.31 mV |
| eq11-if3, level-if3 | at i_f = 3 eq. 1.1 gives V_P = V_S, and back |
| level-roundtrip | the inversion round-trips from i_f = 1e-6 to 1e4 within 1e-9, in under 20 steps |
| device-if3 | i_f = 3, V_P = 0.2 V, n = 1.2 and I_D = 3 I_S = 1.2 uA |
| body-term | 40 mV at V_SB = 0.2 V, and i_f = 3 at V_G = V_T0 with n = n0 at V_SB = 0 |
| gmid-if3 | gm/ID = 2/(3 x 1.2 x 25.865 mV) = 21.479 /V |
| gmid-weak | gm/ID = 1/(n phi_t) within 1e-4 at i_f = 2.5e-4 |
| gmg-zero-vds | g_mg and I_D are zero at V_DS = 0, and gm/ID keeps its limit 1/(2 n phi_t) |
| temperature-laws | at 125 °C, V_T0 = 0.252 V and I_S = 460.70 nA |
| slope-temperature | at 125 °C, V_T0 = 0.211604 V with kvt2 and n = 1.2196 with kn |
| length-law | halfway in ln L between 1 and 10 um, V_T0 = 0.3875 V and I_SQ = 4^(1/8) times the geometric mean |
| width-law | at W = 0.5 um, V_T0 = 0.357892 V and I_SQ = 0.956699 x 400 nA |
| drain-terms, drain-knee | sigma E(V_DS) shifts V_P, E(1.2 V) = ln 2.2 V at a knee of 1 V, and I_D scales by 1 + V_DS/V_A |
| mobility, mobility-slope | at i_f = 3 and theta = 0.5 /V, I_D = 3 I_S / (1 + 0.5 phi_t), and g_mg is the slope of I_D |
| pmos-mirror | an NMOS and its mirrored PMOS give equal and opposite currents and equal g_mg |
| resistor-hand | rppd of 0.5/62.5 um at 125 °C is 32911.4 ohm |

Each range limit has a case just inside that passes and one just past that fails. tests/cli.test runs bin/ketsi on bad input (an unknown device, a model file for the made-up kit nokit, a garbled file, values out of range, characterisation without PDK_ROOT, fit and check with wrong options or missing files) and checks that each prints one clear line, exits 1 and writes nothing.

## Characterisation

The model is fitted to ngspice runs of the kit's own devices, and `ketsi characterise` (ketsi/char.tcl, `make char`) makes those runs. The benches are xschem schematics in char/, one for each extraction step and each device, netlisted once per run of the command into build/char/netlist/. The grid lives in char/grid.tcl, which the runner reads.

| Bench | Schematics | Circuit | Grid |
|---|---|---|---|
| gmid (step 1) | gmid_nmos, gmid_pmos | drain at the far rail, source and bulk at the near rail, V_GS swept from -0.3 V to 1.2 V in 2 mV | fit L x W, at -40, 0, 27, 80 and 125 °C |
| cd (step 2) | cd_nmos, cd_pmos | common drain, source fed with 3 I_S from step 1, gate swept 0 to 1.2 V in 2 mV, so V_S traces V_P(V_G) | fit L x W x T |
| vds (step 3) | vds_nmos, vds_pmos | three devices with their gates at 0.1, 3 and 30 I_S from step 1, V_DS swept 0 to 1.32 V in 5 mV | fit L x W x T |
| vdsb (step 3) | vdsb_nmos, vdsb_pmos | the same with the source 0.4 V off the bulk; each gate is found in the run by a sweep at V_DS = V_DD for the same current | fit L x W x T |
| holdout | holdout_nmos, holdout_pmos | a diode, a drain at V_S + V_DD/2 and one at V_S + V_DD, the source V_SB off the bulk, V_GS swept from -0.3 V to 1.2 V in 5 mV | 11 held-out geometries, -25, 27, 60 and 100 °C, V_SB of 0, 0.2 and 0.4 V |
| slope | slope_nmos, slope_pmos | diodes fed from current sources, ln I per square swept over four decades from 3 nA in eight steps a decade, at every 5 °C from -40 to 125 °C and at 27 °C, V_SB of 0, 0.2 and 0.4 V | the 11 held-out geometries, W = 0.5 um at L of 0.5, 2 and 5 um, the CTAT sensing device 0.75/10 um, and for the NMOS the PTAT pair (1/10 um, one unit and eight), all in one run a device and corner |
| res | res | rppd and rhigh with 0.2 V across and the body at 0, temperature swept from -40 to 125 °C in 5 °C | W 0.5, 1, 2, 4 x L 2, 10, 50 um fitted, W 0.8, 3 x L 5, 25 um held out, at res_typ, res_bcs and res_wcs |
| mc | mc_nmos, mc_pmos | ten repeated devices at mos_tt_mismatch, 27 °C, V_GS swept 0 to 1.2 V in 10 mV | W = L = 1, 3 and 8 um, four fixed seeds each |

The fit set is L of 0.13, 0.3, 1, 3 and 10 um by W of 0.5, 1, 4 and 10 um. The held-out geometries are W of 2 and 6 um at L of 0.5, 2 and 5 um, the same lengths at W = 1 um, and L = 1 um at W of 2 and 6 um. Every MOS bench runs at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, and the temperatures of a run are looped inside its control block, so the five fit temperatures cost no more runs than three did. A run must give the same tables whatever temperature came before it in its session: test char-kit-temps runs the gm/ID, common-drain and both drain benches of the 1/0.13 um NMOS at sf (where a false solution was once seen) over -40 and 125 °C and over each alone, and requires equal tables. The cd, vds and vdsb benches need I_S and the gate voltages from step 1, so they run in a second stage after the gm/ID tables are read. The slope bench's tables hold one device, corner and V_SB each, with a row for every temperature and current.

Step 1 reads the channel current of the device's own operating point (ich) and its slope against the gate drive (gmch), not the terminal current and the device's gm. The drain junction and GIDL leak into the latter, and on a 1/10 PMOS at tt and 125 °C they pull the gm/ID plateau from 23.4 /V to 21.2 /V and raise I_S by 44 %. I_S is then I_D/3 where gm/ID has fallen to 2/3 of its greatest value, interpolated in ln I_D. At 3 I_S the device's gm and gmch agree within 1 % (test char-kit-slope).

Each run has its own folder under build/char/runs/ with a copy of the kit's .spiceinit, an include with the corner library and the run's values, and a driver deck that sets the seed with `setseed` before it sources the bench. That is the only order in which the kit's agauss mismatch repeats from run to run. ngspice ignores OMP_NUM_THREADS and starts two threads of its own, which stalled parallel runs for minutes, so the driver sets num_threads to 1. A run that exits non-zero, logs an error, writes a short or non-numeric output, or outlasts its guard of 300 s fails the whole command, which starts no more runs, waits for those under way and names the failed run's log.

The common-drain bench sets `.nodeset v(s)` near the first point of its sweep (-0.3 V for the NMOS, 1.5 V for the PMOS). Without it the 27 °C sweep of a 1/0.13 NMOS at sf, which follows the -40 °C sweep in the same run, converged to a false solution with V_S at 755 kV and a drain current of 5e58 A, in an output that was otherwise well formed. The runner now fails any run whose table holds a voltage beyond 10 V or a current beyond 1 A (test char-failed-runaway).

The results are plain tables under build/char/BENCH/, one for each geometry, temperature, drain mode, V_SB and seed. The first line says that `ketsi characterise` wrote the file, the header lines give the bench, kit, device, polarity, corner, W, L, temperature and whatever else applies, then the units and the column names. Voltages are absolute terminal voltages, so ketsi refers them to the bulk itself, and id is the current into the drain (negative for a PMOS). build/char/index.txt lists every table with its header.

| Bench | Runs |
|---|---|
| gmid | 200 |
| holdout | 110 |
| slope | 10 |
| res | 48 |
| mc | 24 |
| cd | 200 |
| vds | 200 |
| vdsb | 200 |
| Total | 992 |

`make char JOBS=8` on a clean clone at 3d74137 ran the 782 runs in 33.4 s and wrote 7080 tables. `make char JOBS=2` on the same 8-core machine took 100.5 s, and an earlier run at d6918cd took 133.2 s, so the figure moves by about a third with the load of the machine. In the run of `.ci/run` on a clean clone at 8a83d4f, held to two cores of the same machine with taskset, the grid took 90.4 s. A lookup table of the usual kind was estimated at about 12 min for two devices, five corners and three temperatures, so the grid takes between a fifth and a seventh of that on two workers, not the tenth that was aimed for. Every run holds one geometry, and most of its time goes into starting ngspice and loading the models. A run that holds every geometry of one device and corner would cut that, and is not built yet.

## Extraction and fit

`ketsi fit` (ketsi/fit.tcl, `make model`) reads the tables of build/char/ and writes model/sg13g2.tcl, whose first line names the command. Each device and corner is fitted in its own worker, and each length on its own over the four fit widths and five fit temperatures. The steps are those of the UICM procedure, with the additions that the kit needs.

1. I_S is I_D/3 where gm/ID has fallen to 2/3 of its plateau (i_f = 3), from the gm/ID sweep at V_DS = V_DD and V_SB = 0. The gate factor n0 and its temperature terms are a parabola in T through 1/(phi_t x plateau) over the widths and temperatures.
2. theta comes from gm/ID between 3 I_S and 300 I_S of the same sweep, by a golden-section search on the error in ln gm/ID at each temperature. With theta the model's gm/ID reaches 2/3 of its plateau a little below i_f = 3 (near 2.9 at theta = 0.3 /V), because the mobility term adds to the fall, so every later step takes the current there as that level and not as exactly 3 I_S. A model written from known parameters and fitted again comes back within 0.1 % in every parameter (tests/fit.test).
3. The common-drain traces carry 3 I_S, so V_S = V_P there, and V_T0 of each width and temperature is the gate where the source crosses the bulk, with the barrier lowering at V_DD and the small offset of eq. 1.1 at the level that 3 I_S gives under the mobility term put back. The rest of the trace then follows V_G - V_S - V_T0 = gamma (sqrt(phi_0 + V_S) - sqrt(phi_0)) - (sigma + dsigma_b V_S) E(V_DS) + the same terms, which is linear in gamma, kgamma, dgamma_w and dgamma_w2 for each phi_0. A golden-section search over phi_0 from 0.1 to 10 V takes the least squared error over V_S from -0.1 to 0.8 V. The length modulation moves i_f a little off 3 as V_S rises, and that shift is put back through eq. 1.1.
4. sigma, its term in V_SB, the knee and V_A come from I_D against V_DS from 4 phi_t to 1.32 V at 0.1, 3 and 30 I_S, with the source at the bulk (vds) and 0.4 V off it (vdsb). The fit takes the ratio to the current at V_DS = V_DD of the same sweep, so V_T0, the body term and I_S drop out, by Levenberg-Marquardt on the error in ln I_D with V_A between 0.5 V and 10 kV, the knee between 20 mV and 100 V and the V_SB term between -0.5 and 0.5.
5. Steps 3 and 4 each need a little of the other and run three times in turn. Then sigma, its V_SB term, ln V_knee and ln V_A are straight lines in T, theta a parabola, V_T0 a least-squares quadratic in ln W and T with a cross term over the twenty traces of the length, and ln I_SQ a quadratic in ln W and in ln(T/T_nom) with a cross term.

n and V_T0 come from a voltage slope and I_S from a ratio, as the plan wants, except for n0, which needs phi_t because the plateau is 1/(n phi_t). A frozen phi_t in the fit would therefore be absorbed into n0(T). CI catches that in two ways. The fresh fit must agree with the committed file, and a frozen phi_t would move the fitted n by a fifth at -40 °C and by a third at 125 °C. The proof also evaluates the committed file with the faulty code (below).

The resistors are fitted at res_typ, res_bcs and res_wcs over W of 0.5 to 4 um, L of 2 to 50 um and -40 to 125 °C. For each trial dw, rsh, tc1, tc2 and rend follow by linear least squares on the relative error, and dw by a search from -0.2 to 0.2 um. A_VT and A_beta come from the maximum-slope extrapolation of sqrt(I_D) on each of the 40 samples of each gate area, as the pair figures sqrt(2) sigma, fitted through the origin against 1/sqrt(W L). A second figure, the spread of V_G at 1/1000 of the full-drive current, agrees with sigma(V_T) within 3 % at each area (tests/mismatch.test).

The fit took 199 s on two workers held to two cores (`bin/ketsi fit --jobs 2` under taskset at 94cd859) with three temperatures. With five temperatures and the vdsb sweeps it took about 2 min on eight workers of this machine (at the commit of the temperature-slope section). Reading V_T0 at V_S = 0 leaves the body fit with four unknowns instead of one for each trace, which made it faster, not slower. `make model` fits again from the fresh tables and compares the result with the committed file number by number. It fails where any number differs by more than 1e-3 of its value, or where a word or the line count differs. Comments, which carry the quality of each fit, are not compared. After a change to the model or the grid, `bin/ketsi fit --out model/sg13g2.tcl` writes the file again and it is committed with the change.

The quality of the fit, from the comments of model/sg13g2.tcl:

| | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| body term over the common-drain traces, rms | 0.31 to 0.79 mV | 0.28 to 0.75 mV |
| V_T0 law over W and T, rms | 0.2 to 1.3 mV | 0.1 to 0.9 mV |
| I_SQ law over W and T, rms | 0.4 to 0.6 % | 0.2 to 0.4 % |
| drain sweeps, rms, at one temperature | at most 1.5 % (L = 10 um) to 4.6 % (L = 0.13 um) | at most 0.3 % (L = 10 um) to 5.1 % (L = 0.13 um) |
| A_VT, A_beta | 4.45 mV um, 0.74 % um | 2.52 mV um, 0.60 % um |

| | rppd | rhigh |
|---|---|---|
| rsh at res_typ, bcs, wcs | 260.0, 234.0, 286.0 ohm/sq | 1363.8, 1023.7, 1703.8 ohm/sq |
| tc1, tc2 at res_typ | 1.22e-4 /K, 3.94e-7 /K^2 | -2.35e-3 /K, 2.14e-6 /K^2 |
| fit error, rms and worst | 0.23 to 0.27 %, 0.76 % | 0.22 to 0.37 %, 1.14 % |

The drain sweeps of the shortest devices are followed least well, at about 4 % rms, and no held-out length lies between 0.13 and 0.3 um, so the proof does not look there. The resistor model has no temperature coefficient of its own for the end resistance, so tc1 lumps the body and the contacts together, and the residual of the fit swings with length in opposite directions at the two ends of the temperature range. A_VT grows from 4.4 to 5.7 mV um (NMOS) between the smallest and the largest area, so the kit is not exactly Pelgrom, and the fit through the origin leans on the 1 um^2 devices. With 40 samples an area, each sigma carries about 11 % of statistical uncertainty.

## The held-out proof

`ketsi check model` (ketsi/proof.tcl, `make check-model`) evaluates the committed model at every held-out point and sets it beside ngspice. A point is one held-out table (device, corner, W, L, temperature, V_SB and drain mode) at one inversion level of 0.1, 1, 10 and 100, where the level takes ketsi's own I_S at that geometry and temperature. The held-out tables hold 11 geometries, four temperatures (-25, 27, 60 and 100 °C), three V_SB (0, 0.2 and 0.4 V), three drain modes (a diode, V_DS = V_DD/2 and V_DD) and five corners for two devices, so 15840 points. Every geometry has at least its W or its L outside the fit set. The check reads char/grid.tcl and fails when a table of its held-out set is missing, or when the current of a level lies outside its sweep.

At each point ngspice gives the gate voltage where the channel current equals the level's current, interpolated in ln I_D, and gm/ID there. With the drain fixed, gm/ID is the slope of ln I_D between neighbouring rows, which leaves GIDL out. A diode moves its drain with the gate, so there the device's own g_m is used, and GIDL vanishes at V_DG = 0. ketsi's I_D is evaluated at ngspice's terminal voltages, and ketsi's gm/ID at the gate voltage where ketsi carries ngspice's current. A point lands when both are within 15 %. Errors are ketsi over ngspice, so a positive figure means that ketsi predicts more.

Beside ketsi's errors the table gives those of a lookup table taken at 27 °C, mos_tt and V_SB = 0 alone, as a gm/ID tool of the usual kind would hold it. That table is the held-out sweep of the same geometry and drain mode at 27 °C, tt and V_SB = 0, so it knows the geometry exactly. It gives gm/ID at the same I_D, and I_D at the same V_GS and V_DS.

One run of the check takes 23 to 29 s on one core of this machine. The 24 held-out resistors (W of 0.8 and 3 um, L of 5 and 25 um, three corners) are set beside ngspice in the same run, each at its worst temperature, and land within 0.5 %.

`make check-model` at 4108a79, on the tables of `make char` at the same commit, gave the table below (the full table of 15840 points is written to build/check/model.txt). 15836 points land and 4 miss, against 15558 and 282 with the model of three temperatures (94cd859). The largest gm/ID error of any point is 7.6 %. The columns give the largest error of each group, with its sign.

| Device | Corner | T (°C) | Points | Land | ketsi gm/ID | ketsi I_D | 27 °C table gm/ID | 27 °C table I_D |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | mos_ff | -25 | 396 | 396 | +7.3 % | +9.0 % | -19.0 % | +643.6 % |
| sg13_lv_nmos | mos_ff | 27 | 396 | 396 | +7.3 % | -8.2 % | -2.7 % | -80.4 % |
| sg13_lv_nmos | mos_ff | 60 | 396 | 396 | +7.3 % | +7.0 % | +12.5 % | -93.9 % |
| sg13_lv_nmos | mos_ff | 100 | 396 | 396 | +7.2 % | +8.3 % | +32.0 % | -98.6 % |
| sg13_lv_nmos | mos_fs | -25 | 396 | 396 | +7.4 % | +9.0 % | -19.0 % | +1100.1 % |
| sg13_lv_nmos | mos_fs | 27 | 396 | 396 | +7.4 % | -7.5 % | -2.7 % | +184.2 % |
| sg13_lv_nmos | mos_fs | 60 | 396 | 396 | +7.5 % | +7.3 % | +11.9 % | -86.3 % |
| sg13_lv_nmos | mos_fs | 100 | 396 | 396 | +7.4 % | +8.5 % | +29.6 % | -96.9 % |
| sg13_lv_nmos | mos_sf | -25 | 396 | 396 | +7.5 % | +8.9 % | -19.2 % | +3713.3 % |
| sg13_lv_nmos | mos_sf | 27 | 396 | 396 | +7.5 % | -7.3 % | -3.4 % | +888.4 % |
| sg13_lv_nmos | mos_sf | 60 | 396 | 396 | +7.6 % | +7.4 % | +12.9 % | +292.7 % |
| sg13_lv_nmos | mos_sf | 100 | 396 | 396 | +7.5 % | +10.0 % | +26.9 % | -88.3 % |
| sg13_lv_nmos | mos_ss | -25 | 396 | 396 | +7.5 % | +9.2 % | -20.2 % | +6579.6 % |
| sg13_lv_nmos | mos_ss | 27 | 396 | 396 | +7.6 % | -7.1 % | -4.4 % | +1903.3 % |
| sg13_lv_nmos | mos_ss | 60 | 396 | 396 | +7.6 % | +7.4 % | +13.7 % | +752.1 % |
| sg13_lv_nmos | mos_ss | 100 | 396 | 396 | +7.4 % | +11.9 % | +27.9 % | +188.9 % |
| sg13_lv_nmos | mos_tt | -25 | 396 | 396 | +7.5 % | +8.9 % | -18.9 % | +1885.5 % |
| sg13_lv_nmos | mos_tt | 27 | 396 | 396 | +7.5 % | -7.4 % | -2.6 % | +392.5 % |
| sg13_lv_nmos | mos_tt | 60 | 396 | 396 | +7.6 % | +7.4 % | +12.1 % | +87.9 % |
| sg13_lv_nmos | mos_tt | 100 | 396 | 396 | +7.5 % | +8.7 % | +28.0 % | -93.3 % |
| sg13_lv_pmos | mos_ff | -25 | 396 | 395 | +7.0 % | +15.9 % | -19.9 % | +653.8 % |
| sg13_lv_pmos | mos_ff | 27 | 396 | 396 | +6.1 % | +12.9 % | +2.9 % | +93.9 % |
| sg13_lv_pmos | mos_ff | 60 | 396 | 396 | +5.9 % | +11.5 % | +12.6 % | -93.5 % |
| sg13_lv_pmos | mos_ff | 100 | 396 | 396 | +5.5 % | +11.4 % | +26.8 % | -98.4 % |
| sg13_lv_pmos | mos_fs | -25 | 396 | 395 | +6.1 % | +15.8 % | -20.2 % | +4410.8 % |
| sg13_lv_pmos | mos_fs | 27 | 396 | 396 | +5.3 % | +12.5 % | -3.5 % | +1427.7 % |
| sg13_lv_pmos | mos_fs | 60 | 396 | 396 | +5.2 % | +11.0 % | +11.6 % | +558.9 % |
| sg13_lv_pmos | mos_fs | 100 | 396 | 396 | +4.8 % | +10.7 % | +26.1 % | +152.8 % |
| sg13_lv_pmos | mos_sf | -25 | 396 | 395 | +6.7 % | +16.3 % | -19.9 % | +1369.2 % |
| sg13_lv_pmos | mos_sf | 27 | 396 | 396 | +5.8 % | +13.2 % | +2.8 % | +306.0 % |
| sg13_lv_pmos | mos_sf | 60 | 396 | 396 | +5.7 % | +11.7 % | +12.0 % | -85.1 % |
| sg13_lv_pmos | mos_sf | 100 | 396 | 396 | +5.3 % | +11.3 % | +26.2 % | -96.3 % |
| sg13_lv_pmos | mos_ss | -25 | 396 | 396 | +5.9 % | +15.0 % | -20.7 % | +7125.4 % |
| sg13_lv_pmos | mos_ss | 27 | 396 | 396 | +5.2 % | +11.7 % | -4.1 % | +2640.1 % |
| sg13_lv_pmos | mos_ss | 60 | 396 | 396 | +5.0 % | +10.2 % | +11.7 % | +1175.8 % |
| sg13_lv_pmos | mos_ss | 100 | 396 | 396 | +4.6 % | +10.0 % | +26.1 % | +325.1 % |
| sg13_lv_pmos | mos_tt | -25 | 396 | 395 | +6.4 % | +16.3 % | -19.9 % | +2592.4 % |
| sg13_lv_pmos | mos_tt | 27 | 396 | 396 | +5.6 % | +13.1 % | -2.9 % | +719.2 % |
| sg13_lv_pmos | mos_tt | 60 | 396 | 396 | +5.5 % | +11.5 % | +11.6 % | +233.3 % |
| sg13_lv_pmos | mos_tt | 100 | 396 | 396 | +5.0 % | +11.2 % | +26.1 % | -91.4 % |

The four misses are the 6/0.5 um PMOS at -25 °C, V_SB = 0, V_DS = V_DD and i_f = 0.1, at +15.8 to +16.3 % in I_D at tt, ss, sf and fs. Each stands in signoff/pending as a row `ketsi:model:POINT` with its gm/ID and I_D errors, and the 278 rows of the earlier model that now land have left the list.

The check fails on an unlisted miss, on a listed point whose worst error has grown past its recorded figure (both rounded to 0.1 %), on a listed point that now lands, on a listed point that is not a held-out point, and on a row of the project's own with a wildcard or a garbled reason (ketsi/pending.tcl, tests/pending.test). The locked row `ketsi:model:*` is narrowed to named rows, and `make release` fails while any `ketsi:` row stands.

## The slope table

The level proof holds each current within 15 %, which is 4 to 6 mV of gate voltage in weak inversion, far too loose for the summing ratio. The slope table holds the change with temperature instead. For each device, corner, slope geometry and V_SB, the currents are those of i_f = 0.3, 3 and 30 on ketsi's I_S at 27 °C, and ngspice's V_GS of a diode at each current is read from the slope bench at every 5 °C from -40 to 125 °C and at 27 °C, by a shape-preserving cubic in ln I. ketsi solves its own V_GS at the same current and terminals. A point lands when three figures hold:

| Figure | Bound |
|---|---|
| V_GS(T) - V_GS(27 °C), ketsi less ngspice, at every temperature | 1 mV |
| slope from -40 to 27 °C, ketsi over ngspice, where ngspice's exceeds 0.2 mV/K | 2.5 % |
| slope from 27 to 125 °C, the same | 2.5 % |

For the PTAT pair (1/10 um, one unit against eight, V_SB = 0) the figure is ketsi's V_GS difference over ngspice's, n phi_t ln K to first order, at 100, 150 and 250 nA (about the loop current at ss_cold, tt and ff_hot), within 2 % at every temperature. A miss stands in signoff/pending as `ketsi:slope:POINT` with its figures, under the rules of the model rows. `make check-model` prints the summary and writes the whole table to build/check/slope.txt.

`make check-model` at 4108a79 gave 1365 slope points, 474 landing and 891 listed misses:

| Device | V_SB (V) | i_f 0.3 | i_f 3 | i_f 30 |
|---|---|---|---|---|
| sg13_lv_nmos | 0 | 46 of 75 land | 25 of 75 | 9 of 75 |
| sg13_lv_nmos | 0.2 | 19 of 75 | 11 of 75 | 4 of 75 |
| sg13_lv_nmos | 0.4 | 0 of 75 | 6 of 75 | 3 of 75 |
| sg13_lv_pmos | 0 | 65 of 75 | 73 of 75 | 50 of 75 |
| sg13_lv_pmos | 0.2 | 0 of 75 | 50 of 75 | 47 of 75 |
| sg13_lv_pmos | 0.4 | 0 of 75 | 23 of 75 | 28 of 75 |

Every one of the 15 pair points lands, the worst at -1.2 % (ff). The sensing device 0.75/10 um at V_SB = 0 lands at every corner and level but one (sf, i_f = 30, whose hot slope is 2.8 % off). The worst V_GS error of a group is 3.6 to 4.2 mV (NMOS) and 2.2 to 2.6 mV (PMOS). Most misses sit at V_SB of 0.2 and 0.4 V in weak inversion, where the slope factor moves with V_SB through the body law alone, and at i_f = 30, where the half-range slopes fall to 0.2 to 0.3 mV/K. Neither matters to the built cells as much as the count suggests: the sensing device and the pair sit at V_SB = 0 and land. A fit of n against V_SB needs a gm/ID sweep off the bulk, which the fit set does not have yet.

## Against a table at 27 °C

The table at 27 °C, tt and V_SB = 0 puts gm/ID about 17 % low at -25 °C and 25 % high at 100 °C in weak inversion, because phi_t moves by those fractions, and it misses I_D by factors where the threshold moves with temperature or V_SB. ketsi carries both. For W/L = 2/2 um at mos_tt and V_DS = V_DD, from the same run:

| Device | T (°C) | V_SB (V) | i_f | ketsi gm/ID | ketsi I_D | 27 °C table gm/ID | 27 °C table I_D |
|---|---|---|---|---|---|---|---|
| nmos | -25 | 0 | 0.1 | -0.4 % | +3.6 % | -16.9 % | +448.7 % |
| nmos | -25 | 0 | 1 | -1.4 % | +1.1 % | -16.8 % | +188.5 % |
| nmos | -25 | 0 | 10 | +2.6 % | +1.4 % | -15.9 % | +41.3 % |
| nmos | -25 | 0 | 100 | -0.5 % | +2.5 % | -15.1 % | -7.6 % |
| nmos | -25 | 0.4 | 0.1 | -0.7 % | -1.0 % | -18.6 % | +1806.9 % |
| nmos | -25 | 0.4 | 1 | -1.1 % | -3.0 % | -18.0 % | +592.6 % |
| nmos | -25 | 0.4 | 10 | +5.3 % | +1.9 % | -15.1 % | +142.2 % |
| nmos | -25 | 0.4 | 100 | +2.1 % | +6.6 % | -14.4 % | +21.2 % |
| nmos | 100 | 0 | 0.1 | -0.9 % | +5.6 % | +24.6 % | -93.2 % |
| nmos | 100 | 0 | 1 | -1.4 % | +1.9 % | +25.2 % | -85.5 % |
| nmos | 100 | 0 | 10 | +2.0 % | +2.3 % | +25.0 % | -44.9 % |
| nmos | 100 | 0 | 100 | -0.6 % | +1.3 % | +24.3 % | +15.0 % |
| nmos | 100 | 0.4 | 0.1 | -1.9 % | +4.2 % | +20.9 % | -63.8 % |
| nmos | 100 | 0.4 | 1 | -1.6 % | -0.8 % | +22.4 % | -35.2 % |
| nmos | 100 | 0.4 | 10 | +4.6 % | +3.3 % | +25.6 % | +19.2 % |
| nmos | 100 | 0.4 | 100 | +1.5 % | +4.8 % | +24.3 % | +47.9 % |
| pmos | -25 | 0 | 0.1 | -0.7 % | +3.9 % | -17.9 % | +352.2 % |
| pmos | -25 | 0 | 1 | -1.0 % | +1.2 % | -16.1 % | +149.7 % |
| pmos | -25 | 0 | 10 | +1.5 % | +1.2 % | -11.9 % | +36.5 % |
| pmos | -25 | 0 | 100 | +0.1 % | +1.9 % | -9.8 % | -2.5 % |
| pmos | -25 | 0.4 | 0.1 | -0.6 % | -1.7 % | -19.8 % | +2552.9 % |
| pmos | -25 | 0.4 | 1 | +0.6 % | -2.0 % | -16.8 % | +796.5 % |
| pmos | -25 | 0.4 | 10 | +5.8 % | +4.7 % | -10.4 % | +199.1 % |
| pmos | -25 | 0.4 | 100 | +5.8 % | +10.9 % | -7.0 % | +43.7 % |
| pmos | 100 | 0 | 0.1 | -1.1 % | +3.0 % | +26.1 % | -91.4 % |
| pmos | 100 | 0 | 1 | -0.9 % | +0.1 % | +22.0 % | -80.7 % |
| pmos | 100 | 0 | 10 | +0.6 % | +0.2 % | +15.7 % | -40.1 % |
| pmos | 100 | 0 | 100 | -0.3 % | +0.1 % | +13.5 % | +3.1 % |
| pmos | 100 | 0.4 | 0.1 | -1.9 % | +0.7 % | +21.7 % | -3.3 % |
| pmos | 100 | 0.4 | 1 | +0.2 % | -1.9 % | +20.0 % | +46.9 % |
| pmos | 100 | 0.4 | 10 | +4.5 % | +3.6 % | +16.9 % | +57.7 % |
| pmos | 100 | 0.4 | 100 | +4.7 % | +8.0 % | +16.0 % | +44.1 % |

doc/model_gmid.svg, written by `ketsi check model --plot`, shows gm/ID against I_D for the NMOS at W/L = 2/2 um, mos_tt, V_SB = 0 and V_DS = V_DD at -25, 60 and 100 °C, with ketsi as lines and ngspice as markers. `make check-model` writes it again and compares it with the committed file byte for byte.

## Planted faults

Two patches in tests/faults/ break the model on purpose. signoff's faults check applies each to a copy of the project and its build, runs the command, which must pass on a clean copy and fail on the patched one, and looks for the named text in its output.

| Fault entry | Patch | Command | Says |
|---|---|---|---|
| gmid_denominator | (sqrt(1 + i_f) - 1) in the gm/ID denominator | `tclsh tests/model.test` | gm/ID at i_f = 3 is 2/(3 n phi_t) FAILED |
| phit_frozen | phi_t held at 300.15 K | `tclsh tests/model.test` | phi_t at 125 C is 34.31 mV FAILED |
| gmid_denominator_proof | the same as gmid_denominator | `bin/ketsi check model` | unlisted miss |
| phit_frozen_proof | the same as phit_frozen | `bin/ketsi check model` | unlisted misses at -25 C |
| phit_frozen_proof_hot | the same as phit_frozen | `bin/ketsi check model` | unlisted misses at 100 C |

Against the proof, at 94cd859, gmid_denominator left 42 of the 15840 points landing, and phit_frozen left 5730, with 3501 unlisted misses at -25 °C, 2426 at 60 °C, 3901 at 100 °C and none at 27 °C, where a frozen phi_t is right. The phi_t fault is caught at both held-out temperature extremes, which the two entries check apart because one entry names one text.

# Hand-chosen parameters for the model tests; not fitted to the kit.
# phi_0 + V_P = 1 at V_P = 0.2 V, so n = 1 + gamma / 2 = 1.2 there.
kit ihp-sg13g2
tnom 27

mos sg13_lv_nmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        0.13 {vt0 0.35 kvt -1e-3 isq 4e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
        1 {vt0 0.35 kvt -1e-3 isq 4e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
        10 {vt0 0.45 kvt -1e-3 isq 1e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
    }
}

mos sg13_lv_nmos mos_ff {
    range {l {1 1.5} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        1 {vt0 0.30 kvt -1e-3 isq 5e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 2e-4 sigma 0.02 ksigma 1e-5 va 8 kva 0.01 dvt_w 0 disq_w 0}
        1.5 {vt0 0.30 kvt -1e-3 isq 5e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 2e-4 sigma 0.02 ksigma 1e-5 va 8 kva 0.01 dvt_w 0 disq_w 0}
    }
}

mos sg13_lv_pmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        0.13 {vt0 0.35 kvt -1e-3 isq 4e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
        1 {vt0 0.35 kvt -1e-3 isq 4e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
        10 {vt0 0.45 kvt -1e-3 isq 1e-7 amu 1.5 gamma 0.4 phi0 0.8 kn 0 sigma 0 ksigma 0 va 1e6 kva 0 dvt_w 0.01 disq_w -0.05}
    }
}

resistor rppd res_typ {
    range {l {1 100} w {0.5 4} temp {-40 125}}
    rsh 260 dw -0.006 rend 70 tc1 170e-6 tc2 0.4e-6
}

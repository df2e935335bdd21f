# Hand-chosen parameters for the model tests; not fitted to the kit.
# At V_SB = 0.2 V, sqrt(phi_0 + V_SB) = 0.6 against sqrt(phi_0) = 0.4, so the body term is
# gamma * 0.2 = 40 mV and n = n0 - gamma / 2 * (1/0.4 - 1/0.6) = n0 - 1/12 = 1.2.
kit ihp-sg13g2
tnom 27

mos sg13_lv_nmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        0.13 {vt0 0.35 kvt -1e-3 kvt2 0 kvt_w 0 isq 4e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
        1 {vt0 0.35 kvt -1e-3 kvt2 0 kvt_w 0 isq 4e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
        10 {vt0 0.45 kvt -1e-3 kvt2 0 kvt_w 0 isq 1e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
    }
}

mos sg13_lv_nmos mos_ff {
    range {l {1 1.5} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        1 {vt0 0.30 kvt -1e-3 kvt2 1e-6 kvt_w 0 isq 5e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 2e-4 kn2 0 sigma 0.02 ksigma 1e-5 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 8 kva 0.01 theta 0 ktheta 0 ktheta2 0 dvt_w 0 dvt_w2 0 disq_w 0 disq_w2 0}
        1.5 {vt0 0.30 kvt -1e-3 kvt2 1e-6 kvt_w 0 isq 5e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 2e-4 kn2 0 sigma 0.02 ksigma 1e-5 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 8 kva 0.01 theta 0 ktheta 0 ktheta2 0 dvt_w 0 dvt_w2 0 disq_w 0 disq_w2 0}
    }
}

mos sg13_lv_pmos mos_tt {
    range {l {0.13 10} w {0.5 10} temp {-40 125} vds {0 1.32} vsb {0 0.6}}
    lengths {
        0.13 {vt0 0.35 kvt -1e-3 kvt2 0 kvt_w 0 isq 4e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
        1 {vt0 0.35 kvt -1e-3 kvt2 0 kvt_w 0 isq 4e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
        10 {vt0 0.45 kvt -1e-3 kvt2 0 kvt_w 0 isq 1e-7 amu 1.5 kisq2 0 kisq_w 0 n0 1.28333333333333 gamma 0.2 phi0 0.16 kgamma 0 dgamma_w 0 dgamma_w2 0 kn 0 kn2 0 sigma 0 ksigma 0 dsigma_b 0 kdsigma_b 0 knee 1 kknee 0 va 1e6 kva 0 theta 0 ktheta 0 ktheta2 0 dvt_w -0.01 dvt_w2 0.002 disq_w 0.05 disq_w2 -0.02}
    }
}

resistor rppd res_typ {
    range {l {1 100} w {0.5 4} temp {-40 125}}
    rsh 260 dw -0.006 rend 70 tc1 170e-6 tc2 0.4e-6
}

# Gate law by hand. The area density is asinh(J / 1e-16) = 9.9034876 and 14.508658 at
# 0.5 and 1.0 V, 1 pA/um2 and 100 pA/um2, rising by e^0.01 a kelvin. One drain overlap edge
# carries -0.1 pA/um at V_GD = -0.5 V (asinh(-1000) = -7.6009025). The channel part falls to
# 0.5 and 0.4 of itself at V_DS 0.5 and 1.0 V, with 0.5 and 0.6 of it to the drain. No
# geometry is corrected.
gate sg13_lv_nmos mos_tt {
    range {w {0.5 20} l {1 10} temp {-40 125} vgs {0 1.32} vds {0 1.0}}
    channel_nodes {0.5 1.0}
    ratio_nodes {0.5 1.0}
    drains {0.5 1.0}
    widths {1 10}
    lengths {1 10}
    area {9.9034876 0.01 0 14.508658 0.01 0}
    edge {0 0 0 0 0 0}
    overlap {0 0 0 -7.6009025 0 0 0 0 0 0 0 0 0 0 0}
    ratio {0.5 0 0 0.4 0 0 0.5 0 0 0.4 0 0}
    share {0.5 0 0 0.6 0 0 0.5 0 0 0.6 0 0}
    correction {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
}

gate sg13_lv_pmos mos_tt {
    range {w {0.5 20} l {1 10} temp {-40 125} vgs {0 1.32} vds {0 1.0}}
    channel_nodes {0.5 1.0}
    ratio_nodes {0.5 1.0}
    drains {0.5 1.0}
    widths {1 10}
    lengths {1 10}
    area {9.9034876 0.01 0 14.508658 0.01 0}
    edge {0 0 0 0 0 0}
    overlap {0 0 0 -7.6009025 0 0 0 0 0 0 0 0 0 0 0}
    ratio {0.5 0 0 0.4 0 0 0.5 0 0 0.4 0 0}
    share {0.5 0 0 0.6 0 0 0.5 0 0 0.6 0 0}
    correction {0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
}

# Small grid of the PTAT loop for the local and the exhaustive search: space, fixed values, start
list {
    ptat_rp_n {13 14 15}
    ptat_b_l  {4 6 8}
    ptat_pb_l {6 8}
} {
    ptat_r_w 0.5 ptat_r_l 50 ptat_pu_w 0.5 ptat_pu_l 10 ptat_su_w 0.5
    ptat_n_w 1 ptat_n_l 5 ptat_k 8 ptat_p_w 2 ptat_p_l 2 ptat_p_m 5
    ptat_nc_w 8 ptat_nc_l 5 ptat_nc_m 4 ptat_b_w 1 ptat_pb_w 1
    ptat_pc_w 10 ptat_pc_l 1 ptat_su_l 10 ptat_su_det_m 2
} {
    ptat_rp_n 13 ptat_b_l 4 ptat_pb_l 6
}

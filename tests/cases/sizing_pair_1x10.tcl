# written by ketsi size iref --model model/sg13g2.tcl
# Lengths and widths in um, resistor lengths per segment in um.

# PTAT pair: MN1 (one unit, diode) against MN2 (K units), unit W/L
set ptat_k         8
set ptat_n_w       1
set ptat_n_l       10

# NMOS cascode MN2C
set ptat_nc_w      8
set ptat_nc_l      5
set ptat_nc_m      4

# PMOS mirror MP3, MP4, MP7: each ptat_p_m units; MP5 is one unit
set ptat_p_w       4
set ptat_p_l       5
set ptat_p_m       6

# PMOS cascodes MP3C, MP5C, MP7C
set ptat_pc_w      6
set ptat_pc_l      1

# cascode gate bias: MN5 stack of four (diode) on RPT, MP6 stack of four (diode)
# fed by MN6C on MN6, a stack of five pair units
set ptat_b_w       1
set ptat_b_l       8
set ptat_pb_w      1
set ptat_pb_l      10

# R_P: straight rppd segments in series
set ptat_r_w       0.5
set ptat_r_l       50
set ptat_rp_n      18

# start-up: MPS1 to MPS8 pull-up stack, MND detector (ptat_su_det_m pair units),
# MS1 and MS2 injector stacks of four
set ptat_pu_w      0.5
set ptat_pu_l      10
set ptat_su_det_m  2
set ptat_su_w      0.5
set ptat_su_l      10

# CTAT PMOS: MP2, MP3 and the output MP4 each ctat_p_m units, the diode MP1 ctat_pd_m units
set ctat_p_w       1
set ctat_p_l       5
set ctat_p_m       4
set ctat_pd_m      3

# common-source MN1: a stack of four units
set ctat_cs_w      0.5
set ctat_cs_l      5

# sensing MNS, one device; the start-up detector MND is ctat_su_det_m of it
set ctat_s_w       0.5
set ctat_s_l       8

# R_C: straight rppd segments in series
set ctat_r_w       0.5
set ctat_r_l       50
set ctat_rc_n      58

# compensation MC on SD: NMOS capacitor units
set ctat_c_w       10
set ctat_c_l       10
set ctat_c_m       9

# start-up: MPU1 to MPU8 pull-up stack (gates on SD), MND detector, MI injector into SD
set ctat_pu_w      0.5
set ctat_pu_l      10
set ctat_su_det_m  2
set ctat_su_w      0.5
set ctat_su_l      10

# summing ratios, output = sum_a I_P + sum_b I_C, from the model's loop currents
set sum_a          1.695
set sum_b          3.173


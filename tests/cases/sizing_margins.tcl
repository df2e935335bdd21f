# Test input: a ketsi size iref result whose only shortfalls are V_DS margins, copied from build/sizing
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
set ptat_p_w       2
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
set ptat_rp_n      19

# start-up: MPS1 to MPS8 pull-up stack, MND detector (ptat_su_det_m pair units),
# MS1 and MS2 injector stacks of four
set ptat_pu_w      0.5
set ptat_pu_l      10
set ptat_su_det_m  2
set ptat_su_w      0.5
set ptat_su_l      10


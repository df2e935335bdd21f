# Hand-written sizing of iref (iref_ptat so far); `ketsi size iref` will write this file.
# Lengths and widths in um, resistor lengths per segment in um.

# PTAT pair: MN1 (one unit, diode) against MN2 (K units), unit W/L
set ptat_k         8
set ptat_n_w       8
set ptat_n_l       8

# NMOS cascodes MN2C (two units), MN5 and MN6 (one unit each)
set ptat_nc_w      16
set ptat_nc_l      8
set ptat_nc_m      2

# PMOS mirror MP3, MP4, MP5, MP7: each device is ptat_p_m units
set ptat_p_w       8
set ptat_p_l       8
set ptat_p_m       2

# PMOS cascodes MP3C, MP5C, MP7C
set ptat_pc_w      8
set ptat_pc_l      2

# cascode gate bias: MP6 diode, MN6B copy of the loop
set ptat_pb_w      0.9
set ptat_pb_l      8

# R_P under MN2 and R_X under MN5, straight rppd segments in series
set ptat_r_w       0.5
set ptat_rp_n      8
set ptat_rp_l      62.5
set ptat_rx_n      32
set ptat_rx_l      62.5

# start-up: MPS pull-up, MND detector (ptat_su_det_m units), MS1 and MS2 injectors,
# each a stack of two devices of ptat_su_w/ptat_su_l
set ptat_pu_w      0.5
set ptat_pu_n      4
set ptat_pu_l      25
set ptat_su_det_m  2
set ptat_su_w      0.5
set ptat_su_l      40

# Characterisation grid read by ketsi characterise
# Lengths and widths are in um, voltages in V, temperatures in degrees C.

# fit set: gm/ID, common-drain and drain sweeps
set fit_lengths {0.13 0.3 1 3 10}
set fit_widths {0.5 1 4 10}
# The temperature laws need more than three points: V_T0, n and theta bend between -40
# and 125 degrees C. None of these is a held-out temperature.
set fit_temps {-40 0 27 80 125}
set gate_stop 1.2
set gate_step 0.002

# The gm/ID sweep starts below V_GS = 0, because at 125 degrees C an NMOS at ff
# is already near i_f = 0.4 at V_GS = 0 and the weak-inversion plateau would be missed.
set gmid_start -0.3

# common-drain source current, in units of I_S (gate swept from 0)
set source_ratio 3

# drain sweep, gates set for these multiples of I_S
set drain_ratios {0.1 3 30}
set drain_stop 1.32
set drain_step 0.005

# drain sweeps with the source at body_vsb above the bulk, at the same currents at V_DS = V_DD
set body_vsb 0.4

# held-out set, as {W L} pairs
set holdout_geometries {
    {2 0.5} {2 2} {2 5} {6 0.5} {6 2} {6 5}
    {1 0.5} {1 2} {1 5}
    {2 1} {6 1}
}
set holdout_temps {-25 27 60 100}
set holdout_vsb {0 0.2 0.4}
set holdout_modes {diode half full}
# from below V_GS = 0 for the same reason as the gm/ID sweep, so that i_f = 0.1 lies
# inside the sweep at ff and 100 degrees C
set holdout_start -0.3
set holdout_stop 1.2
set holdout_step 0.005

# slope table: diodes held at set currents from -40 to 125 degrees C, one run a device
# and corner. The held-out geometries, three narrow ones, the CTAT sensing device and, for
# the NMOS, the PTAT pair (unit and K units) as {W L count}.
set slope_geometries {
    {2 0.5 1} {2 2 1} {2 5 1} {6 0.5 1} {6 2 1} {6 5 1}
    {1 0.5 1} {1 2 1} {1 5 1} {2 1 1} {6 1 1}
    {0.5 0.5 1} {0.5 2 1} {0.5 5 1} {0.75 10 1}
}
set slope_pair {1 10 8}
# the pair is judged at about the PTAT loop current of ss_cold, tt and ff_hot at 27 degrees C
set slope_pair_currents {100e-9 150e-9 250e-9}
set slope_temps {-40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90
    95 100 105 110 115 120 125}
set slope_vsb {0 0.2 0.4}
# current per square of W/L, eight points a decade over four decades from 3 nA
set slope_current_low 3e-9
set slope_decades 4
set slope_points_per_decade 8

# gate current: fit and held-out geometries as {W L}, drawn as sixteen slots of one bench,
# the gate swept at each drain voltage above the source and temperature
set gate_fit_geometries {{0.5 1} {0.5 10} {1 1} {1 10} {10 1} {10 10} {20 1} {20 10}}
set gate_holdout_geometries {{2 5} {6 2} {0.75 10} {4 4} {15 3} {8 8} {3 10} {10 3}}
set gate_temps {-40 -25 0 27 60 80 100 125}
set gate_vds {0 0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.32}
set gate_current_stop 1.32
set gate_current_step 0.02

# resistors, 0.2 V across, temperature swept
set res_fit_widths {0.5 1 2 4}
set res_fit_lengths {2 10 50}
set res_holdout_widths {0.8 3}
set res_holdout_lengths {5 25}
set res_voltage 0.2
set res_temp_start -40
set res_temp_stop 125
set res_temp_step 5

# mismatch: gate area (W = L) and its own seeds, so that no two areas share a sample
set mc_seeds {
    1 {101 102 103 104}
    3 {301 302 303 304}
    8 {801 802 803 804}
}
set mc_samples 10
set mc_temp 27
set mc_stop 1.2
set mc_step 0.01

# seed of every run without mismatch models
set run_seed 1

# Guard time-out of one run in seconds. A run that reaches it fails.
set guard_seconds 300

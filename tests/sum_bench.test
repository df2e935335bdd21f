# sum_temp on stand-in cells with set loop currents
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] bench_helpers.tcl]
set dropped {iref_ptat iref_ctat}
set figures {
    sum_temp {drift_ppm_per_c drift_doubled_ppm_per_c drift_out_ppm_per_c i_sum_27_na i_p_27_na i_c_27_na sum_a sum_b}
}

# Box drift in ppm/C of a sum over -40 to 125 C, from its value at the ends and at 27 C
proc box {low high typical} {
    expr {1e6 * (max($low, $high, $typical) - min($low, $high, $typical)) / $typical / 165.0}
}

# The channel currents of MP4 and MP3 carry their leakage beside the set currents, so the loop
# figures are held to 2 % and the output figures, from ideal sources, exactly.
proc near {value expected} {
    within $value $expected [expr {0.02 * abs($expected)}]
}

test sum-linear {linear loop currents: the sums, their drifts and the ratios of the parameters} -body {
    set options {-kit {tt typ} -params {sum_a 1.5 sum_b 2.5}}
    set result [bench sum_temp [standIn bench_sum_loops] {*}$options]

    # a I_P + b I_C is linear, so the box drift is |a P tp + b C tc| / (a P + b C)
    set p 150e-9
    set c 250e-9
    set sum [expr {1.5 * $p + 2.5 * $c}]
    set doubled [expr {1.5 * $p + 5.0 * $c}]
    set drift [expr {1e6 * abs(1.5 * $p * 3e-3 - 2.5 * $c * 2e-3) / $sum}]
    set parts [expr {1.5 * [dict get $result i_p_27_na] + 2.5 * [dict get $result i_c_27_na]}]
    list [within [dict get $result i_sum_27_na] $parts 0.01] \
        [within [dict get $result i_p_27_na] 150.0 0.5] \
        [within [dict get $result i_c_27_na] 250.0 0.5] \
        [near [dict get $result drift_ppm_per_c] $drift] \
        [near [dict get $result drift_doubled_ppm_per_c] [expr {1e6 * abs(1.5 * $p * 3e-3 - 5.0 * $c * 2e-3) / $doubled}]] \
        [within [dict get $result drift_out_ppm_per_c] $drift 0.01] \
        [dict get $result sum_a] [dict get $result sum_b]
} -result {ok ok ok ok ok ok 1.5 2.5}

test sum-bowed {a sum that bows: the box drift spans the lowest and highest, not the two ends} -body {
    # b C tc cancels a P tp at b = 0.9, leaving the bow of tq, which is least at 27 C; the slope
    # from end to end would give 12.4 ppm/C
    set options {-kit {tt typ} -params {sum_a 1.0 sum_b 0.9 tq 1e-6}}
    set result [bench sum_temp [standIn bench_sum_loops] {*}$options]
    set sum [expr {150e-9 + 0.9 * 250e-9}]
    set hot [expr {$sum + 150e-9 * 1e-6 * 98 * 98}]
    set cold [expr {$sum + 150e-9 * 1e-6 * 67 * 67}]
    set drift [box $cold $hot $sum]
    list [within [dict get $result drift_out_ppm_per_c] $drift 0.01] \
        [within [dict get $result drift_ppm_per_c] $drift [expr {0.1 * $drift}]]
} -result {ok ok}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

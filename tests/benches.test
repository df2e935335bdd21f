# iref_ptat bench decks run on stand-in cells with known behaviour
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] bench_helpers.tcl]

# figures each deck must print
set figures {
    ptat_supply {line_pct_per_v i_nom_na}
    ptat_temp {drift_ppm_per_c tc_ppm_per_c rising i_cold_na i_hot_na}
    ptat_startup {settle_us i_end_na v_rpt_end_mv}
    ptat_dc {i_out_na core_na v_rpt_mv margin_min_mv
             margin_mn1_mv margin_mn2_mv margin_mn2c_mv margin_mn5_mv margin_mn6_mv margin_mn6c_mv
             margin_mp3_mv margin_mp3c_mv margin_mp4_mv margin_mp5_mv margin_mp5c_mv
             margin_mp6_mv margin_mp7_mv margin_mp7c_mv
             v_ng_mv v_pg_mv v_vcn_mv v_vcp_mv v_n2_mv v_x6_mv v_su_mv}
    ptat_leak {startup_na startup_pct}
}

# supply sweep
test supply-rising {line figure of a current rising 5 %/V with the supply} -body {
    set result [bench ptat_supply [standIn bench_ptat_line] -params {nominal 1u slope 0.05}]
    list [within [dict get $result line_pct_per_v] 5.0 1e-4] \
        [within [dict get $result i_nom_na] 1000.0 1e-3]
} -result {ok ok}

test supply-falling {line figure of a current falling 3 %/V, so the minimum is at 1.32 V} -body {
    set result [bench ptat_supply [standIn bench_ptat_line] -params {nominal 2u slope -0.03}]
    list [within [dict get $result line_pct_per_v] 3.0 1e-4] \
        [within [dict get $result i_nom_na] 2000.0 1e-3]
} -result {ok ok}

# temperature sweep
test temp-rising {box and end-point slope of a current rising 2000 ppm/C} -body {
    set result [bench ptat_temp [standIn bench_ptat_tempco] -params {nominal 1u tempco 2e-3}]
    list [within [dict get $result drift_ppm_per_c] 2000.0 0.01] \
        [within [dict get $result tc_ppm_per_c] 2000.0 0.01] \
        [dict get $result rising] \
        [within [dict get $result i_cold_na] [expr {1000 * (1 + 2e-3 * (-40 - 27))}] 1e-3] \
        [within [dict get $result i_hot_na] [expr {1000 * (1 + 2e-3 * (125 - 27))}] 1e-3]
} -result {ok ok 1 ok ok}

test temp-falling {box and end-point slope of a current falling 3000 ppm/C} -body {
    set result [bench ptat_temp [standIn bench_ptat_tempco] -params {nominal 1u tempco -3e-3}]
    list [within [dict get $result drift_ppm_per_c] 3000.0 0.01] \
        [within [dict get $result tc_ppm_per_c] -3000.0 0.01] \
        [dict get $result rising]
} -result {ok ok 0}

test temp-parabola {box of a parabola peaking at 50 C, which is not monotonic} -body {
    set result [bench ptat_temp [standIn bench_ptat_bow] -params {nominal 1u curvature 1e-5 peak 50}]

    # maximum at 50 C, minimum at -40 C (90 C from the peak against 75 C at 125 C)
    set imax 1.0
    set icold [expr {1 - 1e-5 * 90 ** 2}]
    set ihot [expr {1 - 1e-5 * 75 ** 2}]
    set i27 [expr {1 - 1e-5 * 23 ** 2}]
    set box [expr {($imax - $icold) / $i27 / 165 * 1e6}]
    set slope [expr {($ihot - $icold) / $i27 / 165 * 1e6}]

    # The deck interpolates i27 between the 25 C and 30 C points, which moves both
    # figures by about 0.03 ppm/C.
    list [within [dict get $result drift_ppm_per_c] $box 0.1] \
        [within [dict get $result tc_ppm_per_c] $slope 0.1] \
        [dict get $result rising]
} -result {ok ok 0}

# start-up after the supply ramp
proc settleCase {stand params} {
    bench ptat_startup [standIn $stand] -params $params
}

# The deck reports the last sample outside the band, so it may fall short of the
# crossing by one maximum step of tstop / 4000.
proc maxStepUs {tramp} {
    expr {($tramp + 200e-6) / 4000 * 1e6}
}

test startup-settle {settling time of a 50 % overshoot decaying with tau = 5 us} -body {
    set result [settleCase bench_ptat_settle {tramp 20u running 1u excess 0.5 tau 5u vrpt 0.05}]
    list [within [dict get $result settle_us] [expr {5 * log(0.5 / 0.02)}] [maxStepUs 20e-6]] \
        [within [dict get $result i_end_na] 1000.0 1e-3] \
        [within [dict get $result v_rpt_end_mv] 50.0 1e-6]
} -result {ok ok ok}

test startup-undershoot {settling time of a 60 % undershoot decaying with tau = 2 us} -body {
    set result [settleCase bench_ptat_settle {tramp 10u running 1u excess -0.6 tau 2u vrpt 0.05}]
    within [dict get $result settle_us] [expr {2 * log(0.6 / 0.02)}] [maxStepUs 10e-6]
} -result ok

test startup-band-inside {deviation of 1.9 % at the end of the run} -body {
    # tau = 50 us leaves exp(-4) of the overshoot 200 us after the ramp
    set excess [expr {0.019 * exp(4)}]
    set result [settleCase bench_ptat_settle [list tramp 10u running 1u excess $excess tau 50u vrpt 0.05]]
    within [dict get $result settle_us] [expr {50 * log($excess / 0.02)}] [maxStepUs 10e-6]
} -result ok

test startup-band-outside {deviation of 2.1 % at the end of the run counts as stuck} -body {
    set excess [expr {0.021 * exp(4)}]
    set result [settleCase bench_ptat_settle [list tramp 10u running 1u excess $excess tau 50u vrpt 0.05]]
    dict get $result settle_us
} -result 1000

test startup-floor-below {19 mV on the loop resistor counts as stuck} -body {
    set result [settleCase bench_ptat_settle {tramp 10u running 1u excess 0.5 tau 5u vrpt 0.019}]
    dict get $result settle_us
} -result 1000

test startup-floor-above {21 mV on the loop resistor gives the normal figure} -body {
    set result [settleCase bench_ptat_settle {tramp 10u running 1u excess 0.5 tau 5u vrpt 0.021}]
    within [dict get $result settle_us] [expr {5 * log(0.5 / 0.02)}] [maxStepUs 10e-6]
} -result ok

test startup-stuck {an output that stays near zero after the ramp} -body {
    set result [settleCase bench_ptat_stuck {tramp 10u running 1u vrpt 0.05}]
    list [dict get $result settle_us] [within [dict get $result i_end_na] 0.0 0.01]
} -result {1000 ok}

test startup-zero-op {an operating point in the zero-current state} -body {
    set result [settleCase bench_ptat_zero_op {tramp 10u running 1u vrpt 0.05}]
    dict get $result settle_us
} -result 1000

# operating point
proc marginMv {drain source celsius} {
    expr {($drain - $source - 4 * [phit $celsius]) * 1e3}
}

test dc-mn2-least {margins at 27 C with MN2 the least and MP7C next} -body {
    set result [bench ptat_dc [standIn bench_ptat_bias] -temp 27]

    # VDD = 1.2 V and IOUT = 0.6 V; MN2 has 150 mV and MP7C 160 mV before 4 phi_t
    set t 27
    list [within [dict get $result margin_min_mv] [marginMv 0.20 0.05 $t] 0.01] \
        [within [dict get $result margin_mn1_mv] [marginMv 0.45 0 $t] 0.01] \
        [within [dict get $result margin_mn2_mv] [marginMv 0.20 0.05 $t] 0.01] \
        [within [dict get $result margin_mn2c_mv] [marginMv 0.60 0.20 $t] 0.01] \
        [within [dict get $result margin_mn5_mv] [marginMv 0.50 0.05 $t] 0.01] \
        [within [dict get $result margin_mn6_mv] [marginMv 0.20 0 $t] 0.01] \
        [within [dict get $result margin_mn6c_mv] [marginMv 0.55 0.20 $t] 0.01] \
        [within [dict get $result margin_mp3_mv] [marginMv 1.2 1.0 $t] 0.01] \
        [within [dict get $result margin_mp3c_mv] [marginMv 1.0 0.45 $t] 0.01] \
        [within [dict get $result margin_mp4_mv] [marginMv 1.2 0.60 $t] 0.01] \
        [within [dict get $result margin_mp5_mv] [marginMv 1.2 0.95 $t] 0.01] \
        [within [dict get $result margin_mp5c_mv] [marginMv 0.95 0.50 $t] 0.01] \
        [within [dict get $result margin_mp6_mv] [marginMv 1.2 0.55 $t] 0.01] \
        [within [dict get $result margin_mp7_mv] [marginMv 1.2 0.76 $t] 0.01] \
        [within [dict get $result margin_mp7c_mv] [marginMv 0.76 0.6 $t] 0.01] \
        [within [dict get $result i_out_na] 1000.0 1e-3] \
        [within [dict get $result core_na] 2500.0 1e-3] \
        [within [dict get $result v_rpt_mv] 50.0 1e-6]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test dc-nodes {node voltages of the stand-in, in mV} -body {
    set result [bench ptat_dc [standIn bench_ptat_bias]]
    lmap {name expected} {ng 450 pg 600 vcn 500 vcp 550 n2 200 x6 200 su 30} {
        within [dict get $result v_${name}_mv] $expected 1e-6
    }
} -result {ok ok ok ok ok ok ok}

test dc-mp7c-least {margins at 125 C with MP7C the least and MN2 next} -body {
    set params {output 1.5u core 3u vn2 0.22 vp7 0.74}
    set result [bench ptat_dc [standIn bench_ptat_bias] -temp 125 -params $params]

    # MP7C has 140 mV and MN2 170 mV before 4 phi_t
    set t 125
    list [within [dict get $result margin_min_mv] [marginMv 0.74 0.6 $t] 0.01] \
        [within [dict get $result margin_mn2_mv] [marginMv 0.22 0.05 $t] 0.01] \
        [within [dict get $result margin_mp7c_mv] [marginMv 0.74 0.6 $t] 0.01] \
        [within [dict get $result margin_mn1_mv] [marginMv 0.45 0 $t] 0.01] \
        [within [dict get $result i_out_na] 1500.0 1e-3] \
        [within [dict get $result core_na] 3000.0 1e-3]
} -result {ok ok ok ok ok ok}

# Each row sets one device to 120 mV of V_DS while every other device keeps 150 mV or more.
set leastCases {
    mn1  {vng 0.12}
    mn2  {vn2 0.17}
    mn2c {vpg 0.32}
    mn5  {vvcn 0.17}
    mn6  {vx6 0.12}
    mn6c {vx6 0.43}
    mp3  {vp3 1.08}
    mp3c {vp3 0.57}
    mp4  {vpg 1.08}
    mp5  {vp5 1.08}
    mp5c {vvcn 0.83}
    mp6  {vvcp 1.08}
    mp7  {vp7 1.08}
    mp7c {vp7 0.72}
}

test dc-each-least {margin_min_mv and the device's own margin follow each of the fourteen devices in turn} -body {
    set outcome {}
    set least [marginMv 0.12 0 27]
    foreach {device params} $leastCases {
        set result [bench ptat_dc [standIn bench_ptat_bias] -params $params]
        lappend outcome $device [within [dict get $result margin_min_mv] $least 0.01] \
            [within [dict get $result margin_${device}_mv] $least 0.01]
    }
    return $outcome
} -result {mn1 ok ok mn2 ok ok mn2c ok ok mn5 ok ok mn6 ok ok mn6c ok ok mp3 ok ok mp3c ok ok mp4 ok ok mp5 ok ok mp5c ok ok mp6 ok ok mp7 ok ok mp7c ok ok}

# start-up branch current on the real cell
proc drainCurrentNa {netlist corner} {
    set control {
        .control
        op
        let drain_na = (i(v.xdut.vprobe_ms1a) + i(v.xdut.vprobe_ms2a)) * 1e9
        echo "drain_na = $&drain_na"
        .endc
        .end
    }
    set body [circuitLines [benchLines ptat_leak]]
    lappend body {*}[lmap line [split [string trim $control] \n] {string trim $line}]
    set deck [assemble "start-up drain currents" [drainProbes $netlist {MS1A MS2A}] $body $corner]
    lassign [simulate $deck 1] log problems
    dict get [figuresOf $log $problems drain_na] drain_na
}

proc leakCase {corner} {
    set netlist [readText [file join $::root build netlist iref_ptat.spice]]
    set reported [dict get [bench ptat_leak $netlist {*}$corner] startup_na]
    set measured [drainCurrentNa $netlist $corner]
    list [expr {$measured > 0}] [within $reported $measured [expr {0.01 * $measured}]]
}

test leak-tt {start-up current at tt and 27 C against 0 V probes on the MS1A and MS2A drains} -body {
    leakCase {-kit {tt typ} -vdd 1.2 -temp 27}
} -result {1 ok}

test leak-ff-hot {start-up current at ff, 1.32 V and 125 C against the drain probes} -body {
    leakCase {-kit {ff bcs} -vdd 1.32 -temp 125}
} -result {1 ok}

# failed runs
test harness-missing-net {a stand-in without NG fails the operating point bench} -body {
    bench ptat_dc [standIn bench_ptat_no_ng]
} -returnCodes error -match glob -result {failed run: *ngspice: Error: RHS "v(xdut.ng) - need" invalid*}

test harness-missing-cell {a deck with no iref_ptat subcircuit fails} -body {
    bench ptat_supply [standIn bench_ptat_misnamed]
} -returnCodes error -match glob -result {failed run: ngspice exited with status 1; *unknown subckt*no figure line_pct_per_v; no figure i_nom_na}

test harness-missing-figure {a log without one of the figures fails} -body {
    figuresOf "line_pct_per_v = 5\n" {} {line_pct_per_v i_nom_na}
} -returnCodes error -result {failed run: no figure i_nom_na}

test harness-empty-figure {a figure printed without a value fails} -body {
    figuresOf "line_pct_per_v = 5\ni_nom_na = \n" {} {line_pct_per_v i_nom_na}
} -returnCodes error -result {failed run: no figure i_nom_na}

test harness-exit-status {a non-zero exit fails even when every figure is printed} -body {
    figuresOf "line_pct_per_v = 5\ni_nom_na = 1000\n" {{ngspice exited with status 1}} {line_pct_per_v i_nom_na}
} -returnCodes error -result {failed run: ngspice exited with status 1}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]

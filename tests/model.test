# UICM core, resistor model and parameter files against hand calculations
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set model [::ketsi::params::load [file join $cases model_hand.tcl]]
set phit27 0.025864925786328753
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-model-[pid]]
file mkdir $work

# relative difference, for results that carry rounding
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc nmos {args} {
    set point [dict merge {w 1 l 1 temp 27 vb 0 vd 1.2} $args]
    ::ketsi::model::evaluate $::model sg13_lv_nmos mos_tt {*}[dict map {key value} $point {set value}]
}

proc value {result key} {
    dict get $result $key
}

# A parameter file made from the hand file with one line changed.
proc variant {name from to} {
    set channel [open [file join $::cases model_hand.tcl] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in the hand file"
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc written {name text} {
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# thermal voltage

test phit-room {phi_t at 27 C is 25.86 mV} -body {
    near [::ketsi::model::thermal_voltage 27] 0.0258649 1e-5
} -result 1

test phit-hot {phi_t at 125 C is 34.31 mV} -body {
    near [::ketsi::model::thermal_voltage 125] 0.03431 1e-4
} -result 1

test phit-cold {phi_t at -40 C is 20.09 mV} -body {
    near [::ketsi::model::thermal_voltage -40] 0.020092 1e-4
} -result 1

# eq. 1.1 and its inversion

test eq11-if3 {at i_f = 3 eq. 1.1 gives V_P = V_S} -body {
    expr {abs([::ketsi::model::potential 3])}
} -result 0.0

test eq11-weak {deep in weak inversion V_P - V_S tends to phi_t (ln(i_f/2) - 1)} -body {
    # sqrt(1 + i) - 1 = i/2 for small i, so V_P - V_S = phi_t (ln(i/2) - 1 + i/2)
    near [::ketsi::model::potential 1e-6] [expr {log(0.5e-6) - 1.0 + 0.5e-6}] 1e-7
} -result 1

test level-if3 {the inversion of eq. 1.1 at V_P = V_S gives i_f = 3} -body {
    near [lindex [::ketsi::model::level 0.0] 0] 3.0 1e-12
} -result 1

test level-roundtrip {the inversion round-trips from i_f = 1e-6 to 1e4 in under 20 steps} -body {
    set worst 0.0
    set steps 0
    foreach decade {-6 -5 -4 -3 -2 -1 0 1 2 3 4} {
        foreach mantissa {1 2 5} {
            set level [expr {$mantissa * pow(10, $decade)}]
            if {$level > 1e4} continue
            lassign [::ketsi::model::level [::ketsi::model::potential $level]] back count
            set worst [expr {max($worst, abs($back - $level) / $level)}]
            set steps [expr {max($steps, $count)}]
        }
    }
    list [expr {$worst < 1e-9}] [expr {$steps < 20}]
} -result {1 1}

test level-garbled {an inversion level that is not positive fails} -body {
    ::ketsi::model::potential -1
} -returnCodes error -result {inversion level must be a positive number, not '-1'}

# operating point against hand values; at V_SB = 0.2 V the body term is 40 mV and n = 1.2,
# so i_f = 3 at V_G = V_S + V_T0 + 40 mV = 0.59 V

test device-if3 {V_GS = V_T0 + body term gives i_f = 3, V_P = V_S and I_D = 3 I_S} -body {
    set point [nmos vg 0.59 vs 0.2]
    list [near [value $point if] 3.0 1e-9] [near [value $point vp] 0.2 1e-9] \
        [near [value $point n] 1.2 1e-12] [near [value $point id] [expr {3 * 4e-7 * (1 + 1.0 / 1e6)}] 1e-9]
} -result {1 1 1 1}

test gmid-if3 {gm/ID at i_f = 3 is 2/(3 n phi_t)} -body {
    set point [nmos vg 0.59 vs 0.2]
    list [near [value $point gm_id] 21.4791088 1e-6] \
        [near [expr {[value $point gmg] / [value $point id]}] 21.4791088 1e-6]
} -result {1 1}

test gmid-weak {gm/ID tends to 1/(n phi_t) in weak inversion} -body {
    # V_S ten phi_t above V_P leaves i_f near 2 exp(-9) = 2.5e-4
    set vs [expr {0.2 + 10 * $phit27}]
    set n [expr {1.28333333333333 + 0.1 * (1.0 / sqrt(0.16 + $vs) - 2.5)}]
    set point [nmos vg 0.59 vs $vs]
    list [expr {[value $point if] < 3e-4}] [near [value $point n] $n 1e-12] \
        [near [value $point gm_id] [expr {1.0 / ($n * $phit27)}] 1e-4]
} -result {1 1 1}

test gmid-strong {gm/ID falls as 2/(n phi_t sqrt(i_f)) in strong inversion} -body {
    set point [nmos vg 0.9 vs 0]
    set level [value $point if]
    list [expr {$level > 50}] \
        [near [value $point gm_id] [expr {2.0 / ([value $point n] * $phit27 * (sqrt(1 + $level) + 1))}] 1e-9]
} -result {1 1}

test gmg-zero-vds {g_mg is zero at V_DS = 0} -body {
    set point [nmos vg 0.59 vs 0.2 vd 0.2]
    list [value $point gmg] [value $point id] [near [value $point gm_id] [expr {1.0 / (1.2 * $phit27 * 2)}] 1e-6]
} -result {0.0 0.0 1}

test eq12-ms {g_ms at i_f = 3 is 2 I_S / phi_t by eq. 1.2a} -body {
    set point [nmos vg 0.59 vs 0.2]
    near [value $point gms] [expr {2 * 4e-7 / $phit27 * (1 + 1.0 / 1e6)}] 1e-9
} -result 1

test eq12-triode {in triode g_mg = (g_ms - g_md)/n with both terms present} -body {
    set point [nmos vg 0.59 vs 0.2 vd 0.21]
    set expected [expr {([value $point gms] - [value $point gmd]) / [value $point n]}]
    list [expr {[value $point gmd] > 0.5 * [value $point gms]}] [near [value $point gmg] $expected 1e-12]
} -result {1 1}

test temperature-laws {at 125 C V_T0 moves by k_vt dT and I_SQ by (T/T0)^(2 - a_mu)} -body {
    # V_T0 = 0.35 - 0.098 = 0.252 V; I_S = 4e-7 * sqrt(398.15 / 300.15) = 460.6956 nA
    set point [nmos vg 0.492 vs 0.2 temp 125]
    list [near [value $point vt0] 0.252 1e-9] [near [value $point if] 3.0 1e-6] \
        [near [value $point is] 4.606956e-7 1e-6] [near [value $point phit] 0.0343099 1e-5]
} -result {1 1 1 1}

test length-law {parameters between fitted lengths follow a shape-preserving cubic in ln L} -body {
    # halfway in ln L between 1 and 10 um, where the tangent is 0 at 1 um (flat to the left)
    # and the secant at 10 um: V_T0 = 0.40 - 0.1 / 8 = 0.3875 V, ln I_SQ the mean + ln 4 / 8
    set point [nmos l [expr {sqrt(10)}] vg 0.6275 vs 0.2]
    list [near [value $point vt0] 0.3875 1e-9] [near [value $point is] [expr {2e-7 * pow(4.0, 0.125) / sqrt(10)}] 1e-9] \
        [near [value $point if] 3.0 1e-6]
} -result {1 1 1}

test length-law-line {two fitted lengths give a straight line in ln L} -body {
    ::ketsi::model::pchip {0.0 1.0} {0.2 0.4} 0.25
} -result 0.25

test length-law-knots {the cubic passes through every fitted length and keeps a monotone run monotone} -body {
    set xs {0.0 1.0 2.0 4.0}
    set ys {0.5 0.3 0.25 0.24}
    set at [lmap x $xs {::ketsi::model::pchip $xs $ys $x}]
    set run [lmap x {0.5 1.5 2.5 3.0 3.5} {::ketsi::model::pchip $xs $ys $x}]
    list [expr {$at eq $ys}] [expr {[lsort -real -decreasing $run] eq $run}] \
        [expr {[tcl::mathfunc::min {*}$run] > 0.24 && [tcl::mathfunc::max {*}$run] < 0.5}]
} -result {1 1 1}

test width-law {the width law moves V_T0 and I_SQ with ln W} -body {
    # W = 0.5 um: ln W = -0.693147, so V_T0 = 0.35 + 0.00693147 + 0.002 * 0.480453 = 0.357892 V
    # and I_SQ = 400 nA * exp(0.05 * -0.693147 - 0.02 * 0.480453) = 0.956699 * 400 nA
    set point [nmos w 0.5 vg 0.5978924 vs 0.2]
    list [near [value $point vt0] 0.3578924 1e-6] [near [value $point is] [expr {0.956699 * 4e-7 * 0.5}] 1e-6] \
        [near [value $point if] 3.0 1e-5]
} -result {1 1 1}

test drain-terms {sigma E(V_DS) shifts V_P and (1 + V_DS/V_A) scales I_D} -body {
    # mos_ff at 27 C, knee 1 V: E(1.0) = ln 2, so V_P = 0.2 V needs V_G = 0.54 - 0.02 ln 2
    set vg [expr {0.54 - 0.02 * log(2.0)}]
    set point [::ketsi::model::evaluate $model sg13_lv_nmos mos_ff w 1 l 1 temp 27 vg $vg vd 1.2 vs 0.2 vb 0]
    list [near [value $point vp] 0.2 1e-9] [near [value $point id] [expr {3 * 5e-7 * (1 + 1.0 / 8)}] 1e-6]
} -result {1 1}

test drain-knee {the barrier lowering bends over above the knee} -body {
    # sigma 0.02, knee 1 V: 0.02 ln 1.1 at 0.1 V and 0.02 ln 2.2 at 1.2 V
    list [near [::ketsi::model::lowering 0.02 1.0 0.1] [expr {0.02 * log(1.1)}] 1e-12] \
        [near [::ketsi::model::lowering 0.02 1.0 1.2] 0.01576915 1e-6] \
        [near [::ketsi::model::lowering 0.02 1e3 0.001] 2e-5 1e-6]
} -result {1 1 1}

test slope-temperature {k_n adds to n and k_vt2 bends V_T0 with temperature} -body {
    # mos_ff at 125 C: V_T0 = 0.30 - 0.098 + 1e-6 * 98^2 = 0.211604 V, sigma = 0.02098,
    # n(0.2) = 1.2 + 2e-4 * 98 = 1.2196; i_f = 3 at V_G = V_S + V_T0 + 40 mV - sigma ln 2
    set vg [expr {0.2 + 0.211604 + 0.04 - 0.02098 * log(2.0)}]
    set point [::ketsi::model::evaluate $model sg13_lv_nmos mos_ff w 1 l 1 temp 125 vg $vg vd 1.2 vs 0.2 vb 0]
    list [near [value $point vt0] 0.211604 1e-9] [near [value $point n] 1.2196 1e-9] [near [value $point vp] 0.2 1e-9]
} -result {1 1 1}

test body-term {the threshold rises by gamma (sqrt(phi_0 + V_SB) - sqrt(phi_0))} -body {
    # V_SB = 0.2 V: 0.2 * (0.6 - 0.4) = 40 mV, so i_f = 3 at V_G = 0.2 + 0.35 + 0.04 V;
    # at V_SB = 0 it is V_G = V_T0 with n = n0
    set raised [nmos vg 0.59 vs 0.2]
    set plain [nmos vg 0.35 vs 0]
    list [near [value $raised if] 3.0 1e-9] [near [value $plain if] 3.0 1e-9] \
        [near [value $plain n] 1.28333333333333 1e-12] [near [::ketsi::model::body {gamma 0.2 phi0 0.16} 0.2] 0.04 1e-12]
} -result {1 1 1 1}

test mobility {theta divides I_D by 1 + theta phi_t (q_f + q_r) and lowers gm/ID} -body {
    # i_f = 3 at V_SB = 0.2 V: q_f = 1, so D = 1 + 0.5 phi_t and
    # gm/ID = (2 / (3 phi_t) - 0.5 * (1/2) / D) / 1.2
    set file [variant mobility "kva 0 theta 0 ktheta 0" "kva 0 theta 0.5 ktheta 0"]
    set degraded [::ketsi::params::load $file]
    set point [::ketsi::model::evaluate $degraded sg13_lv_nmos mos_tt w 1 l 1 temp 27 vg 0.59 vd 1.2 vs 0.2 vb 0]
    set d [expr {1.0 + 0.5 * $phit27}]
    list [near [value $point id] [expr {3 * 4e-7 * (1 + 1.0 / 1e6) / $d}] 1e-9] \
        [near [value $point gm_id] [expr {(2.0 / (3 * $phit27) - 0.25 / $d) / 1.2}] 1e-9] \
        [near [value $point gm_id] [expr {[value $point gmg] / [value $point id]}] 1e-9]
} -result {1 1 1}

test mobility-slope {with theta, g_mg is the slope of I_D in V_G} -body {
    set file [variant mobility "kva 0 theta 0 ktheta 0" "kva 0 theta 0.5 ktheta 0"]
    set degraded [::ketsi::params::load $file]
    set at {}
    foreach vg {0.7999 0.8 0.8001} {
        lappend at [::ketsi::model::evaluate $degraded sg13_lv_nmos mos_tt w 1 l 1 temp 27 vg $vg vd 1.2 vs 0.2 vb 0]
    }
    set slope [expr {([value [lindex $at 2] id] - [value [lindex $at 0] id]) / 2e-4}]
    near [value [lindex $at 1] gmg] $slope 1e-6
} -result 1

test pmos-mirror {an NMOS and a mirrored PMOS give equal magnitudes} -body {
    set n [nmos vg 0.59 vs 0.2 vd 1.0]
    set p [::ketsi::model::evaluate $model sg13_lv_pmos mos_tt w 1 l 1 temp 27 vg 0.61 vd 0.2 vs 1.0 vb 1.2]
    list [expr {[value $n id] > 0}] [near [value $p id] [expr {-[value $n id]}] 1e-12] \
        [near [value $p gmg] [value $n gmg] 1e-12] [near [value $p gm_id] [value $n gm_id] 1e-12]
} -result {1 1 1 1}

test swapped-terminals {a drain below the source reverses the current} -body {
    set forward [nmos vg 0.59 vs 0.2 vd 0.5]
    set reverse [nmos vg 0.59 vs 0.5 vd 0.2]
    list [near [value $reverse id] [expr {-[value $forward id]}] 1e-12] \
        [near [value $reverse gms] [value $forward gmd] 1e-12]
} -result {1 1}

# fitted ranges: just inside passes, just past fails

foreach {name key inside outside} {
    l-low l 0.13 0.1299  l-high l 10 10.01  w-low w 0.5 0.4999  w-high w 10 10.01
    temp-low temp -40 -40.01  temp-high temp 125 125.01
} {
    test range-$name-inside "$key = $inside at the edge of the fitted range passes" -body {
        dict exists [nmos vg 0.6 vs 0 $key $inside] id
    } -result 1
    test range-$name-outside "$key = $outside just past the fitted range fails" -body {
        nmos vg 0.6 vs 0 $key $outside
    } -returnCodes error -match glob -result "$key = $outside is outside the fitted range *"
}

test range-vds-inside {V_DS = 1.32 V passes} -body {
    dict exists [nmos vg 0.6 vs 0 vd 1.32] id
} -result 1

test range-vds-outside {V_DS = 1.3201 V fails} -body {
    nmos vg 0.6 vs 0 vd 1.3201
} -returnCodes error -match glob -result {vds = 1.320* is outside the fitted range 0.0 to 1.32 *}

test range-vsb-inside {V_SB = 0.6 V passes} -body {
    dict exists [nmos vg 0.9 vs 0.6 vd 1.2] id
} -result 1

test range-vsb-outside {V_SB = 0.6001 V fails} -body {
    nmos vg 0.9 vs 0.6001 vd 1.2
} -returnCodes error -match glob -result {vsb = 0.600* is outside the fitted range *}

test range-vsb-forward {a forward-biased source fails} -body {
    nmos vg 0.6 vs 0 vb 0.001 vd 1.2
} -returnCodes error -match glob -result {vsb = -0.001* is outside the fitted range *}

# bad input

test unknown-device {an unknown device fails} -body {
    ::ketsi::model::evaluate $model sg13_lv_xmos mos_tt w 1 l 1 temp 27 vg 0.6 vd 1.2 vs 0 vb 0
} -returnCodes error -match glob -result {unknown device 'sg13_lv_xmos' in kit ihp-sg13g2*}

test unknown-corner {an unknown corner fails} -body {
    ::ketsi::model::evaluate $model sg13_lv_nmos mos_xx w 1 l 1 temp 27 vg 0.6 vd 1.2 vs 0 vb 0
} -returnCodes error -match glob -result {unknown mos corner 'mos_xx'*}

test absent-corner {a corner the file does not hold fails} -body {
    ::ketsi::model::evaluate $model sg13_lv_pmos mos_ss w 1 l 1 temp 27 vg 0.6 vd 1.2 vs 0 vb 0
} -returnCodes error -match glob -result {model file * has no sg13_lv_pmos at mos_ss}

test garbled-voltage {a voltage that is not a number fails} -body {
    nmos vg 0.6x vs 0
} -returnCodes error -result {vg must be a number, not '0.6x'}

test missing-voltage {an operating point without a gate voltage fails} -body {
    ::ketsi::model::evaluate $model sg13_lv_nmos mos_tt w 1 l 1 temp 27 vd 1.2 vs 0 vb 0
} -returnCodes error -result {operating point lacks vg}

# drain current alone

# current and evaluate at one point, named model, device, corner, W, L, T and terminals
proc both {model device corner w l temp vg vd vs vb} {
    set point [::ketsi::model::evaluate $model $device $corner w $w l $l temp $temp vg $vg vd $vd vs $vs vb $vb]
    list [::ketsi::model::current $model $device $corner $w $l $temp $vg $vd $vs $vb] $point
}

test current-spread {current gives evaluate's id bit for bit over the regions, both polarities, a reversed drain and a bulk off its rail} -body {
    set degraded [::ketsi::params::load [variant current-theta "kva 0 theta 0 ktheta 0" "kva 0 theta 0.5 ktheta 0"]]
    set hand $model
    set problems {}
    # region by i_f: weak below 0.1, strong above 10; sign of id: + or -
    foreach {name file device corner w l temp vg vd vs vb region sign} {
        nmos-weak         hand     sg13_lv_nmos mos_tt 1   1    27  0.1  1.2  0    0    weak     +
        nmos-moderate     hand     sg13_lv_nmos mos_tt 1   1    27  0.59 1.2  0.2  0    moderate +
        nmos-strong       hand     sg13_lv_nmos mos_tt 10  0.13 125 0.9  1.2  0    0    strong   +
        nmos-triode       hand     sg13_lv_nmos mos_tt 1   1    27  0.9  0.25 0.2  0    strong   +
        nmos-reversed     hand     sg13_lv_nmos mos_tt 1   1    27  0.59 0.2  0.5  0    moderate -
        nmos-zero-vds     hand     sg13_lv_nmos mos_tt 1   1    27  0.59 0.2  0.2  0    moderate 0
        nmos-bulk-below   hand     sg13_lv_nmos mos_tt 0.5 10   -40 0.5  1.0  0    -0.3 moderate +
        nmos-drain-terms  hand     sg13_lv_nmos mos_ff 2   1.2  125 0.7  1.3  0    0    strong   +
        nmos-mobility     degraded sg13_lv_nmos mos_tt 1   1    27  0.8  1.2  0.2  0    strong   +
        pmos-weak         hand     sg13_lv_pmos mos_tt 1   1    27  1.1  0    1.2  1.2  weak     -
        pmos-moderate     hand     sg13_lv_pmos mos_tt 1   1    27  0.61 0.2  1.0  1.2  moderate -
        pmos-reversed     hand     sg13_lv_pmos mos_tt 1   1    27  0.2  1.0  0.8  1.2  strong   +
        pmos-bulk-above   hand     sg13_lv_pmos mos_tt 4   2    60  0.3  0.1  1.0  1.4  strong   -
        pmos-mobility     degraded sg13_lv_pmos mos_tt 1   1    27  0.3  0.2  1.2  1.2  strong   -
    } {
        lassign [both [set $file] $device $corner $w $l $temp $vg $vd $vs $vb] id point
        if {$id ne [dict get $point id]} {
            lappend problems "$name: current $id, evaluate [dict get $point id]"
        }
        set level [dict get $point if]
        set found [expr {$level < 0.1 ? "weak" : $level > 10 ? "strong" : "moderate"}]
        set signed [expr {$id > 0 ? "+" : $id < 0 ? "-" : "0"}]
        if {$found ne $region || $signed ne $sign} {
            lappend problems "$name: $found and $signed, not $region and $sign"
        }
    }
    return $problems
} -result {}

test current-length-high {current fails at L = 10.01 um with evaluate's message} -body {
    catch {nmos vg 0.6 vs 0 l 10.01} expected
    list [catch {::ketsi::model::current $model sg13_lv_nmos mos_tt 1 10.01 27 0.6 1.2 0 0} message] \
        $message [expr {$message eq $expected}]
} -result {1 {l = 10.01 is outside the fitted range 0.13 to 10.0 of sg13_lv_nmos at mos_tt} 1}

test current-length-low {current fails at L = 0.1299 um with evaluate's message} -body {
    catch {nmos vg 0.6 vs 0 l 0.1299} expected
    list [catch {::ketsi::model::current $model sg13_lv_nmos mos_tt 1 0.1299 27 0.6 1.2 0 0} message] \
        $message [expr {$message eq $expected}]
} -result {1 {l = 0.1299 is outside the fitted range 0.13 to 10.0 of sg13_lv_nmos at mos_tt} 1}

test current-length-edges {current passes at both ends of the fitted length range} -body {
    list [expr {[::ketsi::model::current $model sg13_lv_nmos mos_tt 1 0.13 27 0.6 1.2 0 0] > 0}] \
        [expr {[::ketsi::model::current $model sg13_lv_nmos mos_tt 1 10 27 0.6 1.2 0 0] > 0}]
} -result {1 1}

test current-vds-high {current fails at V_DS = 1.3201 V with evaluate's message} -body {
    catch {nmos vg 0.6 vs 0 vd 1.3201} expected
    list [catch {::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6 1.3201 0 0} message] \
        $message [expr {$message eq $expected}]
} -result {1 {vds = 1.3201 is outside the fitted range 0.0 to 1.32 of sg13_lv_nmos at mos_tt} 1}

test current-vds-reversed {a reversed drain 1.3201 V below the source fails as V_DS = 1.3201 V} -body {
    catch {nmos vg 0.6 vs 1.3201 vd 0} expected
    list [catch {::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6 0 1.3201 0} message] \
        $message [expr {$message eq $expected}]
} -result {1 {vds = 1.3201 is outside the fitted range 0.0 to 1.32 of sg13_lv_nmos at mos_tt} 1}

test current-vds-edge {current passes at V_DS = 1.32 V} -body {
    expr {[::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6 1.32 0 0] > 0}
} -result 1

test current-garbled-voltage {current fails on a gate voltage that is not a number} -body {
    ::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6x 1.2 0 0
} -returnCodes error -result {vg must be a number, not '0.6x'}

test current-garbled-width {current fails on a width that is not a number} -body {
    ::ketsi::model::current $model sg13_lv_nmos mos_tt 0.7um 1 27 0.6 1.2 0 0
} -returnCodes error -result {w must be a number, not '0.7um'}

test current-empty-bulk {current fails on an empty bulk voltage} -body {
    ::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6 1.2 0 {}
} -returnCodes error -result {vb must be a number, not ''}

test current-missing {current without a bulk voltage fails} -body {
    ::ketsi::model::current $model sg13_lv_nmos mos_tt 1 1 27 0.6 1.2 0
} -returnCodes error -match glob -result {wrong # args*}

test current-unknown-device {current fails on an unknown device with evaluate's message} -body {
    ::ketsi::model::current $model sg13_lv_xmos mos_tt 1 1 27 0.6 1.2 0 0
} -returnCodes error -match glob -result {unknown device 'sg13_lv_xmos' in kit ihp-sg13g2*}

test current-absent-corner {current fails on a corner the file does not hold} -body {
    ::ketsi::model::current $model sg13_lv_pmos mos_ss 1 1 27 0.6 1.2 0 0
} -returnCodes error -match glob -result {model file * has no sg13_lv_pmos at mos_ss}

test current-absent-later {a device that one file holds is still absent from a second file without it} -body {
    ::ketsi::model::current $model sg13_lv_pmos mos_tt 1 1 27 0.61 0.2 1.0 1.2
    set nmos_only [::ketsi::params::load [variant nmos-only "mos sg13_lv_pmos mos_tt" "mos sg13_lv_nmos mos_ss"]]
    ::ketsi::model::current $nmos_only sg13_lv_pmos mos_tt 1 1 27 0.61 0.2 1.0 1.2
} -returnCodes error -match glob -result {model file *nmos-only.tcl has no sg13_lv_pmos at mos_tt}

# cached parameters of two or more records of one device and corner

# V_T0 at W = L = 1 um and 27 C is the file's vt0 exactly, so it shows which record was used
proc threshold_of {model} {
    dict get [::ketsi::model::evaluate $model sg13_lv_nmos mos_tt w 1 l 1 temp 27 vg 0.59 vd 1.2 vs 0.2 vb 0] vt0
}

test cache-two-files {two files loaded in one process keep their own parameters, in both orders} -body {
    set shifted [::ketsi::params::load [variant shifted "vt0 0.35 kvt" "vt0 0.40 kvt"]]
    set ids {}
    foreach first [list $model $shifted $model $shifted] {
        lappend ids [::ketsi::model::current $first sg13_lv_nmos mos_tt 1 1 27 0.59 1.2 0.2 0]
    }
    list [threshold_of $model] [threshold_of $shifted] [threshold_of $model] \
        [expr {[lindex $ids 0] eq [lindex $ids 2]}] [expr {[lindex $ids 1] eq [lindex $ids 3]}] \
        [expr {[lindex $ids 0] > [lindex $ids 1]}]
} -result {0.35 0.4 0.35 1 1 1}

test cache-same-path {a file loaded again from the same path after it changed gives its new parameters} -body {
    set first [::ketsi::params::load [variant rewritten "vt0 0.35 kvt" "vt0 0.36 kvt"]]
    set second [::ketsi::params::load [variant rewritten "vt0 0.35 kvt" "vt0 0.37 kvt"]]
    list [threshold_of $first] [threshold_of $second] [threshold_of $first]
} -result {0.36 0.37 0.36}

# eight records of a device and corner are kept; the ninth drops the oldest
foreach count {8 9} {
    test cache-records-$count "$count files of one path, asked in turn twice, each keep their own parameters" -body {
        set models {}
        for {set k 0} {$k < $count} {incr k} {
            lappend models [::ketsi::params::load [variant turn "vt0 0.35 kvt" "vt0 0.3$k kvt"]]
        }
        set seen {}
        foreach round {1 2} {
            foreach each $models {
                lappend seen [threshold_of $each]
            }
        }
        set expected [lmap k [lsearch -all [lrepeat $count x] x] {expr {"0.3$k" + 0.0}}]
        expr {$seen eq [concat $expected $expected]}
    } -result 1
}

# resistor model

test resistor-hand {rppd of 0.5/62.5 at 125 C matches the hand value} -body {
    # W_eff = 0.506 um, 123.5178 squares, 1 + 170e-6 * 98 + 0.4e-6 * 98^2 = 1.0205016, ends 70 / 0.506
    set result [::ketsi::resistor::evaluate $model rppd res_typ w 0.5 l 62.5 temp 125]
    list [near [dict get $result r] 32911.3656 1e-8] [near [dict get $result r_end] 138.33992 1e-7]
} -result {1 1}

test resistor-room {at the nominal temperature the sheet term has no temperature factor} -body {
    near [dict get [::ketsi::resistor::evaluate $model rppd res_typ w 0.5 l 62.5 temp 27] r] 32252.96443 1e-8
} -result 1

test resistor-range {a resistor wider than its fitted range fails} -body {
    ::ketsi::resistor::evaluate $model rppd res_typ w 4.01 l 10 temp 27
} -returnCodes error -match glob -result {w = 4.01 is outside the fitted range 0.5 to 4.0 of rppd at res_typ}

test resistor-unknown {a resistor the kit does not have fails} -body {
    ::ketsi::resistor::evaluate $model rsil res_typ w 1 l 10 temp 27
} -returnCodes error -match glob -result {unknown resistor 'rsil'*}

# parameter files

test file-nokit {a model file for the made-up kit nokit is refused} -body {
    ::ketsi::params::load [variant nokit "kit ihp-sg13g2" "kit nokit"]
} -returnCodes error -match glob -result {model file *nokit.tcl, line 4: unknown kit 'nokit'*}

test file-missing {a missing model file fails} -body {
    ::ketsi::params::load [file join $work absent.tcl]
} -returnCodes error -match glob -result {no model file *absent.tcl}

test file-brace {an unbalanced brace fails} -body {
    ::ketsi::params::load [variant brace "rsh 260 dw -0.006 rend 70 tc1 170e-6 tc2 0.4e-6\n\}" "rsh 260"]
} -returnCodes error -match glob -result {model file *brace.tcl, line *: the command does not end*}

test file-command {a command that is not a parameter command fails and does not run} -body {
    ::ketsi::params::load [written command "kit ihp-sg13g2\ntnom 27\nexec touch [file join $work ran]\n"]
} -returnCodes error -match glob -result {model file *command.tcl, line 3: unknown command exec}

test file-command-ran {the foreign command did not run} -body {
    file exists [file join $work ran]
} -result 0

test file-number {a parameter that is not a number fails} -body {
    ::ketsi::params::load [variant number "vt0 0.30" "vt0 0.3O"]
} -returnCodes error -match glob -result {*vt0 of sg13_lv_nmos at mos_ff at L = 1 must be a number, not '0.3O'}

test file-lacks {a length record without V_A fails} -body {
    ::ketsi::params::load [variant lacks "va 8 kva 0.01" "kva 0.01"]
} -returnCodes error -match glob -result {*sg13_lv_nmos at mos_ff at L = 1 lacks va}

test file-extra {an unknown parameter fails} -body {
    ::ketsi::params::load [variant extra "va 8 kva 0.01" "va 8 kva 0.01 vth 1"]
} -returnCodes error -match glob -result {*sg13_lv_nmos at mos_ff at L = 1 has unknown vth}

test file-range {a range whose low end is above its high end fails} -body {
    ::ketsi::params::load [variant range "range \{l \{1 100\}" "range \{l \{100 1\}"]
} -returnCodes error -match glob -result {*range l of rppd at res_typ runs from 100.0 to 1.0}

test file-negative-is {a negative specific current fails} -body {
    ::ketsi::params::load [variant negative "isq 5e-7" "isq -5e-7"]
} -returnCodes error -match glob -result {*isq of sg13_lv_nmos at mos_ff at L = 1 = -5e-*7 must be positive}

test file-twice {a device and corner given twice fails} -body {
    ::ketsi::params::load [written twice "kit ihp-sg13g2\ntnom 27\nresistor rppd res_typ {range {l {1 10} w {1 2} temp {-40 125}} rsh 1 dw 0 rend 0 tc1 0 tc2 0}\nresistor rppd res_typ {range {l {1 10} w {1 2} temp {-40 125}} rsh 1 dw 0 rend 0 tc1 0 tc2 0}\n"]
} -returnCodes error -match glob -result {*line 4: rppd at res_typ is given twice}

test file-beyond-lengths {a length range beyond the fitted lengths fails} -body {
    ::ketsi::params::load [variant beyond "range \{l \{1 1.5\}" "range \{l \{1 2\}"]
} -returnCodes error -match glob -result {*range l of sg13_lv_nmos at mos_ff runs from 1.0 to 2.0, beyond the fitted lengths 1.0 to 1.5}

test file-no-kit-line {a file without a kit line fails} -body {
    ::ketsi::params::load [variant nokitline "kit ihp-sg13g2" ""]
} -returnCodes error -match glob -result {*kit must come before the first device}

test file-empty {an empty file fails} -body {
    ::ketsi::params::load [written empty ""]
} -returnCodes error -match glob -result {model file *empty.tcl names no kit}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

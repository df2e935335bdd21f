# ketsi check model: held-out sweeps, their errors and the proof on tables of the hand model
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set handfile [file join $cases model_hand.tcl]
set hand [::ketsi::params::load $handfile]
set phit27 0.025864925786328753
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-proof-[pid]]
file mkdir $work

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A held-out sweep in memory: the channel current rises as 1 nA exp(V_G / (n phi_t)) over the
# given gates, and gm is the given multiple of it.
proc exponential_sweep {mode gates {polarity n} {multiple 20.0}} {
    set sign [expr {$polarity eq "p" ? -1.0 : 1.0}]
    set rows {}
    foreach vg $gates {
        set current [expr {$sign * 1e-9 * exp(abs($vg) / (1.3 * $::phit27))}]
        lappend rows [list $vg [expr {$mode eq "diode" ? $vg : $sign * 1.2}] 0.0 0.0 $current \
            [expr {$multiple * abs($current)}] $current]
    }
    dict create header [dict create bench holdout device sg13_lv_nmos polarity $polarity corner mos_tt \
        w 2 l 2 temp 27 mode $mode vsb 0] columns {vg vd vs vb id gm ich} rows $rows
}

proc steps {from count {step 0.01}} {
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [expr {$from + $step * $k}]
    }
    return $gates
}

# held-out sweeps

test sweep-full {with the drain fixed, gm/ID is the log slope, 1/(n phi_t)} -body {
    set rows [::ketsi::proof::sweep [exponential_sweep full [steps 0.1 10]]]
    list [llength $rows] [lsort -unique [lmap row $rows {near [lindex $row 2] [expr {1.0 / (1.3 * $phit27)}] 1e-6}]]
} -result {9 1}

test sweep-midpoints {a row holds the geometric mean current and the mean gate of its two samples} -body {
    set row [lindex [::ketsi::proof::sweep [exponential_sweep full [steps 0.1 10]]] 0]
    list [near [lindex $row 0] [expr {1e-9 * exp(0.105 / (1.3 * $phit27))}] 1e-12] [near [lindex $row 1] 0.105 1e-12]
} -result {1 1}

test sweep-diode {a diode takes gm/ID from the gm column, not from the log slope} -body {
    lsort -unique [lmap row [::ketsi::proof::sweep [exponential_sweep diode [steps 0.1 10]]] {
        near [lindex $row 2] 20.0 1e-12
    }]
} -result 1

test sweep-pmos {a PMOS with negative gates and currents gives the same positive gm/ID} -body {
    lsort -unique [lmap row [::ketsi::proof::sweep [exponential_sweep full [steps -0.1 10 -0.01] p]] {
        near [lindex $row 2] [expr {1.0 / (1.3 * $phit27)}] 1e-6
    }]
} -result 1

test sweep-falling {a sweep whose current falls fails} -body {
    ::ketsi::proof::sweep [exponential_sweep full [steps 0.2 10 -0.01]]
} -returnCodes error -errorCode KETSI -match glob -result {table (*): the channel current does not rise at the end of the sweep}

test sweep-six {six rising samples after falling ones give the five rows a sweep needs} -body {
    llength [::ketsi::proof::sweep [exponential_sweep full [concat [steps 0.2 4 -0.01] [steps 0.17 6]]]]
} -result 5

test sweep-five {five rising samples fail} -body {
    ::ketsi::proof::sweep [exponential_sweep full [concat [steps 0.2 4 -0.01] [steps 0.17 5]]]
} -returnCodes error -errorCode KETSI -match glob -result {*the channel current does not rise at the end of the sweep}

# crossings in log I

set decades {{1e-6 0.4 20.0} {1e-5 0.5 10.0} {1e-4 0.6 5.0}}

test crossing-hand {3e-5 A lies 0.477 of the way up its decade in log I} -body {
    # log10(3) = 0.47712: V_G = 0.5 + 0.047712 V, gm/ID = 10 - 5 x 0.47712 /V
    lassign [::ketsi::proof::crossing $decades 3e-5] gate ratio
    list [near $gate 0.547712125 1e-9] [near $ratio 7.614393726 1e-9]
} -result {1 1}

test crossing-ends {both ends of the sweep are inside} -body {
    lassign [::ketsi::proof::crossing $decades 1e-6] low_gate low_ratio
    lassign [::ketsi::proof::crossing $decades 1e-4] high_gate high_ratio
    list [near $low_gate 0.4 1e-12] [near $low_ratio 20.0 1e-12] [near $high_gate 0.6 1e-12] [near $high_ratio 5.0 1e-12]
} -result {1 1 1 1}

test crossing-outside {a current just outside the sweep gives nothing} -body {
    list [::ketsi::proof::crossing $decades 0.999e-6] [::ketsi::proof::crossing $decades 1.001e-4]
} -result {{} {}}

test current-at-hand {halfway in V_G between two rows lies the geometric mean current} -body {
    near [::ketsi::proof::current_at $decades 0.45] [expr {sqrt(1e-11)}] 1e-9
} -result 1

test current-at-ends {both end gates are inside} -body {
    list [near [::ketsi::proof::current_at $decades 0.4] 1e-6 1e-12] [near [::ketsi::proof::current_at $decades 0.6] 1e-4 1e-12]
} -result {1 1}

test current-at-outside {a gate just outside the sweep gives nothing} -body {
    list [::ketsi::proof::current_at $decades 0.3999] [::ketsi::proof::current_at $decades 0.6001]
} -result {{} {}}

# sense of the errors

test error-sense {ketsi above ngspice is positive, twice is +100 % and half is -50 %} -body {
    list [::ketsi::proof::error_percent 2.0 1.0] [::ketsi::proof::error_percent 0.5 1.0] \
        [expr {[::ketsi::proof::error_percent 1.1 1.0] > 0}] [expr {[::ketsi::proof::error_percent 1.0 1.1] < 0}]
} -result {100.0 -50.0 1 1}

# summary

proc summary_point {temp status {gmid 0.0} {id 0.0} {lut_gmid ""} {lut_id ""}} {
    dict create name p[incr ::summary_points] device sg13_lv_nmos corner mos_tt temp $temp status $status \
        gmid_error $gmid id_error $id lut_gmid_error $lut_gmid lut_id_error $lut_id
}
set summary_points 0

test summary-worst {each group shows its largest error by magnitude with its sign, in either order} -body {
    set points [list \
        [summary_point 27 lands 3.0 -1.0 "" 6.0] [summary_point 27 miss -25.0 2.0 4.0 -7.0] [summary_point 27 outside] \
        [summary_point 60 miss -25.0 2.0 4.0 -7.0] [summary_point 60 lands 3.0 -1.0 "" 6.0]]
    lmap line [lrange [::ketsi::proof::summary_lines $points] 1 end] {regexp -all -inline {\S+} $line}
} -result {{sg13_lv_nmos mos_tt 27 3 1 -25.0 +2.0 +4.0 -7.0} {sg13_lv_nmos mos_tt 60 2 1 -25.0 +2.0 +4.0 -7.0}}

test summary-positive {a positive error larger than a negative one is kept, in either order} -body {
    set points [list [summary_point 27 miss 30.0 -2.0 -1.0 1.5] [summary_point 27 lands -4.0 1.0 0.5 -2.5] \
        [summary_point 60 lands -4.0 1.0 0.5 -2.5] [summary_point 60 miss 30.0 -2.0 -1.0 1.5]]
    lmap line [lrange [::ketsi::proof::summary_lines $points] 1 end] {lrange [regexp -all -inline {\S+} $line] 5 end}
} -result {{+30.0 -2.0 -1.0 -2.5} {+30.0 -2.0 -1.0 -2.5}}

test summary-no-figure {a group without any 27 C figure shows none} -body {
    set points [list [summary_point 27 lands 1.0 1.0] [summary_point 27 outside]]
    lrange [regexp -all -inline {\S+} [lindex [::ketsi::proof::summary_lines $points] 1]] 5 end
} -result {+1.0 +1.0 - -}

# Held-out tables of the hand model at W/L = 2/2 um, as the holdout bench writes them. The
# diode rows start one step above the source, because below it the terminals swap and the
# hand model refuses a source below the bulk.
proc holdout_table {dir temp vsb mode {scale 1.0}} {
    set name sg13_lv_nmos_mos_tt_w2_l2_t${temp}_vsb${vsb}_$mode
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set vg [expr {$vsb - 0.3 + 0.005 * $k}]
        if {$mode eq "diode" && $vg <= $vsb + 1e-9} {
            continue
        }
        set vd [dict get [dict create full [expr {$vsb + 1.2}] half [expr {$vsb + 0.6}] diode $vg] $mode]
        set point [::ketsi::model::evaluate $::hand sg13_lv_nmos mos_tt w 2 l 2 temp $temp vg $vg vd $vd vs $vsb vb 0]
        set id [expr {$scale * [dict get $point id]}]
        set gm [expr {$scale * [dict get $point gmg]}]
        lappend rows [lmap value [list $vg $vd $vsb 0 $id $gm $id] {format %.12e $value}]
    }
    ::ketsi::char::write_table [file join $dir holdout $name.txt] \
        [dict create bench holdout kit ihp-sg13g2 device sg13_lv_nmos polarity n corner mos_tt w 2 l 2 \
            length_unit um temp $temp mode $mode vsb $vsb seed 1 run runs/holdout/sg13_lv_nmos_mos_tt_w2_l2 \
            units {V V V V A S A}] {vg vd vs vb id gm ich} $rows
}

# A held-out rppd of the hand model, 0.8/5 um with 0.2 V across from -40 to 125 C
proc resistor_table {dir} {
    set rows {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        set r [dict get [::ketsi::resistor::evaluate $::hand rppd res_typ w 0.8 l 5 temp $temp] r]
        lappend rows [lmap value [list $temp 0.2 [expr {0.2 / $r}]] {format %.12e $value}]
    }
    ::ketsi::char::write_table [file join $dir res rppd_res_typ_w0.8_l5.txt] \
        [dict create bench res kit ihp-sg13g2 resistor rppd corner res_typ set holdout w 0.8 l 5 \
            length_unit um temp {sweep -40 125 5} vres 0.2 seed 1 run runs/res/res_typ_w0.8_l5 units {degC V A}] \
        {temp v i} $rows
}

# A slope table of the hand model: a 2/2 um diode at V_SB = 0, its gate stepped in 5 mV at
# -40, 27, 60 and 125 C, and at one temperature V_GS moved by shift volts
proc slope_table {dir {shift {}}} {
    set rows {}
    foreach temp {-40 27 60 125} {
        for {set k 0} {$k <= 120} {incr k} {
            set vg [expr {0.05 + 0.005 * $k}]
            set id [dict get [::ketsi::model::evaluate $::hand sg13_lv_nmos mos_tt w 2 l 2 temp $temp vg $vg vd $vg vs 0 vb 0] id]
            set gate $vg
            if {[llength $shift] && $temp == [lindex $shift 0]} {
                set gate [expr {$vg + [lindex $shift 1]}]
            }
            lappend rows [lmap value [list $temp $gate $gate 0 0 $id $id] {format %.12e $value}]
        }
    }
    ::ketsi::char::write_table [file join $dir slope sg13_lv_nmos_mos_tt_w2_l2_m1_vsb0.txt] \
        [dict create bench slope kit ihp-sg13g2 device sg13_lv_nmos polarity n corner mos_tt w 2 l 2 count 1 \
            length_unit um temp -40,27,60,125 vsb 0 seed 1 run runs/slope/sg13_lv_nmos_mos_tt \
            units {degC V V V V A A}] {temp vg vd vs vb id ich} $rows
}

# A characterisation folder of held-out tables, each {temp vsb mode} with an optional current
# scale, beside the held-out resistor and the slope table that the proof also needs
proc holdout_folder {name tables {shift {}}} {
    set dir [file join $::work $name]
    foreach table $tables {
        holdout_table $dir {*}$table
    }
    resistor_table $dir
    slope_table $dir $shift
    ::ketsi::char::write_index $dir
    return $dir
}

set references {{27 0 full} {27 0 diode}}
set others {{27 0.2 full} {60 0.2 diode}}
set clean [holdout_folder clean [concat $references $others {{60 0 full}}]]
set doubled [holdout_folder doubled [concat $references $others {{60 0 full 2.0}}]]
set lone [holdout_folder lone {{27 0 diode} {60 0 full}}]
set hot_past [holdout_folder hot_past $references {125 0.00105}]
set hot_inside [holdout_folder hot_inside $references {125 0.00095}]
set bare [file join $work bare]
::ketsi::char::write_table [file join $bare gmid sg13_lv_nmos_mos_tt_w2_l2_t27.txt] \
    {bench gmid kit ihp-sg13g2 device sg13_lv_nmos polarity n corner mos_tt w 2 l 2 temp 27} {vg id} {{0 1e-12}}
::ketsi::char::write_index $bare

proc point_named {points name} {
    foreach point $points {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no point $name"
}

# ketsi's gm/ID where the model carries a current, in the frame of a held-out table
proc solved_ratio {temp vsb mode current} {
    set table [dict create header [dict create device sg13_lv_nmos corner mos_tt polarity n w 2 l 2 temp $temp mode $mode] \
        rows [list [list 0.0 [expr {$vsb + 1.2}] $vsb 0.0]]]
    set gate [::ketsi::proof::gate_for $::hand $table $current [expr {$vsb + 0.4}]]
    dict get [::ketsi::proof::evaluate $::hand $table $gate] gm_id
}

# Every table is the hand model sampled in 5 mV, so the errors are those of the
# interpolation in log I and of the log slope, below 0.06 % here.
test points-clean {tables of the hand model give every error near 0 %} -body {
    set points [::ketsi::proof::points $hand $clean]
    set worst 0.0
    foreach point $points {
        set worst [expr {max($worst, abs([dict get $point gmid_error]), abs([dict get $point id_error]))}]
    }
    list [llength $points] [lsort -unique [lmap point $points {dict get $point status}]] [expr {$worst < 0.1}]
} -result {20 lands 1}

test points-names {points are named by table and inversion level and carry level times I_S} -body {
    set points [::ketsi::proof::points $hand $clean]
    set low [point_named $points sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full_if0.1]
    set high [point_named $points sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full_if100]
    set is [dict get [::ketsi::model::evaluate $hand sg13_lv_nmos mos_tt w 2 l 2 temp 60 vg 0.5 vd 1.2 vs 0 vb 0] is]
    list [near [dict get $low current] [expr {0.1 * $is}] 1e-12] [near [dict get $high current] [expr {100 * $is}] 1e-12]
} -result {1 1}

test points-reference {a 27 C tt V_SB = 0 table against itself gives 27 C errors near 0 %} -body {
    set points [::ketsi::proof::points $hand $clean]
    set worst 0.0
    foreach point $points {
        if {[string match *_t27_vsb0_* [dict get $point name]]} {
            set worst [expr {max($worst, abs([dict get $point lut_gmid_error]), abs([dict get $point lut_id_error]))}]
        }
    }
    expr {$worst < 1e-6}
} -result 1

test points-lut-current {the 27 C I_D error at 60 C matches the model at 27 C and the same V_GS} -body {
    set point [point_named [::ketsi::proof::points $hand $clean] sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full_if1]
    set room [::ketsi::model::evaluate $hand sg13_lv_nmos mos_tt w 2 l 2 temp 27 vg [dict get $point gate] vd 1.2 vs 0 vb 0]
    set expected [::ketsi::proof::error_percent [dict get $room id] [dict get $point current]]
    list [expr {abs([dict get $point lut_id_error] - $expected) < 0.1}] [expr {abs($expected) > 10}]
} -result {1 1}

test points-lut-gmid {the 27 C gm/ID error at V_SB = 0.2 V matches the model at 27 C and V_SB = 0} -body {
    set point [point_named [::ketsi::proof::points $hand $clean] sg13_lv_nmos_mos_tt_w2_l2_t27_vsb0.2_full_if1]
    set current [dict get $point current]
    set expected [::ketsi::proof::error_percent [solved_ratio 27 0 full $current] [solved_ratio 27 0.2 full $current]]
    list [expr {abs([dict get $point lut_gmid_error] - $expected) < 0.1}] [expr {abs($expected) > 1}]
} -result {1 1}

# With the ngspice currents of one table doubled, the table holds at a current I the gm/ID
# of I/2, so its gm/ID error is that of the model at I against I/2, near 0 only in weak inversion.
test points-doubled {a table with doubled currents gives -50 % in I_D and the gm/ID of half the current} -body {
    set found {}
    foreach point [::ketsi::proof::points $hand $doubled] {
        dict with point {}
        if {![string match *_t60_vsb0_full_* $name]} {
            if {abs($id_error) > 0.1 || abs($gmid_error) > 0.1} {
                lappend found "$name moved"
            }
            continue
        }
        set expected [::ketsi::proof::error_percent [solved_ratio 60 0 full $current] [solved_ratio 60 0 full [expr {$current / 2}]]]
        lappend found $level [expr {abs($id_error + 50.0) < 0.05}] [expr {abs($gmid_error - $expected) < 0.1}] $status
    }
    return $found
} -result {0.1 1 1 miss 1 1 1 miss 10 1 1 miss 100 1 1 miss}

test points-doubled-weak {in weak inversion the doubled table leaves gm/ID within 2 %} -body {
    set point [point_named [::ketsi::proof::points $hand $doubled] sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full_if0.1]
    expr {abs([dict get $point gmid_error]) < 2.0}
} -result 1

test points-no-holdout {a folder without held-out tables fails} -body {
    ::ketsi::proof::points $hand $bare
} -returnCodes error -errorCode KETSI -match glob -result {the characterisation in */bare holds no held-out tables}

test points-no-reference {a held-out table whose 27 C tt V_SB = 0 table is only of another mode fails} -body {
    ::ketsi::proof::points $hand $lone
} -returnCodes error -errorCode KETSI -match glob \
    -result {no table at 27 C, mos_tt and V_SB = 0 beside */holdout/sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full.txt}

# slope table

proc slope_point {dir level} {
    foreach point [::ketsi::proof::slope_points $::hand $dir {}] {
        if {[dict get $point level] == $level} {
            return $point
        }
    }
    error "no slope point at level $level"
}

# The table is the hand model sampled in 5 mV, so what is left is the cubic in ln I.
test slope-clean {a slope table of the hand model lands at every level within 0.05 mV and 0.1 %} -body {
    set points [::ketsi::proof::slope_points $hand $clean {}]
    lmap point $points {
        list [dict get $point level] [dict get $point status] [expr {abs([dict get $point dv]) < 0.05}] \
            [expr {abs([dict get $point cold]) < 0.1 && abs([dict get $point hot]) < 0.1}]
    }
} -result {{0.3 lands 1 1} {3 lands 1 1} {30 lands 1 1}}

# ngspice reads 1.05 mV more at 125 C, so ketsi lies 1.05 mV under it there and its hot slope
# is 1.05 mV / 98 K shallower.
test slope-level-past {V_GS 1.05 mV off at 125 C misses on the level, with ketsi's error negative} -body {
    set point [slope_point $hot_past 3]
    set hot [expr {100.0 * (-0.00105 / 98.0) / [dict get $point hot_ngspice]}]
    list [dict get $point status] [format %.2f [dict get $point dv]] [format %.0f [dict get $point at]] \
        [expr {abs([dict get $point hot] - $hot) < 0.05}]
} -result {miss -1.05 125 1}

test slope-level-inside {V_GS 0.95 mV off at 125 C lands where the slope stays within 2.5 %} -body {
    set point [slope_point $hot_inside 0.3]
    list [dict get $point status] [format %.2f [dict get $point dv]]
} -result {lands -0.95}

test slope-figures-worst {the worst V_GS error is the largest by magnitude, in either order} -body {
    set a {-40.0 0.300 0.3006 27.0 0.280 0.280 125.0 0.250 0.2492}
    set b {-40.0 0.300 0.2992 27.0 0.280 0.280 125.0 0.250 0.2506}
    list [format %.1f [dict get [::ketsi::proof::slope_figures $a] dv]] \
        [format %.1f [dict get [::ketsi::proof::slope_figures $b] dv]]
} -result {-0.8 -0.8}

# ngspice falls 20 mV over 67 K and 30 mV over 98 K; ketsi 21 and 29 mV
test slope-figures-hand {half-range slopes and their errors against a hand calculation} -body {
    set figures [::ketsi::proof::slope_figures {-40.0 0.300 0.301 27.0 0.280 0.280 125.0 0.250 0.251}]
    list [format %.4f [expr {1e3 * [dict get $figures cold_ngspice]}]] [format %.2f [dict get $figures cold]] \
        [format %.4f [expr {1e3 * [dict get $figures hot_ngspice]}]] [format %.2f [dict get $figures hot]]
} -result {-0.2985 5.00 -0.3061 -3.33}

test slope-figures-flat {a half-range slope of 0.2 mV/K or less is not judged} -body {
    set figures [::ketsi::proof::slope_figures {-40.0 0.2134 0.2134 27.0 0.200 0.200 125.0 0.1804 0.1703}]
    list [dict exists $figures cold] [dict exists $figures hot]
} -result {0 1}

test slope-pair-hand {the pair's error is ketsi's V_GS difference over ngspice's, worst by magnitude} -body {
    set unit {-40.0 0.300 0.300 27.0 0.280 0.280 125.0 0.250 0.250}
    set wide {-40.0 0.250 0.249 27.0 0.220 0.220 125.0 0.180 0.181}
    set figures [::ketsi::proof::pair_figures $unit $wide]
    list [format %.2f [dict get $figures pair]] [format %.0f [dict get $figures at]] \
        [format %.2f [dict get [::ketsi::proof::pair_figures $wide $unit] pair]]
} -returnCodes error -match glob -result {*needs more V_GS*}

test slope-pair-worst {the pair picks its worst temperature in either order of the errors} -body {
    set unit {-40.0 0.300 0.300 27.0 0.280 0.280 125.0 0.250 0.250}
    set wide {-40.0 0.250 0.249 27.0 0.220 0.220 125.0 0.180 0.181}
    set other {-40.0 0.250 0.251 27.0 0.220 0.220 125.0 0.180 0.179}
    list [format %.2f [dict get [::ketsi::proof::pair_figures $unit $wide] pair]] \
        [format %.0f [dict get [::ketsi::proof::pair_figures $unit $wide] at]] \
        [format %.2f [dict get [::ketsi::proof::pair_figures $unit $other] pair]]
} -result {2.00 -40 -2.00}

test slope-pair-temperatures {two traces at different temperatures fail} -body {
    ::ketsi::proof::pair_figures {-40.0 0.3 0.3 27.0 0.28 0.28} {-40.0 0.25 0.25 30.0 0.22 0.22}
} -returnCodes error -errorCode KETSI -match glob -result {*different temperatures*}

proc slope_garbled {name rows} {
    set table [dict create header [dict create bench slope device sg13_lv_nmos polarity n corner mos_tt w 2 l 2 count 1 vsb 0] \
        columns {temp vg vd vs vb id ich} rows $rows]
    ::ketsi::proof::slope_curves $table
}

proc rising {temp {from 0.2}} {
    lmap k {0 1 2 3 4} {list $temp [expr {$from + 0.01 * $k}] 0 0 0 [expr {1e-9 * exp($k)}] [expr {1e-9 * exp($k)}]}
}

test slope-curves-good {rising currents at -40, 27 and 125 C give a curve at each} -body {
    lsort -real [dict keys [slope_garbled good [concat [rising -40] [rising 27] [rising 125]]]]
} -result {-40.0 27.0 125.0}

test slope-curves-no-hot {a table without 125 C rows fails} -body {
    slope_garbled hot [concat [rising -40] [rising 27]]
} -returnCodes error -errorCode KETSI -match glob -result {*has no rows at 125 C}

test slope-curves-falling {V_GS that falls as the current rises fails} -body {
    slope_garbled falling [concat [rising -40] [rising 27] [lreplace [rising 125] 2 2 {125 0.1 0 0 0 7.389e-9 7.389e-9}]]
} -returnCodes error -errorCode KETSI -match glob -result {*V_GS does not rise*}

test slope-curves-word {a word among the numbers fails} -body {
    slope_garbled word [concat [rising -40] [rising 27] [lreplace [rising 125] 2 2 {125 high 0 0 0 7.389e-9 7.389e-9}]]
} -returnCodes error -errorCode KETSI -match glob -result {*not a number}

test slope-no-tables {a folder without slope tables fails} -body {
    ::ketsi::proof::slope_points $hand $bare {}
} -returnCodes error -errorCode KETSI -match glob -result {*holds no slope tables}

# check model

# The small folders hold a few tables, not the grid's held-out set, so the grid is left out.
proc check {char pending args} {
    ::ketsi::proof::command --model $::handfile --char $char --pending [file join $::cases $pending] \
        --table [file join $::work table.txt] --grid "" {*}$args
}

test command-clean {every point lands and the list has no model rows, so the proof passes} -body {
    check $clean pending_unlisted
    llength [split [string trim [::ketsi::read_text [file join $work table.txt]]] \n]
} -match glob -output {*check model: 20 held-out points, 20 land within 15.0 %, 0 miss, 0 lie outside*3 slope points, 3 land*check model PASSED*} \
    -result 21

test command-slope-unlisted {a slope miss that the list lacks fails with the row to write} -body {
    check $hot_past pending_unlisted
} -returnCodes error -errorCode KETSI -match glob -output * \
    -result "check model FAILED:*unlisted miss sg13_lv_nmos_mos_tt_w2_l2_vsb0_if0.3: dV_GS -1.0 mV, *; list it as: ketsi:slope:sg13_lv_nmos_mos_tt_w2_l2_vsb0_if0.3 *"

test command-slope-listed {slope misses at their recorded figures pass} -body {
    check $hot_past proof_pending_slope
} -match glob -output {*3 slope points, 0 land*check model PASSED*} -result {}

test command-listed {the four misses of the doubled table are listed, so the proof passes} -body {
    check $doubled proof_pending_doubled
} -match glob -output {*20 held-out points, 16 land within 15.0 %, 4 miss*check model PASSED*} -result {}

test command-unlisted {misses that the list lacks fail with their count at their temperature} -body {
    check $doubled pending_unlisted
} -returnCodes error -errorCode KETSI -match glob -output * \
    -result "check model FAILED:\n*unlisted miss sg13_lv_nmos_mos_tt_w2_l2_t60_vsb0_full_if0.1: *\nunlisted misses at 60 C: 4"

test command-one-unlisted {one miss that the list lacks is counted alone} -body {
    set status [catch {check $doubled proof_pending_three} message]
    list $status [regexp -all {unlisted miss } $message] [lindex [split $message \n] end]
} -match glob -output * -result {1 1 {unlisted misses at 60 C: 1}}

test command-grid {a folder that lacks tables of the grid's held-out set fails} -body {
    check $clean pending_unlisted --grid [file join $root char grid.tcl]
} -returnCodes error -errorCode KETSI -match glob \
    -result {the characterisation in * lacks * held-out tables of the grid, the first: sg13_lv_nmos mos_tt W 2 L 0.5 -25 C V_SB 0 diode}

test command-no-model {a missing model file fails} -body {
    ::ketsi::proof::command --model [file join $work none.tcl] --char $clean --pending [file join $cases pending_unlisted]
} -returnCodes error -errorCode KETSI -match glob -result {no model file */none.tcl}

test command-no-pending {a missing pending file fails} -body {
    check $clean pending_none
} -returnCodes error -errorCode KETSI -match glob -result {no pending list */pending_none}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

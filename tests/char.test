# ketsi characterise: tables, step-1 extraction and the runner on the kit
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-char-[pid]]
file mkdir $scratch
lappend auto_path [file join $root ketsi]
package require ketsi

# Runs the command and returns {status errorcode message}
proc characterise {args} {
    set status [catch {::ketsi::char::command {*}$args} message options]
    list $status [expr {$status ? [lindex [dict get $options -errorcode] 0] : ""}] $message
}

proc errorOf {script} {
    set status [catch {uplevel 1 $script} message options]
    list $status [expr {$status ? [lindex [dict get $options -errorcode] 0] : ""}] $message
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# UICM gm/ID sweep in saturation: I_D = I_S i, gm/ID = 2 / (n phi_t (sqrt(1 + i) + 1)),
# with the gate from eq. 1.1 at V_S = 0. Forty samples a decade, near the 2 mV steps
# of the gm/ID bench in weak inversion.
proc uicmTable {is n celsius from to {vt0 0.4}} {
    set phit [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set rows {}
    for {set k [expr {round(40 * log10($from))}]} {$k <= round(40 * log10($to))} {incr k} {
        set i [expr {10 ** ($k / 40.0)}]
        set root [expr {sqrt(1 + $i)}]
        set vp [expr {$phit * ($root - 2 + log($root - 1))}]
        set vg [expr {$n * $vp + $vt0}]
        set id [expr {$is * $i}]
        set gm [expr {$id * 2 / ($n * $phit * ($root + 1))}]
        lappend rows [list $vg 1.2 0 0 $id $gm $id $gm]
    }
    dict create header [dict create bench gmid device sg13_lv_nmos polarity n temp $celsius] \
        columns {vg vd vs vb id gm ich gmch} rows $rows
}

# UICM gate voltage at inversion level i
proc uicmGate {n celsius i {vt0 0.4}} {
    set phit [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set root [expr {sqrt(1 + $i)}]
    expr {$n * $phit * ($root - 2 + log($root - 1)) + $vt0}
}

# Table of given gm/ID values at currents rising a decade a row
proc ratioTable {ratios} {
    set rows {}
    set k 0
    foreach ratio $ratios {
        set id [expr {1e-9 * 10 ** $k}]
        lappend rows [list [expr {0.1 * $k}] 1.2 0 0 $id [expr {$ratio * $id}] $id [expr {$ratio * $id}]]
        incr k
    }
    dict create header {bench gmid} columns {vg vd vs vb id gm ich gmch} rows $rows
}

# I_S from a crossing of 2/3 of top between rows k-1 and k of ratioTable
proc expectedCurrent {ratios top k} {
    set target [expr {2.0 / 3 * $top}]
    set r0 [lindex $ratios $k-1]
    set r1 [lindex $ratios $k]
    set x0 [expr {log(1e-9 * 10 ** ($k - 1))}]
    set x1 [expr {log(1e-9 * 10 ** $k)}]
    expr {exp($x0 + ($target - $r0) * ($x1 - $x0) / ($r1 - $r0)) / 3}
}

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# kit and environment checks
test char-nokit {a kit that ketsi does not know is refused before any output folder} -body {
    set out [file join $scratch nokit]
    lassign [characterise --kit nokit --out $out] status code message
    list $status $code [string match "*unknown kit 'nokit'*" $message] [file exists $out]
} -result {1 KETSI 1 0}

test char-no-pdk-root {PDK_ROOT missing is refused before any output folder} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set out [file join $scratch noroot]
    try {
        lassign [characterise --out $out] status code message
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $status $code [string match "*PDK_ROOT*" $message] [file exists $out]
} -result {1 KETSI 1 0}

test char-bad-option {an unknown option and a bad job count are user errors} -body {
    set out [file join $scratch badoption]
    lassign [characterise --speed 3 --out $out] status1 code1
    lassign [characterise --jobs 0 --out $out] status2 code2
    list $status1 $code1 $status2 $code2 [file exists $out]
} -result {1 KETSI 1 KETSI 0}

# table files
test char-table-roundtrip {a written table reads back with its header, columns and rows} -body {
    set path [file join $scratch tables round.txt]
    set header [dict create bench gmid device sg13_lv_nmos temp -40 units {V A}]
    ::ketsi::char::write_table $path $header {vg id} {{0.0 1e-12} {0.1 2.5e-11}}
    set table [::ketsi::char::read_table $path]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    list $first [dict get $table header] [dict get $table columns] [dict get $table rows]
} -result {{# written by ketsi characterise} {bench gmid device sg13_lv_nmos temp -40 units {V A}} {vg id} {{0.0 1e-12} {0.1 2.5e-11}}}

test char-table-missing {a missing table fails} -body {
    lassign [errorOf {::ketsi::char::read_table [file join $scratch tables none.txt]}] status code message
    list $status $code [string match "no table *none.txt" $message]
} -result {1 KETSI 1}

test char-table-garbled {a short row, a word among the numbers, a nan, no column line and a foreign file all fail} -body {
    set good "# written by ketsi characterise\n# bench gmid\n# columns vg id\n0.0 1e-12\n"
    set results {}
    foreach {name text} [list \
        short "${good}0.1\n" \
        word "${good}0.1 abc\n" \
        nan "${good}0.1 nan\n" \
        nocolumns "# written by ketsi characterise\n# bench gmid\n0.0 1e-12\n" \
        foreign "* some deck\n# columns vg id\n0.0 1e-12\n" \
        empty "# written by ketsi characterise\n# bench gmid\n# columns vg id\n"] {
        set path [file join $scratch tables $name.txt]
        writeText $path $text
        lassign [errorOf {::ketsi::char::read_table $path}] status code
        lappend results $name $status $code
    }
    return $results
} -result {short 1 KETSI word 1 KETSI nan 1 KETSI nocolumns 1 KETSI foreign 1 KETSI empty 1 KETSI}

# specific current
test char-is-uicm {I_S of a UICM curve (100 nA, n = 1.3, 27 C) within 0.5 %} -body {
    set is [::ketsi::extract::specific_current [uicmTable 100e-9 1.3 27 1e-4 1e3]]
    within [expr {$is / 100e-9}] 1.0 0.005
} -result ok

test char-is-uicm-hot {I_S of a UICM curve (2.5 uA, n = 1.45, 125 C) within 0.5 %} -body {
    set is [::ketsi::extract::specific_current [uicmTable 2.5e-6 1.45 125 1e-4 1e3]]
    within [expr {$is / 2.5e-6}] 1.0 0.005
} -result ok

test char-is-pmos {a PMOS table, with negative drain currents, gives the same I_S} -body {
    set table [uicmTable 100e-9 1.3 27 1e-4 1e3]
    dict set table header polarity p
    dict set table rows [lmap row [dict get $table rows] {
        lreplace $row 4 6 [expr {-[lindex $row 4]}] [lindex $row 5] [expr {-[lindex $row 6]}]
    }]
    within [expr {[::ketsi::extract::specific_current $table] / 100e-9}] 1.0 0.005
} -result ok

test char-plateau-greatest-first {the plateau is the greatest gm/ID when it comes first} -body {
    set ratios {10 25 24.5 18 12 8}
    set is [::ketsi::extract::specific_current [ratioTable $ratios]]
    list [::ketsi::extract::plateau [ratioTable $ratios]] \
        [within [expr {$is / [expectedCurrent $ratios 25 4]}] 1.0 1e-9]
} -result {25.0 ok}

test char-plateau-greatest-last {the plateau is the greatest gm/ID when it comes last, past a dip below 2/3 of it} -body {
    set ratios {10 24 16 25 18 12 8}
    set is [::ketsi::extract::specific_current [ratioTable $ratios]]
    list [::ketsi::extract::plateau [ratioTable $ratios]] \
        [within [expr {$is / [expectedCurrent $ratios 25 5]}] 1.0 1e-9]
} -result {25.0 ok}

test char-is-no-crossing {a sweep that stays in weak inversion has no crossing and fails} -body {
    lassign [errorOf {::ketsi::extract::specific_current [uicmTable 100e-9 1.3 27 1e-4 1.0]}] status code message
    list $status $code [string match "*never falls to 2/3*" $message]
} -result {1 KETSI 1}

test char-is-late-start {a sweep that starts in moderate inversion misses the plateau and fails} -body {
    lassign [errorOf {::ketsi::extract::specific_current [uicmTable 100e-9 1.3 27 0.3 1e3]}] status code message
    list $status $code [string match "*misses the weak-inversion plateau*" $message]
} -result {1 KETSI 1}

test char-is-bad-values {a word, a zero current, a falling end and too few rows fail} -body {
    set table [uicmTable 100e-9 1.3 27 1e-4 1e3]
    set rows [dict get $table rows]
    set results {}
    foreach {name changed} [list \
        word [lreplace $rows 100 100 [lreplace [lindex $rows 100] 7 7 abc]] \
        zero [lreplace $rows 10 10 [lreplace [lindex $rows 10] 6 6 0.0]] \
        falling [lreplace $rows end end [lreplace [lindex $rows end] 6 6 1e-12]] \
        few [lrange $rows 0 3]] {
        lassign [errorOf {::ketsi::extract::specific_current [dict replace $table rows $changed]}] status code
        lappend results $name $status $code
    }
    return $results
} -result {word 1 KETSI zero 1 KETSI falling 1 KETSI few 1 KETSI}

# gate voltage at a current
test char-gate-inside {V_G at 3 I_S of a UICM curve within 0.1 mV} -body {
    set vg [::ketsi::extract::gate_at_current [uicmTable 100e-9 1.3 27 1e-4 1e3] 300e-9]
    within $vg [uicmGate 1.3 27 3.0] 1e-4
} -result ok

test char-gate-outside {currents just outside the sweep fail, its end points do not} -body {
    set table [uicmTable 100e-9 1.3 27 1e-4 1e3]
    set low [lindex [dict get $table rows] 0 4]
    set high [lindex [dict get $table rows] end 4]
    set results {}
    foreach current [list [expr {$low * 0.999}] [expr {$high * 1.001}]] {
        lassign [errorOf {::ketsi::extract::gate_at_current $table $current}] status code message
        lappend results $status $code [string match "*outside the sweep*" $message]
    }
    lappend results [within [::ketsi::extract::gate_at_current $table $high] [lindex [dict get $table rows] end 0] 1e-12]
} -result {1 KETSI 1 1 KETSI 1 ok}

# gate drives for the drain sweeps from stand-in gm/ID tables
test char-bias-sign {gate drives keep their sign, below zero for 0.1 I_S on a low-threshold device, for NMOS and PMOS} -body {
    set out [file join $scratch bias]
    set settings [::ketsi::char::parse_options --out $out --jobs 1]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set results {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} polarity {n p} {
        foreach temp [dict get $grid fit_temps] {
            set table [uicmTable 100e-9 1.3 $temp 1e-4 1e3 -0.05]
            set rows [dict get $table rows]
            if {$polarity eq "p"} {
                set rows [lmap row $rows {
                    list [expr {1.2 - [lindex $row 0]}] 0 1.2 1.2 [expr {-[lindex $row 4]}] [lindex $row 5] \
                        [expr {-[lindex $row 6]}] [lindex $row 7]
                }]
            }
            set header [dict create bench gmid device $device polarity $polarity corner mos_tt w 1 l 1 temp $temp]
            ::ketsi::char::write_table [::ketsi::char::table_path $out gmid \
                [::ketsi::char::mos_name $device mos_tt 1 1] t$temp] $header {vg vd vs vb id gm ich gmch} $rows
        }
        foreach point [::ketsi::char::bias_points $settings $grid $device mos_tt 1 1] {
            set temp [dict get $point temp]
            foreach drive [dict get $point gates] ratio [dict get $grid drain_ratios] {
                lappend results [within $drive [uicmGate 1.3 $temp $ratio -0.05] 1e-4]
            }
            lappend results [expr {[lindex [dict get $point gates] 0] < 0}]
        }
    }
    lsort -unique $results
} -result {1 ok}

# plan of the full grid
test char-plan-counts {run counts of the full grid} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set plan [::ketsi::char::plan $settings $grid]
    list [dict get $plan counts] [dict get $plan total]
} -result {{gmid 200 holdout 110 slope 10 gate 10 res 48 mc 24 cd 200 vds 200 vdsb 200} 1002}

test char-plan-slope {a slope run holds the grid's geometries, and the NMOS the PTAT pair too, each as its squares} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1 --benches slope]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set runs [::ketsi::char::plan_slope $settings $grid]
    set first [lindex $runs 0]
    set last [lindex $runs end]
    list [llength $runs] [dict get $first device] [dict get $first params m17] [dict get $first params s17] \
        [dict get $last device] [dict exists $last params w16] [dict get $last params s15]
} -result {10 sg13_lv_nmos 8 0.8 sg13_lv_pmos 0 0.075}

test char-plan-temps {--temps keeps the grid's temperatures that it names, in every bench} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1 --temps -40,125,60]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set gmid [lindex [::ketsi::char::plan_gmid $settings $grid] 0]
    set holdout [lindex [::ketsi::char::plan_holdout $settings $grid] 0]
    set slope [lindex [::ketsi::char::plan_slope $settings $grid] 0]
    list [dict get $gmid lists temps] [dict get $holdout lists temps] [dict get $slope lists temps]
} -result {{-40 125} 60 {-40 60 125}}

test char-plan-gate {the gate bench runs each device at each corner, every run with the sixteen slots of the grid} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1 --benches gate]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set runs [::ketsi::char::plan_gate $settings $grid]
    set slots [concat [dict get $grid gate_fit_geometries] [dict get $grid gate_holdout_geometries]]
    set problems {}
    foreach run $runs {
        set name [dict get $run name]
        set drawn [lmap k [::ketsi::char::points 16] {
            list [string trimright [dict get $run params w$k] u] [string trimright [dict get $run params l$k] u]
        }]
        if {$drawn ne $slots || [dict size [dict get $run params]] != 32} {
            lappend problems "$name draws $drawn"
        }
        foreach output [dict get $run outputs] {
            set paths [lsort -unique [lmap table [dict get $output tables] {dict get $table path}]]
            if {[llength [dict get $output tables]] != 16 || [llength $paths] != 16} {
                lappend problems "$name [dict get $output file] writes [llength $paths] tables"
            }
        }
    }
    list [llength $runs] [lsort -unique [lmap run $runs {dict get $run device}]] \
        [lsort -unique [lmap run $runs {dict get $run corner}]] \
        [lsort -unique [lmap run $runs {llength [dict get $run outputs]}]] $problems
} -result {10 {sg13_lv_nmos sg13_lv_pmos} {mos_ff mos_fs mos_sf mos_ss mos_tt} 80 {}}

test char-plan-gate-polarity {a PMOS run sweeps its gate and drain below the source, an NMOS run above it} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1 --benches gate --corners mos_tt]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set found {}
    foreach run [::ketsi::char::plan_gate $settings $grid] {
        set output [lindex [dict get $run outputs] end]
        set header [dict get [lindex [dict get $output tables] 0] header]
        lappend found [dict get $run device] [dict get $run deck] [dict get $run values] \
            [lsort -unique [lmap vd [dict get $run lists vds] {expr {$vd > 0 ? "above" : $vd < 0 ? "below" : "zero"}}]] \
            [dict get $output scale] [dict get $output rows] [dict get $header polarity]
    }
    return $found
} -result {sg13_lv_nmos gate_nmos {sweep_start 0 sweep_stop 1.32 sweep_step 0.02} {above zero} {0 1.32 0.02} 67 n sg13_lv_pmos gate_pmos {sweep_start 0 sweep_stop -1.32 sweep_step -0.02} {below zero} {0 -1.32 -0.02} 67 p}

test char-plan-gate-slots {a grid with other than sixteen gate geometries fails} -body {
    set settings [::ketsi::char::parse_options --out [file join $scratch plan] --jobs 1 --benches gate]
    set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
    set short [dict replace $grid gate_holdout_geometries [lrange [dict get $grid gate_holdout_geometries] 1 end]]
    set long [dict replace $grid gate_fit_geometries [concat [dict get $grid gate_fit_geometries] {{5 5}}]]
    list [errorOf {::ketsi::char::plan_gate $settings $short}] [errorOf {::ketsi::char::plan_gate $settings $long}]
} -result {{1 KETSI {the grid gives 15 gate geometries, the bench has 16}} {1 KETSI {the grid gives 17 gate geometries, the bench has 16}}}

test char-bad-temps {a temperature that is not a number is a user error} -body {
    lindex [characterise --temps -40,cold --out [file join $scratch bad]] 2
} -result {--temps needs temperatures in degrees C, not 'cold'}

# failed runs on stand-in decks
set single {--benches gmid --devices sg13_lv_nmos --corners mos_tt --lengths 1 --widths 1 --jobs 2}
set failedLog [file join runs gmid sg13_lv_nmos_mos_tt_w1_l1 run.log]

foreach {name reason} {
    unknown_model {*log: *unknown subckt*}
    short {*output out_1.txt has 451 rows, 751 expected*}
    not_a_number {*not a number*}
    runaway {*row 1 holds vs = 7.55334*e+05, beyond 10.0 V*}
} {
    test char-failed-$name "a run of the stand-in deck char_$name fails the runner and names its log" -body {
        set out [file join $scratch fail_$name]
        lassign [characterise {*}$single --out $out --netlists [file join $cases char_$name]] status code message
        list $status $code [string match "*log [file join $out $failedLog]*" $message] \
            [string match $reason $message] [file isfile [file join $out $failedLog]] \
            [file exists [file join $out index.txt]]
    } -result {1 CHARACTERISE 1 1 1 0}
}

test char-failed-guard {a run that reaches the guard time-out fails, it does not pass} -body {
    set out [file join $scratch fail_hang]
    set start [clock milliseconds]
    lassign [characterise {*}$single --guard 2 --out $out --netlists [file join $cases char_hang]] status code message
    list $status $code [string match "*guard time-out after 2 s*log [file join $out $failedLog]*" $message] \
        [expr {[clock milliseconds] - $start < 10000}]
} -result {1 CHARACTERISE 1 1}

# end to end on the kit: one NMOS at ff, one geometry a bench where the grid allows
# At ff and 125 C the gate for 0.1 I_S lies below V_GS = 0.
set required {
    gmid {bench kit device polarity corner w l length_unit temp seed run units}
    cd {bench kit device polarity corner w l length_unit temp is isource seed run units}
    vds {bench kit device polarity corner w l length_unit temp gate ratio is vgs seed run units}
    vdsb {bench kit device polarity corner w l length_unit temp gate ratio is vsb seed run units}
    holdout {bench kit device polarity corner w l length_unit temp mode vsb seed run units}
    slope {bench kit device polarity corner w l count length_unit temp vsb seed run units}
    gate {bench kit device polarity corner w l length_unit temp vds seed run units}
    res {bench kit resistor corner set w l length_unit temp vres seed run units}
    mc {bench kit device polarity corner w l length_unit temp area samples seed run units}
}
set small [file join $scratch small]

test char-kit-small {a small grid on the kit writes complete tables and an index} -body {
    lassign [characterise --out $small --devices sg13_lv_nmos --corners mos_ff --res-corners res_typ \
        --lengths 1,2 --widths 1,2 --jobs 4] status code message
    if {$status} {
        return "failed: $message"
    }
    set channel [open [file join $small index.txt] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set problems {}
    set count {}
    foreach line $lines {
        set header [lassign $line path]
        set bench [dict get $header bench]
        dict incr count $bench
        foreach key [dict get $required $bench] {
            if {![dict exists $header $key]} {
                lappend problems "$path has no $key"
            }
        }
        set table [::ketsi::char::read_table [file join $small $path]]
        if {[dict get $table header] ne $header} {
            lappend problems "$path header differs from the index"
        }
        if {[llength [dict get $header units]] != [llength [dict get $table columns]]} {
            lappend problems "$path has [llength [dict get $header units]] units for its columns"
        }
    }
    list $count $problems
} -result {{gmid 5 cd 5 vds 15 vdsb 15 holdout 108 slope 51 gate 16 res 4 mc 4} {}}

test char-kit-bias {the drain sweeps at V_DS = V_DD carry 0.1, 3 and 30 I_S, the common drain carries 3 I_S, at ff} -body {
    set problems {}
    foreach temp {-40 27 125} {
        set gmid [::ketsi::char::read_table [file join $small gmid sg13_lv_nmos_mos_ff_w1_l1_t$temp.txt]]
        set is [::ketsi::extract::specific_current $gmid]
        foreach gate {1 2 3} ratio {0.1 3 30} {
            set table [::ketsi::char::read_table [file join $small vds sg13_lv_nmos_mos_ff_w1_l1_t${temp}_g$gate.txt]]
            set row {}
            foreach candidate [dict get $table rows] {
                if {abs([lindex $candidate 1] - 1.2) < 1e-6} {
                    set row $candidate
                }
            }
            if {$row eq "" || [within [expr {[lindex $row 5] / ($ratio * $is)}] 1.0 0.01] ne "ok"} {
                lappend problems "vds $temp C gate $gate: $row against [expr {$ratio * $is}]"
            }
        }
        if {$temp == 125} {
            set table [::ketsi::char::read_table [file join $small vds sg13_lv_nmos_mos_ff_w1_l1_t125_g1.txt]]
            lappend problems "gate 1 at 125 C: V_GS [expr {[dict get $table header vgs] < 0 ? "below" : "not below"}] 0"
        }
        set table [::ketsi::char::read_table [file join $small cd sg13_lv_nmos_mos_ff_w1_l1_t$temp.txt]]
        foreach row [lrange [dict get $table rows] 100 end] {
            if {[within [expr {[lindex $row 4] / (3 * $is)}] 1.0 0.01] ne "ok"} {
                lappend problems "cd $temp C at V_G [lindex $row 0]: [lindex $row 4] against [expr {3 * $is}]"
                break
            }
        }
    }
    return $problems
} -result {{gate 1 at 125 C: V_GS below 0}}

test char-kit-slope {the device's own gm and the slope of its channel current agree at 3 I_S} -body {
    set problems {}
    foreach temp {-40 27 125} {
        set gmid [::ketsi::char::read_table [file join $small gmid sg13_lv_nmos_mos_ff_w1_l1_t$temp.txt]]
        set is [::ketsi::extract::specific_current $gmid]
        foreach row [dict get $gmid rows] {
            lassign $row vg vd vs vb id gm ich gmch
            if {$ich >= 3 * $is} {
                if {[within [expr {$gmch / $gm}] 1.0 0.01] ne "ok"} {
                    lappend problems "$temp C at V_G $vg: gmch $gmch against gm $gm"
                }
                break
            }
        }
    }
    return $problems
} -result {}

# Each run loops its temperatures in one ngspice session, so a temperature must come out the
# same whether it runs alone or after another.
test char-kit-temps {a run over two temperatures gives the tables of the two runs of one temperature each} -body {
    set options {--benches gmid,cd,vds,vdsb --devices sg13_lv_nmos --corners mos_sf --lengths 0.13 --widths 1 --jobs 4}
    set problems {}
    foreach {name temps} {both -40,125 cold -40 hot 125} {
        lassign [characterise {*}$options --temps $temps --out [file join $scratch temps_$name]] status code message
        if {$status} {
            return "$name failed: $message"
        }
    }
    set count 0
    foreach bench {gmid cd vds vdsb} {
        foreach path [glob -directory [file join $scratch temps_both $bench] *.txt] {
            set name [file tail $path]
            set single [file join $scratch [expr {[string match *_t-40* $name] ? "temps_cold" : "temps_hot"}] $bench $name]
            set rows [dict get [::ketsi::char::read_table $path] rows]
            incr count
            if {![file isfile $single] || $rows ne [dict get [::ketsi::char::read_table $single] rows]} {
                lappend problems "$bench $name differs"
            }
        }
    }
    list $count $problems
} -result {16 {}}

test char-kit-seed {mismatch samples differ from device to device and repeat with the seed} -body {
    set again [file join $scratch again]
    lassign [characterise --out $again --benches mc --devices sg13_lv_nmos --lengths 1 --widths 1 --jobs 4] status code message
    if {$status} {
        return "failed: $message"
    }
    set name sg13_lv_nmos_mos_tt_mismatch_w1_l1_s101.txt
    set first [::ketsi::char::read_table [file join $small mc $name]]
    set second [::ketsi::char::read_table [file join $again mc $name]]
    set other [::ketsi::char::read_table [file join $again mc sg13_lv_nmos_mos_tt_mismatch_w1_l1_s102.txt]]
    set row [lindex [dict get $first rows] 60]
    list [expr {[dict get $first rows] eq [dict get $second rows]}] \
        [expr {[dict get $first rows] ne [dict get $other rows]}] \
        [llength [lsort -unique [lrange $row 1 end]]]
} -result {1 1 10}

file delete -force $scratch
cleanupTests

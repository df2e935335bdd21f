# Resistor fit and held-out comparison against synthetic tables and a hand calculation
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set hand [::ketsi::params::load [file join $cases model_hand.tcl]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-resistor-fit-[pid]]
file mkdir $work

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A model file of known parameters, which writes the synthetic tables
set known {rsh 260 dw -0.012 rend 70 tc1 1.7e-4 tc2 4e-7}
set path [file join $work known.tcl]
::ketsi::write_text $path "kit ihp-sg13g2\ntnom 27\nresistor rppd res_typ {range {l {2 50} w {0.5 4} temp {-40 125}} $known}\nresistor rhigh res_bcs {range {l {2 50} w {0.5 4} temp {-40 125}} rsh 1020 dw 0.078 rend 140 tc1 -2.4e-3 tc2 2.2e-6}\n"
set synthetic [::ketsi::params::load $path]

# One res table as the bench writes it, with 0.2 V across and I to 13 digits
proc table {name corner w l {set fit}} {
    set rows {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        set r [dict get [::ketsi::resistor::evaluate $::synthetic $name $corner w $w l $l temp $temp] r]
        lappend rows [list $temp 0.2 [format %.12e [expr {0.2 / $r}]]]
    }
    dict create header [dict create bench res kit ihp-sg13g2 resistor $name corner $corner set $set w $w l $l] \
        columns {temp v i} rows $rows
}

proc grid {name corner {widths {0.5 1 2 4}} {lengths {2 10 50}}} {
    set tables {}
    foreach w $widths {
        foreach l $lengths {
            lappend tables [table $name $corner $w $l]
        }
    }
    return $tables
}

proc relabel {table key value} {
    dict set table header $key $value
    return $table
}

proc recovered {fitted expected} {
    set missed {}
    dict for {key value} $expected {
        if {![near [dict get $fitted $key] $value 1e-6]} {
            lappend missed $key [dict get $fitted $key]
        }
    }
    return $missed
}

# fit

test fit-rppd {the fit recovers every parameter of a synthetic rppd} -body {
    recovered [::ketsi::resistor::fit [grid rppd res_typ]] $known
} -result {}

test fit-rhigh {the fit recovers a positive dw and a negative tc1} -body {
    recovered [::ketsi::resistor::fit [grid rhigh res_bcs]] {rsh 1020 dw 0.078 rend 140 tc1 -2.4e-3 tc2 2.2e-6}
} -result {}

test fit-errors {exact tables leave only rounding in rms and worst} -body {
    set fitted [::ketsi::resistor::fit [grid rppd res_typ]]
    expr {[dict get $fitted rms] < 1e-10 && [dict get $fitted worst] < 1e-10 && [dict get $fitted worst] >= [dict get $fitted rms]}
} -result 1

test fit-range {the range spans the widths, lengths and temperatures of the tables} -body {
    dict get [::ketsi::resistor::fit [grid rppd res_typ]] range
} -result {l {2.0 50.0} w {0.5 4.0} temp {-40.0 125.0}}

test fit-shape {the fit returns the keys of a resistor record and its errors} -body {
    dict keys [::ketsi::resistor::fit [grid rppd res_typ]]
} -result {range rsh dw rend tc1 tc2 rms worst}

test fit-loads {a fitted record without rms and worst loads as a resistor line} -body {
    set fitted [dict remove [::ketsi::resistor::fit [grid rppd res_typ]] rms worst]
    set path [file join $::work refit.tcl]
    ::ketsi::write_text $path "kit ihp-sg13g2\ntnom 27\nresistor rppd res_typ {$fitted}\n"
    set model [::ketsi::params::load $path]
    near [dict get [::ketsi::resistor::evaluate $model rppd res_typ w 0.8 l 25 temp 100] r] \
        [dict get [::ketsi::resistor::evaluate $::synthetic rppd res_typ w 0.8 l 25 temp 100] r] 1e-9
} -result 1

test fit-tnom {another tnom moves tc1 and tc2 but not R} -body {
    set fitted [::ketsi::resistor::fit [grid rppd res_typ] 50]
    set delta [expr {100.0 - 50}]
    set r [expr {[dict get $fitted rsh] * 25 / (0.8 - [dict get $fitted dw]) * (1 + [dict get $fitted tc1] * $delta + [dict get $fitted tc2] * $delta * $delta) + [dict get $fitted rend] / (0.8 - [dict get $fitted dw])}]
    near $r [dict get [::ketsi::resistor::evaluate $::synthetic rppd res_typ w 0.8 l 25 temp 100] r] 1e-9
} -result 1

# refused tables

test fit-mixed-corners {tables of two corners fail} -body {
    ::ketsi::resistor::fit [list {*}[grid rppd res_typ] [relabel [table rppd res_typ 1 10] corner res_bcs]]
} -returnCodes error -errorCode KETSI -result {resistor tables mix res_typ and res_bcs in corner}

test fit-mixed-names {tables of two resistors fail} -body {
    ::ketsi::resistor::fit [list {*}[grid rppd res_typ] [relabel [table rppd res_typ 1 10] resistor rhigh]]
} -returnCodes error -errorCode KETSI -result {resistor tables mix rppd and rhigh in resistor}

test fit-mixed-sets {fit and held-out tables together fail} -body {
    ::ketsi::resistor::fit [list {*}[grid rppd res_typ] [table rppd res_typ 0.8 5 holdout]]
} -returnCodes error -errorCode KETSI -result {resistor tables mix fit and holdout in set}

test fit-holdout {held-out tables alone fail} -body {
    ::ketsi::resistor::fit [list [table rppd res_typ 0.8 5 holdout] [table rppd res_typ 3 25 holdout]]
} -returnCodes error -errorCode KETSI -result {resistor tables of rppd at res_typ are of the holdout set, not the fit set}

test fit-one-width {a single width fails} -body {
    ::ketsi::resistor::fit [grid rppd res_typ 1]
} -returnCodes error -errorCode KETSI -result {resistor fit of rppd at res_typ needs two or more values of w, not 1.0}

test fit-one-length {a single length fails} -body {
    ::ketsi::resistor::fit [grid rppd res_typ {0.5 1 2 4} 10]
} -returnCodes error -errorCode KETSI -result {resistor fit of rppd at res_typ needs two or more values of l, not 10.0}

test fit-none {an empty list fails} -body {
    ::ketsi::resistor::fit {}
} -returnCodes error -errorCode KETSI -result {resistor fit needs tables}

test fit-garbled {a table with a non-number fails} -body {
    set tables [grid rppd res_typ]
    set garbled [lindex $tables 4]
    dict set garbled rows [lreplace [dict get $garbled rows] 3 3 {-25 0.2 7.6e-5x}]
    ::ketsi::resistor::fit [lreplace $tables 4 4 $garbled]
} -returnCodes error -errorCode KETSI -result {table (bench res, resistor rppd, corner res_typ, w 1, l 10) holds '7.6e-5x' in column i, which is not a number}

test fit-garbled-file {a table file with a non-number is refused on reading} -body {
    set path [file join $::work garbled.txt]
    ::ketsi::write_text $path "# written by ketsi characterise\n# bench res\n# resistor rppd\n# corner res_typ\n# set fit\n# w 1\n# l 10\n# columns temp v i\n-40 0.2 7.6e-5\n-35 0.2 nan\n"
    ::ketsi::char::read_table $path
} -returnCodes error -errorCode KETSI -match glob -result {*garbled.txt: data line 2 holds 'nan', which is not a number}

test fit-zero-current {a row without current fails} -body {
    set tables [grid rppd res_typ]
    set broken [lindex $tables 0]
    dict set broken rows [lreplace [dict get $broken rows] 0 0 {-40 0.2 0}]
    ::ketsi::resistor::fit [lreplace $tables 0 0 $broken]
} -returnCodes error -errorCode KETSI -result {table (bench res, resistor rppd, corner res_typ, w 0.5, l 2) has V = 0.2 V and I = 0.0 A at -40.0 C, so no positive resistance}

test fit-no-width {a header without w fails} -body {
    set tables [grid rppd res_typ]
    set broken [lindex $tables 0]
    dict unset broken header w
    ::ketsi::resistor::fit [lreplace $tables 0 0 $broken]
} -returnCodes error -errorCode KETSI -result {table (bench res, resistor rppd, corner res_typ, l 2) has no w in its header}

# comparison

# The hand file gives rppd at res_typ rsh 260, dw -0.006, rend 70, tc1 170e-6 and
# tc2 0.4e-6. At W 1, L 10 and 77 C: W_eff = 1.006, dT = 50,
# 1 + tc1 dT + tc2 dT^2 = 1.0095, body 260 * 10 / 1.006 * 1.0095 = 2609.0457 and ends
# 70 / 1.006 = 69.5825, so R = 2694.7 / 1.006 = 2678.6282 ohm. 0.2 V at 70 uA is
# 2857.1429 ohm, and the error is 2694.7 * 7e-5 / (0.2 * 1.006) - 1 = -0.0624801.
test compare-hand {compare gives the hand-computed point} -body {
    set point [dict create header {bench res resistor rppd corner res_typ set holdout w 1 l 10} \
        columns {temp v i} rows {{77 0.2 7e-5}}]
    lassign [lindex [::ketsi::resistor::compare $::hand [list $point]] 0] name corner w l temp measured predicted error
    list $name $corner $w $l $temp [near $measured 2857.142857142857] [near $predicted 2678.628230616302] [near $error -0.06248011928429453]
} -result {rppd res_typ 1.0 10.0 77.0 1 1 1}

test compare-rows {compare gives one row per table row, exact on synthetic tables} -body {
    set rows [::ketsi::resistor::compare $::synthetic [list [table rppd res_typ 0.8 5 holdout] [table rppd res_typ 3 25 holdout]]]
    set worst [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row end])}}]]
    list [llength $rows] [expr {$worst < 1e-11}]
} -result {68 1}

test compare-outside {a point outside the fitted range fails} -body {
    ::ketsi::resistor::compare $::hand [list [dict create header {resistor rppd corner res_typ w 8 l 10} columns {temp v i} rows {{27 0.2 1e-4}}]]
} -returnCodes error -errorCode KETSI -result {w = 8.0 is outside the fitted range 0.5 to 4.0 of rppd at res_typ}

test compare-unknown-corner {a corner the model file lacks fails} -body {
    ::ketsi::resistor::compare $::hand [list [dict create header {resistor rppd corner res_wcs w 1 l 10} columns {temp v i} rows {{27 0.2 1e-4}}]]
} -returnCodes error -errorCode KETSI -match glob -result {model file *model_hand.tcl has no rppd at res_wcs}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

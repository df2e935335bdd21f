# Parameter extraction from characterisation tables

namespace eval ::ketsi::extract {}

# short name of a table for messages
proc ::ketsi::extract::describe {table} {
    set header {}
    if {[dict exists $table header]} {
        set header [dict get $table header]
    }
    set parts {}
    foreach key {bench device resistor corner w l temp mode vsb seed gate} {
        if {[dict exists $header $key]} {
            lappend parts "$key [dict get $header $key]"
        }
    }
    if {![llength $parts]} {
        return "table"
    }
    return "table ([join $parts {, }])"
}

proc ::ketsi::extract::column {table name} {
    set columns [dict get $table columns]
    set index [lsearch -exact $columns $name]
    if {$index < 0} {
        ::ketsi::fail "[describe $table] has no column $name (columns: $columns)"
    }
    set values {}
    foreach row [dict get $table rows] {
        set value [lindex $row $index]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            ::ketsi::fail "[describe $table] holds '$value' in column $name, which is not a number"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# A current column in the direction of conduction, so positive for both polarities
proc ::ketsi::extract::conduction {table {name id}} {
    set sign 1.0
    if {[dict exists $table header polarity] && [dict get $table header polarity] eq "p"} {
        set sign -1.0
    }
    set currents {}
    foreach value [column $table $name] {
        lappend currents [expr {$sign * $value}]
    }
    return $currents
}

# Channel current and gm/ID of the rising part of a gm/ID sweep. The sweep is read on
# the channel current (ich) and its own slope (gmch), because the drain junction and
# GIDL leak into the terminal current and the device's gm: on a hot L = 10 um PMOS they
# pull the plateau of gm/ID down by a tenth and I_S up by 45 %. The current must be
# positive throughout. Only the last rising stretch of the sweep is used, and it must
# begin at or below 1/100 of the current at the crossing so that the plateau lies inside it.
proc ::ketsi::extract::gmid_curve {table} {
    set rows [llength [dict get $table rows]]
    if {$rows < 5} {
        ::ketsi::fail "[describe $table] has $rows rows, too few for a gm/ID sweep"
    }
    set currents [conduction $table ich]
    set gms [column $table gmch]
    foreach current $currents {
        if {$current <= 0.0} {
            ::ketsi::fail "[describe $table] has a channel current of $current A, not positive"
        }
    }
    set first [expr {$rows - 1}]
    while {$first > 0 && [lindex $currents $first-1] < [lindex $currents $first]} {
        incr first -1
    }
    if {$rows - $first < 5} {
        ::ketsi::fail "[describe $table]: the channel current does not rise at the end of the sweep"
    }
    set currents [lrange $currents $first end]
    set ratios {}
    foreach current $currents gm [lrange $gms $first end] {
        lappend ratios [expr {$gm / $current}]
    }
    list $currents $ratios
}

# Weak-inversion plateau of gm/ID, 1/(n phi_t)
proc ::ketsi::extract::plateau {table} {
    lassign [gmid_curve $table] currents ratios
    tcl::mathfunc::max {*}$ratios
}

proc ::ketsi::extract::specific_current {table} {
    lassign [gmid_curve $table] currents ratios
    set top [tcl::mathfunc::max {*}$ratios]
    set peak [lsearch -exact $ratios $top]
    set target [expr {2.0 / 3.0 * $top}]

    # first sample past the plateau at or below 2/3 of it
    for {set k [expr {$peak + 1}]} {$k < [llength $ratios]} {incr k} {
        if {[lindex $ratios $k] <= $target} {
            break
        }
    }
    if {$k >= [llength $ratios]} {
        ::ketsi::fail "[describe $table]: gm/ID never falls to 2/3 of its plateau ([format %.4g $top] /V), so I_S cannot be read"
    }

    # straight line in log I_D between the samples either side
    set r0 [lindex $ratios $k-1]
    set r1 [lindex $ratios $k]
    set x0 [expr {log([lindex $currents $k-1])}]
    set x1 [expr {log([lindex $currents $k])}]
    set crossing [expr {exp($x0 + ($target - $r0) * ($x1 - $x0) / ($r1 - $r0))}]

    set lowest [lindex $currents 0]
    if {$lowest > 0.01 * $crossing} {
        ::ketsi::fail "[describe $table]: the rising sweep starts at [format %.4g $lowest] A, above 1/100 of the crossing at [format %.4g $crossing] A, so it misses the weak-inversion plateau"
    }
    expr {$crossing / 3.0}
}

proc ::ketsi::extract::gate_at_current {table current} {
    if {![string is double -strict $current] || $current <= 0.0} {
        ::ketsi::fail "gate_at_current needs a positive current, not '$current'"
    }
    set gates [column $table vg]
    set currents {}
    foreach value [column $table ich] {
        lappend currents [expr {abs($value)}]
    }
    if {[llength $currents] < 2} {
        ::ketsi::fail "[describe $table] has too few rows to interpolate a gate voltage"
    }
    set low [tcl::mathfunc::min {*}$currents]
    set high [tcl::mathfunc::max {*}$currents]
    if {$current < $low || $current > $high} {
        ::ketsi::fail "[describe $table]: [format %.4g $current] A lies outside the sweep ([format %.4g $low] A to [format %.4g $high] A)"
    }

    set gate [log_crossing $gates $currents $current]
    if {$gate eq ""} {
        ::ketsi::fail "[describe $table]: no pair of positive currents brackets [format %.4g $current] A"
    }
    return $gate
}

# Drive (gate voltage) where a sweep carries a current, on a straight line in ln I
# between the last pair of positive samples that brackets it, so clear of a leakage
# floor at the start of the sweep; empty where no pair brackets the current
proc ::ketsi::extract::log_crossing {drives currents current} {
    for {set k [expr {[llength $currents] - 1}]} {$k > 0} {incr k -1} {
        set i0 [lindex $currents $k-1]
        set i1 [lindex $currents $k]
        if {$i0 > 0.0 && $i1 > 0.0 && ($i0 - $current) * ($i1 - $current) <= 0.0} {
            set x0 [lindex $drives $k-1]
            set x1 [lindex $drives $k]
            if {$i0 == $i1} {
                return $x0
            }
            return [expr {$x0 + (log($current) - log($i0)) * ($x1 - $x0) / (log($i1) - log($i0))}]
        }
    }
    return ""
}

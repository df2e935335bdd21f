# ketsi size: the summing ratios of iref, output = a I_P + b I_C

namespace eval ::ketsi::size::summing {
    namespace path ::ketsi::size

    variable limits {
        output 1.0e-6
        drift  250.0
        row    400.0
        low    -40.0
        high   125.0
        step   5.0
    }

    # CTAT share of the output at tt, 27 C: searched on a grid, then refined about the best
    variable shares {0.05 0.95 0.005}

    variable layout {
        {"summing ratios, output = sum_a I_P + sum_b I_C, from the model's loop currents"} {sum_a sum_b}
    }
}

# Temperatures of the drift sweep
proc ::ketsi::size::summing::temperatures {} {
    variable limits
    dict with limits {}
    set list {}
    for {set k 0} {$low + $k * $step <= $high + 1e-9} {incr k} {
        lappend list [expr {$low + $k * $step}]
    }
    return $list
}

# Loop currents of both cells over the temperature sweep at every corner and its own supply:
# a dict of corner, then {ptat {I...} ctat {I...}} in the order of the temperatures. A loop
# that does not run at some temperature leaves its corner out, with the corner and
# temperature listed under missing.
proc ::ketsi::size::summing::sweep {model ptat ctat} {
    set currents [dict create]
    set missing {}
    foreach corner [dict keys $::ketsi::size::corners] {
        set lists {ptat {} ctat {}}
        set seeds {ptat {} ctat {}}
        set running 1
        foreach temp [temperatures] {
            foreach cell {ptat ctat} sizing [list $ptat $ctat] {
                set point [::ketsi::size::${cell}::operate $model $sizing $corner {} [dict get $seeds $cell] $temp]
                if {![dict get $point running]} {
                    lappend missing [list $cell $corner $temp]
                    set running 0
                    break
                }
                dict set seeds $cell $point
                dict lappend lists $cell [dict get $point loop]
            }
            if {!$running} break
        }
        if {$running} {
            dict set currents $corner $lists
        }
    }
    list $currents $missing
}

# Box drift in ppm/C of a I_P + b I_C at one corner: (I_max - I_min) / (I(27 C) x 165 K)
proc ::ketsi::size::summing::box {lists a b} {
    variable limits
    set outputs [lmap p [dict get $lists ptat] c [dict get $lists ctat] {expr {$a * $p + $b * $c}}]
    expr {1e6 * ([tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs])
        / [Typical $outputs] / ([dict get $limits high] - [dict get $limits low])}
}

# A value of the sweep at 27 C, between its two nearest steps, as the temp bench measures it
proc ::ketsi::size::summing::Typical {values} {
    set temps [temperatures]
    for {set k 1} {$k < [llength $temps]} {incr k} {
        set t0 [lindex $temps [expr {$k - 1}]]
        set t1 [lindex $temps $k]
        if {$t0 <= 27.0 && 27.0 <= $t1} {
            set y0 [lindex $values [expr {$k - 1}]]
            set y1 [lindex $values $k]
            return [expr {$y0 + ($y1 - $y0) * (27.0 - $t0) / ($t1 - $t0)}]
        }
    }
    ::ketsi::fail "the temperature sweep does not hold 27 C"
}

# Ratios a and b for a CTAT share s of the output at tt, 27 C
proc ::ketsi::size::summing::ratios {currents share} {
    variable limits
    set output [dict get $limits output]
    list [expr {(1.0 - $share) * $output / [Typical [dict get $currents tt ptat]]}] \
        [expr {$share * $output / [Typical [dict get $currents tt ctat]]}]
}

# Worst box drift over the corners, and its corner
proc ::ketsi::size::summing::worst_drift {currents a b {corners {}}} {
    set drifts [dict create]
    dict for {corner lists} $currents {
        if {$corners ne "" && $corner ni $corners} continue
        dict set drifts $corner [box $lists $a $b]
    }
    worst $drifts max
}

# The CTAT share with the least worst-case drift: every share of the grid, then a golden
# section about the best one
proc ::ketsi::size::summing::solve {currents} {
    variable shares
    lassign $shares first last step
    set best {}
    for {set k 0} {$first + $k * $step <= $last + 1e-9} {incr k} {
        set share [expr {$first + $k * $step}]
        set drift [lindex [worst_drift $currents {*}[ratios $currents $share]] 1]
        if {$best eq "" || $drift < [lindex $best 1]} {
            set best [list $share $drift]
        }
    }
    set low [expr {max($first, [lindex $best 0] - $step)}]
    set high [expr {min($last, [lindex $best 0] + $step)}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 30} {incr k} {
        set x1 [expr {$high - $golden * ($high - $low)}]
        set x2 [expr {$low + $golden * ($high - $low)}]
        set f1 [lindex [worst_drift $currents {*}[ratios $currents $x1]] 1]
        set f2 [lindex [worst_drift $currents {*}[ratios $currents $x2]] 1]
        if {$f1 < $f2} {
            set high $x2
        } else {
            set low $x1
        }
    }
    set share [expr {($low + $high) / 2.0}]
    if {[lindex [worst_drift $currents {*}[ratios $currents $share]] 1] > [lindex $best 1]} {
        set share [lindex $best 0]
    }
    return $share
}

# The whole summing result of two sized loops: share, ratios, drift per corner with the
# nominal and the doubled CTAT mirror, the copies of the CTAT gate (three outputs of b units
# of I_C) and the CTAT loop's own fall with temperature
proc ::ketsi::size::summing::result {model ptat ctat} {
    lassign [sweep $model $ptat $ctat] currents missing
    set result [dict create missing $missing currents $currents]
    if {![dict exists $currents tt]} {
        return [dict replace $result solved 0]
    }
    set share [solve $currents]
    lassign [ratios $currents $share] a b
    set drifts [dict create]
    set doubled [dict create]
    set falling [dict create]
    dict for {corner lists} $currents {
        dict set drifts $corner [box $lists $a $b]
        dict set doubled $corner [box $lists $a [expr {2.0 * $b}]]
        set steps [lmap x [lrange [dict get $lists ctat] 0 end-1] y [lrange [dict get $lists ctat] 1 end] {expr {$y < $x}}]
        dict set falling $corner [expr {0 ni $steps}]
    }
    dict replace $result solved 1 share $share a $a b $b drifts $drifts doubled $doubled falling $falling \
        copies [expr {3.0 * $b}]
}

# Shortfalls of a summing result, each {constraint device corner figure limit}
proc ::ketsi::size::summing::shortfalls {result} {
    variable limits
    if {![dict get $result solved]} {
        return [list [list running "" tt 0 1]]
    }
    set found {}
    foreach item [dict get $result missing] {
        lassign $item cell corner temp
        lappend found [list running $cell $corner $temp 1]
    }
    lassign [worst [dict get $result drifts] max] corner drift
    if {$drift > [dict get $limits drift]} {
        lappend found [list drift "" $corner $drift [dict get $limits drift]]
    }

    lassign [worst [Locked [dict get $result doubled]] max] corner doubled
    if {$doubled < [dict get $limits row]} {
        lappend found [list doubled_escapes "" $corner $doubled [dict get $limits row]]
    }
    return $found
}

# The figures of the locked corners, at which the fault is judged
proc ::ketsi::size::summing::Locked {values} {
    dict filter $values script {corner value} {expr {$corner in $::ketsi::size::locked}}
}

# Shortfalls of the CTAT loop's fall with temperature, which the sweep finds
proc ::ketsi::size::summing::falling_shortfalls {result} {
    if {![dict get $result solved]} {
        return {}
    }
    set found {}
    dict for {corner flag} [dict get $result falling] {
        if {!$flag} {
            lappend found [list falling "" $corner 0 1]
        }
    }
    return $found
}

proc ::ketsi::size::summing::describe {shortfall} {
    lassign $shortfall constraint device corner figure limit
    switch -- $constraint {
        drift {return [format "worst box drift of a I_P + b I_C, %.0f ppm/C at %s against %.0f ppm/C" $figure $corner $limit]}
        doubled_escapes {return [format "with the CTAT mirror doubled the worst drift at the locked corners is %.0f ppm/C (%s), under the %.0f ppm/C row, so the fault would escape" $figure $corner $limit]}
        falling {return "I_C does not fall at every 5 C step at $corner"}
        running {return [expr {$device eq "" ? "no running loops at tt for the summing" : "the $device loop does not run at $corner, $figure C"}]}
    }
    ::ketsi::fail "unknown constraint '$constraint'"
}

# Pending rows: the doubled-mirror row has the name the fault list gives it, the others are
# size_summing rows and the CTAT loop's own fall a size_ctat row
proc ::ketsi::size::summing::rows {result} {
    set lines {}
    foreach item [shortfalls $result] {
        if {[lindex $item 0] eq "doubled_escapes"} {
            lappend lines [format "%-40s %s" ketsi:miss:ctat_doubled_escapes [describe $item]]
        } else {
            lappend lines [row summing $item ::ketsi::size::summing::describe]
        }
    }
    return $lines
}

proc ::ketsi::size::summing::falling_rows {result} {
    lmap item [falling_shortfalls $result] {
        row ctat $item ::ketsi::size::summing::describe
    }
}

# The ratios for the sizing file
proc ::ketsi::size::summing::sizing {result} {
    if {![dict get $result solved]} {
        return {sum_a 0 sum_b 0}
    }
    dict create sum_a [format %.4g [dict get $result a]] sum_b [format %.4g [dict get $result b]]
}

proc ::ketsi::size::summing::table {result} {
    if {![dict get $result solved]} {
        return "summing: no solution, the loops do not run at tt"
    }
    set table [dict create]
    dict for {corner drift} [dict get $result drifts] {
        dict set table $corner [dict create drifts $drift doubled [dict get $result doubled $corner] \
            falling [dict get $result falling $corner]]
    }
    set lines [corner_table $table {drifts "box drift (ppm/C)" doubled "doubled CTAT mirror (ppm/C)"
        falling "I_C falling (flag)"}]
    lassign [worst [dict get $result drifts] max] corner drift
    lappend lines [format "summing: CTAT share %.3f at tt, a = %.4g, b = %.4g, worst drift %.0f ppm/C at %s" \
        [dict get $result share] [dict get $result a] [dict get $result b] $drift $corner]
    lassign [worst [Locked [dict get $result doubled]] max] corner doubled
    lappend lines [format "doubled CTAT mirror: worst %.0f ppm/C at the locked corners (%s)" $doubled $corner]
    join $lines \n
}

# Resistor model for rppd and rhigh

namespace eval ::ketsi::resistor {}

# R = R_sh (L / W_eff)(1 + tc1 dT + tc2 dT^2) + R_end, with W_eff = W - dw and the end
# resistance of both contacts, rend in ohm um, taken as rend / W_eff. W and L in um.
proc ::ketsi::resistor::evaluate {model name corner args} {
    set values [dict create]
    foreach {option value} $args {
        set key [string trimleft $option -]
        if {$key ni {w l temp}} {
            ::ketsi::fail "unknown resistor value '$option' (w, l, temp)"
        }
        if {![string is double -strict $value]} {
            ::ketsi::fail "$key must be a number, not '$value'"
        }
        dict set values $key $value
    }
    foreach key {w l temp} {
        if {![dict exists $values $key]} {
            ::ketsi::fail "resistor lacks $key"
        }
    }
    dict with values {}

    set record [::ketsi::params::resistor $model $name $corner]
    foreach key {w l temp} {
        lassign [dict get $record range $key] low high
        set value [set $key]
        if {$value < $low || $value > $high} {
            ::ketsi::fail "$key = $value is outside the fitted range $low to $high of $name at $corner"
        }
    }
    dict with record {}
    set effective [expr {$w - $dw}]
    if {$effective <= 0} {
        ::ketsi::fail "effective width of $name is not positive at W = $w"
    }
    set delta [expr {$temp - $tnom}]
    set sheet [expr {$rsh * $l / $effective * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    set ends [expr {$rend / $effective}]
    dict create r [expr {$sheet + $ends}] r_body $sheet r_end $ends squares [expr {$l / $effective}] w_eff $effective
}

# Points of one table: W, L and temperature with R = V / I
proc ::ketsi::resistor::Points {table} {
    set what [::ketsi::extract::describe $table]
    set header [dict get $table header]
    foreach key {w l} {
        if {![dict exists $header $key]} {
            ::ketsi::fail "$what has no $key in its header"
        }
        set value [dict get $header $key]
        if {![string is double -strict $value] || $value <= 0} {
            ::ketsi::fail "$what gives $key as '$value', not a positive number"
        }
        set $key [expr {double($value)}]
    }
    set points {}
    foreach temp [::ketsi::extract::column $table temp] \
            voltage [::ketsi::extract::column $table v] \
            current [::ketsi::extract::column $table i] {
        if {$current == 0.0 || $voltage / $current <= 0.0} {
            ::ketsi::fail "$what has V = $voltage V and I = $current A at $temp C, so no positive resistance"
        }
        lappend points [list $w $l $temp [expr {$voltage / $current}]]
    }
    if {![llength $points]} {
        ::ketsi::fail "$what has no rows"
    }
    return $points
}

# The one value of a header key that every table shares
proc ::ketsi::resistor::Shared {tables key} {
    set values {}
    foreach table $tables {
        if {![dict exists $table header $key]} {
            ::ketsi::fail "[::ketsi::extract::describe $table] has no $key in its header"
        }
        set value [dict get $table header $key]
        if {$value ni $values} {
            lappend values $value
        }
    }
    if {[llength $values] > 1} {
        ::ketsi::fail "resistor tables mix [join $values { and }] in $key"
    }
    lindex $values 0
}

# Best rsh, tc1, tc2 and rend for one dw. R W_eff = L rsh (1 + tc1 dT + tc2 dT^2) + rend
# is linear in rsh, rsh tc1, rsh tc2 and rend, and dividing each row by the measured
# R W_eff makes the residual the relative error of R. dT is scaled by 1/100 to keep
# the columns alike in size.
proc ::ketsi::resistor::Trial {points dw tnom} {
    set matrix {}
    set vector {}
    foreach point $points {
        lassign $point w l temp r
        set scale [expr {1.0 / ($r * ($w - $dw))}]
        set u [expr {($temp - $tnom) / 100.0}]
        lappend matrix [list [expr {$l * $scale}] [expr {$l * $u * $scale}] [expr {$l * $u * $u * $scale}] $scale]
        lappend vector 1.0
    }
    lassign [::ketsi::fit::solve $matrix $vector] a b c rend
    set errors {}
    set sum 0.0
    foreach row $matrix {
        lassign $row p q s t
        set error [expr {$a * $p + $b * $q + $c * $s + $rend * $t - 1.0}]
        lappend errors $error
        set sum [expr {$sum + $error * $error}]
    }
    dict create cost $sum rsh $a tc1 [expr {$b / $a / 100.0}] tc2 [expr {$c / $a / 1e4}] \
        rend $rend errors $errors
}

proc ::ketsi::resistor::Cost {points tnom dw} {
    dict get [Trial $points $dw $tnom] cost
}

# Fits rsh, dw, rend, tc1 and tc2 of one resistor at one corner to its fit tables
proc ::ketsi::resistor::fit {tables {tnom 27}} {
    if {![string is double -strict $tnom]} {
        ::ketsi::fail "tnom must be a number, not '$tnom'"
    }
    if {![llength $tables]} {
        ::ketsi::fail "resistor fit needs tables"
    }
    set name [Shared $tables resistor]
    set corner [Shared $tables corner]
    set subset [Shared $tables set]
    if {$subset ne "fit"} {
        ::ketsi::fail "resistor tables of $name at $corner are of the $subset set, not the fit set"
    }

    set points {}
    foreach table $tables {
        lappend points {*}[Points $table]
    }
    set range {}
    foreach index {1 0 2} key {l w temp} {
        set values [lsort -real -unique [lmap point $points {lindex $point $index}]]
        if {$key ne "temp" && [llength $values] < 2} {
            ::ketsi::fail "resistor fit of $name at $corner needs two or more values of $key, not [join $values {, }]"
        }
        dict set range $key [list [lindex $values 0] [lindex $values end]]
    }
    if {[llength [lsort -unique [lmap point $points {lindex $point 2}]]] < 3} {
        ::ketsi::fail "resistor fit of $name at $corner needs three or more temperatures"
    }

    # coarse scan of dw, then golden section (ketsi/fit.tcl) inside the best bracket
    set low -0.2
    set high [expr {min(0.2, 0.5 * [lindex [dict get $range w] 0])}]
    set steps 40
    set best {}
    for {set k 0} {$k <= $steps} {incr k} {
        set dw [expr {$low + ($high - $low) * $k / $steps}]
        set cost [Cost $points $tnom $dw]
        if {$best eq {} || $cost < $best} {
            set best $cost
            set found $k
        }
    }
    if {$found == 0 || $found == $steps} {
        ::ketsi::fail "resistor fit of $name at $corner puts dw at the end of the search interval ($low to $high um)"
    }
    set dw [::ketsi::fit::golden [list ::ketsi::resistor::Cost $points $tnom] \
        [expr {$low + ($high - $low) * ($found - 1) / $steps}] \
        [expr {$low + ($high - $low) * ($found + 1) / $steps}] 1e-10]
    set result [Trial $points $dw $tnom]
    if {[dict get $result rsh] <= 0} {
        ::ketsi::fail "resistor fit of $name at $corner gives a sheet resistance of [dict get $result rsh], not positive"
    }

    set errors [dict get $result errors]
    set worst [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
    dict create range $range rsh [dict get $result rsh] dw $dw rend [dict get $result rend] \
        tc1 [dict get $result tc1] tc2 [dict get $result tc2] \
        rms [expr {sqrt([dict get $result cost] / [llength $errors])}] worst $worst
}

# Measured against predicted R at every row of the tables, error relative and signed
proc ::ketsi::resistor::compare {model tables} {
    set rows {}
    foreach table $tables {
        foreach key {resistor corner} {
            if {![dict exists $table header $key]} {
                ::ketsi::fail "[::ketsi::extract::describe $table] has no $key in its header"
            }
        }
        set name [dict get $table header resistor]
        set corner [dict get $table header corner]
        foreach point [Points $table] {
            lassign $point w l temp measured
            set predicted [dict get [evaluate $model $name $corner w $w l $l temp $temp] r]
            lappend rows [list $name $corner $w $l $temp $measured $predicted \
                [expr {($predicted - $measured) / $measured}]]
        }
    }
    return $rows
}

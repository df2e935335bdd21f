# Mismatch of V_T and beta from the Monte Carlo tables of the mc bench

namespace eval ::ketsi::mismatch {}

proc ::ketsi::mismatch::Header {table key} {
    if {![dict exists $table header $key]} {
        ::ketsi::fail "[::ketsi::extract::describe $table] has no $key in its header"
    }
    dict get $table header $key
}

# A table of the mc bench at the kit's mismatch corner, and its sample columns
proc ::ketsi::mismatch::Check {table} {
    set what [::ketsi::extract::describe $table]
    set bench [Header $table bench]
    if {$bench ne "mc"} {
        ::ketsi::fail "$what is of the $bench bench, not mc"
    }
    set kit [Header $table kit]
    set corner [Header $table corner]
    set expected [::ketsi::kit::get $kit mismatch_corner]
    if {$corner ne $expected} {
        ::ketsi::fail "$what is at corner $corner, not the mismatch corner $expected"
    }
    ::ketsi::kit::polarity $kit [Header $table device]
    set names [lsearch -all -inline -regexp [dict get $table columns] {^id[0-9]+$}]
    if {![llength $names]} {
        ::ketsi::fail "$what has no sample columns (id1, id2 and so on)"
    }
    if {[llength [dict get $table rows]] < 3} {
        ::ketsi::fail "$what has too few rows for a gate sweep"
    }
    return $names
}

# Gate voltages and one sample's currents, ordered by rising gate drive. The PMOS of the
# bench has its source at the supply, so its drive rises as V_G falls.
proc ::ketsi::mismatch::Sweep {table name} {
    set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
    set pairs {}
    foreach gate [::ketsi::extract::column $table vg] current [::ketsi::extract::conduction $table $name] {
        lappend pairs [list [expr {$sign * $gate}] $current]
    }
    set pairs [lsort -real -index 0 $pairs]
    list $sign [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]
}

proc ::ketsi::mismatch::Deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# V_T and beta of every sample by the maximum slope of sqrt(I_D): the tangent at the
# steepest point meets the gate axis at V_T, and beta = 2 slope^2 as in
# I_D = beta / 2 (V_G - V_T)^2. The slope at a row is the central difference of its
# neighbours. For the PMOS, V_T is the gate voltage of the crossing itself, so it lies
# near the supply less |V_TP|.
proc ::ketsi::mismatch::samples {table} {
    set what [::ketsi::extract::describe $table]
    set result {}
    foreach name [Check $table] {
        lassign [Sweep $table $name] sign drives currents
        set roots [lmap current $currents {expr {$current > 0.0 ? sqrt($current) : 0.0}}]
        set steepest 0.0
        for {set k 1} {$k < [llength $drives] - 1} {incr k} {
            set run [expr {[lindex $drives $k+1] - [lindex $drives $k-1]}]
            if {$run <= 0.0} {
                ::ketsi::fail "$what repeats the gate voltage [lindex $drives $k]"
            }
            set slope [expr {([lindex $roots $k+1] - [lindex $roots $k-1]) / $run}]
            if {$slope > $steepest} {
                set steepest $slope
                set peak $k
            }
        }
        if {$steepest <= 0.0} {
            ::ketsi::fail "$what: the current of $name never rises with the gate drive"
        }
        set crossing [expr {[lindex $drives $peak] - [lindex $roots $peak] / $steepest}]
        dict set result $name [dict create vt [expr {$sign * $crossing}] beta [expr {2.0 * $steepest * $steepest}]]
    }
    return $result
}

# Mean conduction current of the samples at the strongest gate drive of the sweep
proc ::ketsi::mismatch::drive_current {table} {
    set names [Check $table]
    set sum 0.0
    foreach name $names {
        lassign [Sweep $table $name] sign drives currents
        set sum [expr {$sum + [lindex $currents end]}]
    }
    expr {$sum / [llength $names]}
}

# Gate voltage of every sample at one current, read on a straight line in log I_D
# between the last two rows that bracket it, with the spread of those voltages for
# single devices (sigma) and for a pair (pair).
proc ::ketsi::mismatch::gate_spread {table current} {
    if {![string is double -strict $current] || $current <= 0.0} {
        ::ketsi::fail "gate_spread needs a positive current, not '$current'"
    }
    set what [::ketsi::extract::describe $table]
    set names [Check $table]
    if {[llength $names] < 2} {
        ::ketsi::fail "$what has one sample, too few for a spread"
    }
    set gates {}
    foreach name $names {
        lassign [Sweep $table $name] sign drives currents
        set drive [::ketsi::extract::log_crossing $drives $currents $current]
        if {$drive eq ""} {
            ::ketsi::fail "$what: the current of $name never passes [format %.4g $current] A"
        }
        dict set gates $name [expr {$sign * $drive}]
    }
    lassign [Deviation [dict values $gates]] mean sigma
    dict create current [expr {double($current)}] gates $gates sigma $sigma pair [expr {sqrt(2.0) * $sigma}]
}

# A_VT (V um) and A_beta (fraction um) of one device, fitted through the origin of the
# pair sigma against 1 / sqrt(W L) over the gate areas of its tables
proc ::ketsi::mismatch::fit {tables} {
    if {![llength $tables]} {
        ::ketsi::fail "mismatch fit needs tables"
    }
    set devices {}
    set groups {}
    foreach table $tables {
        set what [::ketsi::extract::describe $table]
        Check $table
        set device [Header $table device]
        if {$device ni $devices} {
            lappend devices $device
        }
        foreach key {w l} {
            set value [Header $table $key]
            if {![string is double -strict $value] || $value <= 0} {
                ::ketsi::fail "$what gives $key as '$value', not a positive number"
            }
        }
        set area [format %g [expr {[dict get $table header w] * [dict get $table header l]}]]
        dict for {name sample} [samples $table] {
            dict lappend groups $area $sample
        }
    }
    if {[llength $devices] > 1} {
        ::ketsi::fail "mismatch tables mix the devices [join $devices { and }]"
    }
    if {[dict size $groups] < 2} {
        ::ketsi::fail "mismatch fit of [lindex $devices 0] needs two or more gate areas, not [join [dict keys $groups] {, }] um2"
    }

    set areas {}
    set weights 0.0
    set vt_sum 0.0
    set beta_sum 0.0
    foreach area [lsort -real [dict keys $groups]] {
        set group [dict get $groups $area]
        set count [llength $group]
        if {$count < 10} {
            ::ketsi::fail "mismatch fit of [lindex $devices 0] has $count samples at $area um2, fewer than 10"
        }
        lassign [Deviation [lmap sample $group {dict get $sample vt}]] mean sigma_vt
        set betas [lmap sample $group {dict get $sample beta}]
        lassign [Deviation $betas] mean spread
        set sigma_vt [expr {sqrt(2.0) * $sigma_vt}]
        set sigma_beta [expr {sqrt(2.0) * $spread / $mean}]
        dict set areas $area [dict create samples $count sigma_vt $sigma_vt sigma_beta $sigma_beta]

        set x [expr {1.0 / sqrt($area)}]
        set weights [expr {$weights + $x * $x}]
        set vt_sum [expr {$vt_sum + $sigma_vt * $x}]
        set beta_sum [expr {$beta_sum + $sigma_beta * $x}]
    }
    dict create avt [expr {$vt_sum / $weights}] abeta [expr {$beta_sum / $weights}] areas $areas
}

# ketsi check model: the fitted model against ngspice at the held-out points

namespace eval ::ketsi::proof {
    variable levels {0.1 1 10 100}
    variable limit 15.0
    variable iterations 60

    # slope table: levels at 27 C, bounds in mV and %, and the least slope judged in V/K
    variable slope_levels {0.3 3 30}
    variable slope_limits {dv 1.0 cold 2.5 hot 2.5 pair 2.0}
    variable slope_least 0.2e-3
}

# A held-out sweep in the direction of conduction: gate voltages, the channel current
# (positive) and gm/ID. With the drain fixed, gm/ID is the slope of ln I_D taken between
# neighbouring rows, which leaves out GIDL. A diode moves its drain with the gate, so there
# the device's own g_m is used; GIDL vanishes at V_DG = 0.
proc ::ketsi::proof::sweep {table} {
    set gates [::ketsi::extract::column $table vg]
    set currents [::ketsi::extract::conduction $table ich]
    set mode [dict get $table header mode]
    set gms [::ketsi::extract::column $table gm]
    set first [expr {[llength $currents] - 1}]
    while {$first > 0 && [lindex $currents $first-1] > 0.0 && [lindex $currents $first-1] < [lindex $currents $first]} {
        incr first -1
    }
    set rows {}
    for {set k [expr {$first + 1}]} {$k < [llength $currents]} {incr k} {
        set i0 [lindex $currents $k-1]
        set i1 [lindex $currents $k]
        set v0 [lindex $gates $k-1]
        set v1 [lindex $gates $k]
        if {$mode eq "diode"} {
            set ratio [expr {sqrt(abs([lindex $gms $k-1] * [lindex $gms $k]) / ($i0 * $i1))}]
        } else {
            set ratio [expr {abs((log($i1) - log($i0)) / ($v1 - $v0))}]
        }
        lappend rows [list [expr {sqrt($i0 * $i1)}] [expr {($v0 + $v1) / 2.0}] $ratio]
    }
    if {[llength $rows] < 5} {
        ::ketsi::fail "[::ketsi::extract::describe $table]: the channel current does not rise at the end of the sweep"
    }
    return $rows
}

# Gate voltage and gm/ID where the sweep carries a current, in log I; empty where the
# current lies outside the sweep
proc ::ketsi::proof::crossing {rows current} {
    set previous {}
    foreach row $rows {
        if {[llength $previous] && [lindex $previous 0] <= $current && $current <= [lindex $row 0]} {
            lassign $previous i0 v0 r0
            lassign $row i1 v1 r1
            set weight [expr {$i1 == $i0 ? 0.0 : log($current / $i0) / log($i1 / $i0)}]
            return [list [expr {$v0 + $weight * ($v1 - $v0)}] [expr {$r0 + $weight * ($r1 - $r0)}]]
        }
        set previous $row
    }
    return {}
}

# Current of the sweep at a gate voltage, in log I
proc ::ketsi::proof::current_at {rows gate} {
    set previous {}
    foreach row $rows {
        if {[llength $previous]} {
            lassign $previous i0 v0
            lassign $row i1 v1
            if {($v0 - $gate) * ($v1 - $gate) <= 0.0 && $v0 != $v1} {
                set weight [expr {($gate - $v0) / ($v1 - $v0)}]
                return [expr {exp(log($i0) + $weight * (log($i1) - log($i0)))}]
            }
        }
        set previous $row
    }
    return {}
}

# Terminal voltages of a held-out sweep at one gate voltage
proc ::ketsi::proof::terminals {table gate} {
    set header [dict get $table header]
    set row [lindex [dict get $table rows] 0]
    lassign $row vg vd vs vb
    if {[dict get $header mode] eq "diode"} {
        set vd $gate
    }
    list $gate $vd $vs $vb
}

proc ::ketsi::proof::evaluate {model table gate} {
    set header [dict get $table header]
    lassign [terminals $table $gate] vg vd vs vb
    ::ketsi::model::evaluate $model [dict get $header device] [dict get $header corner] \
        w [dict get $header w] l [dict get $header l] temp [dict get $header temp] \
        vg $vg vd $vd vs $vs vb $vb
}

# ketsi's gate voltage for a current, by the secant method on ln I_D
proc ::ketsi::proof::gate_for {model table current start} {
    variable iterations
    set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
    set g0 $start
    set f0 [expr {log(abs([dict get [evaluate $model $table $g0] id])) - log($current)}]
    set g1 [expr {$start + $sign * 0.01}]
    for {set step 0} {$step < $iterations} {incr step} {
        set f1 [expr {log(abs([dict get [evaluate $model $table $g1] id])) - log($current)}]
        if {abs($f1) < 1e-9} {
            return $g1
        }
        if {$f1 == $f0} {
            break
        }
        set next [expr {$g1 - $f1 * ($g1 - $g0) / ($f1 - $f0)}]
        set next [expr {max(min($next, $g1 + 0.2), $g1 - 0.2)}]
        lassign [list $g1 $f1 $next] g0 f0 g1
    }
    ::ketsi::fail "[::ketsi::extract::describe $table]: no gate voltage of the model gives [format %.4g $current] A"
}

proc ::ketsi::proof::error_percent {value reference} {
    expr {100.0 * ($value / $reference - 1.0)}
}

# Key of a held-out table, with its numbers in one spelling
proc ::ketsi::proof::key {device corner w l temp vsb mode} {
    list $device $corner {*}[lmap value [list $w $l $temp $vsb] {expr {double($value)}}] $mode
}

# Every held-out point of one characterisation folder; with a grid, every table of its
# held-out set must be there
proc ::ketsi::proof::points {model dir {grid {}}} {
    variable limit
    variable levels
    set entries [::ketsi::fit::index $dir]
    set lookup {}
    foreach entry $entries {
        lassign $entry path header
        if {[dict get $header bench] eq "holdout"} {
            dict set lookup [key {*}[lmap name {device corner w l temp vsb mode} {dict get $header $name}]] $path
        }
    }
    if {![dict size $lookup]} {
        ::ketsi::fail "the characterisation in $dir holds no held-out tables"
    }
    if {[llength $grid]} {
        set kit [dict get $model kit]
        set missing {}
        foreach device [dict keys [::ketsi::kit::get $kit mos]] {
            foreach corner [::ketsi::kit::get $kit mos_corners] {
                foreach geometry [dict get $grid holdout_geometries] {
                    lassign $geometry w l
                    foreach temp [dict get $grid holdout_temps] {
                        foreach vsb [dict get $grid holdout_vsb] {
                            foreach mode [dict get $grid holdout_modes] {
                                if {![dict exists $lookup [key $device $corner $w $l $temp $vsb $mode]]} {
                                    lappend missing "$device $corner W $w L $l $temp C V_SB $vsb $mode"
                                }
                            }
                        }
                    }
                }
            }
        }
        if {[llength $missing]} {
            ::ketsi::fail "the characterisation in $dir lacks [llength $missing] held-out tables of the grid, the first: [lindex $missing 0]"
        }
    }

    set points {}
    set tables {}
    dict for {key path} $lookup {
        lassign $key device corner w l temp vsb mode
        set reference [key $device mos_tt $w $l 27 0 $mode]
        if {![dict exists $lookup $reference]} {
            ::ketsi::fail "no table at 27 C, mos_tt and V_SB = 0 beside $path"
        }
        set table [::ketsi::char::read_table $path]
        foreach name {w l temp vsb} {
            set $name [dict get $table header $name]
        }
        set rows [sweep $table]
        if {![dict exists $tables $reference]} {
            set lut [::ketsi::char::read_table [dict get $lookup $reference]]
            dict set tables $reference [list $lut [sweep $lut]]
        }
        lassign [dict get $tables $reference] lut lut_rows

        set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
        set source [lindex [dict get $table rows] 0 2]
        set lut_source [lindex [dict get $lut rows] 0 2]
        set specific [dict get [evaluate $model $table [expr {$source + $sign * 0.3}]] is]
        set name [file rootname [file tail $path]]
        foreach level $levels {
            set current [expr {$level * $specific}]
            set point [dict create name ${name}_if$level device $device corner $corner w $w l $l \
                temp $temp vsb $vsb mode $mode level $level current $current]
            set found [crossing $rows $current]
            if {![llength $found]} {
                dict set point status outside
                lappend points $point
                continue
            }
            lassign $found gate ratio
            set predicted [evaluate $model $table $gate]
            set solved [evaluate $model $table [gate_for $model $table $current $gate]]
            dict set point gate $gate
            dict set point gm_id $ratio
            dict set point id_error [error_percent [expr {abs([dict get $predicted id])}] $current]
            dict set point gmid_error [error_percent [dict get $solved gm_id] $ratio]

            # a table taken at 27 C, mos_tt and V_SB = 0: same V_GS and V_DS, or same I_D
            set lut_found [crossing $lut_rows $current]
            set lut_current [current_at $lut_rows [expr {$lut_source + $gate - $source}]]
            dict set point lut_gmid_error [expr {[llength $lut_found] ? [error_percent [lindex $lut_found 1] $ratio] : ""}]
            dict set point lut_id_error [expr {$lut_current ne "" ? [error_percent $lut_current $current] : ""}]
            dict set point status [expr {max(abs([dict get $point gmid_error]), abs([dict get $point id_error])) <= $limit ? "lands" : "miss"}]
            lappend points $point
        }
    }
    return $points
}

# Held-out resistors: one point a table, its worst error over the temperature sweep
proc ::ketsi::proof::resistor_points {model dir} {
    variable limit
    set tables {}
    foreach entry [::ketsi::fit::index $dir] {
        lassign $entry path header
        if {[dict get $header bench] eq "res" && [dict get $header set] eq "holdout"} {
            lappend tables [::ketsi::char::read_table $path]
        }
    }
    if {![llength $tables]} {
        ::ketsi::fail "the characterisation in $dir holds no held-out resistor tables"
    }
    set worst {}
    foreach row [::ketsi::resistor::compare $model $tables] {
        lassign $row name corner w l temp measured predicted error
        set key ${name}_${corner}_w${w}_l${l}
        if {![dict exists $worst $key] || abs($error) > abs([dict get $worst $key error])} {
            dict set worst $key [dict create name $key temp $temp error $error]
        }
    }
    set points {}
    foreach key [lsort -dictionary [dict keys $worst]] {
        set point [dict get $worst $key]
        dict set point error [expr {100.0 * [dict get $point error]}]
        dict set point status [expr {abs([dict get $point error]) <= $limit ? "lands" : "miss"}]
        lappend points $point
    }
    return $points
}

# Slope tables: diodes held at set currents over temperature

# V_GS in the direction of conduction against ln I_D at each temperature of a slope table,
# as {temp {logs gates}} with the currents rising
proc ::ketsi::proof::slope_curves {table} {
    set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
    set curves {}
    foreach temp [::ketsi::extract::column $table temp] vg [::ketsi::extract::column $table vg] \
            vs [::ketsi::extract::column $table vs] current [::ketsi::extract::conduction $table ich] {
        if {$current <= 0.0} {
            ::ketsi::fail "[::ketsi::extract::describe $table]: the channel current is not positive at $temp C"
        }
        dict lappend curves [expr {double($temp)}] [list [expr {log($current)}] [expr {$sign * ($vg - $vs)}]]
    }
    set result {}
    dict for {temp pairs} $curves {
        set pairs [lsort -real -index 0 $pairs]
        set logs [lmap pair $pairs {lindex $pair 0}]
        set gates [lmap pair $pairs {lindex $pair 1}]
        if {[llength $logs] < 4 || [llength [lsort -unique -real $logs]] != [llength $logs]} {
            ::ketsi::fail "[::ketsi::extract::describe $table]: fewer than four distinct currents at $temp C"
        }
        foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
            if {$b <= $a} {
                ::ketsi::fail "[::ketsi::extract::describe $table]: V_GS does not rise with the current at $temp C"
            }
        }
        dict set result $temp [list $logs $gates]
    }
    foreach temp {-40.0 27.0 125.0} {
        if {![dict exists $result $temp]} {
            ::ketsi::fail "[::ketsi::extract::describe $table] has no rows at [expr {int($temp)}] C"
        }
    }
    return $result
}

# ngspice's V_GS at a current, by a shape-preserving cubic in ln I; empty outside the sweep
proc ::ketsi::proof::slope_gate {curve current} {
    lassign $curve logs gates
    set x [expr {log($current)}]
    if {$x < [lindex $logs 0] || $x > [lindex $logs end]} {
        return ""
    }
    ::ketsi::model::pchip $logs $gates $x
}

# ketsi's V_GS of a diode of count devices carrying a current, by the secant method on ln I
proc ::ketsi::proof::diode_gate {model header terminals current temp start} {
    variable iterations
    lassign $terminals vs vb
    set sign [expr {[dict get $header polarity] eq "p" ? -1.0 : 1.0}]
    set count [dict get $header count]
    set device [dict get $header device]
    set corner [dict get $header corner]
    set w [dict get $header w]
    set l [dict get $header l]
    set residual {apply {{model device corner w l temp vs vb sign count current gate} {
        set vg [expr {$vs + $sign * $gate}]
        expr {log($count * abs([::ketsi::model::current $model $device $corner $w $l $temp $vg $vg $vs $vb])) - log($current)}
    }}}
    set g0 $start
    set f0 [{*}$residual $model $device $corner $w $l $temp $vs $vb $sign $count $current $g0]
    set g1 [expr {$start + 0.005}]
    for {set step 0} {$step < $iterations} {incr step} {
        set f1 [{*}$residual $model $device $corner $w $l $temp $vs $vb $sign $count $current $g1]
        if {abs($f1) < 1e-9} {
            return $g1
        }
        if {$f1 == $f0} {
            break
        }
        set next [expr {$g1 - $f1 * ($g1 - $g0) / ($f1 - $f0)}]
        set next [expr {max(min($next, $g1 + 0.1), $g1 - 0.1, 0.001)}]
        lassign [list $g1 $f1 $next] g0 f0 g1
    }
    ::ketsi::fail "[::ketsi::extract::describe [dict create header $header]]: no V_GS of the model carries [format %.4g $current] A at $temp C"
}

# V_GS at one current over the temperatures of a table, ngspice beside ketsi, as
# {temp ngspice ketsi ...}; empty when the current lies outside a sweep
proc ::ketsi::proof::slope_trace {model table curves current} {
    set header [dict get $table header]
    set first [lindex [dict get $table rows] 0]
    set terminals [list [lindex $first 3] [lindex $first 4]]
    set trace {}
    set start ""
    foreach temp [lsort -real [dict keys $curves]] {
        set gate [slope_gate [dict get $curves $temp] $current]
        if {$gate eq ""} {
            return {}
        }
        if {$start eq ""} {
            set start $gate
        }
        set start [diode_gate $model $header $terminals $current $temp $start]
        lappend trace $temp $gate $start
    }
    return $trace
}

# The figures of one trace: the worst V_GS(T) - V_GS(27 C) error in mV, and the error of
# each half-range slope in % where ngspice's slope exceeds the least judged
proc ::ketsi::proof::slope_figures {trace} {
    variable slope_least
    set ngspice [dict create]
    set ketsi [dict create]
    foreach {temp gate model} $trace {
        dict set ngspice $temp $gate
        dict set ketsi $temp $model
    }
    set n27 [dict get $ngspice 27.0]
    set k27 [dict get $ketsi 27.0]
    set worst 0.0
    set at 27.0
    dict for {temp gate} $ngspice {
        set error [expr {1e3 * (([dict get $ketsi $temp] - $k27) - ($gate - $n27))}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set at $temp
        }
    }
    set figures [dict create dv $worst at $at]
    foreach name {cold hot} end {-40.0 125.0} {
        set span [expr {27.0 - $end}]
        set measured [expr {($n27 - [dict get $ngspice $end]) / $span}]
        set predicted [expr {($k27 - [dict get $ketsi $end]) / $span}]
        dict set figures ${name}_ngspice $measured
        dict set figures ${name}_ketsi $predicted
        if {abs($measured) > $slope_least} {
            dict set figures $name [expr {100.0 * ($predicted / $measured - 1.0)}]
        }
    }
    return $figures
}

# Every point of the slope table: each geometry, corner and V_SB at the slope levels of
# ketsi's I_S at 27 C, and the PTAT pair at the grid's currents. With a grid, every table of
# its slope set must be there.
proc ::ketsi::proof::slope_points {model dir grid} {
    variable slope_levels
    variable slope_limits
    set lookup {}
    foreach entry [::ketsi::fit::index $dir] {
        lassign $entry path header
        if {[dict get $header bench] eq "slope"} {
            dict set lookup [slope_key {*}[lmap name {device corner w l count vsb} {dict get $header $name}]] $path
        }
    }
    if {![dict size $lookup]} {
        ::ketsi::fail "the characterisation in $dir holds no slope tables"
    }
    set pairs {}
    if {[llength $grid]} {
        set kit [dict get $model kit]
        set missing {}
        foreach device [dict keys [::ketsi::kit::get $kit mos]] {
            foreach corner [::ketsi::kit::get $kit mos_corners] {
                foreach slot [::ketsi::char::slope_slots $grid $kit $device] {
                    foreach vsb [dict get $grid slope_vsb] {
                        if {![dict exists $lookup [slope_key $device $corner {*}$slot $vsb]]} {
                            lappend missing "$device $corner W [lindex $slot 0] L [lindex $slot 1] x[lindex $slot 2] V_SB $vsb"
                        }
                    }
                }
                if {[::ketsi::kit::polarity $kit $device] eq "n"} {
                    lappend pairs [list $device $corner {*}[dict get $grid slope_pair]]
                }
            }
        }
        if {[llength $missing]} {
            ::ketsi::fail "the characterisation in $dir lacks [llength $missing] slope tables of the grid, the first: [lindex $missing 0]"
        }
    }

    set points {}
    set curves {}
    dict for {key path} $lookup {
        lassign $key device corner w l count vsb
        if {$count != 1} {
            continue
        }
        set table [::ketsi::char::read_table $path]
        set curve [slope_curves $table]
        dict set curves $key [list $table $curve]
        if {[llength $grid] && [lsearch -exact [lmap slot [dict get $grid slope_geometries] {slope_key $device $corner {*}$slot $vsb}] $key] < 0} {
            continue
        }
        set specific [dict get [::ketsi::model::evaluate $model $device $corner w $w l $l temp 27 \
            vg 0 vd 0 vs 0 vb 0] is]
        set name [format %s_%s_w%s_l%s_vsb%s $device $corner [dict get $table header w] [dict get $table header l] [dict get $table header vsb]]
        foreach level $slope_levels {
            set current [expr {$level * $specific}]
            set point [dict create name ${name}_if$level kind device device $device corner $corner w $w l $l \
                vsb $vsb level $level current $current]
            set trace [slope_trace $model $table $curve $current]
            if {![llength $trace]} {
                dict set point status outside
                lappend points $point
                continue
            }
            set point [dict merge $point [slope_figures $trace]]
            dict set point status [slope_status $point]
            lappend points $point
        }
    }

    # the pair: V_GS of one unit less that of K units at the same current
    foreach pair $pairs {
        lassign $pair device corner w l k
        set unit [slope_key $device $corner $w $l 1 0]
        set wide [slope_key $device $corner $w $l $k 0]
        foreach key [list $unit $wide] {
            if {![dict exists $curves $key]} {
                set table [::ketsi::char::read_table [dict get $lookup $key]]
                dict set curves $key [list $table [slope_curves $table]]
            }
        }
        lassign [dict get $curves $unit] unit_table unit_curve
        lassign [dict get $curves $wide] wide_table wide_curve
        foreach current [dict get $grid slope_pair_currents] {
            set point [dict create name [format pair_%s_w%s_l%s_k%s_i%gn $corner $w $l $k [expr {1e9 * $current}]] \
                kind pair device $device corner $corner w $w l $l vsb 0.0 level $k current $current]
            set first [slope_trace $model $unit_table $unit_curve $current]
            set second [slope_trace $model $wide_table $wide_curve $current]
            if {![llength $first] || ![llength $second]} {
                dict set point status outside
                lappend points $point
                continue
            }
            set point [dict merge $point [pair_figures $first $second]]
            dict set point status [slope_status $point]
            lappend points $point
        }
    }
    return $points
}

# The pair's n phi_t ln K: V_GS of the unit less that of K units, ketsi against ngspice in %
# at each temperature of two traces, and the worst with its temperature
proc ::ketsi::proof::pair_figures {first second} {
    set worst 0.0
    set at 27.0
    set figures {}
    foreach {temp g1 k1} $first {temp2 g2 k2} $second {
        if {$temp ne $temp2 || $temp eq ""} {
            ::ketsi::fail "the pair's two traces hold different temperatures ($temp, $temp2)"
        }
        if {$g1 - $g2 <= 0.0} {
            ::ketsi::fail "the wide device of the pair needs more V_GS than the unit at $temp C"
        }
        set error [expr {100.0 * (($k1 - $k2) / ($g1 - $g2) - 1.0)}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set at $temp
        }
        if {$temp == 27.0} {
            dict set figures ngspice_27 [expr {$g1 - $g2}]
            dict set figures ketsi_27 [expr {$k1 - $k2}]
        }
    }
    if {![dict exists $figures ngspice_27]} {
        ::ketsi::fail "the pair's traces hold no 27 C point"
    }
    dict set figures pair $worst
    dict set figures at $at
    return $figures
}

proc ::ketsi::proof::slope_key {device corner w l count vsb} {
    list $device $corner {*}[lmap value [list $w $l $count $vsb] {expr {double($value)}}]
}

proc ::ketsi::proof::slope_status {point} {
    variable slope_limits
    foreach name {dv cold hot pair} {
        if {[dict exists $point $name] && abs([dict get $point $name]) > [dict get $slope_limits $name]} {
            return miss
        }
    }
    return lands
}

# The judged figures of a point, as the pending rows hold them
proc ::ketsi::proof::slope_judged {point} {
    dict filter $point key dv cold hot pair
}

proc ::ketsi::proof::slope_lines {points} {
    set lines [list [format "%-48s %10s %8s %6s %17s %17s %9s  %s" point I "dV_GS" at \
        "cold ng/ketsi" "hot ng/ketsi" "cold/hot" result]]
    foreach point $points {
        dict with point {}
        if {$status eq "outside"} {
            lappend lines [format "%-48s %10.3e  %s" $name $current "outside the sweep"]
            continue
        }
        if {$kind eq "pair"} {
            lappend lines [format "%-48s %10.3e %7s%% %6.0f %17s %17s %9s  %s" $name $current [figure $pair] $at \
                [format "%.2f/%.2f mV" [expr {1e3 * $ngspice_27}] [expr {1e3 * $ketsi_27}]] "" "" $status]
            continue
        }
        set slopes [lmap side {cold hot} {
            format "%+.3f/%+.3f" [expr {1e3 * [dict get $point ${side}_ngspice]}] [expr {1e3 * [dict get $point ${side}_ketsi]}]
        }]
        set errors [lmap side {cold hot} {expr {[dict exists $point $side] ? [figure [dict get $point $side]] : "-"}}]
        lappend lines [format "%-48s %10.3e %8s %6.0f %17s %17s %9s  %s" $name $current [format %+.2f $dv] $at \
            {*}$slopes [join $errors /] $status]
    }
    return $lines
}

# Worst figures by device and corner
proc ::ketsi::proof::slope_summary {points} {
    set groups {}
    foreach point $points {
        dict lappend groups [list [dict get $point device] [dict get $point corner]] $point
    }
    set lines [list [format "%-13s %-7s %7s %6s %9s %8s %8s %8s" device corner points lands "dV (mV)" cold% hot% pair%]]
    foreach key [lsort [dict keys $groups]] {
        set count 0
        set lands 0
        set worst {dv "" cold "" hot "" pair ""}
        foreach point [dict get $groups $key] {
            incr count
            if {[dict get $point status] eq "lands"} {
                incr lands
            }
            dict for {name value} $worst {
                if {[dict exists $point $name]} {
                    set figure [dict get $point $name]
                    if {$value eq "" || abs($figure) > abs($value)} {
                        dict set worst $name $figure
                    }
                }
            }
        }
        lappend lines [format "%-13s %-7s %7d %6d %9s %8s %8s %8s" {*}$key $count $lands \
            {*}[lmap name {dv cold hot pair} {figure [dict get $worst $name]}]]
    }
    return $lines
}

proc ::ketsi::proof::figure {value} {
    if {$value eq ""} {
        return "-"
    }
    format %+.1f $value
}

proc ::ketsi::proof::table_lines {points} {
    set lines [list [format "%-52s %8s %10s %8s %8s %8s %8s %8s  %s" point V_G I_D gm/ID \
        gm/ID% I_D% 27C:gm% 27C:I_D% result]]
    foreach point $points {
        dict with point {}
        if {$status eq "outside"} {
            lappend lines [format "%-52s %8s %10.3e %8s %8s %8s %8s %8s  %s" $name - $current - - - - - \
                "outside the sweep"]
            continue
        }
        lappend lines [format "%-52s %8.4f %10.3e %8.3f %8s %8s %8s %8s  %s" $name $gate $current $gm_id \
            [figure $gmid_error] [figure $id_error] [figure $lut_gmid_error] [figure $lut_id_error] $status]
    }
    return $lines
}

# Worst errors by device, corner and temperature, ketsi beside the 27 C table
proc ::ketsi::proof::summary_lines {points} {
    set groups {}
    foreach point $points {
        dict lappend groups [list [dict get $point device] [dict get $point corner] [dict get $point temp]] $point
    }
    set lines [list [format "%-13s %-7s %5s %7s %6s %9s %9s %9s %9s" device corner T points lands \
        gm/ID% I_D% 27C:gm% 27C:I_D%]]
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key device corner temp
        set count 0
        set lands 0
        set worst {gmid_error "" id_error "" lut_gmid_error "" lut_id_error ""}
        foreach point [dict get $groups $key] {
            incr count
            if {[dict get $point status] eq "lands"} {
                incr lands
            }
            if {[dict get $point status] eq "outside"} {
                continue
            }
            dict for {name value} $worst {
                set figure [dict get $point $name]
                if {$figure ne "" && ($value eq "" || abs($figure) > abs($value))} {
                    dict set worst $name $figure
                }
            }
        }
        lappend lines [format "%-13s %-7s %5s %7d %6d %9s %9s %9s %9s" $device $corner $temp $count $lands \
            {*}[lmap name {gmid_error id_error lut_gmid_error lut_id_error} {figure [dict get $worst $name]}]]
    }
    return $lines
}

# gm/ID against I_D of one held-out geometry at three temperatures, ketsi as lines
# and ngspice as markers
proc ::ketsi::proof::plot {model dir path generator} {
    set entries [::ketsi::fit::index $dir]
    set colours {-25 #1f5fbf 60 #2a9d3a 100 #c0392b}
    set series {}
    set device sg13_lv_nmos
    set w 2
    set l 2
    foreach temp [dict keys $colours] {
        set found ""
        foreach entry $entries {
            lassign $entry file header
            if {[dict get $header bench] eq "holdout" && [dict get $header device] eq $device
                    && [dict get $header corner] eq "mos_tt" && [dict get $header w] == $w
                    && [dict get $header l] == $l && [dict get $header temp] == $temp
                    && [dict get $header vsb] == 0 && [dict get $header mode] eq "full"} {
                set found $file
            }
        }
        if {$found eq ""} {
            ::ketsi::fail "no held-out table of $device W/L $w/$l at $temp C for the plot"
        }
        set table [::ketsi::char::read_table $found]
        set markers {}
        set lines {}
        set k 0
        foreach row [sweep $table] {
            lassign $row current gate ratio
            if {$current < 1e-10 || $current > 1e-3} {
                continue
            }
            if {[incr k] % 8 == 0} {
                lappend markers $current $ratio
            }
            set result [evaluate $model $table $gate]
            lappend lines [expr {abs([dict get $result id])}] [dict get $result gm_id]
        }
        lappend series [dict create label "ketsi $temp °C" colour [dict get $colours $temp] style line points $lines]
        lappend series [dict create label "ngspice $temp °C" colour [dict get $colours $temp] style marker points $markers]
    }
    ::ketsi::plot::svg $path [dict create title "gm/ID of $device, W/L = $w um / $l um, mos_tt, V_DS = 1.2 V" \
        xlabel "I_D (A)" ylabel "gm/ID (1/V)" xlog 1 note "ketsi at the terminal voltages of each ngspice point" \
        generator "written by $generator"] $series
}

# Gate-current table: the held-out geometries of the gate bench at the judged temperatures and
# biases, ngspice's gate current (the device's own reading, as the fit takes it) beside
# ketsi's. A point is judged where ngspice's current exceeds the floor.
namespace eval ::ketsi::proof {
    variable gate_temps {-25 27 60 100 125}
    variable gate_vgs {0.2 0.3 0.4 0.5 0.8 1.2}
    variable gate_vds {0 0.1 0.6}
    variable gate_limit 20.0
    variable gate_floor 1e-12
}

proc ::ketsi::proof::gate_key {device corner w l temp vgs vds} {
    format "%s_%s_w%s_l%s_t%s_vgs%s_vds%s" $device $corner [expr {$w}] [expr {$l}] [expr {int($temp)}] $vgs $vds
}

# Without a grid every gate table of the folder is judged; with one, its held-out geometries
# are, and each must be there.
proc ::ketsi::proof::gate_points {model dir grid} {
    variable gate_temps
    variable gate_vgs
    variable gate_vds
    variable gate_limit
    variable gate_floor
    set wanted [expr {[dict exists $grid gate_holdout_geometries] ? [dict get $grid gate_holdout_geometries] : {}}]
    set found {}
    set points {}
    foreach entry [::ketsi::fit::index $dir] {
        lassign $entry path header
        if {[dict get $header bench] ne "gate"} continue
        set geometry [list [dict get $header w] [dict get $header l]]
        set held [expr {![dict exists $grid gate_holdout_geometries]}]
        foreach pair $wanted {
            if {[lindex $pair 0] == [lindex $geometry 0] && [lindex $pair 1] == [lindex $geometry 1]} {
                set held 1
            }
        }
        if {!$held} continue
        set device [dict get $header device]
        set corner [dict get $header corner]
        dict set found [list $device $corner {*}$geometry] 1
        set sign [expr {[dict get $header polarity] eq "p" ? -1.0 : 1.0}]
        set rows [::ketsi::gate::Rows [::ketsi::char::read_table $path]]
        lassign $geometry w l
        foreach temp $gate_temps {
            foreach vds $gate_vds {
                foreach vgs $gate_vgs {
                    set key [list $temp [expr {int(round(1e3 * $vds))}] [expr {int(round(1e3 * $vgs))}]]
                    if {![dict exists $rows {*}$key]} {
                        ::ketsi::fail "gate table $path has no point at $temp C, V_GS $vgs V, V_DS $vds V"
                    }
                    set simulated [expr {$sign * [lindex [dict get $rows {*}$key] 0]}]
                    set predicted [dict get [::ketsi::model::gate $model $device $corner $w $l $temp \
                        [expr {$sign * $vgs}] [expr {$sign * $vds}] 0.0 0.0] ig]
                    set name [gate_key $device $corner $w $l $temp $vgs $vds]
                    if {abs($simulated) <= $gate_floor} {
                        set status small
                        set error 0.0
                    } else {
                        set error [error_percent $predicted $simulated]
                        set status [expr {abs($error) <= $gate_limit ? "land" : "miss"}]
                    }
                    lappend points [dict create name $name temp $temp vgs $vgs vds $vds \
                        ngspice $simulated ketsi $predicted error $error status $status]
                }
            }
        }
    }
    foreach device [dict keys [::ketsi::kit::get [dict get $model kit] mos]] {
        foreach corner [::ketsi::kit::get [dict get $model kit] mos_corners] {
            foreach geometry $wanted {
                if {![dict exists $found [list $device $corner {*}$geometry]]} {
                    ::ketsi::fail "the characterisation in $dir has no gate table of $device at $corner, [join $geometry /] um"
                }
            }
        }
    }
    return $points
}

proc ::ketsi::proof::gate_lines {points} {
    set lines [list [format "%-56s %12s %12s %8s  %s" point "ngspice (A)" "ketsi (A)" "I_G %" result]]
    foreach point $points {
        dict with point {}
        lappend lines [format "%-56s %12.4g %12.4g %+8.1f  %s" $name $ngspice $ketsi $error $status]
    }
    return $lines
}

proc ::ketsi::proof::command {args} {
    variable limit
    variable slope_limits
    set options [::ketsi::options "check model" [dict create --model model/sg13g2.tcl --char build/char \
        --grid char/grid.tcl --pending signoff/pending --table "" --slope-table "" --gate-table "" --plot ""] $args]
    dict with options {}
    set model [::ketsi::params::load ${--model}]
    set listed [::ketsi::pending::read ${--pending}]
    set grid {}
    if {${--grid} ne ""} {
        set grid [::ketsi::char::read_grid ${--grid}]
    }
    set points [points $model ${--char} $grid]

    set table [table_lines $points]
    if {${--table} ne ""} {
        file mkdir [file dirname ${--table}]
        ::ketsi::write_text ${--table} [join $table \n]\n
        puts "check model: the table of [llength $points] points is in ${--table}"
    } else {
        puts [join $table \n]
    }
    puts ""
    puts [join [summary_lines $points] \n]

    set results {}
    set outside {}
    set misses {}
    foreach point $points {
        switch [dict get $point status] {
            outside {
                lappend outside [dict get $point name]
            }
            miss {
                lappend misses [dict get $point name]
            }
        }
        if {[dict get $point status] ne "outside"} {
            dict set results [dict get $point name] [dict create gmid [dict get $point gmid_error] id [dict get $point id_error]]
        }
    }
    set judged [::ketsi::pending::judge $listed $results $limit]

    puts ""
    puts [format "%-32s %7s %8s  %s" resistor T R% result]
    set resistors [resistor_points $model ${--char}]
    foreach point $resistors {
        dict with point {}
        puts [format "%-32s %7s %+8.2f  %s" $name $temp $error $status]
    }

    puts ""
    set landed [llength [dict get $judged landed]]
    puts "check model: [llength $points] held-out points, $landed land within $limit %, [llength $misses] miss, [llength $outside] lie outside their sweeps"
    foreach point $points {
        if {[dict get $point status] eq "miss"} {
            dict with point {}
            puts [format "miss %-52s gm/ID %s %%, I_D %s %%" $name [figure $gmid_error] [figure $id_error]]
        }
    }
    set findings [dict get $judged findings]
    set unlisted {}
    foreach point $points {
        if {[dict get $point status] eq "miss" && ![dict exists $listed [dict get $point name]]} {
            dict incr unlisted [dict get $point temp]
        }
    }
    foreach temp [lsort -real [dict keys $unlisted]] {
        lappend findings "unlisted misses at $temp C: [dict get $unlisted $temp]"
    }
    foreach point $resistors {
        if {[dict get $point status] eq "miss"} {
            lappend findings "resistor [dict get $point name] misses by [figure [dict get $point error]] % at [dict get $point temp] C"
        }
    }
    foreach name $outside {
        lappend findings "$name: the current of its inversion level lies outside the ngspice sweep"
    }

    # slope table
    set slope [slope_points $model ${--char} $grid]
    set slope_table [slope_lines $slope]
    if {${--slope-table} ne ""} {
        file mkdir [file dirname ${--slope-table}]
        ::ketsi::write_text ${--slope-table} [join $slope_table \n]\n
        puts "check model: the slope table of [llength $slope] points is in ${--slope-table}"
    } else {
        puts [join $slope_table \n]
    }
    puts ""
    puts [join [slope_summary $slope] \n]
    set slope_results {}
    set slope_outside {}
    foreach point $slope {
        if {[dict get $point status] eq "outside"} {
            lappend slope_outside [dict get $point name]
        } else {
            dict set slope_results [dict get $point name] [slope_judged $point]
        }
    }
    set slope_verdict [::ketsi::pending::judge_slope [::ketsi::pending::read_slope ${--pending}] \
        $slope_results $slope_limits]
    puts ""
    puts "check model: [llength $slope] slope points, [llength [dict get $slope_verdict landed]] land within\
        [dict get $slope_limits dv] mV and [dict get $slope_limits hot] % (the pair [dict get $slope_limits pair] %),\
        [llength [dict get $slope_verdict misses]] miss, [llength $slope_outside] lie outside their sweeps"
    foreach point $slope {
        if {[dict get $point status] eq "miss"} {
            puts [format "miss %-48s %s" [dict get $point name] [::ketsi::pending::slope_reason [slope_judged $point]]]
        }
    }
    lappend findings {*}[dict get $slope_verdict findings]
    foreach name $slope_outside {
        lappend findings "$name: the current of the slope point lies outside the ngspice sweep"
    }
    # gate-current table
    variable gate_limit
    variable gate_floor
    set gate [gate_points $model ${--char} $grid]
    set gate_table [gate_lines $gate]
    if {${--gate-table} ne ""} {
        file mkdir [file dirname ${--gate-table}]
        ::ketsi::write_text ${--gate-table} [join $gate_table \n]\n
        puts "check model: the gate-current table of [llength $gate] points is in ${--gate-table}"
    } else {
        puts [join $gate_table \n]
    }
    set gate_results {}
    set small 0
    foreach point $gate {
        if {[dict get $point status] eq "small"} {
            incr small
        } else {
            dict set gate_results [dict get $point name] [dict get $point error]
        }
    }
    set gate_verdict [::ketsi::pending::judge_gate [::ketsi::pending::read_gate ${--pending}] $gate_results $gate_limit]
    puts ""
    puts "check model: [llength $gate] gate-current points, [llength [dict get $gate_verdict landed]] land within\
        $gate_limit %, [llength [dict get $gate_verdict misses]] miss, $small carry [expr {$gate_floor * 1e12}] pA or less"
    foreach point $gate {
        if {[dict get $point status] eq "miss"} {
            puts [format "miss %-56s I_G %+.1f %%" [dict get $point name] [dict get $point error]]
        }
    }
    lappend findings {*}[dict get $gate_verdict findings]

    if {${--plot} ne ""} {
        plot $model ${--char} ${--plot} "ketsi check model, plot of ${--model} against the held-out tables"
        puts "check model: wrote ${--plot}"
    }
    if {[llength $findings]} {
        ::ketsi::fail "check model FAILED:\n[join $findings \n]"
    }
    puts "check model PASSED: every miss is listed in ${--pending} at no more than its recorded error"
}

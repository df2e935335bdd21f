# Gate tunnelling current: the law, its fit from the gate benches, and its evaluation
#
# In NMOS sense, with the source and drain ordered so that V_DS >= 0, the gate current is
#   I_G = R(V_GS, V_DS) (W L a(V_GS) + L c(V_GS)) + W beta(V_GS) + W beta(V_GD)
# a is the channel current per gate area, c a correction per unit length of the channel's
# two side edges, and beta the current of one overlap edge per unit width, a function of
# that edge's own gate voltage. R falls from 1 at V_DS = 0 as the channel leaves the gate;
# the channel part goes to the drain by the share s(V_GS, V_DS) and to the source by the
# rest, and each overlap current to its own terminal. The kit sends at most 1e-8 of the
# gate current to the bulk over the grid, so the law sends none there.
#
# Below about 0.3 V the NMOS density does not follow W and L as these three terms do (the
# narrow and short devices' thresholds move it), so the law carries at each fit geometry
# the logarithm of what the bench measured at V_DS = 0 over what the terms give, and takes
# it between the fit geometries bilinearly in ln W and ln L. The fit geometries must form a
# full grid of widths and lengths.

namespace eval ::ketsi::gate {
    # curves in asinh(J / scale), so that a density that spans decades and may change
    # sign is interpolated as its logarithm
    variable scale 1e-16

    # nodes of the law in V
    variable channel_nodes {0.04 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.32}
    variable ratio_nodes {0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.32}

    # the fit fails if the bulk takes more than this share of the gate current anywhere
    variable bulk_limit 1e-3

    # evaluated curves of a record at a temperature, and of a geometry there
    variable cache
    array set cache {}
    variable geometry
    array set geometry {}
}

# asinh is not among Tcl's functions
proc ::ketsi::gate::Asinh {x} {
    expr {$x >= 0 ? log($x + sqrt($x * $x + 1.0)) : -log(-$x + sqrt($x * $x + 1.0))}
}

# Curves: shape-preserving cubics with their tangents taken once, kept as nodes, values,
# tangents and the cubic of each segment in powers of its own t

proc ::ketsi::gate::curve {xs ys} {
    set count [llength $xs]
    set widths {}
    set secants {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        lappend widths $h
        lappend secants [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $h}]
    }
    set tangents [list [lindex $secants 0]]
    for {set k 1} {$k < $count - 1} {incr k} {
        set d0 [lindex $secants $k-1]
        set d1 [lindex $secants $k]
        if {$d0 * $d1 <= 0.0} {
            lappend tangents 0.0
        } else {
            set w1 [expr {2.0 * [lindex $widths $k] + [lindex $widths $k-1]}]
            set w2 [expr {[lindex $widths $k] + 2.0 * [lindex $widths $k-1]}]
            lappend tangents [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
        }
    }
    lappend tangents [lindex $secants end]
    set segments {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set h [lindex $widths $k]
        set y0 [lindex $ys $k]
        set y1 [lindex $ys $k+1]
        set m0 [expr {[lindex $tangents $k] * $h}]
        set m1 [expr {[lindex $tangents $k+1] * $h}]
        lappend segments [list [lindex $xs $k] $h $y0 $m0 [expr {3.0 * ($y1 - $y0) - 2.0 * $m0 - $m1}] \
            [expr {2.0 * ($y0 - $y1) + $m0 + $m1}]]
    }
    list $xs $ys $tangents $segments
}

proc ::ketsi::gate::at {curve x} {
    set xs [lindex $curve 0]
    set k [lsearch -bisect -real $xs $x]
    if {$k < 0} {
        set k 0
    } elseif {$k > [llength $xs] - 2} {
        set k [expr {[llength $xs] - 2}]
    }
    lassign [lindex $curve 3 $k] x0 h a b c d
    set t [expr {($x - $x0) / $h}]
    expr {$a + $t * ($b + $t * ($c + $t * $d))}
}

# Nodes of the overlap curve: the drain steps of the bench below zero, zero, and the
# channel nodes above it
proc ::ketsi::gate::overlap_nodes {drains channel_nodes} {
    set below [lmap vds [lsort -real -decreasing $drains] {
        if {$vds <= 0} continue
        expr {-$vds}
    }]
    concat $below 0.0 $channel_nodes
}

# Fit

# Rows of one table in NMOS sense, keyed by temperature, V_DS and V_GS (both in mV): the
# gate, source and drain currents, as the device reports them. The ammeter on the gate is an
# unknown of the solution, held to ngspice's abstol of 1 pA, so the two readings must agree
# within that.
proc ::ketsi::gate::Rows {table} {
    variable bulk_limit
    set header [dict get $table header]
    set sign [expr {[dict get $header polarity] eq "p" ? -1.0 : 1.0}]
    set columns [dict get $table columns]
    set indices {}
    foreach name {temp vg vd ig igt igs igd igb} {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            ::ketsi::fail "[::ketsi::extract::describe $table] has no column $name"
        }
        lappend indices $index
    }
    set found {}
    foreach row [dict get $table rows] {
        set values [lmap index $indices {lindex $row $index}]
        foreach value $values {
            if {![string is double -strict $value]} {
                ::ketsi::fail "[::ketsi::extract::describe $table] holds '$value', which is not a number"
            }
        }
        lassign $values temp vg vd ig igt igs igd igb
        if {abs($sign * $ig - $igt) > 1e-3 * abs($igt) + 1e-12} {
            ::ketsi::fail "[::ketsi::extract::describe $table] at $temp C, V_G = $vg V: the gate reads [expr {$sign * $ig}] A at its ammeter and $igt A in the device"
        }
        if {abs($igb) > $bulk_limit * abs($igt) + 1e-18} {
            ::ketsi::fail "[::ketsi::extract::describe $table] at $temp C, V_G = $vg V: the bulk takes $igb A of $igt A"
        }
        dict set found [expr {int(round($temp))}] [expr {int(round(1e3 * $sign * $vd))}] \
            [expr {int(round(1e3 * $sign * $vg))}] [list $igt $igs $igd]
    }
    return $found
}

proc ::ketsi::gate::Sample {rows what volts} {
    set key [expr {int(round(1e3 * $volts))}]
    if {![dict exists $rows $key]} {
        ::ketsi::fail "the gate table $what has no point at V_GS = $volts V"
    }
    dict get $rows $key
}

# Least squares with every row weighted by its own target, so small devices count as
# much as large ones; currents below 10 fA count by their size
proc ::ketsi::gate::Relative {rows targets} {
    set weighted {}
    set ones {}
    foreach row $rows target $targets {
        set weight [expr {1.0 / max(abs($target), 1e-14)}]
        lappend weighted [lmap x $row {expr {$x * $weight}}]
        lappend ones [expr {$target * $weight}]
    }
    ::ketsi::fit::solve $weighted $ones
}

# The node values at one temperature from the fit geometries
proc ::ketsi::gate::Nodes {tables geometries drains temp} {
    variable channel_nodes
    variable ratio_nodes
    variable scale
    set rows {}
    foreach geometry $geometries {
        foreach vds [concat 0 $drains] {
            set key [list [expr {int(round($temp))}] [expr {int(round(1e3 * $vds))}]]
            if {![dict exists $tables $geometry {*}$key]} {
                ::ketsi::fail "the gate table of [join $geometry /] um has no sweep at $temp C and V_DS = $vds V"
            }
            dict set rows $geometry $vds [dict get $tables $geometry {*}$key]
        }
    }

    # at V_DS = 0: area, side-edge and overlap densities
    set area {}
    set edge {}
    set overlap_above {}
    foreach v $channel_nodes {
        set basis {}
        set targets {}
        foreach geometry $geometries {
            lassign $geometry w l
            lappend basis [list [expr {$w * $l}] $l [expr {2.0 * $w}]]
            lappend targets [lindex [Sample [dict get $rows $geometry 0] "$w/$l" $v] 0]
        }
        lassign [Relative $basis $targets] a c beta
        lappend area $a
        lappend edge $c
        lappend overlap_above $beta
    }

    # at V_GS = 0 only the drain overlap conducts, at V_GD = -V_DS
    set overlap_below {}
    foreach vds [lsort -real -decreasing $drains] {
        set basis {}
        set targets {}
        foreach geometry $geometries {
            lassign $geometry w l
            lappend basis [list $w $l]
            lappend targets [lindex [Sample [dict get $rows $geometry $vds] "$w/$l" 0.0] 0]
        }
        lappend overlap_below [lindex [Relative $basis $targets] 0]
    }
    set beta_nodes [overlap_nodes $drains $channel_nodes]
    set beta [concat $overlap_below 0.0 $overlap_above]
    set beta_curve [curve $beta_nodes [lmap value $beta {Asinh [expr {$value / $scale}]}]]
    set area_curve [curve $channel_nodes [lmap value $area {Asinh [expr {$value / $scale}]}]]
    set edge_curve [curve $channel_nodes [lmap value $edge {Asinh [expr {$value / $scale}]}]]

    # what the measured current at V_DS = 0 is over the three terms, at each fit geometry
    set correction {}
    foreach geometry $geometries {
        lassign $geometry w l
        foreach v $channel_nodes a $area c $edge edge_overlap $overlap_above {
            set measured [lindex [Sample [dict get $rows $geometry 0] "$w/$l" $v] 0]
            set law [expr {$w * $l * $a + $l * $c + 2.0 * $w * $edge_overlap}]
            if {$measured > 1e-15 && $law > 1e-15} {
                lappend correction [expr {log($measured / $law)}]
            } else {
                lappend correction 0.0
            }
        }
    }

    # the ratio and drain share of the channel part against V_DS
    set ratio {}
    set share {}
    foreach v $ratio_nodes {
        set a [expr {$scale * sinh([at $area_curve $v])}]
        set c [expr {$scale * sinh([at $edge_curve $v])}]
        set source_edge [expr {$scale * sinh([at $beta_curve $v])}]
        foreach vds $drains {
            set drain_edge [expr {$scale * sinh([at $beta_curve [expr {$v - $vds}]])}]
            set basis {}
            set targets {}
            set drain_basis {}
            set drain_targets {}
            foreach geometry $geometries {
                lassign $geometry w l
                lassign [Sample [dict get $rows $geometry $vds] "$w/$l" $v] total igs igd
                set channel [expr {$w * $l * $a + $l * $c}]
                lappend basis [list 1.0]
                lappend targets [expr {($total - $w * ($source_edge + $drain_edge)) / $channel}]
                lappend drain_basis [list 1.0]
                lappend drain_targets [expr {($igd - $w * $drain_edge) / $channel}]
            }
            set r [lindex [::ketsi::fit::solve $basis $targets] 0]
            lappend ratio $r
            lappend share [expr {[lindex [::ketsi::fit::solve $drain_basis $drain_targets] 0] / $r}]
        }
    }
    dict create area $area edge $edge overlap $beta ratio $ratio share $share correction $correction
}

# One device and corner: the node values at each fit temperature, then a parabola in T at
# every node. The densities take their parabola in asinh space.
proc ::ketsi::gate::fit {entries grid device corner} {
    variable scale
    set geometries [dict get $grid gate_fit_geometries]
    set widths [lsort -real -unique [lmap g $geometries {lindex $g 0}]]
    set lengths [lsort -real -unique [lmap g $geometries {lindex $g 1}]]
    set ordered {}
    foreach w $widths {
        foreach l $lengths {
            if {[lsearch -exact $geometries [list $w $l]] < 0} {
                ::ketsi::fail "the gate fit geometries are not a full grid of widths and lengths: $w/$l is missing"
            }
            lappend ordered [list $w $l]
        }
    }
    if {[llength $ordered] != [llength $geometries]} {
        ::ketsi::fail "the gate fit geometries name a geometry twice"
    }
    set geometries $ordered
    set drains [lmap vds [dict get $grid gate_vds] {if {$vds == 0} continue; set vds}]
    set temps [dict get $grid fit_temps]
    set selected [::ketsi::fit::select $entries gate $device $corner {w l}]
    set tables {}
    foreach geometry $geometries {
        lassign $geometry w l
        dict set tables $geometry [Rows [::ketsi::fit::table $selected [list $w $l]]]
    }
    set at {}
    foreach temp $temps {
        dict set at $temp [Nodes $tables $geometries $drains $temp]
    }
    set reference 27.0
    set record [dict create]
    foreach name {area edge overlap ratio share correction} {
        set logarithmic [expr {$name in {area edge overlap}}]
        set count [llength [dict get $at [lindex $temps 0] $name]]
        set laws {}
        for {set k 0} {$k < $count} {incr k} {
            set points {}
            foreach temp $temps {
                set value [lindex [dict get $at $temp $name] $k]
                lappend points $temp [expr {$logarithmic ? [Asinh [expr {$value / $scale}]] : $value}]
            }
            lappend laws {*}[lmap x [::ketsi::fit::quadratic $points $reference] {format %.6g $x}]
        }
        dict set record $name $laws
    }
    dict set record widths $widths
    dict set record lengths $lengths
    dict set record range [dict create \
        w [list [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]] \
        l [list [tcl::mathfunc::min {*}$lengths] [tcl::mathfunc::max {*}$lengths]] \
        temp [list [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]] \
        vgs [list 0 [dict get $grid gate_current_stop]] \
        vds [list 0 [tcl::mathfunc::max {*}$drains]]]
    dict set record drains $drains
    return $record
}

proc ::ketsi::gate::text {device corner record} {
    variable channel_nodes
    variable ratio_nodes
    set lines [list "gate $device $corner \{" \
        "    range \{[dict get $record range]\}" \
        "    channel_nodes \{$channel_nodes\}" \
        "    ratio_nodes \{$ratio_nodes\}" \
        "    drains \{[dict get $record drains]\}" \
        "    widths \{[dict get $record widths]\}" \
        "    lengths \{[dict get $record lengths]\}"]
    foreach name {area edge overlap ratio share correction} {
        lappend lines "    $name \{[dict get $record $name]\}"
    }
    lappend lines "\}"
    join $lines \n
}

# Evaluation

# Curves of a record at a temperature: the parabolas in T taken at every node
proc ::ketsi::gate::Local {record temp} {
    set delta [expr {$temp - 27.0}]
    set values {}
    foreach name {area edge overlap ratio share correction} {
        set list {}
        foreach {value slope curvature} [dict get $record $name] {
            lappend list [expr {$value + ($slope + $curvature * $delta) * $delta}]
        }
        dict set values $name $list
    }
    set channel [dict get $record channel_nodes]
    set drains [concat 0.0 [dict get $record drains]]
    set local [dict create \
        area [curve $channel [dict get $values area]] \
        edge [curve $channel [dict get $values edge]] \
        overlap [curve [overlap_nodes [dict get $record drains] $channel] [dict get $values overlap]] \
        ratio_nodes [dict get $record ratio_nodes] ratios {} shares {} \
        widths [lmap w [dict get $record widths] {expr {log($w)}}] \
        lengths [lmap l [dict get $record lengths] {expr {log($l)}}] corrections {}]
    set count [llength $channel]
    set corrections [dict get $values correction]
    for {set k 0} {$k < [llength $corrections]} {incr k $count} {
        dict lappend local corrections [curve $channel [lrange $corrections $k [expr {$k + $count - 1}]]]
    }
    set per [llength [dict get $record drains]]
    set k 0
    foreach v [dict get $record ratio_nodes] {
        set ratios [concat 1.0 [lrange [dict get $values ratio] $k [expr {$k + $per - 1}]]]
        set shares [concat 0.5 [lrange [dict get $values share] $k [expr {$k + $per - 1}]]]
        dict lappend local ratios [curve $drains $ratios]
        dict lappend local shares [curve $drains $shares]
        incr k $per
    }
    return $local
}

# Density of a curve in asinh space; below the first channel node the density falls
# linearly to zero at V = 0
proc ::ketsi::gate::Density {curve v} {
    variable scale
    set first [lindex $curve 0 0]
    if {$v < $first} {
        return [expr {$scale * sinh([at $curve $first]) * $v / $first}]
    }
    expr {$scale * sinh([at $curve $v])}
}

proc ::ketsi::gate::Overlap {curve v} {
    variable scale
    expr {$scale * sinh([at $curve $v])}
}

# Ratio or share at V_GS and V_DS: a cubic in V_DS on the two V_GS nodes either side, then
# a straight line between them, held at the end nodes
proc ::ketsi::gate::Plane {nodes curves vgs vds} {
    set k [lsearch -bisect -real $nodes $vgs]
    if {$k < 0} {
        return [at [lindex $curves 0] $vds]
    }
    if {$k >= [llength $nodes] - 1} {
        return [at [lindex $curves end] $vds]
    }
    set v0 [lindex $nodes $k]
    set v1 [lindex $nodes $k+1]
    set t [expr {($vgs - $v0) / ($v1 - $v0)}]
    expr {(1.0 - $t) * [at [lindex $curves $k] $vds] + $t * [at [lindex $curves $k+1] $vds]}
}

# Gate, source and drain currents in NMOS sense at V_GS and V_DS >= 0. The curves of a
# temperature and the correction curve of a geometry are kept, because the sizers ask for a
# few devices at many voltages.
proc ::ketsi::gate::evaluate {record tag w l temp vgs vds} {
    variable cache
    variable geometry
    set key [list $tag $temp]
    if {![info exists cache($key)]} {
        if {[array size cache] > 2000} {
            array unset cache
            array unset geometry
        }
        set cache($key) [Local $record $temp]
    }
    set local $cache($key)
    set shape [list $tag $temp $w $l]
    if {![info exists geometry($shape)]} {
        set geometry($shape) [Correction $local $w $l]
    }
    set a [Density [dict get $local area] $vgs]
    set c [Density [dict get $local edge] $vgs]
    set source_edge [expr {$w * [Overlap [dict get $local overlap] $vgs]}]
    if {$vds == 0.0} {
        set ratio 1.0
        set share 0.5
        set drain_edge $source_edge
    } else {
        set nodes [dict get $local ratio_nodes]
        set ratio [Plane $nodes [dict get $local ratios] $vgs $vds]
        set share [Plane $nodes [dict get $local shares] $vgs $vds]
        set drain_edge [expr {$w * [Overlap [dict get $local overlap] [expr {$vgs - $vds}]]}]
    }
    set channel [expr {$ratio * ($w * $l * $a + $l * $c)}]
    set curve $geometry($shape)
    set factor [expr {exp([at $curve [expr {max($vgs, [lindex $curve 0 0])}]])}]
    set source [expr {$factor * ((1.0 - $share) * $channel + $source_edge)}]
    set drain [expr {$factor * ($share * $channel + $drain_edge)}]
    list [expr {$source + $drain}] $source $drain
}

# ln of the correction of a geometry against V_GS, as one curve on the channel nodes: the
# fit geometries' values taken bilinearly in ln W and ln L; held below the first node
proc ::ketsi::gate::Correction {local w l} {
    set widths [dict get $local widths]
    set lengths [dict get $local lengths]
    set corrections [dict get $local corrections]
    set x [expr {log($w)}]
    set y [expr {log($l)}]
    set i [expr {max(0, min([lsearch -bisect -real $widths $x], [llength $widths] - 2))}]
    set j [expr {max(0, min([lsearch -bisect -real $lengths $y], [llength $lengths] - 2))}]
    set fx [expr {($x - [lindex $widths $i]) / ([lindex $widths $i+1] - [lindex $widths $i])}]
    set fy [expr {($y - [lindex $lengths $j]) / ([lindex $lengths $j+1] - [lindex $lengths $j])}]
    set per [llength $lengths]
    set nodes [lindex $corrections 0 0]
    set values [lrepeat [llength $nodes] 0.0]
    foreach di {0 1} wx [list [expr {1.0 - $fx}] $fx] {
        foreach dj {0 1} wy [list [expr {1.0 - $fy}] $fy] {
            set ys [lindex $corrections [expr {($i + $di) * $per + $j + $dj}] 1]
            set values [lmap value $values y $ys {expr {$value + $wx * $wy * $y}}]
        }
    }
    curve $nodes $values
}

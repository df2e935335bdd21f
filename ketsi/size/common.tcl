# ketsi size: corners, node solver, ranking, search and sizing files shared by the cell sizers

namespace eval ::ketsi::size {
    # corner: MOS library corner, resistor corner, supply, temperature
    variable corners {
        tt             {mos mos_tt res res_typ vdd 1.2  temp 27}
        ss_cold        {mos mos_ss res res_wcs vdd 0.9  temp -40}
        ff_hot         {mos mos_ff res res_bcs vdd 1.32 temp 125}
        ss_cold_rbcs   {mos mos_ss res res_bcs vdd 0.9  temp -40}
        ff_hot_lv_rwcs {mos mos_ff res res_wcs vdd 0.9  temp 125}
        sf_cold_lv     {mos mos_sf res res_typ vdd 0.9  temp -40}
        fs_cold_lv     {mos mos_fs res res_typ vdd 0.9  temp -40}
        sf_hot         {mos mos_sf res res_typ vdd 1.32 temp 125}
        fs_hot         {mos mos_fs res res_typ vdd 1.32 temp 125}
    }
    variable locked {tt ss_cold ff_hot}

    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # device points of the current run, and counts for the benchmark
    variable points
    array set points {}
    variable evaluations 0
    variable gate_evaluations 0
    variable stored 0
    variable clamped 0
}

# Device currents

# Current of m parallel devices, or of a stack of s series devices with a common gate (a
# negative count), positive in the conducting sense. A stack is taken as one device of s times
# the length: one device's current at the stack's terminals divided by s. Barrier lowering
# then sees the whole stack's V_DS, several times what its top device sees. The stacks here
# are diodes, sit under a cascode or are switched off, so that error stays at a few mV on
# the bias nodes; an uncascoded stack whose drain follows VDD would need its nodes solved.
proc ::ketsi::size::Current {context device w l count vg vd vs} {
    variable points
    set key [list [dict get $context key] $device $w $l $vg $vd $vs]
    if {[info exists points($key)]} {
        set id $points($key)
    } else {
        # array size counts the elements one by one, so the misses are counted instead
        variable evaluations
        variable stored
        if {[incr stored] > 200000} {
            array unset points
            set stored 1
        }
        incr evaluations
        variable pmos
        set vb [expr {$device eq $pmos ? [dict get $context vdd] : 0.0}]
        set id [::ketsi::model::current [dict get $context model] $device [dict get $context mos] \
            $w $l [dict get $context temp] $vg $vd $vs $vb]
        if {$device eq $pmos} {
            set id [expr {-$id}]
        }
        set points($key) $id
    }
    if {$count < 0} {
        return [expr {$id / -$count}]
    }
    expr {$id * $count}
}

# Current into the gates of count units of a device group, each at the given terminals, its
# bulk on its rail. An NMOS above its source draws current from the gate's net; a PMOS below
# its source drives current into it.
proc ::ketsi::size::Gate {context device w l count vg vd vs} {
    variable gates
    set key [list [dict get $context key] $device $w $l $vg $vd $vs]
    if {![info exists gates($key)]} {
        if {[array size gates] > 50000} {
            array unset gates
        }
        variable gate_evaluations
        incr gate_evaluations
        variable pmos
        set vb [expr {$device eq $pmos ? [dict get $context vdd] : 0.0}]
        set gates($key) [dict get [::ketsi::model::gate [dict get $context model] $device [dict get $context mos] \
            $w $l [dict get $context temp] $vg $vd $vs $vb] ig]
    }
    expr {$gates($key) * $count}
}

# Gate as above, for any unit of a sizer's space. The terminals are rounded to 1 mV, so that
# the nodes of successive solves share cached values; 0.5 mV moves the gate currents that
# count here by well under 1 %. A gate below its source (above it for a PMOS), which the law does not cover, is
# taken at its source. Its channel carries little there, and the drain overlap that carries
# the rest sees V_GD shifted by that amount. The law is linear in L, so a unit longer than its
# range is extrapolated from the longest length and half of it.
proc ::ketsi::size::GateAny {context device w l count vg vd vs} {
    variable pmos
    foreach name {vg vd vs} {
        set $name [expr {round([set $name] * 1e3) / 1000.0}]
    }
    if {$device eq $pmos} {
        set vg [expr {min($vg, max($vd, $vs))}]
    } else {
        set vg [expr {max($vg, min($vd, $vs))}]
    }
    set law [::ketsi::params::gate [dict get $context model] $device [dict get $context mos]]
    set longest [lindex [dict get $law range l] 1]
    if {$l <= $longest} {
        return [Gate $context $device $w $l $count $vg $vd $vs]
    }
    set half [expr {$longest / 2.0}]
    set long [Gate $context $device $w $longest $count $vg $vd $vs]
    set short [Gate $context $device $w $half $count $vg $vd $vs]
    expr {$long + ($l - $longest) * ($long - $short) / $half}
}

# Operating point of one unit of a device group, its bulk on its rail
proc ::ketsi::size::Point {context device w l vg vd vs} {
    variable pmos
    dict with context {}
    ::ketsi::model::evaluate $model $device $mos -w $w -l $l -temp $temp \
        -vg $vg -vd $vd -vs $vs -vb [expr {$device eq $pmos ? $vdd : 0.0}]
}

# Simulation context of one corner at a supply and temperature (the corner's own where not
# given): the model, MOS corner, supply and temperature, with a key for the device points
proc ::ketsi::size::context {model corner {supply {}} {temp {}}} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::ketsi::fail "unknown corner '$corner' (corners: [join [dict keys $corners] {, }])"
    }
    set spec [dict get $corners $corner]
    set vdd [expr {$supply eq "" ? [dict get $spec vdd] : $supply}]
    set temp [expr {$temp eq "" ? [dict get $spec temp] : $temp}]
    set mos [dict get $spec mos]
    dict create model $model mos $mos res [dict get $spec res] temp $temp vdd $vdd \
        key [list [dict get $model path] $mos $temp $vdd]
}

# Runs a command with every @ word replaced by x
proc ::ketsi::size::At {command x} {
    foreach index [lsearch -all -exact $command @] {
        lset command $index $x
    }
    {*}$command
}

# The x in [low, high] at which a monotonic command (with @ for x) reaches target, by regula
# falsi (Illinois) on ln(value / target), to within the tolerance in ln or 10 uV in x. Where
# the target lies outside the bracket, the node sits at the nearer end, as a node driven to
# its rail does.
proc ::ketsi::size::Solve {command low high target {guess {}} {tolerance 1e-5}} {
    set tiny 1e-30
    if {$guess ne "" && $guess > $low && $guess < $high} {
        foreach step {0.01 0.05 0.2} {
            set a [expr {max($low, $guess - $step)}]
            set b [expr {min($high, $guess + $step)}]
            set fa [expr {log(max([At $command $a], $tiny) / $target)}]
            set fb [expr {log(max([At $command $b], $tiny) / $target)}]
            if {$fa * $fb <= 0} {
                break
            }
        }
    }
    if {![info exists fa] || $fa * $fb > 0} {
        set a $low
        set b $high
        set fa [expr {log(max([At $command $a], $tiny) / $target)}]
        set fb [expr {log(max([At $command $b], $tiny) / $target)}]
        if {$fa * $fb > 0} {
            incr ::ketsi::size::clamped
            return [expr {abs($fa) < abs($fb) ? $a : $b}]
        }
    }
    for {set k 0} {$k < 60} {incr k} {
        if {abs($b - $a) < 1e-5} {
            break
        }
        set x [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
        set fx [expr {log(max([At $command $x], $tiny) / $target)}]
        if {abs($fx) < $tolerance} {
            return $x
        }
        if {$fx * $fb < 0} {
            set a $b
            set fa $fb
            set b $x
            set fb $fx
        } else {
            set b $x
            set fb $fx
            set fa [expr {$fa / 2.0}]
        }
    }
    expr {abs($fa) < abs($fb) ? $a : $b}
}

# Saturation edge phi_t (sqrt(1 + i_f) + 3), which is 4 phi_t in weak inversion and grows with
# the pinch-off voltage above it, as the thesis (section 1.3) asks of a saturated device
proc ::ketsi::size::edge {point} {
    expr {[dict get $point phit] * (sqrt(1.0 + [dict get $point if]) + 3.0)}
}

# The key of a dict whose value is least (min) or greatest (max); the first such key on a tie
proc ::ketsi::size::worst {values sense} {
    if {$sense ni {min max}} {
        ::ketsi::fail "worst takes min or max, not '$sense'"
    }
    if {[dict size $values] == 0} {
        ::ketsi::fail "worst of no values"
    }
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            ::ketsi::fail "worst: $key is not a number ('$value')"
        }
        if {$best eq "" || ($sense eq "min" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# Ranking

# A candidate's score is {shortfall margins area}: the summed shortfall of the hard
# constraints, each relative to its limit; every V_DS margin above 4 phi_t in whole mV,
# counted only up to the margin target and sorted from the least; and the area. A lower
# shortfall ranks ahead, then the larger least margin, then the larger next margin and so on,
# then the smaller area. So every candidate that keeps the target everywhere ties on the
# margins, and a move that leaves the least margin within 1 mV but lifts the next one is a
# step up, not a plateau. A partial list is filled up to count with the target, which no
# margin still to come can exceed.
proc ::ketsi::size::score {shortfall margins area target count} {
    set cap [expr {round($target * 1e3)}]
    set whole [lmap value $margins {expr {min(round($value * 1e3), $cap)}}]
    while {[llength $whole] < $count} {
        lappend whole $cap
    }
    list $shortfall [lsort -integer $whole] $area
}

# 1 when score a ranks strictly ahead of score b
proc ::ketsi::size::ahead {a b} {
    foreach {name sense} {shortfall min margins max area min} x $a y $b {
        foreach list [list $x $y] {
            foreach value $list {
                if {![string is double -strict $value]} {
                    ::ketsi::fail "score: $name is not a number ('$value')"
                }
            }
        }
        if {$name eq "margins"} {
            if {[llength $x] != [llength $y]} {
                ::ketsi::fail "score: margin lists of [llength $x] and [llength $y] values"
            }
            foreach p $x q $y {
                if {$p != $q} {
                    return [expr {$p > $q}]
                }
            }
            continue
        }
        if {$x != $y} {
            return [expr {$sense eq "min" ? $x < $y : $x > $y}]
        }
    }
    return 0
}

# Search

# A space is a dict of variable names, each with its values in ascending order; a candidate
# is a dict of the same names with an index each. The judge command is called as
# {*}judge SIZING BOUND and returns a result dict with score and complete: complete is 0 when
# the judge stopped early because the candidate cannot rank ahead of the bound.
proc ::ketsi::size::sizing_of {space fixed candidate} {
    set sizing $fixed
    dict for {name index} $candidate {
        dict set sizing $name [lindex [dict get $space $name] $index]
    }
    return $sizing
}

# Local search: from the start, every neighbour one step away in one variable is judged
# against the best of the step so far, the best neighbour becomes the next centre, and the
# search ends where no neighbour ranks ahead. Where no single step helps, the pairs (two
# variables of one device, such as its W and L) are stepped together, which changes a
# device's shape or count while one of its figures holds. A candidate is judged once; one
# that lost to a bound loses to every later bound, because the bound only improves.
proc ::ketsi::size::local {space fixed start judge {pairs {}} {progress {}}} {
    set seen [dict create]
    set centre $start
    set best [{*}$judge [sizing_of $space $fixed $centre] {}]
    dict set seen $centre 1
    set checked 1
    set steps 0
    while 1 {
        set next $centre
        foreach moves [list [Singles $space] [Pairs $space $pairs]] {
            foreach move $moves {
                set candidate $centre
                set inside 1
                foreach {name step} $move {
                    set index [expr {[dict get $centre $name] + $step}]
                    if {$index < 0 || $index >= [llength [dict get $space $name]]} {
                        set inside 0
                        break
                    }
                    dict set candidate $name $index
                }
                if {!$inside || [dict exists $seen $candidate]} continue
                dict set seen $candidate 1
                incr checked
                set result [{*}$judge [sizing_of $space $fixed $candidate] [dict get $best score]]
                if {[dict get $result complete] && [ahead [dict get $result score] [dict get $best score]]} {
                    set best $result
                    set next $candidate
                }
            }
            if {$next ne $centre} break
        }
        if {$next eq $centre} {
            break
        }
        set centre $next
        incr steps
        if {$progress ne ""} {
            {*}$progress $steps $checked $best
        }
    }
    list $best $centre $checked $steps
}

# Moves of one variable by one step, as {name step}
proc ::ketsi::size::Singles {space} {
    set moves {}
    foreach name [dict keys $space] {
        lappend moves [list $name -1] [list $name 1]
    }
    return $moves
}

# Moves of two variables by one step each, in all four senses
proc ::ketsi::size::Pairs {space pairs} {
    set moves {}
    foreach pair $pairs {
        lassign $pair first second
        if {![dict exists $space $first] || ![dict exists $space $second]} continue
        foreach a {-1 1} {
            foreach b {-1 1} {
                lappend moves [list $first $a $second $b]
            }
        }
    }
    return $moves
}

# Exhaustive search of a small space, each candidate judged against the best so far. A space
# of more than most candidates is refused before any is judged.
proc ::ketsi::size::exhaustive {space fixed judge {most 10000}} {
    set count 1
    dict for {name values} $space {
        set count [expr {$count * [llength $values]}]
    }
    if {$count > $most} {
        ::ketsi::fail "an exhaustive search of $count candidates is refused (at most $most); search locally"
    }
    set candidates [list {}]
    dict for {name values} $space {
        set next {}
        foreach partial $candidates {
            for {set index 0} {$index < [llength $values]} {incr index} {
                lappend next [dict replace $partial $name $index]
            }
        }
        set candidates $next
    }
    set best {}
    set winner {}
    foreach candidate $candidates {
        set bound [expr {$best eq "" ? {} : [dict get $best score]}]
        set result [{*}$judge [sizing_of $space $fixed $candidate] $bound]
        if {[dict get $result complete] && ($best eq "" || [ahead [dict get $result score] [dict get $best score]])} {
            set best $result
            set winner $candidate
        }
    }
    list $best $winner [llength $candidates]
}

# Indices of the values of a space nearest to a sizing, in ln for positive values
proc ::ketsi::size::nearest {space sizing} {
    set candidate [dict create]
    dict for {name values} $space {
        if {![dict exists $sizing $name]} {
            ::ketsi::fail "start of the search lacks $name"
        }
        set target [dict get $sizing $name]
        set best 0
        set distance Inf
        for {set index 0} {$index < [llength $values]} {incr index} {
            set value [lindex $values $index]
            set gap [expr {$value > 0 && $target > 0 ? abs(log($value / $target)) : abs($value - $target)}]
            if {$gap < $distance} {
                set distance $gap
                set best $index
            }
        }
        dict set candidate $name $best
    }
    return $candidate
}

# Judging a cell

# Every constraint of a cell at every corner. Each corner is run at its own supply for the
# cell's own shortfalls and the margins, then at 1.2 V for the core current and at both ends of
# the supply range for the line figure of its output copy. With a bound, the judge stops as
# soon as the candidate cannot rank ahead of it, and returns complete 0. Seeds are the points
# of a neighbouring result; load is what the cell's Loaded adds to each point (the summing
# copies on the CTAT gate). The cell's namespace gives limits, order, output, area, operate,
# Loaded, Shortfalls and excess.
proc ::ketsi::size::judge_cell {cell model sizing bound seeds load} {
    set ns ::ketsi::size::$cell
    set limits [set ${ns}::limits]
    set area_limit [dict get $limits area]
    set area_figure [${ns}::area $sizing]
    set result [dict create sizing $sizing area $area_figure points {} supplies {} core {} line {} \
        shortfalls {} complete 0 load $load]
    set shortfall 0.0
    set margins {}
    if {$area_figure > $area_limit} {
        set item [list area "" "" $area_figure $area_limit]
        dict lappend result shortfalls $item
        set shortfall [expr {$shortfall + [${ns}::excess $item]}]
    }
    if {[Cut $cell $bound $shortfall $margins $area_figure]} {
        return [dict replace $result score [Score $cell $shortfall $margins $area_figure]]
    }

    # own supply first: the cell's shortfalls and the margins, which cut most candidates
    set corners [ranked_corners [set ${ns}::order] $seeds]
    foreach corner $corners {
        set seed [expr {[dict exists $seeds points $corner] ? [dict get $seeds points $corner] : {}}]
        set point [${ns}::Loaded [${ns}::operate $model $sizing $corner {} $seed] $sizing $load]
        dict set result points $corner $point
        set items [${ns}::Shortfalls $point $corner]
        if {[dict get $point running]} {
            dict for {device value} [dict get $point margins] {
                lappend margins $value
                if {$value < [dict get $limits margin]} {
                    lappend items [list margin $device $corner $value [dict get $limits margin]]
                }
            }
        }
        foreach item $items {
            set shortfall [expr {$shortfall + [${ns}::excess $item]}]
        }
        dict set result shortfalls [concat [dict get $result shortfalls] $items]
        if {[Cut $cell $bound $shortfall $margins $area_figure]} {
            return [dict replace $result score [Score $cell $shortfall $margins $area_figure]]
        }
    }

    # then the core current at 1.2 V and the output over the supply range
    foreach corner $corners {
        set point [dict get $result points $corner]
        if {![dict get $point running]} continue
        lassign [supplies ${ns}::operate $model $sizing $corner $point $seeds $limits [set ${ns}::output]] at items
        dict set result supplies [dict merge [dict get $result supplies] [dict get $at supplies]]
        if {[dict exists $at core]} {
            dict set result core $corner [dict get $at core]
        }
        if {[dict exists $at line]} {
            dict set result line $corner [dict get $at line]
        }
        foreach item $items {
            set shortfall [expr {$shortfall + [${ns}::excess $item]}]
        }
        dict set result shortfalls [concat [dict get $result shortfalls] $items]
        if {[Cut $cell $bound $shortfall $margins $area_figure]} {
            return [dict replace $result score [Score $cell $shortfall $margins $area_figure]]
        }
    }
    dict replace $result complete 1 score [Score $cell $shortfall $margins $area_figure]
}

# 1 when a partial score already ranks behind the bound. The summed shortfall only grows and
# each margin still to come can only push the sorted list down, so the partial score bounds
# the final one.
proc ::ketsi::size::Cut {cell bound shortfall margins area_figure} {
    if {$bound eq ""} {
        return 0
    }
    ahead $bound [Score $cell $shortfall $margins $area_figure]
}

proc ::ketsi::size::Score {cell shortfall margins area_figure} {
    set ns ::ketsi::size::$cell
    score $shortfall $margins $area_figure [dict get [set ${ns}::limits] margin] \
        [expr {[llength [set ${ns}::saturated]] * [dict size $::ketsi::size::corners]}]
}

# The hard shortfalls of a result in words, in the order of the rows
proc ::ketsi::size::hard_shortfalls {cell result} {
    set ns ::ketsi::size::$cell
    lmap item [sorted_shortfalls [dict get $result shortfalls] [set ${ns}::saturated]] {
        if {[lindex $item 0] eq "margin"} continue
        ${ns}::describe $item
    }
}

# Pending rows of a result's shortfalls
proc ::ketsi::size::shortfall_rows {cell result} {
    set ns ::ketsi::size::$cell
    lmap item [sorted_shortfalls [dict get $result shortfalls] [set ${ns}::saturated]] {
        row $cell $item ${ns}::describe
    }
}

# Best sizing of a cell's space: the local search from the design equations (or from a given
# start), or every candidate of the space. Each candidate is judged against the best so far,
# seeded with the points of the best, and the winner is judged again from scratch for the
# table and the file. The space and the fixed values default to the cell's own.
proc ::ketsi::size::search_cell {cell model how space fixed begin load} {
    set ns ::ketsi::size::$cell
    if {$space eq ""} {
        set space [set ${ns}::space]
        set fixed [set ${ns}::fixed]
    }
    variable best {}
    set judge [list ::ketsi::size::Seeded $cell $model $load]
    if {$how eq "local"} {
        if {$begin eq ""} {
            set begin [${ns}::start $model $space $fixed]
        }
        lassign [local $space $fixed [nearest $space $begin] $judge [set ${ns}::pairs] \
            [list ::ketsi::size::progress $cell]] result winner checked steps
    } else {
        lassign [exhaustive $space $fixed $judge] result winner checked
        set steps 0
    }
    set sizing [sizing_of $space $fixed $winner]
    list $sizing [${ns}::judge $model $sizing {} {} $load] $checked $steps
}

# Judge with the points of the best complete result so far as seeds
proc ::ketsi::size::Seeded {cell model load sizing bound} {
    variable best
    set result [::ketsi::size::${cell}::judge $model $sizing $bound $best $load]
    if {[dict get $result complete] && ($best eq "" || [ahead [dict get $result score] [dict get $best score]])} {
        set best $result
    }
    return $result
}

# Shared parts of the cell judges

# The core current at 1.2 V and the output over the supply range of one corner, from the
# point at the corner's own supply: operate is the cell's operating-point command, output the
# point's key of its output copy. Returns {at items}: at holds the new points under supplies
# (keyed by {corner supply}), the core current and the line figure, (I_max - I_min) / I(1.2 V)
# / 0.42 V as the supply bench has it; items are the shortfalls.
proc ::ketsi::size::supplies {operate model sizing corner point seeds limits output} {
    dict with limits {}
    set items {}
    set at [dict create supplies {}]
    set outputs [dict create [dict get $point vdd] [dict get $point $output]]
    set core_figure Inf
    foreach supply [list $core_vdd $line_low $line_high] {
        if {[dict exists $outputs $supply]} {
            if {$supply == $core_vdd} {
                set core_figure [dict get $point core]
            }
            continue
        }
        set key [list $corner $supply]
        set seed [expr {[dict exists $seeds supplies $key] ? [dict get $seeds supplies $key] : $point}]
        set other [{*}$operate $model $sizing $corner $supply $seed]
        dict set at supplies $key $other
        if {![dict get $other running]} {
            lappend items [list running "" $corner@$supply 0 1]
            dict set outputs $supply Inf
            continue
        }
        dict set outputs $supply [dict get $other $output]
        if {$supply == $core_vdd} {
            set core_figure [dict get $other core]
        }
    }
    if {$core_figure == Inf} {
        # no point at 1.2 V: its running shortfall stands for the core current
    } else {
        dict set at core $core_figure
        if {$core_figure > $core} {
            lappend items [list core "" $corner $core_figure $core]
        }
    }
    set values [dict values $outputs]
    if {Inf ni $values} {
        set line_figure [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])
            / [dict get $outputs $core_vdd] / ($line_high - $line_low)}]
        dict set at line $line_figure
        if {$line_figure > $line} {
            lappend items [list line "" $corner $line_figure $line]
        }
    }
    list $at $items
}

# Corners in the fixed order, or with a neighbour's points, those where it had its least
# margin or no running point first
proc ::ketsi::size::ranked_corners {order seeds} {
    if {$seeds eq "" || ![dict exists $seeds points]} {
        return $order
    }
    set ranked {}
    foreach corner $order {
        set key 1.0
        if {[dict exists $seeds points $corner]} {
            set point [dict get $seeds points $corner]
            set key [expr {[dict get $point running] ? [tcl::mathfunc::min {*}[dict values [dict get $point margins]]] : -Inf}]
        }
        lappend ranked [list $corner $key]
    }
    lmap entry [lsort -real -index 1 $ranked] {lindex $entry 0}
}

# Shortfalls in the order of the corner table, then constraint, then device
proc ::ketsi::size::sorted_shortfalls {items saturated} {
    variable corners
    set names [dict keys $corners]
    set ranked {}
    foreach item $items {
        lassign $item constraint device corner
        set place [lsearch -exact $names [lindex [split $corner @] 0]]
        lappend ranked [list $place $constraint [lsearch -exact $saturated $device] $item]
    }
    lmap entry [lsort -integer -index 0 [lsort -integer -index 2 [lsort -index 1 $ranked]]] {lindex $entry 3}
}

# A given sizing file must hold every variable of the cell, each a positive number
proc ::ketsi::size::given_values {sizing names} {
    foreach name $names {
        if {![dict exists $sizing $name]} {
            ::ketsi::fail "sizing lacks $name"
        }
        if {![string is double -strict [dict get $sizing $name]] || [dict get $sizing $name] <= 0} {
            ::ketsi::fail "sizing: $name must be a positive number, not '[dict get $sizing $name]'"
        }
    }
    return $sizing
}

# Progress line of a local search, unless the cell's quiet variable is set
proc ::ketsi::size::progress {cell steps checked best} {
    if {[info exists ::ketsi::size::${cell}::quiet] && [set ::ketsi::size::${cell}::quiet]} {
        return
    }
    lassign [dict get $best score] shortfall margins area
    puts stderr [format "size %s: step %d, %d candidates, shortfall %.4f, least margin %d mV, %.0f um2" \
        $cell $steps $checked $shortfall [lindex $margins 0] $area]
}

# The figures file of a cell: one line a corner and figure, less the skipped figures
proc ::ketsi::size::figure_lines {table skip} {
    set lines {}
    dict for {corner row} $table {
        dict for {name value} $row {
            if {$name in $skip} continue
            lappend lines [format "%s %s %.6g" $corner $name $value]
        }
    }
    return [join $lines \n]\n
}

# Figures that every cell gives at a running corner: the loop current, the output copy, the
# core current at its own supply and at 1.2 V, and the line figure (output is the point's key
# of its output copy)
proc ::ketsi::size::loop_figures {result corner point output} {
    dict create \
        loop_na [expr {[dict get $point loop] * 1e9}] \
        i_out_na [expr {[dict get $point $output] * 1e9}] \
        core_na [expr {[dict get $point core] * 1e9}] \
        core_1v2_na [expr {[dict exists $result core $corner] ? [dict get $result core $corner] * 1e9 : "n/a"}] \
        line_pct_per_v [expr {[dict exists $result line $corner] ? [dict get $result line $corner] : "n/a"}]
}

# The least V_DS margin above 4 phi_t and above the saturation edge, then each device's margin
proc ::ketsi::size::margin_figures {point} {
    set row [dict create \
        margin_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[dict values [dict get $point margins]]]}] \
        edge_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[dict values [dict get $point edges]]]}]]
    dict for {device value} [dict get $point margins] {
        dict set row margin_[string tolower $device]_mv [expr {$value * 1e3}]
    }
    return $row
}

# Lines of a table of figures (rows of key and label) across the corners
proc ::ketsi::size::corner_table {table rows} {
    set order [dict keys $::ketsi::size::corners]
    set lines [list [format "%-30s" figure][join [lmap corner $order {format %15s $corner}] ""]]
    foreach {key label} $rows {
        set line [format "%-30s" $label]
        foreach corner $order {
            if {![dict exists $table $corner]} {
                append line [format %15s "not running"]
            } elseif {![string is double -strict [dict get $table $corner $key]]} {
                append line [format %15s [dict get $table $corner $key]]
            } else {
                append line [format %15.4g [dict get $table $corner $key]]
            }
        }
        lappend lines $line
    }
    return $lines
}

# Each figure at its own worst corner: the least margin of the saturated devices, the
# highest of each figure in highest and the least of each in lowest (key and label pairs).
# The table holds only running corners.
proc ::ketsi::size::worst_lines {table saturated highest {lowest {}}} {
    if {![dict size $table]} {
        return {}
    }
    set lines {}
    set least {}
    dict for {corner row} $table {
        foreach device $saturated {
            dict set least "$device at $corner" [dict get $row margin_[string tolower $device]_mv]
        }
    }
    lassign [worst $least min] where value
    lappend lines "least margin: [format %.1f $value] mV ($where)"
    foreach {list sense word} [list $highest max highest $lowest min least] {
        foreach {key label} $list {
            set values [dict map {corner row} $table {dict get $row $key}]
            set values [dict filter $values script {corner value} {string is double -strict $value}]
            if {[dict size $values]} {
                lassign [worst $values $sense] corner value
                lappend lines "$word $label: [format %.4g $value] at $corner"
            }
        }
    }
    return $lines
}

proc ::ketsi::size::score_line {shortfall margins area target} {
    set short [llength [lsearch -all -exact -not $margins [expr {round($target * 1e3)}]]]
    format "score: shortfall %.4f, least margins %s mV (%d under the %.0f mV target), area %.0f um2" \
        $shortfall [join [lrange $margins 0 4] ", "] $short [expr {$target * 1e3}] $area
}

# Shortfalls

# A shortfall is {constraint device corner figure limit unit}; device and corner may be "".
# Its pending row is ketsi:miss:size_CELL_CONSTRAINT[_DEVICE][_CORNER].
proc ::ketsi::size::row_name {cell shortfall} {
    lassign $shortfall constraint device corner
    set name size_${cell}_$constraint
    foreach part [list $device $corner] {
        if {$part ne ""} {
            append name _[string tolower $part]
        }
    }
    return ketsi:miss:$name
}

proc ::ketsi::size::row {cell shortfall describe} {
    format "%-40s %s" [row_name $cell $shortfall] [{*}$describe $shortfall]
}

# The sizer's shortfalls against the project's pending list: every shortfall must stand there
# with exactly the reason that the sizer prints, and a listed size_CELL row of one of the
# cells (or the doubled-mirror row, with the summing) that is no longer a shortfall must go.
# Returns the findings, empty when the two agree.
proc ::ketsi::size::compare_pending {path cell rows} {
    set prefixes [lmap name $cell {string cat ketsi:miss:size_ ${name} _}]
    set owned [expr {"summing" in $cell ? {ketsi:miss:ctat_doubled_escapes} : {}}]
    ::ketsi::pending::compare $path [list ::ketsi::size::Owned $prefixes $owned] $rows shortfall sizing
}

proc ::ketsi::size::Owned {prefixes owned key} {
    if {$key in $owned} {
        return 1
    }
    foreach prefix $prefixes {
        if {[string match $prefix* $key]} {
            return 1
        }
    }
    return 0
}

# Sizing files

# Variables of a sizing file, read by a safe interpreter that knows only 'set'
proc ::ketsi::size::read_sizing {path} {
    if {![file isfile $path]} {
        ::ketsi::fail "no sizing file $path"
    }
    set child [interp create -safe]
    try {
        foreach command [$child eval {info commands}] {
            if {$command ne "set"} {
                $child hide $command
            }
        }
        if {[catch {$child eval [::ketsi::read_text $path]} message]} {
            ::ketsi::fail "sizing file $path: $message"
        }
        set values [dict create]
        foreach name [lsort [$child invokehidden info globals]] {
            if {$name in {tcl_platform tcl_version tcl_patchLevel tcl_interactive}} continue
            dict set values $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $values
}

# Text of a sizing file: the groups as sized (layout is a list of comment lines and variable
# names), then every variable of the old file that no prefix of the sized cells takes
proc ::ketsi::size::write_sizing {sizing command kept layout prefix} {
    set lines [list "# written by $command" "# Lengths and widths in um, resistor lengths per segment in um." ""]
    foreach {comment names} $layout {
        foreach line $comment {
            lappend lines "# $line"
        }
        foreach name $names {
            lappend lines [format "set %-14s %s" $name [dict get $sizing $name]]
        }
        lappend lines ""
    }
    set others [dict filter $kept script {name value} {expr {![Owned $prefix {} $name]}}]
    if {[dict size $others]} {
        lappend lines "# kept from the previous file"
        dict for {name value} $others {
            lappend lines [format "set %-14s %s" $name [list $value]]
        }
        lappend lines ""
    }
    join $lines \n
}

# Command line

# Sizes (or with --check judges) the PTAT loop, the CTAT loop and the summing ratios. The CTAT
# capacitor sees the summing copies on its gate, which the summing solve sets, so the CTAT
# search runs again from its winner when the solved copies differ from those it assumed.
proc ::ketsi::size::command {args} {
    set arguments [lassign $args block]
    if {$block ne "iref"} {
        ::ketsi::fail "size knows only 'iref', not '$block'"
    }
    set options [::ketsi::options "size iref" {--model model/sg13g2.tcl --out design/iref/sizing.tcl --keep {}
        --check {} --figures {} --figures-ctat {} --pending {} --search local --bench 0} $arguments]
    set model_path [dict get $options --model]
    set out [dict get $options --out]
    set search [dict get $options --search]
    if {$search ni {local exhaustive}} {
        ::ketsi::fail "size iref: --search takes local or exhaustive, not '$search'"
    }
    if {[dict get $options --bench] ni {0 1}} {
        ::ketsi::fail "size iref: --bench takes 0 or 1, not '[dict get $options --bench]'"
    }
    set model [::ketsi::params::load $model_path]
    if {[dict get $model kit] ne "ihp-sg13g2"} {
        ::ketsi::fail "model file $model_path is for [dict get $model kit]; iref is sized for ihp-sg13g2"
    }

    # the variables of the other cells come from --keep, or else from the file being replaced
    set keep [dict get $options --keep]
    if {$keep eq "" && [dict get $options --check] eq "" && [file exists $out]} {
        set keep $out
    }
    set kept [expr {$keep eq "" ? {} : [read_sizing $keep]}]

    variable evaluations
    variable gate_evaluations
    set benches {}
    if {[dict get $options --check] ne ""} {
        set path [dict get $options --check]
        set given [read_sizing $path]
        set ptat_sizing [::ketsi::size::ptat::given $given]
        set ctat_sizing [::ketsi::size::ctat::given $given]
        set ptat [::ketsi::size::ptat::judge $model $ptat_sizing]
        set summing [::ketsi::size::summing::result $model $ptat_sizing $ctat_sizing]
        set ctat [::ketsi::size::ctat::judge $model $ctat_sizing {} {} [Copies $summing]]
        set note "checked $path"
    } else {
        set evaluations 0
        set gate_evaluations 0
        set started [clock milliseconds]
        lassign [::ketsi::size::ptat::search $model $search] ptat_sizing ptat checked steps
        lappend benches ptat [Benched $started $checked $steps $search]

        set evaluations 0
        set gate_evaluations 0
        set started [clock milliseconds]
        lassign [::ketsi::size::ctat::search $model $search] ctat_sizing ctat checked steps
        set summing [::ketsi::size::summing::result $model $ptat_sizing $ctat_sizing]
        set copies [Copies $summing]
        if {$copies != [dict get $ctat load]} {
            lassign [::ketsi::size::ctat::search $model $search {} {} $ctat_sizing $copies] ctat_sizing ctat more again
            incr checked $more
            incr steps $again
            set summing [::ketsi::size::summing::result $model $ptat_sizing $ctat_sizing]
        }
        lappend benches ctat [Benched $started $checked $steps $search]
        set note "[dict size $benches] cells sized"
    }

    puts [::ketsi::size::ptat::table $ptat]
    puts ""
    puts [::ketsi::size::ctat::table $ctat]
    puts ""
    puts [::ketsi::size::summing::table $summing]
    set rows [concat [::ketsi::size::ptat::rows $ptat] [::ketsi::size::ctat::rows $ctat] \
        [::ketsi::size::summing::falling_rows $summing] [::ketsi::size::summing::rows $summing]]
    puts ""
    if {[llength $rows]} {
        puts "shortfalls ([llength $rows]), each a row of signoff/pending:"
        foreach line $rows {
            puts $line
        }
    } else {
        puts "shortfalls: none"
    }

    foreach option {--figures --figures-ctat} cell {ptat ctat} result [list $ptat $ctat] {
        if {[dict get $options $option] ne ""} {
            set text "# written by ketsi size iref [join $arguments { }]\n[::ketsi::size::${cell}::figures_text $result]"
            ::ketsi::write_text [dict get $options $option] $text
        }
    }

    if {[dict get $options --check] eq ""} {
        set command "ketsi size iref --model $model_path"
        set sizing [dict merge $ptat_sizing $ctat_sizing [::ketsi::size::summing::sizing $summing]]
        set layout [concat $::ketsi::size::ptat::layout $::ketsi::size::ctat::layout $::ketsi::size::summing::layout]
        ::ketsi::write_text $out [write_sizing $sizing $command $kept $layout {ptat_ ctat_ sum_}]\n
        puts "size: wrote $out ($note)"
    }

    if {[dict get $options --pending] ne ""} {
        set findings [compare_pending [dict get $options --pending] {ptat ctat summing} $rows]
        if {[llength $findings]} {
            ::ketsi::fail "the shortfalls of the sizing and [dict get $options --pending] differ:\n[join $findings \n]"
        }
        puts "size: every shortfall stands in [dict get $options --pending] with its figure"
    }

    if {[dict get $options --bench]} {
        foreach {cell line} $benches {
            puts "bench-size $cell: $line"
        }
    }

    set hard [concat [::ketsi::size::ptat::hard $ptat] [::ketsi::size::ctat::hard $ctat]]
    if {[dict get $options --check] ne "" && [llength $hard]} {
        ::ketsi::fail "[dict get $options --check] fails [llength $hard] hard constraints, first the [lindex $hard 0]"
    }
}

# Copies of the CTAT gate that the summing hangs on PGC, in units of the loop's current
proc ::ketsi::size::Copies {summing} {
    expr {[dict get $summing solved] ? [format %.3g [dict get $summing copies]] : $::ketsi::size::ctat::copies}
}

proc ::ketsi::size::Benched {started checked steps search} {
    variable evaluations
    variable gate_evaluations
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    format "%.1f s wall, %d model evaluations, %d gate-law evaluations, %s%d candidates checked" $seconds \
        $evaluations $gate_evaluations [expr {$search eq "local" ? "$steps steps, " : ""}] $checked
}

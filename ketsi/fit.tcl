# ketsi fit: the model parameters from the characterisation tables

namespace eval ::ketsi::fit {
    variable passes 3
    variable phi0_range {0.1 10.0}
    # window of the common-drain traces in bulk-referred V_S; the held-out V_SB of 0.4 V
    # needs the body term to about 0.7 V
    variable pinch_window {-0.1 0.8}
    variable cd_stride 10
    variable vds_stride 10
    variable vsb_range {0 0.6}
    # sigma, ln V_A and ln knee of the drain fit: V_A from 0.5 V to 10 kV, knee 20 mV to 100 V
    # and the rise of sigma with V_SB in 1/V times V
    variable drain_bounds {{-0.5 1.0} {-0.693 9.21} {-3.91 4.61} {-0.5 0.5}}
    # mobility term theta in 1/V
    variable theta_range {0.0 5.0}
}

# Linear least squares by modified Gram-Schmidt. rows holds one list of coefficients a
# row; the columns are scaled to unit length first, so that mixed units stay well posed.
proc ::ketsi::fit::solve {rows targets} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        ::ketsi::fail "least squares with [llength $rows] rows for $count unknowns"
    }
    set columns {}
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $j]
        }
        set norm [expr {sqrt([::tcl::mathop::+ 0.0 {*}[lmap x $column {expr {$x * $x}}]])}]
        if {$norm == 0.0} {
            ::ketsi::fail "least squares: unknown $j has no row that depends on it"
        }
        lappend scales $norm
        lappend columns [lmap x $column {expr {$x / $norm}}]
    }
    set q {}
    set r [lrepeat $count [lrepeat $count 0.0]]
    set b $targets
    for {set j 0} {$j < $count} {incr j} {
        set v [lindex $columns $j]
        for {set k 0} {$k < $j} {incr k} {
            set qk [lindex $q $k]
            set dot [::tcl::mathop::+ 0.0 {*}[lmap a $qk c $v {expr {$a * $c}}]]
            lset r $k $j $dot
            set v [lmap c $v a $qk {expr {$c - $dot * $a}}]
        }
        set norm [expr {sqrt([::tcl::mathop::+ 0.0 {*}[lmap x $v {expr {$x * $x}}]])}]
        if {$norm < 1e-10} {
            ::ketsi::fail "least squares: the unknowns are not independent (column $j)"
        }
        lset r $j $j $norm
        lappend q [lmap x $v {expr {$x / $norm}}]
    }
    set projections {}
    foreach qj $q {
        lappend projections [::tcl::mathop::+ 0.0 {*}[lmap a $qj t $b {expr {$a * $t}}]]
    }
    set x [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $projections $j]
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $r $j $k] * [lindex $x $k]}]
        }
        lset x $j [expr {$sum / [lindex $r $j $j]}]
    }
    lmap value $x scale $scales {expr {$value / $scale}}
}

proc ::ketsi::fit::residual {rows targets solution} {
    set sum 0.0
    foreach row $rows target $targets {
        set model [::tcl::mathop::+ 0.0 {*}[lmap a $row c $solution {expr {$a * $c}}]]
        set sum [expr {$sum + ($model - $target) ** 2}]
    }
    return $sum
}

# Golden-section search for the least of a command of one argument on [low, high]
proc ::ketsi::fit::golden {command low high {tolerance 1e-4}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    while {$b - $a > $tolerance * (abs($a) + abs($b) + 1e-3)} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    expr {$fc < $fd ? $c : $d}
}

# Levenberg-Marquardt on a command that maps a parameter list to a residual list,
# with a forward-difference Jacobian of the given steps. A trial step is put back inside
# the bounds, one {low high} pair a parameter, so a parameter can rest on its bound while
# the others go on.
proc ::ketsi::fit::marquardt {command start steps bounds {iterations 40}} {
    set p $start
    set r [{*}$command $p]
    set cost [::tcl::mathop::+ 0.0 {*}[lmap x $r {expr {$x * $x}}]]
    set lambda 1e-3
    set count [llength $p]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian {}
        foreach j [lsearch -all $p *] step $steps {
            set trial $p
            lset trial $j [expr {[lindex $p $j] + $step}]
            lappend jacobian [lmap a [{*}$command $trial] b $r {expr {($a - $b) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set k 0} {$k < $count} {incr k} {
                lappend row [::tcl::mathop::+ 0.0 {*}[lmap a [lindex $jacobian $i] b [lindex $jacobian $k] {expr {$a * $b}}]]
            }
            lappend normal $row
            lappend gradient [::tcl::mathop::+ 0.0 {*}[lmap a [lindex $jacobian $i] b $r {expr {-$a * $b}}]]
        }
        # a parameter on its bound whose step points outwards is held there
        set held {}
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $bounds $i] low high
            set value [lindex $p $i]
            set push [lindex $gradient $i]
            if {($value <= $low && $push < 0.0) || ($value >= $high && $push > 0.0)} {
                lappend held $i
            }
        }
        set improved 0
        while {$lambda < 1e8} {
            set damped $normal
            set pull $gradient
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda)}]
            }
            foreach i $held {
                lset damped $i [lrepeat $count 0.0]
                lset damped $i $i 1.0
                lset pull $i 0.0
                for {set k 0} {$k < $count} {incr k} {
                    if {$k != $i} {
                        lset damped $k $i 0.0
                    }
                }
            }
            set delta [gauss $damped $pull]
            set trial {}
            foreach a $p d $delta bound $bounds {
                lassign $bound low high
                lappend trial [expr {min(max($a + $d, $low), $high)}]
            }
            if {$trial eq $p} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set rt [{*}$command $trial]
            set trial_cost [::tcl::mathop::+ 0.0 {*}[lmap x $rt {expr {$x * $x}}]]
            if {$trial_cost < $cost} {
                set change [expr {($cost - $trial_cost) / max($cost, 1e-300)}]
                set p $trial
                set r $rt
                set cost $trial_cost
                set lambda [expr {max($lambda / 10.0, 1e-9)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved || $change < 1e-10} {
            break
        }
    }
    list $p $cost
}

# Small dense solve with partial pivoting
proc ::ketsi::fit::gauss {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $c] == 0.0} {
            ::ketsi::fail "singular system in the fit"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $row
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $c] / [lindex $row $c]}]
            lset matrix $i [lmap a [lindex $matrix $i] b $row {expr {$a - $factor * $b}}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $i $k] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# Tables of the grid

proc ::ketsi::fit::index {dir} {
    set path [file join $dir index.txt]
    if {![file isfile $path]} {
        ::ketsi::fail "no index $path; run ketsi characterise first"
    }
    set lines [split [string trim [::ketsi::read_text $path]] \n]
    if {[lindex $lines 0] ne "# $::ketsi::char::banner"} {
        ::ketsi::fail "$path is not an index of ketsi characterise"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        if {[catch {llength $line} length] || $length % 2 != 1 || $length < 3
                || ![dict exists [lrange $line 1 end] bench]} {
            ::ketsi::fail "$path holds a line that is not a table and its header: $line"
        }
        lappend entries [list [file join $dir [lindex $line 0]] [lrange $line 1 end]]
    }
    return $entries
}

# Tables of one bench, device and corner, keyed by the header values named
proc ::ketsi::fit::select {entries bench device corner keys} {
    set found {}
    foreach entry $entries {
        lassign $entry path header
        if {[dict get $header bench] ne $bench} {
            continue
        }
        if {[dict exists $header device] && [dict get $header device] ne $device} {
            continue
        }
        if {[dict exists $header corner] && [dict get $header corner] ne $corner} {
            continue
        }
        set key [lmap name $keys {dict get $header $name}]
        dict set found $key $path
    }
    return $found
}

proc ::ketsi::fit::table {selected key} {
    if {![dict exists $selected $key]} {
        ::ketsi::fail "the characterisation has no table for $key"
    }
    ::ketsi::char::read_table [dict get $selected $key]
}

# Bulk-referred voltages in the direction of conduction, so a PMOS reads as an NMOS
proc ::ketsi::fit::referred {table name} {
    set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
    lmap value [::ketsi::extract::column $table $name] bulk [::ketsi::extract::column $table vb] {
        expr {$sign * ($value - $bulk)}
    }
}

# Step 2: the common-drain traces. At i_f = 3 eq. 1.1 gives V_P = V_S, so V_T0 is the gate
# at V_S = 0, read from each trace where it crosses the bulk, and the rest of the trace
# follows V_G - V_S = V_T0 + gamma (sqrt(phi_0 + V_S) - sqrt(phi_0)) - sigma E(V_DS). A
# V_T0 taken as the intercept of a body law fitted over the whole trace moved 6.5 mV from
# -40 to 125 C against the gate at V_S = 0 (W/L = 1/10 um NMOS at tt), because the body
# effect changes with temperature, so gamma has a temperature term of its own. The source
# current was 3 I_S at V_DS = V_DD, so the length modulation moves i_f slightly off 3 as V_S
# rises; that shift is put back through eq. 1.1.
proc ::ketsi::fit::threshold {trace drain laws slope} {
    dict with trace {}
    set law [dict get $laws $temp]
    set phit [::ketsi::model::thermal_voltage $temp]
    set level [level_ratio 3.0 [dict get $law theta] $phit]
    set n [::ketsi::model::slope [dict replace $slope gamma 0.0] 0.0 $delta]
    expr {$zero + [::ketsi::model::lowering [dict get $law sigma] [dict get $law knee] $drain]
        - $n * $phit * [::ketsi::model::potential $level]}
}

# Rows of the body term: for each point of the window, sqrt(phi_0 + V_S) - sqrt(phi_0) and
# the temperature, and the part of V_G - V_S that V_T0 and the drain term leave
proc ::ketsi::fit::pinch_points {traces drain laws slope thresholds} {
    variable pinch_window
    lassign $pinch_window low high
    set points {}
    foreach trace $traces threshold $thresholds {
        dict with trace {}
        set law [dict get $laws $temp]
        set va [dict get $law va]
        set phit [::ketsi::model::thermal_voltage $temp]
        set local [dict replace $slope gamma [expr {[dict get $slope gamma] + [dict get $slope kgamma] * $delta
            + ([dict get $slope dgamma_w] + [dict get $slope dgamma_w2] * log($w)) * log($w)}]]
        foreach gate $gates source $sources {
            if {$source < $low || $source > $high} {
                continue
            }
            set level [level_ratio [expr {3.0 * (1.0 + $drain / $va) / (1.0 + ($drain - $source) / $va)}] \
                [dict get $law theta] $phit]
            set n [::ketsi::model::slope $local $source $delta]
            set lowering [expr {[dict get $law sigma] + [dict get $law dsigma_b] * max($source, 0.0)}]
            lappend points [list $source $delta [expr {log($w)}] [expr {$gate - $source - $threshold
                + [::ketsi::model::lowering $lowering [dict get $law knee] [expr {$drain - $source}]]
                - $n * $phit * [::ketsi::model::potential $level]}]]
        }
    }
    return $points
}

proc ::ketsi::fit::pinch_rows {points phi0} {
    set rows {}
    set targets {}
    set root [expr {sqrt($phi0)}]
    foreach point $points {
        lassign $point source delta width target
        set x [expr {sqrt($phi0 + $source) - $root}]
        lappend rows [list $x [expr {$x * $delta}] [expr {$x * $width}] [expr {$x * $width * $width}]]
        lappend targets $target
    }
    list $rows $targets
}

proc ::ketsi::fit::body {traces drain laws slope} {
    variable phi0_range
    set thresholds [lmap trace $traces {threshold $trace $drain $laws $slope}]
    set points [pinch_points $traces $drain $laws $slope $thresholds]
    set phi0 [golden [list ::ketsi::fit::pinch_cost $points] {*}$phi0_range]
    lassign [pinch_rows $points $phi0] rows targets
    set solution [solve $rows $targets]
    set rms [expr {sqrt([residual $rows $targets $solution] / [llength $rows])}]
    lassign $solution gamma kgamma dgamma_w dgamma_w2
    foreach trace $traces {
        set value [expr {$gamma + $kgamma * [dict get $trace delta] + ($dgamma_w + $dgamma_w2 * log([dict get $trace w])) * log([dict get $trace w])}]
        if {$value <= 0.0} {
            ::ketsi::fail "the common-drain traces give a body factor gamma of $value at W = [dict get $trace w] um and [dict get $trace temp] C, not positive"
        }
    }
    dict create phi0 $phi0 gamma $gamma kgamma $kgamma dgamma_w $dgamma_w dgamma_w2 $dgamma_w2 thresholds $thresholds rms $rms
}

proc ::ketsi::fit::pinch_cost {points phi0} {
    lassign [pinch_rows $points $phi0] rows targets
    residual $rows $targets [solve $rows $targets]
}

# Gate of a common-drain trace where its source crosses the bulk, between the two samples
# either side
proc ::ketsi::fit::zero_gate {trace} {
    set gates [referred $trace vg]
    set sources [referred $trace vs]
    foreach g0 [lrange $gates 0 end-1] g1 [lrange $gates 1 end] s0 [lrange $sources 0 end-1] s1 [lrange $sources 1 end] {
        if {$s0 <= 0.0 && $s1 > 0.0} {
            return [expr {$g0 + (0.0 - $s0) / ($s1 - $s0) * ($g1 - $g0)}]
        }
    }
    ::ketsi::fail "[::ketsi::extract::describe $trace]: the source never crosses the bulk"
}

# Step 3: sigma, the knee and V_A from I_D against V_DS, as the ratio to the current at
# V_DD, so that V_T0 and I_S drop out. i_f at V_DD is I_D / I_S measured there.
proc ::ketsi::fit::drain_residuals {sweeps drain body temp theta parameters} {
    lassign $parameters sigma log_va log_knee body_sigma
    set conductance [expr {exp(-$log_va)}]
    set knee [expr {exp($log_knee)}]
    set delta [expr {$temp - 27.0}]
    set phit [::ketsi::model::thermal_voltage $temp]
    set residuals {}
    foreach sweep $sweeps {
        dict with sweep {}
        set x [expr {log($w)}]
        set local [dict replace $body gamma [expr {[dict get $body gamma] + [dict get $body kgamma] * $delta
            + ([dict get $body dgamma_w] + [dict get $body dgamma_w2] * $x) * $x}]]
        set n [::ketsi::model::slope $local $vsb $delta]
        set lowering [expr {$sigma + $body_sigma * $vsb}]
        set lowered [::ketsi::model::lowering $lowering $knee $drain]
        set level_dd [level_ratio $level $theta $phit]
        set pinch_dd [expr {$phit * [::ketsi::model::potential $level_dd]}]
        set scale [expr {$is * [scale $theta $phit]}]
        foreach vds $drains current $currents {
            set pinch [expr {$pinch_dd + ([::ketsi::model::lowering $lowering $knee $vds] - $lowered) / $n}]
            set forward [lindex [::ketsi::model::level [expr {$pinch / $phit}]] 0]
            set reverse [lindex [::ketsi::model::level [expr {($pinch - $vds) / $phit}]] 0]
            set degradation [expr {1.0 + $theta * $phit * (sqrt(1.0 + $forward) + sqrt(1.0 + $reverse) - 2.0)}]
            set model [expr {$scale * ($forward - $reverse) / $degradation * (1.0 + $vds * $conductance) / (1.0 + $drain * $conductance)}]
            lappend residuals [expr {log($model / $current)}]
        }
    }
    return $residuals
}

proc ::ketsi::fit::drain_term {sweeps drain body temp theta start} {
    set command [list ::ketsi::fit::drain_residuals $sweeps $drain $body $temp $theta]
    variable drain_bounds
    lassign [marquardt $command $start {1e-5 1e-4 1e-4 1e-5} $drain_bounds] parameters cost
    lassign $parameters sigma log_va log_knee body_sigma
    set count [llength [{*}$command $parameters]]
    dict create sigma $sigma va [expr {exp($log_va)}] knee [expr {exp($log_knee)}] dsigma_b $body_sigma \
        rms [expr {sqrt($cost / $count)}]
}

# Inversion level where gm/ID has fallen to 2/3 of its plateau. It is i_f = 3 without the
# mobility term, and a little below 3 with it, because dD adds to the fall. Solved by
# bisection on q = sqrt(1 + i) - 1, where 2/(q + 2) - theta phi_t q / ((1 + q) D) falls from 1.
proc ::ketsi::fit::anchor {theta phit} {
    set t [expr {$theta * $phit}]
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set q [expr {($low + $high) / 2.0}]
        set ratio [expr {2.0 / ($q + 2.0) - $t * $q / ((1.0 + $q) * (1.0 + $t * $q))}]
        if {$ratio > 2.0 / 3.0} {
            set low $q
        } else {
            set high $q
        }
    }
    set q [expr {($low + $high) / 2.0}]
    expr {$q * ($q + 2.0)}
}

# Current scale I_S (1 + V_DD/V_A) of a sweep at V_DD over the I_S read from it, which
# is I_D/3 at the 2/3 point: the current there is I_S (1 + V_DD/V_A) i* / D(i*).
proc ::ketsi::fit::scale {theta phit} {
    set level [anchor $theta $phit]
    expr {3.0 * (1.0 + $theta * $phit * (sqrt(1.0 + $level) - 1.0)) / $level}
}

# Inversion level at a current ratio I / I_S, with I_S read at the 2/3 point of gm/ID and
# the mobility term D = 1 + theta phi_t (sqrt(1 + i) - 1) dividing the current:
# i / D(i) = ratio / scale is a quadratic in sqrt(1 + i).
proc ::ketsi::fit::level_ratio {ratio theta phit} {
    set c [expr {$ratio / [scale $theta $phit]}]
    set b [expr {$c * $theta * $phit}]
    set root [expr {($b + sqrt($b * $b + 4.0 * (1.0 + $c * (1.0 - $theta * $phit)))) / 2.0}]
    expr {$root * $root - 1.0}
}

# Mobility term from the strong-inversion part of the gm/ID sweeps, on ln gm/ID
proc ::ketsi::fit::mobility_cost {curves n phit theta} {
    set sum 0.0
    foreach curve $curves {
        dict with curve {}
        foreach current $currents ratio $ratios {
            set level [level_ratio [expr {$current / $is}] $theta $phit]
            set root [expr {sqrt(1.0 + $level)}]
            set degradation [expr {1.0 + $theta * $phit * ($root - 1.0)}]
            set model [expr {(2.0 / ($phit * ($root + 1.0)) - $theta * ($root - 1.0) / $root / $degradation) / $n}]
            set sum [expr {$sum + log($model / $ratio) ** 2}]
        }
    }
    return $sum
}

# Least-squares parabola through points {x y ...}: value at x0, slope and curvature there
proc ::ketsi::fit::quadratic {points x0} {
    set rows {}
    set targets {}
    foreach {x y} $points {
        set d [expr {$x - $x0}]
        lappend rows [list 1.0 $d [expr {$d * $d}]]
        lappend targets $y
    }
    solve $rows $targets
}

# Straight line through points {x y ...}, value at x0 and slope
proc ::ketsi::fit::line {points x0} {
    set rows {}
    set targets {}
    foreach {x y} $points {
        lappend rows [list 1.0 [expr {$x - $x0}]]
        lappend targets $y
    }
    solve $rows $targets
}

# One device and corner at one length over the fit widths and temperatures
proc ::ketsi::fit::length {entries grid device corner length} {
    variable passes
    variable cd_stride
    variable vds_stride
    set drain [::ketsi::kit::get [dict get $grid kit] vdd]
    set widths [dict get $grid fit_widths]
    set temps [dict get $grid fit_temps]
    set gmid [select $entries gmid $device $corner {w l temp}]
    set cd [select $entries cd $device $corner {w l temp}]
    set vds [select $entries vds $device $corner {w l temp gate}]
    set vdsb [select $entries vdsb $device $corner {w l temp gate}]

    # step 1: I_S at V_DS = V_DD from gm/ID, and the traces of the other two steps
    set specific {}
    set traces {}
    set sweeps {}
    set factors {}
    set curves {}
    foreach w $widths {
        foreach temp $temps {
            set key [list $w $length $temp]
            set sweep [table $gmid $key]
            set is [::ketsi::extract::specific_current $sweep]
            dict set specific $w $temp $is
            lappend factors [expr {$temp - 27.0}] \
                [expr {1.0 / ([::ketsi::model::thermal_voltage $temp] * [::ketsi::extract::plateau $sweep])}]
            lassign [::ketsi::extract::gmid_curve $sweep] currents ratios
            set strong {}
            set slopes {}
            foreach current $currents ratio $ratios k [lsearch -all $currents *] {
                if {$current >= 3.0 * $is && $current <= 300.0 * $is && $k % 4 == 0} {
                    lappend strong $current
                    lappend slopes $ratio
                }
            }
            dict lappend curves $temp [dict create is $is currents $strong ratios $slopes]

            set trace [table $cd $key]
            set gates {}
            set sources {}
            foreach gate [referred $trace vg] source [referred $trace vs] k [lsearch -all [dict get $trace rows] *] {
                if {$k % $cd_stride == 0} {
                    lappend gates $gate
                    lappend sources $source
                }
            }
            lappend traces [dict create w $w temp $temp delta [expr {$temp - 27.0}] gates $gates sources $sources \
                zero [zero_gate $trace]]

            set low [expr {4.0 * [::ketsi::model::thermal_voltage $temp]}]
            foreach {bench gate} {vds 1 vds 2 vds 3 vdsb 1 vdsb 2 vdsb 3} {
                set sweep [table [set $bench] [list $w $length $temp $gate]]
                set drains {}
                set currents {}
                set at_drain {}
                foreach vd [referred $sweep vd] vs [referred $sweep vs] current [::ketsi::extract::conduction $sweep ich] k [lsearch -all [dict get $sweep rows] *] {
                    set vds_value [expr {$vd - $vs}]
                    if {abs($vds_value - $drain) < 1e-6} {
                        set at_drain $current
                    }
                    if {$vds_value >= $low && $k % $vds_stride == 0} {
                        lappend drains $vds_value
                        lappend currents $current
                    }
                }
                if {$at_drain eq ""} {
                    ::ketsi::fail "[::ketsi::extract::describe $sweep] has no row at V_DS = $drain V"
                }
                dict lappend sweeps $temp [dict create is $is level [expr {$at_drain / $is}] drains $drains \
                    currents $currents vsb [lindex [referred $sweep vs] 0] w $w]
            }
        }
    }

    # The gate factor comes from the weak-inversion plateau 1/(n phi_t). The body factor
    # that the common-drain traces give lies 5 to 8 % below it on this kit, so the two are
    # kept apart: the traces set gamma and phi_0 of the body term only.
    lassign [quadratic $factors 0.0] n0 kn kn2
    set slope [dict create n0 $n0 kn $kn kn2 $kn2 gamma 0.0 kgamma 0.0 dgamma_w 0.0 dgamma_w2 0.0 phi0 1.0]

    # mobility term from gm/ID between 3 I_S and 300 I_S
    variable theta_range
    set laws {}
    foreach temp $temps {
        set delta [expr {$temp - 27.0}]
        set n [expr {$n0 + ($kn + $kn2 * $delta) * $delta}]
        set phit [::ketsi::model::thermal_voltage $temp]
        set theta [golden [list ::ketsi::fit::mobility_cost [dict get $curves $temp] $n $phit] {*}$theta_range]
        dict set laws $temp [dict create sigma 0.0 knee 1.0 va 1e6 dsigma_b 0.0 theta $theta]
    }
    set drains {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set body [dict merge $slope [body $traces $drain $laws $slope]]
        set slope [dict filter $body key n0 kn kn2 gamma kgamma dgamma_w dgamma_w2 phi0]
        foreach temp $temps {
            set previous [dict get $laws $temp]
            set start [list [dict get $previous sigma] [expr {log([dict get $previous va])}] \
                [expr {log([dict get $previous knee])}] [dict get $previous dsigma_b]]
            if {$pass == 0} {
                set start [list 0.03 [expr {log(10.0)}] [expr {log(0.3)}] 0.0]
            }
            set result [drain_term [dict get $sweeps $temp] $drain $body $temp [dict get $laws $temp theta] $start]
            dict set drains $temp $result
            dict set laws $temp [dict merge [dict get $laws $temp] [dict filter $result key sigma knee va dsigma_b]]
        }
    }
    set body [dict merge $slope [body $traces $drain $laws $slope]]

    # temperature laws of the drain term, and theta, which falls steeply in the cold
    foreach name {sigma knee va dsigma_b} {
        set points {}
        foreach temp $temps {
            set value [dict get $laws $temp $name]
            lappend points $temp [expr {$name in {knee va} ? log($value) : $value}]
        }
        lassign [line $points 27.0] $name k$name
    }
    set knee [expr {exp($knee)}]
    set va [expr {exp($va)}]
    set points {}
    foreach temp $temps {
        lappend points $temp [dict get $laws $temp theta]
    }
    lassign [quadratic $points 27.0] theta ktheta ktheta2

    # V_T0: quadratic in ln W and in T, with a cross term
    set rows {}
    set targets {}
    foreach trace $traces threshold [dict get $body thresholds] {
        set x [expr {log([dict get $trace w])}]
        set delta [dict get $trace delta]
        lappend rows [list 1.0 $x [expr {$x * $x}] $delta [expr {$delta * $delta}] [expr {$x * $delta}]]
        lappend targets $threshold
    }
    set vt_solution [solve $rows $targets]
    lassign $vt_solution vt0 dvt_w dvt_w2 kvt kvt2 kvt_w
    set vt_rms [expr {sqrt([residual $rows $targets $vt_solution] / [llength $rows])}]

    # I_SQ: ln I_SQ quadratic in ln W and in ln(T / T0), with a cross term. A power law in T
    # alone left 3 to 7 % at the ends of the range, and narrow devices rise more with T.
    set rows {}
    set targets {}
    foreach trace $traces {
        dict with trace {}
        set x [expr {log($w)}]
        set early [expr {$va * exp($kva * $delta)}]
        set mobility [scale [expr {max($theta + ($ktheta + $ktheta2 * $delta) * $delta, 0.0)}] \
            [::ketsi::model::thermal_voltage $temp]]
        set unit [expr {[dict get $specific $w $temp] * $mobility / (1.0 + $drain / $early) * $length / $w}]
        set ratio [expr {log(($temp + 273.15) / 300.15)}]
        lappend rows [list 1.0 $x [expr {$x * $x}] $ratio [expr {$ratio * $ratio}] [expr {$x * $ratio}]]
        lappend targets [expr {log($unit)}]
    }
    set is_solution [solve $rows $targets]
    lassign $is_solution log_isq disq_w disq_w2 exponent kisq2 kisq_w
    set isq [expr {exp($log_isq)}]
    set is_rms [expr {sqrt([residual $rows $targets $is_solution] / [llength $rows])}]

    dict create vt0 $vt0 kvt $kvt kvt2 $kvt2 kvt_w $kvt_w isq $isq amu [expr {2.0 - $exponent}] \
        kisq2 $kisq2 kisq_w $kisq_w n0 $n0 kn $kn kn2 $kn2 \
        gamma [dict get $body gamma] kgamma [dict get $body kgamma] dgamma_w [dict get $body dgamma_w] dgamma_w2 [dict get $body dgamma_w2] \
        phi0 [dict get $body phi0] \
        sigma $sigma ksigma $ksigma dsigma_b $dsigma_b kdsigma_b $kdsigma_b knee $knee kknee $kknee va $va kva $kva \
        theta $theta ktheta $ktheta ktheta2 $ktheta2 \
        dvt_w $dvt_w dvt_w2 $dvt_w2 disq_w $disq_w disq_w2 $disq_w2 \
        quality [dict create cd_rms [dict get $body rms] vt_rms $vt_rms is_rms $is_rms \
            drain_rms [dict map {temp result} $drains {dict get $result rms}]]
}

# One device at one corner over every fitted length
proc ::ketsi::fit::mos {entries grid device corner} {
    variable vsb_range
    set lengths {}
    set quality {}
    foreach length [dict get $grid fit_lengths] {
        set params [length $entries $grid $device $corner $length]
        dict set quality $length [dict get $params quality]
        dict unset params quality
        dict set lengths $length $params
    }
    set widths [dict get $grid fit_widths]
    set temps [dict get $grid fit_temps]
    set range [dict create \
        l [list [tcl::mathfunc::min {*}[dict get $grid fit_lengths]] [tcl::mathfunc::max {*}[dict get $grid fit_lengths]]] \
        w [list [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]] \
        temp [list [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]] \
        vds [list 0 [dict get $grid drain_stop]] \
        vsb $vsb_range]
    dict create range $range lengths $lengths quality $quality
}

proc ::ketsi::fit::number {value} {
    format %.8g $value
}

proc ::ketsi::fit::mos_text {device corner record} {
    variable ::ketsi::params::mos_keys
    set lines {}
    set body {}
    dict for {length params} [dict get $record lengths] {
        set quality [dict get $record quality $length]
        lappend lines [format "# L = %s um: cd %.2f mV, V_T0 law %.2f mV, I_SQ law %.2f %%, drain %s %% rms" \
            $length [expr {1e3 * [dict get $quality cd_rms]}] [expr {1e3 * [dict get $quality vt_rms]}] \
            [expr {100 * [dict get $quality is_rms]}] \
            [join [lmap value [dict values [dict get $quality drain_rms]] {format %.1f [expr {100 * $value}]}] /]]
        set pairs {}
        foreach key $mos_keys {
            lappend pairs $key [number [dict get $params $key]]
        }
        lappend body "        $length \{$pairs\}"
    }
    lappend lines "mos $device $corner \{" "    range \{[dict get $record range]\}" "    lengths \{" {*}$body "    \}" "\}"
    join $lines \n
}

proc ::ketsi::fit::resistor_text {name corner record} {
    set pairs {}
    foreach key {rsh dw rend tc1 tc2} {
        lappend pairs $key [number [dict get $record $key]]
    }
    format "# fit %.2f %% rms, %.2f %% worst\nresistor %s %s \{range \{%s\} %s\}" \
        [expr {100 * [dict get $record rms]}] [expr {100 * [dict get $record worst]}] \
        $name $corner [dict get $record range] $pairs
}

# The whole model file of a kit from one characterisation folder
proc ::ketsi::fit::model {dir grid command parts} {
    set kit [dict get $grid kit]
    set entries [index $dir]
    set lines [list "# written by $command" "kit $kit" "tnom 27" ""]

    foreach device [dict keys [::ketsi::kit::get $kit mos]] {
        foreach corner [::ketsi::kit::get $kit mos_corners] {
            lappend lines [dict get $parts $device $corner] ""
        }
    }

    foreach name [::ketsi::kit::get $kit resistors] {
        foreach corner [::ketsi::kit::get $kit res_corners] {
            set tables {}
            foreach entry $entries {
                lassign $entry path header
                if {[dict get $header bench] eq "res" && [dict get $header resistor] eq $name
                        && [dict get $header corner] eq $corner && [dict get $header set] eq "fit"} {
                    lappend tables [::ketsi::char::read_table $path]
                }
            }
            if {![llength $tables]} {
                ::ketsi::fail "the characterisation in $dir has no fit tables of $name at $corner"
            }
            lappend lines [resistor_text $name $corner [::ketsi::resistor::fit $tables]] ""
        }
    }

    foreach device [dict keys [::ketsi::kit::get $kit mos]] {
        set tables {}
        foreach entry $entries {
            lassign $entry path header
            if {[dict get $header bench] eq "mc" && [dict get $header device] eq $device} {
                lappend tables [::ketsi::char::read_table $path]
            }
        }
        set fitted [::ketsi::mismatch::fit $tables]
        set areas [dict keys [dict get $fitted areas]]
        lappend lines "# Pelgrom fit over gate areas of [join $areas {, }] um2, pair figures" \
            "mismatch $device \{avt [number [dict get $fitted avt]] abeta [number [dict get $fitted abeta]]\}" ""
    }
    join $lines \n
}

# MOS records in worker processes, one device and corner each
proc ::ketsi::fit::parts {dir gridfile kit jobs} {
    variable pool
    set queue {}
    foreach device [dict keys [::ketsi::kit::get $kit mos]] {
        foreach corner [::ketsi::kit::get $kit mos_corners] {
            lappend queue [list $device $corner]
        }
    }
    set total [llength $queue]
    set pool [dict create running 0 done 0 results {} errors {}]
    set script [file join [file dirname $::ketsi::home] bin ketsi]
    while {[llength $queue] || [dict get $pool running]} {
        while {[llength $queue] && [dict get $pool running] < $jobs} {
            set queue [lassign $queue job]
            lassign $job device corner
            set channel [open |[list [info nameofexecutable] $script fit --char $dir --grid $gridfile \
                --kit $kit --part $device $corner 2>@1] r]
            fconfigure $channel -translation lf
            set ::ketsi::fit::buffer($channel) ""
            dict incr pool running
            fileevent $channel readable [list ::ketsi::fit::collect $channel $device $corner]
        }
        set before [dict get $pool done]
        while {[dict get $pool done] == $before} {
            vwait ::ketsi::fit::pool
        }
        puts stderr "fit: [dict get $pool done] of $total device corners"
    }
    if {[llength [dict get $pool errors]]} {
        ::ketsi::fail "fit failed:\n[join [dict get $pool errors] \n]"
    }
    dict get $pool results
}

proc ::ketsi::fit::collect {channel device corner} {
    variable pool
    variable buffer
    append buffer($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set output $buffer($channel)
    unset buffer($channel)
    if {[catch {close $channel} message]} {
        dict lappend pool errors "$device $corner: [string trim $output]"
    } else {
        dict set pool results $device $corner [string trimright $output]
    }
    dict incr pool running -1
    dict incr pool done
}

# Compares two model files number by number: every value within a relative tolerance
proc ::ketsi::fit::compare {committed written tolerance} {
    set old [split [::ketsi::read_text $committed] \n]
    set new [split [::ketsi::read_text $written] \n]
    if {[llength $old] != [llength $new]} {
        return [list "$committed has [llength $old] lines, the fresh fit [llength $new]"]
    }
    set differences {}
    foreach a $old b $new number [lsearch -all $old *] {
        if {[string match "#*" [string trim $a]] && [string match "#*" [string trim $b]]} {
            continue
        }
        set words_a [regexp -all -inline {[^\s{}]+} $a]
        set words_b [regexp -all -inline {[^\s{}]+} $b]
        set same [expr {[llength $words_a] == [llength $words_b]}]
        foreach x $words_a y $words_b {
            if {!$same} {
                break
            }
            if {[string is double -strict $x] && [string is double -strict $y]} {
                if {abs($x - $y) > $tolerance * max(abs($x), abs($y)) + 1e-15} {
                    set same 0
                }
            } elseif {$x ne $y} {
                set same 0
            }
        }
        if {!$same} {
            lappend differences "line [expr {$number + 1}]: $a\n    fresh fit: $b"
        }
    }
    return $differences
}

proc ::ketsi::fit::command {args} {
    set part ""
    set index [lsearch -exact $args --part]
    if {$index >= 0} {
        set part [lrange $args $index+1 $index+2]
        if {[llength $part] < 2} {
            ::ketsi::fail "--part needs a device and a corner"
        }
        set args [lreplace $args $index $index+2]
    }
    set options [::ketsi::options fit [dict create --char build/char --grid char/grid.tcl \
        --out model/sg13g2.tcl --kit ihp-sg13g2 --jobs 1 --compare "" --tolerance 1e-3] $args]
    dict with options {}
    set grid [::ketsi::char::read_grid ${--grid}]
    dict set grid kit ${--kit}
    ::ketsi::kit::get ${--kit} vdd

    if {[llength $part]} {
        lassign $part device corner
        set entries [index ${--char}]
        puts [mos_text $device $corner [mos $entries $grid $device $corner]]
        puts ""
        puts [::ketsi::gate::text $device $corner [::ketsi::gate::fit $entries $grid $device $corner]]
        return
    }
    if {![string is integer -strict ${--jobs}] || ${--jobs} < 1} {
        ::ketsi::fail "--jobs must be a whole number of at least 1"
    }

    set command "ketsi fit --char ${--char} --grid ${--grid} --out ${--out}"
    set parts [parts ${--char} ${--grid} ${--kit} ${--jobs}]
    set text [model ${--char} $grid $command $parts]\n
    if {${--compare} ne ""} {
        if {![file isfile ${--compare}]} {
            ::ketsi::fail "no model file ${--compare} to compare with"
        }
        file mkdir [file dirname ${--out}]
        ::ketsi::write_text ${--out} $text
        set differences [compare ${--compare} ${--out} ${--tolerance}]
        if {[llength $differences]} {
            ::ketsi::fail "the fresh fit ${--out} differs from ${--compare} beyond a relative ${--tolerance}:\n[join $differences \n]"
        }
        puts "fit: ${--out} agrees with ${--compare} within a relative ${--tolerance}"
        return
    }
    file mkdir [file dirname ${--out}]
    ::ketsi::write_text ${--out} $text
    puts "fit: wrote ${--out}"
}

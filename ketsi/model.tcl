# UICM transistor model: the unified current-control model with a drain term

namespace eval ::ketsi::model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable iterations 50
    variable cache
    array set cache {}
    variable records
    array set records {}
    variable gates
    array set gates {}
    variable issued 0
}

proc ::ketsi::model::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    expr {$boltzmann * ($celsius + $kelvin) / $charge}
}

# Right side of eq. 1.1, (V_P - V_S(D)) / phi_t, for an inversion level.
# sqrt(1 + i) - 1 is written as i / (sqrt(1 + i) + 1) to keep its digits at i = 1e-6.
proc ::ketsi::model::potential {level} {
    if {![string is double -strict $level] || $level <= 0} {
        ::ketsi::fail "inversion level must be a positive number, not '$level'"
    }
    set excess [expr {$level / (sqrt(1.0 + $level) + 1.0)}]
    expr {$excess - 1.0 + log($excess)}
}

# Inverse of eq. 1.1: the inversion level at a normalised potential u = (V_P - V_S(D)) / phi_t.
# Newton runs on y = sqrt(1 + i) - 1, which is sqrt(1 + i) shifted by one, so that the
# digits of a weak-inversion level are not lost in 1 + y. The residual y - 1 + ln y - u is
# concave in y, so a step that lands left of the root stays left and converges from there.
# Returns the level and the number of steps taken.
proc ::ketsi::model::level {potential} {
    variable iterations
    set u $potential
    if {$u > 0} {
        set y [expr {$u + 1.0 - log($u + 1.0)}]
    } else {
        set y [expr {min(exp($u + 1.0), 1.0)}]
    }
    # The step is one expression and the test has no abs(), because a function in expr
    # costs a command call and every drain current runs this loop twice.
    for {set step 1} {$step <= $iterations} {incr step} {
        set next [expr {$y - ($y - 1.0 + log($y) - $u) / (1.0 + 1.0 / $y)}]
        if {$next <= 0} {
            set next [expr {$y / 10.0}]
        }
        set change [expr {$next - $y}]
        set y $next
        if {$change <= 1e-13 * $y && $change >= -1e-13 * $y} {
            return [list [expr {$y * ($y + 2.0)}] $step]
        }
    }
    ::ketsi::fail "inversion level did not converge in $iterations steps at (V_P - V_S)/phi_t = $u"
}

# Threshold shift of the body effect, gamma (sqrt(phi_0 + V_SB) - sqrt(phi_0)).
# body and slope read their few values with dict get, because dict with would set every
# parameter of the corner and costs more than the arithmetic.
proc ::ketsi::model::body {params vsb} {
    set gamma [dict get $params gamma]
    set phi0 [dict get $params phi0]
    expr {$gamma * (sqrt($phi0 + $vsb) - sqrt($phi0))}
}

# Slope factor: n0 at V_SB = 0, falling with V_SB as the slope of the body term does. gamma
# is the value at the temperature, as Local gives it.
proc ::ketsi::model::slope {params vsb delta} {
    set n0 [dict get $params n0]
    set gamma [dict get $params gamma]
    set phi0 [dict get $params phi0]
    set kn [dict get $params kn]
    set kn2 [dict get $params kn2]
    expr {$n0 + $gamma / 2.0 * (1.0 / sqrt($phi0 + $vsb) - 1.0 / sqrt($phi0)) + ($kn + $kn2 * $delta) * $delta}
}

# Shape-preserving cubic through the points xs, ys, with the Fritsch-Carlson tangents and
# the end secants as end tangents. Two points give a straight line.
proc ::ketsi::model::pchip {xs ys x} {
    set count [llength $xs]
    if {$count == 1} {
        return [lindex $ys 0]
    }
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

    set k [expr {max(0, min([lsearch -bisect -real $xs $x], $count - 2))}]
    set h [lindex $widths $k]
    set t [expr {($x - [lindex $xs $k]) / $h}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set m0 [expr {[lindex $tangents $k] * $h}]
    set m1 [expr {[lindex $tangents $k+1] * $h}]
    expr {(2*$t**3 - 3*$t**2 + 1) * $y0 + ($t**3 - 2*$t**2 + $t) * $m0
        + (-2*$t**3 + 3*$t**2) * $y1 + ($t**3 - $t**2) * $m1}
}

# The record of a device at a corner, as params::mos gives it, and a tag that stands for the
# record in the cache key. The kit's table is fixed, so params::mos, which gives every
# failure its message, is asked once for each kit, device and corner. Records are matched by
# value, so two records that differ never share a tag, even from two model files loaded in
# one process. The last eight records of a device and corner are kept, and a record that was
# dropped gets a new tag.
proc ::ketsi::model::record {model device corner} {
    variable records
    variable issued
    set slot [list [dict get $model kit] $device $corner]
    if {[info exists records($slot)] && [dict exists $model mos $device $corner]} {
        set record [dict get $model mos $device $corner]
        foreach {known tag} $records($slot) {
            # usually the same object, matched without building its string
            if {$known eq $record} {
                return [list $record $tag]
            }
        }
    } else {
        set record [::ketsi::params::mos $model $device $corner]
        if {![info exists records($slot)]} {
            set records($slot) {}
        }
    }
    set tag [incr issued]
    set records($slot) [lrange [linsert $records($slot) 0 $record $tag] 0 15]
    list $record $tag
}

# Parameters of one corner at a geometry and temperature, kept because the sizing and the
# proof ask for the same few geometries many times
proc ::ketsi::model::local {tag corner width length celsius} {
    variable cache
    set key [list $tag $width $length $celsius]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    if {[array size cache] > 10000} {
        array unset cache
    }
    set cache($key) [Local $corner $width $length $celsius]
}

# The length law, a shape-preserving cubic in ln L through every fitted length, the width
# law in ln W, then the temperature laws. isq, va and knee are positive and span large
# factors, so they are taken in their logarithm.
proc ::ketsi::model::Local {corner width length celsius} {
    set lengths [dict get $corner lengths]
    set points [lsort -real [dict keys $lengths]]
    set xs [lmap point $points {expr {log($point)}}]
    set x [expr {log($length)}]
    set params {}
    foreach name [dict keys [dict get $lengths [lindex $points 0]]] {
        set logarithmic [expr {$name in {isq va knee}}]
        set ys {}
        foreach point $points {
            set value [dict get $lengths $point $name]
            lappend ys [expr {$logarithmic ? log($value) : $value}]
        }
        set value [pchip $xs $ys $x]
        dict set params $name [expr {$logarithmic ? exp($value) : $value}]
    }

    dict with params {}
    set reference [dict get $corner tnom]
    set delta [expr {$celsius - $reference}]
    set logratio [expr {log(($celsius + $::ketsi::model::kelvin) / ($reference + $::ketsi::model::kelvin))}]
    set x [expr {log($width)}]
    dict set params delta $delta
    dict set params phit [thermal_voltage $celsius]
    dict set params vt0 [expr {$vt0 + $dvt_w * $x + $dvt_w2 * $x * $x + ($kvt + $kvt2 * $delta + $kvt_w * $x) * $delta}]
    dict set params isq [expr {$isq * exp($disq_w * $x + $disq_w2 * $x * $x
        + (2.0 - $amu + $kisq2 * $logratio + $kisq_w * $x) * $logratio)}]
    dict set params gamma [expr {$gamma + $kgamma * $delta + ($dgamma_w + $dgamma_w2 * $x) * $x}]
    dict set params sigma [expr {$sigma + $ksigma * $delta}]
    dict set params dsigma_b [expr {$dsigma_b + $kdsigma_b * $delta}]
    dict set params knee [expr {$knee * exp($kknee * $delta)}]
    dict set params va [expr {$va * exp($kva * $delta)}]
    dict set params theta [expr {max($theta + ($ktheta + $ktheta2 * $delta) * $delta, 0.0)}]
    return $params
}

# Barrier lowering as a shift of the gate drive, sigma V_DS at low V_DS, bending over
# above the knee voltage
proc ::ketsi::model::lowering {sigma knee vds} {
    expr {$sigma * $knee * log(1.0 + $vds / $knee)}
}

# The fitted ranges, checked in this order so that the first value outside its range is named
proc ::ketsi::model::check_ranges {device corner w l temp vds vsb} {
    set ranges [dict get $corner range]
    foreach name {w l temp vds vsb} {
        lassign [dict get $ranges $name] low high
        set value [set $name]
        if {$value < $low || $value > $high} {
            ::ketsi::fail "$name = $value is outside the fitted range $low to $high of $device at [dict get $corner name]"
        }
    }
}

# Drain current of one device. Terminal voltages are absolute; they are referred to the bulk
# here. A PMOS is evaluated as an NMOS with every bulk-referred voltage negated, and its drain
# current is negated back. Where the drain lies below the source the terminals are swapped
# and the current reversed. W and L are in um, the temperature in degrees C. A variable
# named in terms receives the values that evaluate builds the conductances from.
proc ::ketsi::model::current {model device corner w l temp vg vd vs vb {terms {}}} {
    foreach name {w l temp vg vd vs vb} {
        if {![string is double -strict [set $name]]} {
            ::ketsi::fail "$name must be a number, not '[set $name]'"
        }
    }

    lassign [record $model $device $corner] record tag
    set sign [expr {[dict get $record polarity] eq "p" ? -1.0 : 1.0}]
    set gate [expr {$sign * ($vg - $vb)}]
    set source [expr {$sign * ($vs - $vb)}]
    set drain [expr {$sign * ($vd - $vb)}]
    set reversed [expr {$drain < $source}]
    if {$reversed} {
        lassign [list $drain $source] source drain
    }
    set vds [expr {$drain - $source}]
    check_ranges $device $record $w $l $temp $vds $source

    set params [local $tag $record $w $l $temp]
    set phit [dict get $params phit]
    set threshold [expr {[dict get $params vt0] + [body $params $source]}]
    set n [slope $params $source [dict get $params delta]]
    set lowering [expr {[dict get $params sigma] + [dict get $params dsigma_b] * max($source, 0.0)}]
    set drive [expr {$gate - $source - $threshold + [lowering $lowering [dict get $params knee] $vds]}]
    set pinch [expr {$source + $drive / $n}]
    lassign [level [expr {($pinch - $source) / $phit}]] forward steps_f
    lassign [level [expr {($pinch - $drain) / $phit}]] reverse steps_r

    # Mobility falls with the inversion charge: I_D = I_S (i_f - i_r)(1 + V_DS/V_A) / D with
    # D = 1 + theta phi_t (q_f + q_r), q = sqrt(1 + i) - 1, which is theta (V_P - V_S) in
    # strong inversion and vanishes in weak inversion. Every conductance carries dD too.
    set specific [expr {[dict get $params isq] * $w / $l}]
    set modulation [expr {1.0 + $vds / [dict get $params va]}]
    set theta [dict get $params theta]
    set root_f [expr {sqrt(1.0 + $forward)}]
    set root_r [expr {sqrt(1.0 + $reverse)}]
    set degradation [expr {1.0 + $theta * $phit * ($root_f + $root_r - 2.0)}]
    set channel [expr {$specific * ($forward - $reverse)}]
    set scale [expr {$modulation / $degradation}]
    set current [expr {$channel * $scale}]
    if {$reversed} {
        set current [expr {-$current}]
    }

    if {$terms ne ""} {
        upvar 1 $terms named
        set named [list $reversed $params $phit $n $pinch $forward $reverse \
            [expr {max($steps_f, $steps_r)}] $specific $theta $root_f $root_r $degradation \
            $channel $scale $vds $source]
    }
    expr {$sign * $current}
}

# Operating point of one device, given as option and value pairs
proc ::ketsi::model::evaluate {model device corner args} {
    set terminals [dict create]
    foreach {option value} $args {
        set name [string trimleft $option -]
        if {$name ni {w l temp vg vd vs vb}} {
            ::ketsi::fail "unknown operating-point value '$option' (w, l, temp, vg, vd, vs, vb)"
        }
        if {![string is double -strict $value]} {
            ::ketsi::fail "$name must be a number, not '$value'"
        }
        dict set terminals $name $value
    }
    foreach name {w l temp vg vd vs vb} {
        if {![dict exists $terminals $name]} {
            ::ketsi::fail "operating point lacks $name"
        }
    }
    dict with terminals {}

    set id [current $model $device $corner $w $l $temp $vg $vd $vs $vb terms]
    lassign $terms reversed params phit n pinch forward reverse steps specific theta \
        root_f root_r degradation channel scale vds source

    # conductances
    set share_f [expr {($root_f - 1.0) / $root_f}]
    set share_r [expr {($root_r - 1.0) / $root_r}]
    set gms [expr {$scale * (2.0 * $specific / $phit * ($root_f - 1.0) - $channel * $theta * $share_f / $degradation)}]
    set gmd [expr {$scale * (2.0 * $specific / $phit * ($root_r - 1.0) + $channel * $theta * $share_r / $degradation)}]
    set gmg [expr {($gms - $gmd) / $n}]

    # (i_f - i_r) = (sqrt(1 + i_f) - sqrt(1 + i_r))(sqrt(1 + i_f) + sqrt(1 + i_r)), so g_mg/I_D
    # has this closed form, which keeps its limit where I_D and g_mg both vanish at V_DS = 0.
    set gm_id [expr {(2.0 / ($phit * ($root_f + $root_r)) - $theta * ($share_f + $share_r) / $degradation) / $n}]

    if {$reversed} {
        lassign [list $gmd $gms] gms gmd
    }
    dict create id $id if $forward ir $reverse vp $pinch n $n phit $phit \
        is $specific vt0 [dict get $params vt0] gms $gms gmd $gmd gmg $gmg gm_id $gm_id \
        vds $vds vsb $source steps $steps
}

# Gate current of one device, from the gate law. Terminal voltages are absolute; the
# currents are those into the gate and out of the device at its source, drain and bulk, so
# ig = is + id + ib. The law ignores V_SB.
proc ::ketsi::model::gate {model device corner w l temp vg vd vs vb} {
    variable gates
    foreach name {w l temp vg vd vs vb} {
        if {![string is double -strict [set $name]]} {
            ::ketsi::fail "$name must be a number, not '[set $name]'"
        }
    }
    set slot [list [dict get $model kit] $device $corner]
    if {![info exists gates($slot)] || ![dict exists $model gate $device $corner]
            || [lindex $gates($slot) 0] ne [dict get $model gate $device $corner]} {
        set polarity [::ketsi::kit::polarity [dict get $model kit] $device]
        set gates($slot) [list [::ketsi::params::gate $model $device $corner] [incr ::ketsi::model::issued] \
            [expr {$polarity eq "p" ? -1.0 : 1.0}]]
    }
    lassign $gates($slot) record tag sign
    set gate [expr {$sign * $vg}]
    set source [expr {$sign * $vs}]
    set drain [expr {$sign * $vd}]
    set reversed [expr {$drain < $source}]
    if {$reversed} {
        lassign [list $drain $source] source drain
    }
    set vgs [expr {$gate - $source}]
    set vds [expr {$drain - $source}]
    set ranges [dict get $record range]
    foreach name {w l temp vgs vds} {
        lassign [dict get $ranges $name] low high
        set value [set $name]
        if {$value < $low || $value > $high} {
            ::ketsi::fail "gate current: $name = $value is outside the fitted range $low to $high of $device at $corner"
        }
    }
    lassign [::ketsi::gate::evaluate $record $tag $w $l $temp $vgs $vds] total into_source into_drain
    if {$reversed} {
        lassign [list $into_drain $into_source] into_source into_drain
    }
    dict create ig [expr {$sign * $total}] is [expr {$sign * $into_source}] id [expr {$sign * $into_drain}] ib 0.0
}

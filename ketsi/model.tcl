# UICM transistor model: the unified current-control model with a drain term

namespace eval ::ketsi::model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable iterations 50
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
    for {set step 1} {$step <= $iterations} {incr step} {
        set residual [expr {$y - 1.0 + log($y) - $u}]
        set next [expr {$y - $residual / (1.0 + 1.0 / $y)}]
        if {$next <= 0} {
            set next [expr {$y / 10.0}]
        }
        set change [expr {abs($next - $y)}]
        set y $next
        if {$change <= 1e-13 * $y} {
            return [list [expr {$y * ($y + 2.0)}] $step]
        }
    }
    ::ketsi::fail "inversion level did not converge in $iterations steps at (V_P - V_S)/phi_t = $u"
}

# Slope factor with its body term and temperature coefficient
proc ::ketsi::model::slope {params pinch delta} {
    dict with params {}
    expr {1.0 + $gamma / (2.0 * sqrt($phi0 + $pinch)) + $kn * $delta}
}

# Pinch-off voltage from V_P n(V_P) = V_G - V_T0 + sigma V_DS. The left side rises
# monotonically from minus infinity at V_P = -phi_0, so Newton is bracketed by bisection.
proc ::ketsi::model::pinch_off {params drive delta} {
    variable iterations
    dict with params {}
    set low [expr {-$phi0}]
    set high [expr {max(1.0, 2.0 * abs($drive))}]
    set pinch [expr {$drive / [slope $params 0.0 $delta]}]
    if {$pinch <= $low || $pinch >= $high} {
        set pinch [expr {($low + $high) / 2.0}]
    }
    for {set step 1} {$step <= $iterations} {incr step} {
        set root [expr {sqrt($phi0 + $pinch)}]
        set n [expr {1.0 + $gamma / (2.0 * $root) + $kn * $delta}]
        set residual [expr {$pinch * $n - $drive}]
        if {$residual > 0} {
            set high $pinch
        } else {
            set low $pinch
        }
        set derivative [expr {$n - $pinch * $gamma / (4.0 * $root * $root * $root)}]
        set next [expr {$pinch - $residual / $derivative}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        set change [expr {abs($next - $pinch)}]
        set pinch $next
        if {$change <= 1e-12} {
            return $pinch
        }
    }
    ::ketsi::fail "pinch-off voltage did not converge in $iterations steps"
}

# Parameters of one corner at temperature and geometry: the length law in log L,
# the width law in 1/W, then the temperature laws.
proc ::ketsi::model::local {corner width length celsius} {
    set lengths [dict get $corner lengths]
    set points [lsort -real [dict keys $lengths]]
    set upper [lsearch -bisect -real $points $length]
    if {$upper < 0} {
        set upper 0
    }
    if {$upper >= [llength $points] - 1} {
        set upper [expr {max([llength $points] - 2, 0)}]
    }
    set left [lindex $points $upper]
    set right [lindex $points [expr {min($upper + 1, [llength $points] - 1)}]]
    set near [dict get $lengths $left]
    set far [dict get $lengths $right]
    set weight [expr {$left == $right ? 0.0 : log($length / $left) / log($right / $left)}]
    set params {}
    dict for {name value} $near {
        set other [dict get $far $name]
        if {$name in {isq va}} {
            dict set params $name [expr {exp(log($value) + $weight * (log($other) - log($value)))}]
        } else {
            dict set params $name [expr {$value + $weight * ($other - $value)}]
        }
    }

    dict with params {}
    set reference [dict get $corner tnom]
    set delta [expr {$celsius - $reference}]
    set ratio [expr {($celsius + $::ketsi::model::kelvin) / ($reference + $::ketsi::model::kelvin)}]
    set narrow [expr {1.0 / $width - 1.0}]
    dict set params delta $delta
    dict set params vt0 [expr {$vt0 + $dvt_w * $narrow + $kvt * $delta}]
    dict set params isq [expr {$isq * (1.0 + $disq_w * $narrow) * pow($ratio, 2.0 - $amu)}]
    dict set params sigma [expr {$sigma + $ksigma * $delta}]
    dict set params va [expr {$va + $kva * $delta}]
    return $params
}

proc ::ketsi::model::check_range {device corner name value} {
    lassign [dict get $corner range $name] low high
    if {$value < $low || $value > $high} {
        ::ketsi::fail "$name = $value is outside the fitted range $low to $high of $device at [dict get $corner name]"
    }
}

# Operating point of one device. Terminal voltages are absolute; they are referred to the
# bulk here. A PMOS is evaluated as an NMOS with every bulk-referred voltage negated, and
# its drain current is negated back. Where the drain lies below the source the terminals
# are swapped and the current reversed. W and L are in um, the temperature in degrees C.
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

    set record [::ketsi::params::mos $model $device $corner]
    set sign [expr {[dict get $record polarity] eq "p" ? -1.0 : 1.0}]
    set gate [expr {$sign * ($vg - $vb)}]
    set source [expr {$sign * ($vs - $vb)}]
    set drain [expr {$sign * ($vd - $vb)}]
    set reversed [expr {$drain < $source}]
    if {$reversed} {
        lassign [list $drain $source] source drain
    }
    set vds [expr {$drain - $source}]

    check_range $device $record w $w
    check_range $device $record l $l
    check_range $device $record temp $temp
    check_range $device $record vds $vds
    check_range $device $record vsb $source

    set params [local $record $w $l $temp]
    set phit [thermal_voltage $temp]
    set pinch [pinch_off $params [expr {$gate - [dict get $params vt0] + [dict get $params sigma] * $vds}] [dict get $params delta]]
    set n [slope $params $pinch [dict get $params delta]]
    lassign [level [expr {($pinch - $source) / $phit}]] forward steps_f
    lassign [level [expr {($pinch - $drain) / $phit}]] reverse steps_r

    set specific [expr {[dict get $params isq] * $w / $l}]
    set modulation [expr {1.0 + $vds / [dict get $params va]}]
    set root_f [expr {sqrt(1.0 + $forward)}]
    set root_r [expr {sqrt(1.0 + $reverse)}]
    set current [expr {$specific * ($forward - $reverse) * $modulation}]
    set gms [expr {2.0 * $specific / $phit * ($root_f - 1.0) * $modulation}]
    set gmd [expr {2.0 * $specific / $phit * ($root_r - 1.0) * $modulation}]
    set gmg [expr {($gms - $gmd) / $n}]

    # (i_f - i_r) = (sqrt(1 + i_f) - sqrt(1 + i_r))(sqrt(1 + i_f) + sqrt(1 + i_r)), so g_mg/I_D
    # has this closed form, which keeps its limit where I_D and g_mg both vanish at V_DS = 0.
    set gm_id [expr {2.0 / ($n * $phit * ($root_f + $root_r))}]

    if {$reversed} {
        set current [expr {-$current}]
        lassign [list $gmd $gms] gms gmd
    }
    dict create id [expr {$sign * $current}] if $forward ir $reverse vp $pinch n $n phit $phit \
        is $specific vt0 [dict get $params vt0] gms $gms gmd $gmd gmg $gmg gm_id $gm_id \
        vds $vds vsb $source steps [expr {max($steps_f, $steps_r)}]
}

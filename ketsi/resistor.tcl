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

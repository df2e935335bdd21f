# Model parameter files: read in a safe interpreter that knows only their own commands

namespace eval ::ketsi::params {
    variable mos_keys {vt0 kvt kvt2 kvt_w isq amu kisq2 kisq_w n0 kn kn2 gamma kgamma dgamma_w dgamma_w2 phi0 sigma ksigma dsigma_b kdsigma_b knee kknee va kva theta ktheta ktheta2 dvt_w dvt_w2 disq_w disq_w2}
    variable resistor_keys {rsh dw rend tc1 tc2}
    variable mos_ranges {l w temp vds vsb}
    variable resistor_ranges {l w temp}
    variable gate_ranges {w l temp vgs vds}
    variable loading
}

proc ::ketsi::params::number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e300} {
        ::ketsi::fail "$what must be a number, not '$value'"
    }
    scan $value %g
}

proc ::ketsi::params::require {what value test} {
    set value [number $what $value]
    if {![expr $test]} {
        ::ketsi::fail "$what = $value must be [dict get {{$value > 0} positive {$value >= 0} {zero or more} {$value > -273.15} {above absolute zero}} $test]"
    }
}

proc ::ketsi::params::keys {what body expected} {
    if {[catch {dict size $body}]} {
        ::ketsi::fail "$what is not a list of names and values"
    }
    set missing {}
    foreach key $expected {
        if {![dict exists $body $key]} {
            lappend missing $key
        }
    }
    set extra {}
    foreach key [dict keys $body] {
        if {$key ni $expected} {
            lappend extra $key
        }
    }
    if {[llength $missing]} {
        ::ketsi::fail "$what lacks [join $missing {, }]"
    }
    if {[llength $extra]} {
        ::ketsi::fail "$what has unknown [join $extra {, }]"
    }
    if {[dict size $body] != [llength $body] / 2} {
        ::ketsi::fail "$what names a value twice"
    }
}

proc ::ketsi::params::ranges {what body names} {
    keys "range of $what" $body $names
    dict for {name limits} $body {
        if {[llength $limits] != 2} {
            ::ketsi::fail "range $name of $what must be a low and a high value"
        }
        lassign $limits low high
        set low [number "range $name of $what" $low]
        set high [number "range $name of $what" $high]
        if {$low >= $high} {
            ::ketsi::fail "range $name of $what runs from $low to $high"
        }
        dict set body $name [list $low $high]
    }
    return $body
}

# file commands

proc ::ketsi::params::Kit {name} {
    variable loading
    if {[dict exists $loading kit]} {
        ::ketsi::fail "kit is given twice"
    }
    ::ketsi::kit::get $name
    dict set loading kit $name
    return
}

proc ::ketsi::params::Tnom {value} {
    variable loading
    if {[dict exists $loading tnom]} {
        ::ketsi::fail "tnom is given twice"
    }
    require tnom $value {$value > -273.15}
    dict set loading tnom [scan $value %g]
    return
}

proc ::ketsi::params::Ready {} {
    variable loading
    foreach key {kit tnom} {
        if {![dict exists $loading $key]} {
            ::ketsi::fail "$key must come before the first device"
        }
    }
}

proc ::ketsi::params::Known {kit kind name corner} {
    if {$kind eq "mos"} {
        ::ketsi::kit::polarity $kit $name
        ::ketsi::kit::corner $kit mos $corner
    } else {
        ::ketsi::kit::resistor $kit $name
        ::ketsi::kit::corner $kit res $corner
    }
}

# Common start of a mos or resistor command: the header is in, the kit knows the name
# and corner, and the pair is new.
proc ::ketsi::params::Declare {kind name corner} {
    variable loading
    Ready
    Known [dict get $loading kit] $kind $name $corner
    if {[dict exists $loading $kind $name $corner]} {
        ::ketsi::fail "$name at $corner is given twice"
    }
}

proc ::ketsi::params::Mos {device corner body} {
    variable loading
    variable mos_keys
    variable mos_ranges
    Declare mos $device $corner
    set polarity [::ketsi::kit::polarity [dict get $loading kit] $device]
    set what "$device at $corner"
    keys $what $body {range lengths}
    set range [ranges $what [dict get $body range] $mos_ranges]
    set lengths [dict get $body lengths]
    if {[catch {dict size $lengths}] || [dict size $lengths] == 0} {
        ::ketsi::fail "lengths of $what must be a list of lengths and their parameters"
    }
    set table {}
    dict for {length params} $lengths {
        require "length of $what" $length {$value > 0}
        keys "$what at L = $length" $params $mos_keys
        set checked {}
        dict for {name value} $params {
            dict set checked $name [number "$name of $what at L = $length" $value]
        }
        foreach {name test} {isq {$value > 0} va {$value > 0} knee {$value > 0} n0 {$value > 0} phi0 {$value > 0} gamma {$value >= 0} theta {$value >= 0}} {
            require "$name of $what at L = $length" [dict get $checked $name] $test
        }
        set length [scan $length %g]
        if {[dict exists $table $length]} {
            ::ketsi::fail "$what gives L = $length twice"
        }
        dict set table $length $checked
    }
    set fitted [lsort -real [dict keys $table]]
    lassign [dict get $range l] low high
    if {$low < [lindex $fitted 0] || $high > [lindex $fitted end]} {
        ::ketsi::fail "range l of $what runs from $low to $high, beyond the fitted lengths [lindex $fitted 0] to [lindex $fitted end]"
    }
    dict set loading mos $device $corner [dict create name $corner polarity $polarity \
        tnom [dict get $loading tnom] range $range lengths $table]
    return
}

proc ::ketsi::params::Resistor {name corner body} {
    variable loading
    variable resistor_keys
    variable resistor_ranges
    Declare resistor $name $corner
    set what "$name at $corner"
    keys $what $body [list range {*}$resistor_keys]
    set record [dict create name $corner tnom [dict get $loading tnom] \
        range [ranges $what [dict get $body range] $resistor_ranges]]
    foreach key $resistor_keys {
        dict set record $key [number "$key of $what" [dict get $body $key]]
    }
    require "rsh of $what" [dict get $record rsh] {$value > 0}
    dict set loading resistor $name $corner $record
    return
}

# Gate current law of one device and corner: node lists, then three temperature
# coefficients a node for each curve
proc ::ketsi::params::Gate {device corner body} {
    variable loading
    variable gate_ranges
    Ready
    Known [dict get $loading kit] mos $device $corner
    if {[dict exists $loading gate $device $corner]} {
        ::ketsi::fail "gate current of $device at $corner is given twice"
    }
    set what "gate current of $device at $corner"
    keys $what $body {range channel_nodes ratio_nodes drains widths lengths area edge overlap ratio share correction}
    set record [dict create range [ranges $what [dict get $body range] $gate_ranges]]
    foreach name {channel_nodes ratio_nodes drains widths lengths area edge overlap ratio share correction} {
        set values [lmap value [dict get $body $name] {number "$name of $what" $value}]
        dict set record $name $values
    }
    foreach name {channel_nodes ratio_nodes drains widths lengths} {
        set values [dict get $record $name]
        if {[llength $values] < 2 || [lindex $values 0] <= 0} {
            ::ketsi::fail "$name of $what must hold at least two positive voltages"
        }
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$high <= $low} {
                ::ketsi::fail "$name of $what must rise"
            }
        }
    }
    set channel [llength [dict get $record channel_nodes]]
    set drains [llength [dict get $record drains]]
    set plane [expr {[llength [dict get $record ratio_nodes]] * $drains}]
    set grid [expr {[llength [dict get $record widths]] * [llength [dict get $record lengths]]}]
    foreach {name count} [list area $channel edge $channel overlap [expr {$channel + $drains + 1}] \
            ratio $plane share $plane correction [expr {$grid * $channel}]] {
        if {[llength [dict get $record $name]] != 3 * $count} {
            ::ketsi::fail "$name of $what holds [llength [dict get $record $name]] values, not $count nodes of three"
        }
    }
    dict set loading gate $device $corner $record
    return
}

# Pair mismatch of one device: avt in V um, abeta as a fraction times um
proc ::ketsi::params::Mismatch {device body} {
    variable loading
    Ready
    ::ketsi::kit::polarity [dict get $loading kit] $device
    if {[dict exists $loading mismatch $device]} {
        ::ketsi::fail "mismatch of $device is given twice"
    }
    set what "mismatch of $device"
    keys $what $body {avt abeta}
    set record {}
    foreach key {avt abeta} {
        set value [number "$key of $device" [dict get $body $key]]
        require "$key of $device" $value {$value > 0}
        dict set record $key $value
    }
    dict set loading mismatch $device $record
    return
}

# Reads a parameter file into a model dict, one command at a time so that an error names
# its line. Nothing in the file runs but kit, tnom, mos, resistor, gate and mismatch.
proc ::ketsi::params::load {path} {
    variable loading
    if {![file isfile $path]} {
        ::ketsi::fail "no model file $path"
    }
    set text [::ketsi::read_text $path]

    set loading [dict create path $path mos {} resistor {} gate {}]
    set child [interp create -safe]
    try {
        foreach command [$child eval {info commands}] {
            $child hide $command
        }
        foreach {command target} {kit Kit tnom Tnom mos Mos resistor Resistor mismatch Mismatch gate Gate} {
            $child alias $command ::ketsi::params::$target
        }
        set command ""
        set first 1
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$command eq ""} {
                set first $number
            }
            append command $line \n
            if {![info complete $command]} {
                continue
            }
            if {[catch {$child invokehidden eval $command} message]} {
                if {[string match "invalid command name*" $message]} {
                    set message "unknown command [lindex $message end]"
                }
                ::ketsi::fail "model file $path, line $first: $message"
            }
            set command ""
        }
        if {$command ne ""} {
            ::ketsi::fail "model file $path, line $first: the command does not end (a brace or quote is missing)"
        }
    } finally {
        interp delete $child
    }
    if {![dict exists $loading kit]} {
        ::ketsi::fail "model file $path names no kit"
    }
    if {[dict size [dict get $loading mos]] == 0 && [dict size [dict get $loading resistor]] == 0} {
        ::ketsi::fail "model file $path holds no device"
    }
    return $loading
}

# The record of one device or resistor at one corner, after the kit has vouched for both names
proc ::ketsi::params::record {model kind name corner} {
    Known [dict get $model kit] $kind $name $corner
    if {![dict exists $model $kind $name $corner]} {
        ::ketsi::fail "model file [dict get $model path] has no $name at $corner"
    }
    dict get $model $kind $name $corner
}

proc ::ketsi::params::mos {model device corner} {
    record $model mos $device $corner
}

proc ::ketsi::params::gate {model device corner} {
    Known [dict get $model kit] mos $device $corner
    if {![dict exists $model gate $device $corner]} {
        ::ketsi::fail "model file [dict get $model path] has no gate current of $device at $corner"
    }
    dict get $model gate $device $corner
}

proc ::ketsi::params::resistor {model name corner} {
    record $model resistor $name $corner
}

proc ::ketsi::params::mismatch {model device} {
    ::ketsi::kit::polarity [dict get $model kit] $device
    if {![dict exists $model mismatch $device]} {
        ::ketsi::fail "model file [dict get $model path] has no mismatch for $device"
    }
    dict get $model mismatch $device
}

# SVG line plots for characterisation results

namespace eval ::ketsi::plot {
    variable width 720
    variable height 480
    variable frame {80 60 696 420}
    variable styles {line marker}

    # Prefix by power of ten; the micro sign and the ohm sign are written as
    # escapes so the source does not depend on the encoding it is read with.
    variable prefixes [dict create -15 f -12 p -9 n -6 \u00b5 -3 m 0 "" 3 k 6 M 9 G]
    variable units [list A V W S F H Hz s \u03a9]
}

proc ::ketsi::plot::svg {path options series} {
    variable width
    variable height
    variable frame

    check_options $options
    set xlog [string is true [dict get $options xlog]]
    set series [check_series $series $xlog]

    # axes
    set xs {}
    set ys {}
    foreach entry $series {
        foreach {x y} [dict get $entry points] {
            lappend xs $x
            lappend ys $y
        }
    }
    set xaxis [axis $xs $xlog [dict get $options xlabel]]
    set yaxis [axis $ys 0 [dict get $options ylabel]]
    lassign $frame left top right bottom
    dict set xaxis from $left
    dict set xaxis to $right
    dict set yaxis from $bottom
    dict set yaxis to $top

    set lines {}
    # A generated file names its generator on its first line, where the XML declaration
    # would stand, so the declaration is left out; it is optional in XML 1.0.
    if {[dict exists $options generator]} {
        lappend lines "<!-- [string map {-- -} [dict get $options generator]] -->"
    } else {
        lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    }
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\">"
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"

    # title and note
    set middle [number [expr {($left + $right) / 2.0}]]
    lappend lines "<text x=\"$middle\" y=\"24\" font-size=\"16\" font-weight=\"bold\" text-anchor=\"middle\">[escape [dict get $options title]]</text>"
    if {[dict exists $options note] && [dict get $options note] ne ""} {
        lappend lines "<text x=\"$middle\" y=\"42\" font-size=\"11\" fill=\"#555555\" text-anchor=\"middle\">[escape [dict get $options note]]</text>"
    }

    # grid, ticks and numbers
    lappend lines {<g stroke="#dddddd" stroke-width="1">}
    foreach tick [dict get $xaxis ticks] {
        set x [number [place $xaxis [lindex $tick 0]]]
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"$bottom\"/>"
    }
    foreach tick [dict get $yaxis ticks] {
        set y [number [place $yaxis [lindex $tick 0]]]
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"$right\" y2=\"$y\"/>"
    }
    lappend lines </g>
    lappend lines {<g stroke="black" stroke-width="1">}
    foreach tick [dict get $xaxis ticks] {
        set x [number [place $xaxis [lindex $tick 0]]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 6}]\"/>"
    }
    foreach value [dict get $xaxis minor] {
        set x [number [place $xaxis $value]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 3}]\"/>"
    }
    foreach tick [dict get $yaxis ticks] {
        set y [number [place $yaxis [lindex $tick 0]]]
        lappend lines "<line x1=\"[expr {$left - 6}]\" y1=\"$y\" x2=\"$left\" y2=\"$y\"/>"
    }
    lappend lines </g>
    lappend lines {<g font-size="11">}
    foreach tick [dict get $xaxis ticks] {
        lassign $tick value label
        if {$label eq ""} {
            continue
        }
        set x [number [place $xaxis $value]]
        lappend lines "<text x=\"$x\" y=\"[expr {$bottom + 19}]\" text-anchor=\"middle\">[escape $label]</text>"
    }
    foreach tick [dict get $yaxis ticks] {
        lassign $tick value label
        set y [number [expr {[place $yaxis $value] + 4}]]
        lappend lines "<text x=\"[expr {$left - 9}]\" y=\"$y\" text-anchor=\"end\">[escape $label]</text>"
    }
    lappend lines </g>

    # frame and axis labels
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\" stroke-width=\"1\"/>"
    lappend lines "<text x=\"$middle\" y=\"[expr {$height - 12}]\" font-size=\"13\" text-anchor=\"middle\">[escape [dict get $options xlabel]]</text>"
    set centre [number [expr {($top + $bottom) / 2.0}]]
    lappend lines "<text x=\"20\" y=\"$centre\" font-size=\"13\" text-anchor=\"middle\" transform=\"rotate(-90 20 $centre)\">[escape [dict get $options ylabel]]</text>"

    # data
    set spots {}
    foreach entry $series {
        set colour [escape [dict get $entry colour]]
        set pairs {}
        foreach {x y} [dict get $entry points] {
            set px [place $xaxis $x]
            set py [place $yaxis $y]
            lappend spots $px $py
            lappend pairs [number $px],[number $py]
        }
        if {[dict get $entry style] eq "line"} {
            lappend lines "<polyline points=\"[join $pairs]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        } else {
            lappend lines "<g fill=\"none\" stroke=\"$colour\" stroke-width=\"1.2\">"
            foreach pair $pairs {
                lassign [split $pair ,] px py
                lappend lines "<circle cx=\"$px\" cy=\"$py\" r=\"3\"/>"
            }
            lappend lines </g>
        }
    }

    lappend lines {*}[legend $series $spots]
    lappend lines </svg>
    ::ketsi::write_text $path [join $lines \n]\n
    return $path
}

proc ::ketsi::plot::check_options {options} {
    if {[catch {dict size $options}]} {
        ::ketsi::fail "plot options must be a dict, not '$options'"
    }
    foreach key {title xlabel ylabel xlog} {
        if {![dict exists $options $key]} {
            ::ketsi::fail "plot lacks option $key"
        }
    }
    if {![string is boolean -strict [dict get $options xlog]]} {
        ::ketsi::fail "plot option xlog must be 0 or 1, not '[dict get $options xlog]'"
    }
}

# Returns the series with every value as a double.
proc ::ketsi::plot::check_series {series xlog} {
    variable styles
    if {[llength $series] == 0} {
        ::ketsi::fail "plot has no series"
    }
    set checked {}
    set index 0
    foreach entry $series {
        incr index
        if {[catch {dict size $entry}]} {
            ::ketsi::fail "plot series $index is not a dict"
        }
        foreach key {label colour style points} {
            if {![dict exists $entry $key]} {
                ::ketsi::fail "plot series $index lacks $key"
            }
        }
        set name "plot series $index ('[dict get $entry label]')"
        set style [dict get $entry style]
        if {$style ni $styles} {
            ::ketsi::fail "$name has style '$style', not one of [join $styles {, }]"
        }
        set points [dict get $entry points]
        set count [llength $points]
        if {$count == 0} {
            ::ketsi::fail "$name has no points"
        }
        if {$count % 2} {
            ::ketsi::fail "$name has an odd count of values ($count)"
        }

        # string is double accepts NaN and Inf. NaN makes expr fail and Inf
        # is caught by the bound.
        set values {}
        foreach value $points {
            if {![string is double -strict $value]
                    || [catch {expr {double($value)}} value]
                    || abs($value) > 1.7976931348623157e308} {
                ::ketsi::fail "$name has a value that is not a finite number"
            }
            lappend values $value
        }
        if {$xlog} {
            foreach {x y} $values {
                if {$x <= 0} {
                    ::ketsi::fail "$name has x = $x, which a log axis cannot show"
                }
            }
        }
        dict set entry points $values
        lappend checked $entry
    }
    return $checked
}

# Tick value and label pairs, the range and minor ticks of one axis.
proc ::ketsi::plot::axis {values log label} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set unit [unit $label]
    if {$log} {
        log_axis $low $high $unit
    } else {
        linear_axis $low $high $unit
    }
}

proc ::ketsi::plot::log_axis {low high unit} {
    set first [decade $low]
    set last [decade $high]
    if {[power $last] < $high} {
        incr last
    }
    if {$last == $first} {
        incr last
    }

    # Wide ranges label fewer decades, so that the numbers do not overlap.
    set span [expr {$last - $first}]
    set stride [expr {$span <= 12 ? 1 : ($span <= 36 ? 3 : ($span + 11) / 12)}]
    set ticks {}
    set minor {}
    for {set d $first} {$d <= $last} {incr d} {
        set label [expr {$d % $stride == 0 ? [decade_label $d $unit] : ""}]
        lappend ticks [list [power $d] $label]
        if {$span <= 12 && $d < $last} {
            foreach m {2 3 4 5 6 7 8 9} {
                lappend minor [expr {$m * [power $d]}]
            }
        }
    }
    dict create log 1 low [power $first] high [power $last] ticks $ticks minor $minor
}

proc ::ketsi::plot::linear_axis {low high unit} {
    if {$low == $high} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) / 2.0}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }

    # 1, 2, 5 steps from fine to coarse, and the first giving at most 8 ticks
    if {$high - $low > 1.7976931348623157e308} {
        ::ketsi::fail "plot values from $low to $high span more than a double can hold"
    }
    set exponent [expr {[decade [expr {$high - $low}]] - 2}]
    # The 1e-9 absorbs rounding such as 0.3 / 0.1 = 2.9999999999999996.
    while {1} {
        foreach mantissa {1 2 5} {
            set step [expr {$mantissa * [power $exponent]}]
            set first [expr {entier(floor($low / $step + 1e-9))}]
            set last [expr {entier(ceil($high / $step - 1e-9))}]
            if {$last - $first + 1 <= 8} {
                break
            }
        }
        if {$last - $first + 1 <= 8} {
            break
        }
        incr exponent
    }

    # Numbers from 0.01 to 9999 are written plainly, others with a prefix.
    set step [expr {$mantissa * [power $exponent]}]
    set largest [expr {max(abs($first), abs($last)) * $step}]
    set shift 0
    if {$largest < 0.01 || $largest >= 1e4} {
        set shift [expr {3 * int(floor([decade $largest] / 3.0))}]
    }
    set ticks {}
    for {set k $first} {$k <= $last} {incr k} {
        set label [decimal [expr {$k * $mantissa}] [expr {$exponent - $shift}]]
        if {$shift != 0 && $k != 0} {
            append label [prefixed $shift $unit]
        }
        lappend ticks [list [expr {$k * $step}] $label]
    }
    dict create log 0 low [expr {$first * $step}] high [expr {$last * $step}] ticks $ticks minor {}
}

# Powers of ten come from the decimal string, so 1e-9 written by a user
# lies exactly on its decade edge whatever pow() returns.
proc ::ketsi::plot::power {exponent} {
    expr {double("1e$exponent")}
}

# Largest d with 10^d <= value, for a positive value.
proc ::ketsi::plot::decade {value} {
    set d [expr {int(floor(log10($value)))}]
    while {[power $d] > $value} {
        incr d -1
    }
    while {[power [expr {$d + 1}]] <= $value} {
        incr d
    }
    return $d
}

proc ::ketsi::plot::decade_label {exponent unit} {
    set shift [expr {3 * int(floor($exponent / 3.0))}]
    return [decimal 1 [expr {$exponent - $shift}]][prefixed $shift $unit]
}

proc ::ketsi::plot::prefixed {shift unit} {
    variable prefixes
    set prefix [expr {[dict exists $prefixes $shift] ? [dict get $prefixes $shift] : "e$shift"}]
    if {$unit eq ""} {
        return $prefix
    }
    return " $prefix$unit"
}

# The unit in trailing parentheses or brackets of an axis label, if it takes
# a prefix cleanly (A, V, Hz); else empty.
proc ::ketsi::plot::unit {label} {
    variable units
    if {[regexp {[(\[]\s*([^()\[\]]*?)\s*[)\]]\s*$} $label -> unit] && $unit in $units} {
        return $unit
    }
    return ""
}

# integer times 10^exponent, exactly, without trailing zeros
proc ::ketsi::plot::decimal {integer exponent} {
    if {$integer == 0} {
        return 0
    }
    set sign [expr {$integer < 0 ? "-" : ""}]
    set digits [expr {abs($integer)}]
    if {$exponent >= 0} {
        return $sign$digits[string repeat 0 $exponent]
    }
    set places [expr {-$exponent}]
    if {[string length $digits] <= $places} {
        set digits [string repeat 0 [expr {$places - [string length $digits] + 1}]]$digits
    }
    set whole [string range $digits 0 end-$places]
    set fraction [string trimright [string range $digits end-[expr {$places - 1}] end] 0]
    if {$fraction eq ""} {
        return $sign$whole
    }
    return $sign$whole.$fraction
}

# Pixel position of a value on an axis.
proc ::ketsi::plot::place {axis value} {
    dict with axis {}
    if {$log} {
        set fraction [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    } else {
        set fraction [expr {($value - $low) / ($high - $low)}]
    }
    expr {$from + $fraction * ($to - $from)}
}

# Coordinates are rounded in integers and not with format, so the text is
# the same on every platform.
proc ::ketsi::plot::number {value} {
    set hundredths [expr {round($value * 100)}]
    decimal $hundredths -2
}

proc ::ketsi::plot::escape {text} {
    set text [string map {& &amp; < &lt; > &gt; \" &quot;} $text]

    # Characters past ASCII become references, to keep the file independent
    # of the system encoding. Control characters are not allowed in XML.
    set escaped ""
    foreach char [split $text ""] {
        scan $char %c code
        if {$code > 126} {
            append escaped "&#$code;"
        } elseif {$code < 32 && $code != 9} {
            append escaped " "
        } else {
            append escaped $char
        }
    }
    return $escaped
}

# Legend in the corner of the frame that covers the fewest data points.
proc ::ketsi::plot::legend {series spots} {
    variable frame
    lassign $frame left top right bottom
    set longest 0
    foreach entry $series {
        set longest [expr {max($longest, [string length [dict get $entry label]])}]
    }
    set boxwidth [expr {46 + 7 * $longest}]
    set boxheight [expr {10 + 18 * [llength $series]}]

    set best {}
    foreach corner {{1 0} {0 0} {1 1} {0 1}} {
        lassign $corner east south
        set x [expr {$east ? $right - 10 - $boxwidth : $left + 10}]
        set y [expr {$south ? $bottom - 10 - $boxheight : $top + 10}]
        set covered 0
        foreach {px py} $spots {
            if {$px >= $x && $px <= $x + $boxwidth && $py >= $y && $py <= $y + $boxheight} {
                incr covered
            }
        }
        if {$best eq "" || $covered < [lindex $best 0]} {
            set best [list $covered $x $y]
        }
    }
    lassign $best covered x y

    set lines {}
    lappend lines "<rect x=\"$x\" y=\"$y\" width=\"$boxwidth\" height=\"$boxheight\" fill=\"white\" fill-opacity=\"0.9\" stroke=\"#999999\" stroke-width=\"1\"/>"
    set row [expr {$y + 14}]
    foreach entry $series {
        set colour [escape [dict get $entry colour]]
        if {[dict get $entry style] eq "line"} {
            lappend lines "<line x1=\"[expr {$x + 8}]\" y1=\"$row\" x2=\"[expr {$x + 32}]\" y2=\"$row\" stroke=\"$colour\" stroke-width=\"1.5\"/>"
        } else {
            lappend lines "<circle cx=\"[expr {$x + 20}]\" cy=\"$row\" r=\"3\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.2\"/>"
        }
        lappend lines "<text x=\"[expr {$x + 38}]\" y=\"[expr {$row + 4}]\" font-size=\"12\">[escape [dict get $entry label]]</text>"
        incr row 18
    }
    return $lines
}

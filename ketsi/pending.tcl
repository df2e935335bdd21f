# ketsi pending: the project's own rows for held-out model points that miss

namespace eval ::ketsi::pending {
    variable prefix ketsi:model
    variable column 40
    variable reason_form {^gm/ID ([+-](?:0|[1-9][0-9]*)\.[0-9]) %, I_D ([+-](?:0|[1-9][0-9]*)\.[0-9]) %$}

    # slope table: a device point, or the PTAT pair; a slope that is not judged reads '-'
    variable slope_prefix ketsi:slope
    variable slope_figure {[+-](?:0|[1-9][0-9]*)\.[0-9]}
    variable slope_names {dv cold hot}

    # gate-current table: the error of I_G at a held-out point
    variable gate_prefix ketsi:gate
}

# Rows of the project's own list under one prefix, as {point reason line}. A wildcard in any
# ketsi row fails, as does a row without a point or a point listed twice.
proc ::ketsi::pending::rows {path prefix} {
    if {![file isfile $path]} {
        ::ketsi::fail "no pending list $path"
    }
    if {[catch {::ketsi::read_text $path} text]} {
        ::ketsi::fail "cannot read pending list $path: $text"
    }

    set found {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match ketsi:* $key]} {
            continue
        }
        if {[regexp {[][*?]} $key]} {
            ::ketsi::fail "$path line $number: wildcards are not allowed in the project's own rows ('$key'); list every point by its name"
        }
        if {$key ne $prefix && ![string match $prefix:* $key]} {
            continue
        }

        set point [string range $key [string length $prefix:] end]
        if {$point eq ""} {
            ::ketsi::fail "$path line $number: row '$key' names no point"
        }
        if {[dict exists $lines $point]} {
            ::ketsi::fail "$path line $number: $point is listed twice (first on line [dict get $lines $point])"
        }
        dict set lines $point $number
        lappend found [list $point $reason $number]
    }
    return $found
}

proc ::ketsi::pending::read {path} {
    variable prefix
    variable reason_form
    set listed {}
    foreach row [rows $path $prefix] {
        lassign $row point reason number
        if {![regexp $reason_form $reason -> gmid id]} {
            ::ketsi::fail "$path line $number: reason of $prefix:$point is not 'gm/ID +x.x %, I_D +x.x %' but '$reason'"
        }
        set gmid [expr {double($gmid)}]
        set id [expr {double($id)}]
        dict set listed $point [dict create gmid $gmid id $id \
            worst [expr {max(abs($gmid), abs($id))}] line $number]
    }
    return $listed
}

# Slope rows: 'dV_GS +x.x mV, cold slope +x.x %, hot slope +x.x %' for a device point and
# 'n phi_t ln K +x.x %' for the pair. Each figure is read into its own key.
proc ::ketsi::pending::read_slope {path} {
    variable slope_prefix
    variable slope_figure
    set figure $slope_figure
    set device "^dV_GS ($figure) mV, cold slope (?:($figure) %|-), hot slope (?:($figure) %|-)\$"
    set pair "^n phi_t ln K ($figure) %\$"
    set listed {}
    foreach row [rows $path $slope_prefix] {
        lassign $row point reason number
        if {[regexp $device $reason -> dv cold hot]} {
            set figures [dict create dv [expr {double($dv)}]]
            foreach name {cold hot} value [list $cold $hot] {
                if {$value ne ""} {
                    dict set figures $name [expr {double($value)}]
                }
            }
        } elseif {[regexp $pair $reason -> ratio]} {
            set figures [dict create pair [expr {double($ratio)}]]
        } else {
            ::ketsi::fail "$path line $number: reason of $slope_prefix:$point is not 'dV_GS +x.x mV, cold slope +x.x %, hot slope +x.x %' nor 'n phi_t ln K +x.x %' but '$reason'"
        }
        dict set figures line $number
        dict set listed $point $figures
    }
    return $listed
}

proc ::ketsi::pending::judge {listed results {limit 15.0}} {
    if {![string is double -strict $limit] || $limit < 0} {
        ::ketsi::fail "limit of the model proof must be a percentage, not '$limit'"
    }

    set landed {}
    set misses {}
    set findings {}
    foreach point [lsort -unique [concat [dict keys $listed] [dict keys $results]]] {
        if {![dict exists $results $point]} {
            lappend findings "$point is listed but is not a held-out point"
            continue
        }

        set gmid [dict get $results $point gmid]
        set id [dict get $results $point id]
        foreach value [list $gmid $id] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                ::ketsi::fail "error of held-out point $point is '$value', which is not a number"
            }
        }
        set worst [expr {max(abs($gmid), abs($id))}]
        set figures [format {gm/ID %+.1f %%, I_D %+.1f %%} $gmid $id]

        if {$worst <= $limit} {
            lappend landed $point
            if {[dict exists $listed $point]} {
                lappend findings "$point now lands with $figures; remove its row"
            }
            continue
        }

        lappend misses $point
        if {![dict exists $listed $point]} {
            lappend findings "unlisted miss $point: $figures; list it as: [row $point $gmid $id]"
            continue
        }

        # Round the way row writes the figures, so that a row written from
        # these results is read back as exactly as large.
        set recorded [dict get $listed $point worst]
        set rounded [format %.1f $worst]
        if {$rounded > $recorded} {
            lappend findings [format {%s has grown from %.1f %% to %s %%} $point $recorded $rounded]
        }
    }
    dict create landed $landed misses $misses findings $findings
}

proc ::ketsi::pending::row {point gmid id} {
    variable prefix
    variable column
    if {$point eq "" || [regexp {[][*?\s]} $point]} {
        ::ketsi::fail "'$point' is not a name for a held-out point"
    }
    foreach value [list $gmid $id] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            ::ketsi::fail "error of held-out point $point is '$value', which is not a number"
        }
    }
    format "%-${column}s %s" $prefix:$point [format {gm/ID %+.1f %%, I_D %+.1f %%} $gmid $id]
}

# Slope results against their rows. results maps a point to its figures (dv in mV, cold and
# hot in %, or pair in %), and limits gives the bound of each. A figure past its bound is a
# miss. A listed point fails when it lands, when it is not a point, and when any of its figures
# has grown past the record, compared after the rounding that slope_row writes.
proc ::ketsi::pending::judge_slope {listed results limits} {
    set landed {}
    set misses {}
    set findings {}
    foreach point [lsort -unique [concat [dict keys $listed] [dict keys $results]]] {
        if {![dict exists $results $point]} {
            lappend findings "$point is listed but is not a point of the slope table"
            continue
        }
        set figures [dict get $results $point]
        set miss 0
        dict for {name value} $figures {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                ::ketsi::fail "figure $name of slope point $point is '$value', which is not a number"
            }
            if {abs($value) > [dict get $limits $name]} {
                set miss 1
            }
        }
        set text [slope_reason $figures]
        if {!$miss} {
            lappend landed $point
            if {[dict exists $listed $point]} {
                lappend findings "$point now lands with $text; remove its row"
            }
            continue
        }

        lappend misses $point
        if {![dict exists $listed $point]} {
            lappend findings "unlisted miss $point: $text; list it as: [slope_row $point $figures]"
            continue
        }
        set recorded [dict get $listed $point]
        dict for {name value} $figures {
            set rounded [format %.1f [expr {abs($value)}]]
            if {![dict exists $recorded $name]} {
                if {abs($value) > [dict get $limits $name]} {
                    lappend findings "$point misses on a figure its row does not hold ($name $rounded)"
                }
            } elseif {$rounded > abs([dict get $recorded $name])} {
                lappend findings [format {%s has grown in %s from %.1f to %s} $point $name \
                    [expr {abs([dict get $recorded $name])}] $rounded]
            }
        }
    }
    dict create landed $landed misses $misses findings $findings
}

proc ::ketsi::pending::slope_reason {figures} {
    if {[dict exists $figures pair]} {
        return [format {n phi_t ln K %+.1f %%} [dict get $figures pair]]
    }
    set parts [list [format {dV_GS %+.1f mV} [dict get $figures dv]]]
    foreach name {cold hot} {
        lappend parts [expr {[dict exists $figures $name] ? [format "$name slope %+.1f %%" [dict get $figures $name]] : "$name slope -"}]
    }
    join $parts {, }
}

proc ::ketsi::pending::slope_row {point figures} {
    variable slope_prefix
    variable column
    if {$point eq "" || [regexp {[][*?\s]} $point]} {
        ::ketsi::fail "'$point' is not a name for a slope point"
    }
    format "%-${column}s %s" $slope_prefix:$point [slope_reason $figures]
}

# Rows that a command prints against the project's pending list: each must stand there with
# exactly its reason, and a listed row of the command's own that it no longer prints must go.
# owned is a command prefix that takes a key and says whether the command owns it; noun names
# a row in the findings and source what prints them. Returns the findings, empty when the two
# agree.
proc ::ketsi::pending::compare {path owned rows noun source} {
    if {![file isfile $path]} {
        ::ketsi::fail "no pending list $path"
    }
    set listed [dict create]
    set number 0
    foreach line [split [::ketsi::read_text $path] \n] {
        incr number
        if {![regexp {^(\S+)\s*(.*)$} [string trim $line] -> key reason]} continue
        if {![{*}$owned $key]} continue
        if {[regexp {[][*?]} $key]} {
            ::ketsi::fail "$path line $number: wildcards are not allowed in the project's own rows ('$key')"
        }
        if {[dict exists $listed $key]} {
            ::ketsi::fail "$path line $number: $key is listed twice"
        }
        dict set listed $key $reason
    }
    set findings {}
    set wanted [dict create]
    foreach line $rows {
        regexp {^(\S+)\s+(.*)$} $line -> key reason
        dict set wanted $key $reason
        if {![dict exists $listed $key]} {
            lappend findings "unlisted $noun; list it as: $line"
        } elseif {[dict get $listed $key] ne $reason} {
            lappend findings "$key reads '[dict get $listed $key]' in $path, but the $source gives '$reason'"
        }
    }
    dict for {key reason} $listed {
        if {![dict exists $wanted $key]} {
            lappend findings "$key is listed in $path but is no longer a $noun; remove its row"
        }
    }
    return $findings
}

# Gate rows: 'I_G +x.x %'
proc ::ketsi::pending::read_gate {path} {
    variable gate_prefix
    variable slope_figure
    set listed {}
    foreach row [rows $path $gate_prefix] {
        lassign $row point reason number
        if {![regexp "^I_G ($slope_figure) %\$" $reason -> error]} {
            ::ketsi::fail "$path line $number: reason of $gate_prefix:$point is not 'I_G +x.x %' but '$reason'"
        }
        dict set listed $point [dict create error [expr {double($error)}] line $number]
    }
    return $listed
}

proc ::ketsi::pending::gate_row {point error} {
    variable gate_prefix
    variable column
    if {$point eq "" || [regexp {[][*?\s]} $point]} {
        ::ketsi::fail "'$point' is not a name for a gate-current point"
    }
    if {![string is double -strict $error] || [regexp -nocase {nan|inf} $error]} {
        ::ketsi::fail "error of gate-current point $point is '$error', which is not a number"
    }
    format "%-*s %s" $column $gate_prefix:$point [format {I_G %+.1f %%} $error]
}

# Gate points under the rules of the model rows: a miss must be listed, a listed point
# must not grow past its recorded error and must not land
proc ::ketsi::pending::judge_gate {listed results limit} {
    set landed {}
    set misses {}
    set findings {}
    foreach point [lsort -unique [concat [dict keys $listed] [dict keys $results]]] {
        if {![dict exists $results $point]} {
            lappend findings "$point is listed but is not a judged gate-current point"
            continue
        }
        set error [dict get $results $point]
        if {![string is double -strict $error] || [regexp -nocase {nan|inf} $error]} {
            ::ketsi::fail "error of gate-current point $point is '$error', which is not a number"
        }
        if {abs($error) <= $limit} {
            lappend landed $point
            if {[dict exists $listed $point]} {
                lappend findings [format {%s now lands with I_G %+.1f %%; remove its row} $point $error]
            }
            continue
        }
        lappend misses $point
        if {![dict exists $listed $point]} {
            lappend findings "unlisted miss $point; list it as: [gate_row $point $error]"
            continue
        }
        set recorded [expr {abs([dict get $listed $point error])}]
        set rounded [format %.1f [expr {abs($error)}]]
        if {$rounded > $recorded} {
            lappend findings [format {%s has grown from %.1f %% to %s %%} $point $recorded $rounded]
        }
    }
    dict create landed $landed misses $misses findings $findings
}

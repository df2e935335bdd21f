# ketsi pending: the project's own rows for held-out model points that miss

namespace eval ::ketsi::pending {
    variable prefix ketsi:model
    variable column 40
    variable reason_form {^gm/ID ([+-](?:0|[1-9][0-9]*)\.[0-9]) %, I_D ([+-](?:0|[1-9][0-9]*)\.[0-9]) %$}
}

proc ::ketsi::pending::read {path} {
    variable prefix
    variable reason_form
    if {![file isfile $path]} {
        ::ketsi::fail "no pending list $path"
    }
    if {[catch {::ketsi::read_text $path} text]} {
        ::ketsi::fail "cannot read pending list $path: $text"
    }

    set listed {}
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
        if {![regexp $reason_form $reason -> gmid id]} {
            ::ketsi::fail "$path line $number: reason of $key is not 'gm/ID +x.x %, I_D +x.x %' but '$reason'"
        }
        if {[dict exists $listed $point]} {
            ::ketsi::fail "$path line $number: $point is listed twice (first on line [dict get $listed $point line])"
        }
        set gmid [expr {double($gmid)}]
        set id [expr {double($id)}]
        dict set listed $point [dict create gmid $gmid id $id \
            worst [expr {max(abs($gmid), abs($id))}] line $number]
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

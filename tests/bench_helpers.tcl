# Helpers of the bench suites, which set ::figures before they call bench

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    ketsi-[file rootname [file tail $argv0]]-[pid]]
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set runs 0

# cells whose copy in the bench deck gives way to the stand-in
set dropped {}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc standIn {name} {
    readText [file join $::cases $name.spice]
}

proc benchLines {bench} {
    lrange [split [readText [file join $::root build bench $bench.spice]] \n] 1 end
}

# bench body without its control block
proc circuitLines {lines} {
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc} $line]} {
            set inside 0
        } elseif {!$inside && ![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    return $kept
}

# bench body without xschem's copy of a cell, as signoff drops it
proc withoutCell {lines cell} {
    set kept {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {!$inside} {
            lappend kept $line
        }
    }
    return $kept
}

# deck assembly
proc assemble {title cell body options} {
    set options [dict merge {-vdd 1.2 -temp 27 -kit {} -params {}} $options]
    set lines [list "* $title" ".param vdd=[dict get $options -vdd]" ".temp [dict get $options -temp]"]
    if {[llength [dict get $options -kit]]} {
        lassign [dict get $options -kit] process resistor
        lappend lines ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$resistor"
    }
    lappend lines {*}[split [string trimright $cell \n] \n]

    # ngspice keeps the last .param of a name, so the overrides go just before .end,
    # after the deck's own defaults and the stand-in's
    set overrides {}
    dict for {name value} [dict get $options -params] {
        lappend overrides ".param $name=$value"
    }
    set ends [lsearch -all -regexp -nocase $body {^\s*\.end\s*$}]
    if {[llength $ends]} {
        set body [linsert $body [lindex $ends end] {*}$overrides]
    } else {
        lappend body {*}$overrides .end
    }
    lappend lines {*}$body
    return [join $lines \n]\n
}

# one ngspice run in a fresh folder, on one thread
proc simulate {deck kit} {
    global env
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts -nonewline $channel $deck
    close $channel

    set init {}
    if {$kit} {
        set init [readText [file join $::pdkRoot ihp-sg13g2 libs.tech ngspice .spiceinit]]
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$init\nset num_threads=1"
    close $channel

    set saved [array get env PDK*]
    set threads [array get env OMP_NUM_THREADS]
    if {$kit} {
        set env(PDK) ihp-sg13g2
        set env(PDK_ROOT) $::pdkRoot
    }
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec timeout 120 ngspice -b deck.spice 2>@1} log options]
    } finally {
        cd $here
        unset -nocomplain env(PDK) env(PDK_ROOT) env(OMP_NUM_THREADS)
        array set env $saved
        array set env $threads
    }

    set problems {}
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend problems "ngspice exited with status [lindex $code 2]"
        } else {
            lappend problems "ngspice did not finish ([lrange $code 0 2])"
        }
    }
    return [list $log $problems]
}

# figures of a run, or an error naming what went wrong
proc figuresOf {log problems names} {
    set found {}
    set garbled {}
    foreach line [split $log \n] {
        if {[regexp {Error|error:} $line]} {
            lappend problems "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }

        # Tcl reads nan and inf as doubles, so they are refused by name.
        if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            dict set found $name $value
            dict unset garbled $name
        } else {
            dict set garbled $name $value
            dict unset found $name
        }
    }
    foreach name $names {
        if {[dict exists $garbled $name]} {
            lappend problems "figure $name is not a number: [dict get $garbled $name]"
        } elseif {![dict exists $found $name]} {
            lappend problems "no figure $name"
        }
    }
    if {[llength $problems]} {
        error "failed run: [join $problems {; }]"
    }
    return [dict filter $found script {name value} {expr {$name in $names}}]
}

proc bench {bench cell args} {
    set body [benchLines $bench]
    foreach name $::dropped {
        set body [withoutCell $body $name]
    }
    set deck [assemble "$bench on a test cell" $cell $body $args]
    set kit [expr {[dict exists $args -kit] && [llength [dict get $args -kit]]}]
    lassign [simulate $deck $kit] log problems
    figuresOf $log $problems [dict get $::figures $bench]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc phit {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# a 0 V source in the drain of each device, named Vprobe_DEVICE inside the cell
proc drainProbes {netlist devices} {
    set probes {}
    foreach device $devices {
        if {![regexp -line -nocase "^X$device\\s+(\\S+)" $netlist -> drain]} {
            error "netlist has no X$device"
        }
        regsub -line -nocase "^(X$device\\s+)\\S+" $netlist "\\1${device}_drain" netlist
        append probes "Vprobe_$device $drain ${device}_drain 0\n"
    }
    regsub -line -nocase {^\.ends} $netlist "$probes.ends" netlist
    return $netlist
}

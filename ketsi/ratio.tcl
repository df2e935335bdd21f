# ketsi ratio: the summing ratio b/a solved on sum_temp's loop currents beside ketsi's own

namespace eval ::ketsi::ratio {
    # a model ratio further than this from the simulated one is a miss
    variable limit 0.03

    variable words {locked "tt, ss_cold, ff_hot" nine "all nine corners"}
}

# Loop currents of checked tables (a dict of corner and table) in the form that the summing
# solver takes: corner, then {ptat {I...} ctat {I...}}
proc ::ketsi::ratio::currents {tables} {
    dict map {corner table} $tables {
        dict create ptat [dict get $table ip] ctat [dict get $table ic]
    }
}

# The least-drift b/a over some corners: {ratio drift corner}, with the worst drift and its corner
proc ::ketsi::ratio::solve {currents corners} {
    set chosen [dict filter $currents script {corner lists} {expr {$corner in $corners}}]
    foreach corner $corners {
        if {![dict exists $chosen $corner]} {
            ::ketsi::fail "no loop currents at $corner"
        }
    }
    set share [::ketsi::size::summing::solve $chosen]
    lassign [::ketsi::size::summing::ratios $chosen $share] a b
    lassign [::ketsi::size::summing::worst_drift $chosen $a $b] corner drift
    list [expr {$b / $a}] $drift $corner
}

# Worst drift of a given b/a over some corners: {drift corner}
proc ::ketsi::ratio::drift {currents ratio corners} {
    lassign [::ketsi::size::summing::worst_drift $currents 1.0 $ratio $corners] corner drift
    list $drift $corner
}

# The tables of every corner from a folder, CORNER.txt with its log CORNER.log.txt, each
# checked; fails with every fault of every corner
proc ::ketsi::ratio::read_tables {folder} {
    set tables [dict create]
    set found {}
    foreach corner [dict keys $::ketsi::size::corners] {
        set table [file join $folder $corner.txt]
        if {[catch {::ketsi::bench::checked_table $table [file join $folder $corner.log.txt]} result options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "KETSI"} {
                return -options $options $result
            }
            lappend found "$corner: [join [split $result \n] "\n$corner: "]"
        } else {
            dict set tables $corner $result
        }
    }
    if {[llength $found]} {
        ::ketsi::fail "sum_temp's tables in $folder fail their checks:\n[join $found \n]"
    }
    return $tables
}

# The comparison: simulated and model ratios over the locked corners and over all, with the
# drift of each on the simulated currents, and the miss rows
proc ::ketsi::ratio::compare {currents model_ratio} {
    variable limit
    set sets [list locked $::ketsi::size::locked nine [dict keys $::ketsi::size::corners]]
    set result [dict create model $model_ratio]
    foreach {name corners} $sets {
        lassign [solve $currents $corners] ratio drift corner
        lassign [drift $currents $model_ratio $corners] model_drift model_corner
        set error [expr {$model_ratio / $ratio - 1.0}]
        dict set result $name [dict create ratio $ratio drift $drift corner $corner \
            model_drift $model_drift model_corner $model_corner error $error miss [expr {abs($error) > $limit}]]
    }
    return $result
}

# The pending rows of a comparison, one for each set of corners whose ratio misses
proc ::ketsi::ratio::rows {result} {
    variable limit
    variable words
    set rows {}
    foreach name {locked nine} {
        dict with result $name {}
        if {$miss} {
            lappend rows [format "%-40s b/a %.4f on ketsi's model against %.4f on sum_temp's loop currents over %s (%+.1f %%, limit %.0f %%); %.0f against %.0f ppm/C worst" \
                ketsi:miss:ratio_$name [dict get $result model] $ratio [dict get $words $name] [expr {100.0 * $error}] \
                [expr {100.0 * $limit}] $model_drift $drift]
        }
    }
    return $rows
}

proc ::ketsi::ratio::lines {result} {
    variable limit
    variable words
    set lines [list [format "%-36s %8s   %s" "b/a of a I_P + b I_C" b/a "worst box drift on sum_temp's loop currents"]]
    foreach name {locked nine} {
        dict with result $name {}
        lappend lines [format "%-36s %8.4f   %.0f ppm/C at %s" "sum_temp, [dict get $words $name]" \
            $ratio $drift $corner]
        lappend lines [format "%-36s %8.4f   %.0f ppm/C at %s (%+.1f %% from sum_temp's)" \
            "ketsi's model, [dict get $words $name]" [dict get $result model] $model_drift $model_corner \
            [expr {100.0 * $error}]]
    }
    set rows [rows $result]
    lappend lines ""
    if {[llength $rows]} {
        lappend lines "misses ([llength $rows]), each a row of signoff/pending:" {*}$rows
    } else {
        lappend lines "misses: none, the model's b/a lies within [expr {round(100 * $limit)}] % of sum_temp's"
    }
    return $lines
}

# The miss rows against the project's pending list: each must stand there with exactly its
# reason, and a listed ketsi:miss:ratio_ row that no longer misses must go. Returns the
# findings, empty when the two agree.
proc ::ketsi::ratio::compare_pending {path rows} {
    ::ketsi::pending::compare $path {string match ketsi:miss:ratio_*} $rows miss ratio
}

proc ::ketsi::ratio::Revision {} {
    set commit [exec git rev-parse --short HEAD]
    set dirty [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
    return $commit$dirty
}

# ketsi ratio --tables DIR: the tables checked, the ratios solved and compared. With --pending
# the misses must stand in the pending list; with --keep, each checked table and log is copied
# into a folder with a first line that names this command.
proc ::ketsi::ratio::command {args} {
    set options [::ketsi::options ratio {--tables {} --model model/sg13g2.tcl --sizing design/iref/sizing.tcl
        --keep {} --pending {}} $args]
    set folder [dict get $options --tables]
    if {$folder eq ""} {
        ::ketsi::fail "ratio needs --tables DIR, with CORNER.txt and CORNER.log.txt of sum_temp at each corner"
    }
    set tables [read_tables $folder]
    set currents [currents $tables]

    set model [::ketsi::params::load [dict get $options --model]]
    set sizing [::ketsi::size::read_sizing [dict get $options --sizing]]
    set summing [::ketsi::size::summing::result $model [::ketsi::size::ptat::given $sizing] \
        [::ketsi::size::ctat::given $sizing]]
    if {![dict get $summing solved]} {
        ::ketsi::fail "ketsi's model gives no summing ratio for [dict get $options --sizing]"
    }
    set result [compare $currents [expr {[dict get $summing b] / [dict get $summing a]}]]
    puts [join [lines $result] \n]
    if {[dict get $options --pending] ne ""} {
        set findings [compare_pending [dict get $options --pending] [rows $result]]
        if {[llength $findings]} {
            ::ketsi::fail "the ratio's misses and [dict get $options --pending] differ:\n[join $findings \n]"
        }
        puts "ratio: every miss stands in [dict get $options --pending] with its figures"
    }

    set keep [dict get $options --keep]
    if {$keep ne ""} {
        file mkdir $keep
        set line "# kept by ketsi ratio [join $args { }] at commit [Revision], from $folder"
        foreach corner [dict keys $tables] {
            foreach suffix {.txt .log.txt} {
                set text [::ketsi::read_text [file join $folder $corner$suffix]]
                ::ketsi::write_text [file join $keep $corner$suffix] "$line/$corner$suffix\n$text"
            }
        }
        puts "ratio: kept the tables and logs in $keep"
    }
}

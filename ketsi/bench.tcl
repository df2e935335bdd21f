# ketsi bench: sum_temp from ketsi's nodesets, the checks of its log and table, and the ratio on its tables

namespace eval ::ketsi::bench {
    # Nets of sum_temp that no source holds, each with the cell and node that ketsi solves.
    # VDD, HALF and the two IOUT nets are held by sources.
    variable nets {
        PG       {ptat PG}
        VCP      {ptat VCP}
        VCN      {ptat VCN}
        RPT      {ptat RPT}
        xptat.NG {ptat NG}
        xptat.N2 {ptat N2}
        xptat.X6 {ptat X6}
        xptat.P3 {ptat P3}
        xptat.P5 {ptat P5}
        xptat.P7 {ptat P7}
        xptat.SU {ptat SU}
        PGC      {ctat PGC}
        RCT      {ctat RCT}
        SD       {ctat SD}
        xctat.SU {ctat SU}
    }

    # Series stacks with a common gate, whose inner nets ketsi solves unit by unit: cell,
    # device, unit W and L, gate, source end, drain end, inner nets from the source end.
    # Without the nets of the pull-up stacks the operating point at tt still needed gmin
    # stepping, which failed.
    variable stacks {
        {ptat pmos ptat_pu_w ptat_pu_l VCN VDD SU  {S1 S2 S3 S4 S5 S6 S7}}
        {ptat nmos ptat_b_w  ptat_b_l  VCN RPT VCN {N5_3 N5_2 N5_1}}
        {ptat pmos ptat_pb_w ptat_pb_l VCP VDD VCP {P6_1 P6_2 P6_3}}
        {ptat nmos ptat_n_w  ptat_n_l  NG  VSS X6  {N6_4 N6_3 N6_2 N6_1}}
        {ptat nmos ptat_su_w ptat_su_l SU  VSS PG  {T1_3 T1_2 T1_1}}
        {ptat nmos ptat_su_w ptat_su_l SU  VSS VCP {T2_3 T2_2 T2_1}}
        {ctat pmos ctat_pu_w ctat_pu_l SD  VDD SU  {S1 S2 S3 S4 S5 S6 S7}}
        {ctat nmos ctat_cs_w ctat_cs_l SD  VSS PGC {N1_3 N1_2 N1_1}}
    }

    # Lines of an ngspice 45 log that void its operating point, each with the fault it shows.
    # The first three are the ones that R4.1 and R5.4 saw.
    variable faults {
        {gmin stepping failed}           "failed gmin stepping"
        {source stepping failed}         "failed source stepping"
        {Transient op}                   "fallback to a transient operating point"
        {simulation(s) aborted}          "aborted simulation"
        {iteration limit reached}        "iteration limit"
        {Too many iterations}            "iteration limit"
        {Matrix is SINGULAR}             "singular matrix"
    }

    # The table that sum_temp writes with wrdata, and its columns. The loop currents are MP4 of
    # iref_ptat and MP3 of iref_ctat, the outputs those of Vpout and Vcout, gm_mns that of the
    # sensing device.
    variable table sum_temp_table.txt
    variable columns {temp-sweep ip ic iout_p iout_c v_rct v_rpt gm_mns}

    # Largest change of a column's step from one 5 C step to the next, as fractions of the
    # values. A running loop moves smoothly, so its steps change slowly even where they are
    # steep, while a wrong operating point at one temperature makes a kink. The reason for the
    # figure is given in doc/iref_ctat.md.
    variable jumps {
        ip     0.02
        iout_p 0.02
        v_rpt  0.02
        ic     0.02
        iout_c 0.02
        v_rct  0.02
        gm_mns 0.02
    }
}

# Nodesets

# ketsi's voltage on each net of sum_temp at one corner, at the temperature where the sweep
# starts: a dict of net and volts
proc ::ketsi::bench::nodesets {model sizing corner} {
    variable nets
    set temp [lindex [::ketsi::size::summing::temperatures] 0]
    set points [dict create]
    foreach cell {ptat ctat} {
        set given [::ketsi::size::${cell}::given $sizing]
        set point [::ketsi::size::${cell}::operate $model $given $corner {} {} $temp]
        if {![dict get $point running]} {
            ::ketsi::fail "ketsi finds no running point of the [string toupper $cell] loop at $corner, $temp C, so it has no nodeset there"
        }
        dict set points $cell $point
    }
    set values [dict create]
    dict for {net source} $nets {
        lassign $source cell node
        dict set values $net [dict get $points $cell $node]
    }

    variable stacks
    set context [::ketsi::size::context $model $corner {} $temp]
    foreach stack $stacks {
        lassign $stack cell kind width length gate source drain inner
        set point [dict merge [dict get $points $cell] [dict create VDD [dict get $context vdd] VSS 0.0]]
        set inside [Stack $context $kind [dict get $sizing $width] [dict get $sizing $length] \
            [dict get $point $gate] [dict get $point $source] [dict get $point $drain] [llength $inner]]
        foreach net $inner volts $inside {
            dict set values x$cell.$net $volts
        }
    }
    return $values
}

# Inner nets of a stack of count + 1 units from the source end. Each unit carries the same
# current, so the current is solved for where the chain of units, each solved from its source,
# meets the drain end. ketsi's sizers take a stack as one device of count + 1 times the length,
# which gives the first guess; that is far off for a stack that is off, such as the PTAT
# injectors, whose top unit sees nearly all of the drain voltage.
proc ::ketsi::bench::Stack {context kind w l gate source drain count} {
    variable chain
    set device [set ::ketsi::size::$kind]
    set guess [::ketsi::size::Current $context $device $w $l [expr {-($count + 1)}] $gate $drain $source]
    set x [expr {log(max($guess, 1e-30))}]
    set command [list ::ketsi::bench::Chain $context $device $w $l $gate $source $drain $count @]
    set x [::ketsi::size::Solve $command [expr {$x - 15.0}] [expr {$x + 5.0}] 1.0 $x]
    Chain $context $device $w $l $gate $source $drain $count $x
    return $chain
}

# One chain of a stack at the current exp(x): the inner nets go into chain, and the result is
# the current of the top unit over exp(x)
proc ::ketsi::bench::Chain {context device w l gate source drain count x} {
    variable chain
    set current [expr {exp($x)}]

    # the model is fitted up to 0.6 V from source to bulk, so no inner net goes further
    set rail [expr {$device eq $::ketsi::size::pmos ? [dict get $context vdd] : 0.0}]
    set low [expr {max(min($source, $drain), $rail - 0.6)}]
    set high [expr {min(max($source, $drain), $rail + 0.6)}]
    set chain {}
    set previous $source
    for {set k 0} {$k < $count} {incr k} {
        set range [expr {$source < $drain ? [list $previous $high] : [list $low $previous]}]
        set previous [::ketsi::size::Solve [list ::ketsi::size::Current $context $device $w $l 1 $gate @ $previous] \
            {*}$range $current]
        lappend chain $previous
    }
    set top [::ketsi::size::Current $context $device $w $l 1 $gate $drain $previous]
    expr {max($top, 1e-30) / $current}
}

# Text of one corner's nodeset file
proc ::ketsi::bench::nodeset_text {command corner values} {
    set spec [dict get $::ketsi::size::corners $corner]
    set temp [lindex [::ketsi::size::summing::temperatures] 0]
    set lines [list "* written by $command" \
        [format "* ketsi's node voltages at %s (%s, %s, %g V) and %g C, where sum_temp's sweep starts" \
            $corner [dict get $spec mos] [dict get $spec res] [dict get $spec vdd] $temp]]
    dict for {net volts} $values {
        lappend lines [format ".nodeset v(%s)=%.4f" $net $volts]
    }
    join $lines \n
}

# ketsi nodeset iref: one file a corner, CORNER.spice in the output folder
proc ::ketsi::bench::nodeset_command {args} {
    set arguments [lassign $args block]
    if {$block ne "iref"} {
        ::ketsi::fail "nodeset knows only 'iref', not '$block'"
    }
    set options [::ketsi::options "nodeset iref" {--model model/sg13g2.tcl --sizing design/iref/sizing.tcl
        --out build/sizing/nodeset} $arguments]
    set model [::ketsi::params::load [dict get $options --model]]
    set sizing [::ketsi::size::read_sizing [dict get $options --sizing]]
    set out [dict get $options --out]
    file mkdir $out
    set command "ketsi nodeset iref --model [dict get $options --model] --sizing [dict get $options --sizing] --out $out"
    foreach corner [dict keys $::ketsi::size::corners] {
        set text [nodeset_text $command $corner [nodesets $model $sizing $corner]]
        ::ketsi::write_text [file join $out $corner.spice] $text\n
    }
    puts "nodeset: wrote [dict size $::ketsi::size::corners] corners into $out"
}

# Checks of a run

# Faults of an ngspice log, as a list of lines; empty for a clean log. A log that is missing,
# empty or unreadable, or that never reports the rows of its analysis, is a fault.
proc ::ketsi::bench::log_faults {path} {
    variable faults
    if {![file isfile $path]} {
        return [list "no log $path"]
    }
    if {[catch {::ketsi::read_text $path} text]} {
        return [list "log $path cannot be read: $text"]
    }
    if {[string trim $text] eq ""} {
        return [list "log $path is empty"]
    }
    set found {}
    set number 0
    set rows 0
    foreach line [split $text \n] {
        incr number
        foreach {pattern fault} $faults {
            if {[string first [string tolower $pattern] [string tolower $line]] >= 0} {
                lappend found "log $path line $number, $fault: [string trim $line]"
            }
        }
        if {[regexp {^\s*Error\M|\merror:} $line]} {
            lappend found "log $path line $number, ngspice error: [string trim $line]"
        }
        if {[regexp {^No\. of Data Rows : (\d+)\s*$} $line -> count] && $count > 0} {
            incr rows
        }
    }
    if {!$rows} {
        lappend found "log $path reports no rows of an analysis"
    }
    return $found
}

# A swept table, as a dict of column and values. Leading lines that begin with # are skipped;
# then a header with exactly the given columns, and one row a step of the sweep, each value a
# finite number above zero (the temperature aside). Anything else fails.
proc ::ketsi::bench::read_table {path {columns {}}} {
    if {$columns eq ""} {
        set columns $::ketsi::bench::columns
    }
    if {![file isfile $path]} {
        ::ketsi::fail "no table $path"
    }
    if {[catch {::ketsi::read_text $path} text]} {
        ::ketsi::fail "table $path cannot be read: $text"
    }
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    while {[llength $lines] && [string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    if {![llength $lines] || [lindex $lines 0] eq ""} {
        ::ketsi::fail "table $path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        ::ketsi::fail "table $path has the columns '$header', not '$columns'"
    }

    set temps [::ketsi::size::summing::temperatures]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != [llength $temps]} {
        ::ketsi::fail "table $path has [llength $rows] rows, not the [llength $temps] steps from [lindex $temps 0] to [lindex $temps end] C"
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    foreach row $rows temp $temps {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $columns]} {
            ::ketsi::fail "table $path: row '$row' has [llength $values] values, not [llength $columns]"
        }
        foreach name $columns value $values {
            # Tcl reads nan and inf as doubles, so they are refused by name.
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                ::ketsi::fail "table $path: $name is not a number in row '$row'"
            }
            if {$name ne [lindex $columns 0] && $value <= 0} {
                ::ketsi::fail "table $path: $name is $value at [lindex $values 0] C, not above zero"
            }
            dict lappend table $name $value
        }
        if {abs([lindex $values 0] - $temp) > 1e-6} {
            ::ketsi::fail "table $path: row at [lindex $values 0] C where the sweep has $temp C"
        }
    }
    return $table
}

# Jumps of a table between neighbouring steps beyond each column's bound, as a list of lines
proc ::ketsi::bench::jump_faults {table {bounds {}}} {
    if {$bounds eq ""} {
        set bounds $::ketsi::bench::jumps
    }
    set temps [dict get $table [lindex [dict keys $table] 0]]
    set found {}
    dict for {name bound} $bounds {
        if {![dict exists $table $name]} {
            lappend found "the table has no column $name"
            continue
        }
        set values [dict get $table $name]
        set steps {}
        for {set k 1} {$k < [llength $values]} {incr k} {
            set before [lindex $values [expr {$k - 1}]]
            lappend steps [expr {([lindex $values $k] - $before) / $before}]
        }
        for {set k 1} {$k < [llength $steps]} {incr k} {
            set change [expr {[lindex $steps $k] - [lindex $steps [expr {$k - 1}]]}]
            if {abs($change) > $bound} {
                lappend found [format "%s steps by %+.2f %% from %g to %g C and by %+.2f %% from %g to %g C, %+.2f %% apart against %.2f %%" \
                    $name [expr {100.0 * [lindex $steps [expr {$k - 1}]]}] [lindex $temps [expr {$k - 1}]] [lindex $temps $k] \
                    [expr {100.0 * [lindex $steps $k]}] [lindex $temps $k] [lindex $temps [expr {$k + 1}]] \
                    [expr {100.0 * $change}] [expr {100.0 * $bound}]]
            }
        }
    }
    return $found
}

# The table of one run, checked with its log; fails with every fault found
proc ::ketsi::bench::checked_table {table_path log_path} {
    set found [log_faults $log_path]
    if {[catch {read_table $table_path} table options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "KETSI"} {
            return -options $options $table
        }
        lappend found $table
    } else {
        lappend found {*}[jump_faults $table]
    }
    if {[llength $found]} {
        ::ketsi::fail [join $found \n]
    }
    return $table
}

# The bench run

# A signoff bench command: sum_temp's deck from xschem, with its copies of the cells left out,
# after signoff's header and cells and ketsi's nodesets of the corner; then ngspice, the checks
# of the log and the table, and the figures printed for signoff.
proc ::ketsi::bench::command {args} {
    variable table
    set arguments [lassign $args bench]
    if {$bench ne "sum_temp"} {
        ::ketsi::fail "bench knows only 'sum_temp', not '$bench'"
    }
    set options [::ketsi::options "bench sum_temp" {--deck build/bench/sum_temp.spice
        --nodeset build/sizing/nodeset} $arguments]
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            ::ketsi::fail "bench sum_temp runs under signoff, and $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
    set nodeset [file normalize [file join [dict get $options --nodeset] $corner.spice]]
    if {![file isfile $nodeset]} {
        ::ketsi::fail "no nodeset $nodeset for corner $corner (make netlists writes them)"
    }
    set deck [dict get $options --deck]
    if {![file isfile $deck]} {
        ::ketsi::fail "no deck $deck"
    }

    set cells [::ketsi::read_text $::env(SIGNOFF_NETLIST)]
    set body [Body [::ketsi::read_text $deck] [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $cells]]
    set lines [list "* $bench at $corner" \
        ".include [file normalize $::env(SIGNOFF_HEADER)]" \
        ".include [file normalize $::env(SIGNOFF_NETLIST)]" \
        ".include $nodeset" {*}$body .end]
    ::ketsi::write_text [file join $folder run.sp] [join $lines \n]\n

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    } finally {
        cd $here
    }
    set log [file join $folder run.log]
    if {$status} {
        ::ketsi::fail "ngspice failed at $corner ($message), see $log"
    }
    checked_table [file join $folder $table] $log
    foreach line [split [::ketsi::read_text $log] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}

# A deck's lines without its title, its final .end and the subcircuits named in cells
proc ::ketsi::bench::Body {text cells} {
    set names [lmap {whole name} $cells {string tolower $name}]
    set kept {}
    set inside 0
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set inside 1
        } elseif {$inside} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set inside 0
            }
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend kept $line
        }
    }
    return $kept
}

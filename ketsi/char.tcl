# ketsi characterise: characterisation benches run by ngspice on the kit

namespace eval ::ketsi::char {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
    variable banner "written by ketsi characterise"
    variable benches {gmid cd vds vdsb holdout slope gate res mc}
    variable units {
        vg V vd V vs V vb V id A ich A gm S gmch S temp degC v V i A
        ig A igt A igs A igd A igb A
    }
    variable bounds {V 10.0 A 1.0}

    # diode slots of the slope benches and device slots of the gate benches, as drawn
    variable slope_slots {nmos 17 pmos 15}
    variable gate_slots 16

    # pool state
    variable queue {}
    variable running {}
    variable failures {}
    variable finished 0
    variable done 0
    variable total 0
    variable reported 0
}

# Table files

proc ::ketsi::char::write_table {path header columns rows} {
    variable banner
    set lines [list "# $banner"]
    dict for {key value} $header {
        if {$key eq "columns" || [regexp {\s} $key] || $key eq ""} {
            error "bad header key '$key' for $path"
        }
        lappend lines "# $key $value"
    }
    lappend lines "# columns [join $columns]"
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "row of [llength $row] values for [llength $columns] columns in $path"
        }
        lappend lines [join $row " "]
    }
    file mkdir [file dirname $path]
    set partial $path.part
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $path
}

proc ::ketsi::char::read_table {path} {
    variable banner
    if {![file isfile $path]} {
        ::ketsi::fail "no table $path"
    }
    set lines [split [string trimright [::ketsi::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "# $banner"} {
        ::ketsi::fail "$path is not a table of ketsi characterise (first line '[lindex $lines 0]')"
    }
    set header {}
    set columns {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![string match "#*" $line]} {
            break
        }
        if {[llength $columns]} {
            ::ketsi::fail "$path line $number: header line after the column names"
        }
        if {![regexp {^# (\S+) (.*\S)\s*$} $line -> key value]} {
            ::ketsi::fail "$path line $number: header line is not '# key value'"
        }
        if {$key eq "columns"} {
            set columns $value
        } else {
            dict set header $key $value
        }
    }
    if {![llength $columns]} {
        ::ketsi::fail "$path has no '# columns' line"
    }
    set data [lrange $lines $number-1 end]
    if {![llength $data] || [string match "#*" [lindex $data 0]]} {
        ::ketsi::fail "$path has no data"
    }
    if {[catch {parse_rows $data [llength $columns]} rows]} {
        ::ketsi::fail "$path: $rows"
    }
    dict create header $header columns $columns rows $rows
}

# Rows of whitespace-separated numbers; the line numbers count from the first row.
# Every value is checked in one pass over the whole text, and a line is only
# searched for when that pass fails, because this check dominates the runner's time.
proc ::ketsi::char::parse_rows {lines count} {
    set text [join $lines \n]
    set clean [expr {![regexp -nocase {nan|inf} $text]}]
    if {$clean && [catch {::tcl::mathop::+ {*}$text}]} {
        set clean 0
    }
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line} length] || $length != $count} {
            error "data line $number has [llength [regexp -all -inline {\S+} $line]] values for $count columns"
        }
        if {!$clean} {
            foreach value $line {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "data line $number holds '$value', which is not a number"
                }
            }
        }
        lappend rows $line
    }
    return $rows
}

# Header of a table without its data
proc ::ketsi::char::read_header {path} {
    variable banner
    set channel [open $path r]
    set header {}
    set first [gets $channel]
    while {[gets $channel line] >= 0 && [regexp {^# (\S+) (.*\S)\s*$} $line -> key value]} {
        if {$key eq "columns"} {
            break
        }
        dict set header $key $value
    }
    close $channel
    if {$first ne "# $banner" || $key ne "columns"} {
        ::ketsi::fail "$path is not a table of ketsi characterise"
    }
    return $header
}

# Grid and options

proc ::ketsi::char::read_grid {path} {
    if {![file isfile $path]} {
        ::ketsi::fail "no characterisation grid $path"
    }
    set reader [interp create]
    try {
        set before [$reader eval {info vars}]
        if {[catch {$reader eval [list source $path]} message]} {
            ::ketsi::fail "characterisation grid $path: $message"
        }
        set grid {}
        foreach name [$reader eval {info vars}] {
            if {$name ni $before && $name ni {errorCode errorInfo}} {
                dict set grid $name [$reader eval [list set $name]]
            }
        }
    } finally {
        interp delete $reader
    }
    foreach key {fit_lengths fit_widths fit_temps gmid_start gate_stop gate_step source_ratio drain_ratios
                 drain_stop drain_step holdout_geometries holdout_temps holdout_vsb holdout_modes
                 holdout_start holdout_stop holdout_step res_fit_widths res_fit_lengths res_holdout_widths
                 res_holdout_lengths res_voltage res_temp_start res_temp_stop res_temp_step
                 mc_seeds mc_samples mc_temp mc_stop mc_step run_seed guard_seconds
                 body_vsb slope_geometries slope_pair slope_pair_currents slope_temps slope_vsb slope_current_low slope_decades
                 slope_points_per_decade gate_fit_geometries gate_holdout_geometries gate_temps gate_vds
                 gate_current_stop gate_current_step} {
        if {![dict exists $grid $key]} {
            ::ketsi::fail "characterisation grid $path sets no $key"
        }
    }
    return $grid
}

proc ::ketsi::char::split_list {text} {
    regexp -all -inline {[^,\s]+} $text
}

proc ::ketsi::char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        ::ketsi::fail "cannot count the cores with nproc; give --jobs"
    }
    string trim $count
}

proc ::ketsi::char::command {args} {
    characterise [parse_options {*}$args]
}

proc ::ketsi::char::parse_options {args} {
    variable root
    variable benches
    set usage "usage: ketsi characterise ?--jobs N? ?--out DIR? ?--kit KIT? ?--benches LIST? ?--devices LIST? ?--corners LIST? ?--res-corners LIST? ?--lengths LIST? ?--widths LIST? ?--temps LIST? ?--netlists DIR? ?--guard SECONDS?"
    set settings [dict create kit ihp-sg13g2 out [file join $root build char] benches $benches \
        devices {} corners {} res_corners {} lengths {} widths {} temps {} netlists {} guard {} jobs {}]
    if {[llength $args] % 2} {
        ::ketsi::fail "option [lindex $args end] has no value; $usage"
    }
    foreach {option value} $args {
        switch -- $option {
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    ::ketsi::fail "--jobs needs a whole number of at least 1, not '$value'"
                }
                dict set settings jobs $value
            }
            --guard {
                if {![string is double -strict $value] || $value <= 0} {
                    ::ketsi::fail "--guard needs a positive number of seconds, not '$value'"
                }
                dict set settings guard $value
            }
            --out - --kit - --netlists {
                dict set settings [string range $option 2 end] $value
            }
            --benches - --devices - --corners - --res-corners - --lengths - --widths - --temps {
                set key [string map {- _} [string range $option 2 end]]
                dict set settings $key [split_list $value]
            }
            default {
                ::ketsi::fail "unknown option '$option'; $usage"
            }
        }
    }
    if {[dict get $settings jobs] eq ""} {
        dict set settings jobs [cores]
    }
    return $settings
}

# Checks before anything is written

proc ::ketsi::char::check {settings} {
    variable root
    variable benches
    set kit [dict get $settings kit]
    ::ketsi::kit::get $kit

    foreach bench [dict get $settings benches] {
        if {$bench ni $benches} {
            ::ketsi::fail "unknown bench '$bench' (benches: [join $benches {, }])"
        }
    }
    if {![llength [dict get $settings benches]]} {
        ::ketsi::fail "--benches selects no bench"
    }
    foreach device [dict get $settings devices] {
        ::ketsi::kit::polarity $kit $device
    }
    foreach corner [dict get $settings corners] {
        ::ketsi::kit::corner $kit mos $corner
    }
    foreach corner [dict get $settings res_corners] {
        ::ketsi::kit::corner $kit res $corner
    }
    foreach key {lengths widths} {
        foreach value [dict get $settings $key] {
            if {![string is double -strict $value] || $value <= 0} {
                ::ketsi::fail "--$key needs positive numbers in um, not '$value'"
            }
        }
    }
    foreach value [dict get $settings temps] {
        if {![string is double -strict $value]} {
            ::ketsi::fail "--temps needs temperatures in degrees C, not '$value'"
        }
    }

    set folder [::ketsi::kit::root $kit]
    set spiceinit [file join $folder [::ketsi::kit::get $kit spiceinit]]
    if {![file isfile $spiceinit]} {
        ::ketsi::fail "kit $kit has no ngspice start-up file $spiceinit"
    }
    foreach tool {xschem ngspice env} {
        if {[auto_execok $tool] eq ""} {
            ::ketsi::fail "$tool is not on PATH"
        }
    }
    set checker [file join $root bin netlist-check]
    if {![file executable $checker]} {
        ::ketsi::fail "no netlist checker $checker"
    }
    set netlists [dict get $settings netlists]
    if {$netlists ne "" && ![file isdirectory $netlists]} {
        ::ketsi::fail "no netlist folder $netlists"
    }
    return $spiceinit
}

# Names and headers

proc ::ketsi::char::flavour {kit device} {
    expr {[::ketsi::kit::polarity $kit $device] eq "n" ? "nmos" : "pmos"}
}

proc ::ketsi::char::mos_name {device corner w l} {
    return "${device}_${corner}_w${w}_l${l}"
}

proc ::ketsi::char::table_path {out bench name args} {
    file join $out $bench [join [list $name {*}$args] _].txt
}

proc ::ketsi::char::points {count} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend list $k
    }
    return $list
}

proc ::ketsi::char::sweep_rows {start stop step} {
    expr {int(round(double($stop - $start) / $step)) + 1}
}

proc ::ketsi::char::unit_list {columns} {
    variable units
    set list {}
    foreach column $columns {
        regsub {\d+$} $column {} base
        lappend list [dict get $units $base]
    }
    return $list
}

proc ::ketsi::char::mos_header {run bench temp} {
    dict create bench $bench kit [dict get $run kit] device [dict get $run device] \
        polarity [dict get $run polarity] corner [dict get $run corner] \
        w [dict get $run w] l [dict get $run l] length_unit um temp $temp
}

proc ::ketsi::char::finish_header {run header columns} {
    dict set header seed [dict get $run seed]
    dict set header run [dict get $run relative]
    dict set header units [unit_list $columns]
    return $header
}

proc ::ketsi::char::filter {values selection} {
    if {![llength $selection]} {
        return $values
    }
    set kept {}
    foreach value $values {
        foreach wanted $selection {
            if {$value == $wanted} {
                lappend kept $value
                break
            }
        }
    }
    return $kept
}

proc ::ketsi::char::wanted {value selection} {
    expr {[llength [filter [list $value] $selection]] > 0}
}

# Run plans

proc ::ketsi::char::base_run {settings grid bench name deck} {
    set out [dict get $settings out]
    set relative [file join runs $bench $name]
    dict create bench $bench name $name deck $deck kit [dict get $settings kit] \
        folder [file join $out $relative] relative $relative \
        seed [dict get $grid run_seed] libs {} params {} values {} lists {} outputs {}
}

proc ::ketsi::char::mos_run {settings grid bench device corner w l} {
    set kit [dict get $settings kit]
    set name [mos_name $device $corner $w $l]
    set run [base_run $settings $grid $bench $name ${bench}_[flavour $kit $device]]
    dict set run device $device
    dict set run polarity [::ketsi::kit::polarity $kit $device]
    dict set run corner $corner
    dict set run w $w
    dict set run l $l
    dict set run libs [list "[::ketsi::kit::get $kit mos_library] $corner"]
    dict set run params [dict create vdd [::ketsi::kit::get $kit vdd] w_dut ${w}u l_dut ${l}u]
    return $run
}

proc ::ketsi::char::selection {settings kind} {
    set kit [dict get $settings kit]
    switch -- $kind {
        devices {
            set all [dict keys [::ketsi::kit::get $kit mos]]
            set chosen [dict get $settings devices]
        }
        corners {
            set all [::ketsi::kit::get $kit mos_corners]
            set chosen [dict get $settings corners]
        }
        res_corners {
            set all [::ketsi::kit::get $kit res_corners]
            set chosen [dict get $settings res_corners]
        }
    }
    if {![llength $chosen]} {
        return $all
    }
    set kept {}
    foreach item $all {
        if {$item in $chosen} {
            lappend kept $item
        }
    }
    return $kept
}

# fit geometries of the gm/ID, common-drain and drain benches
proc ::ketsi::char::fit_geometries {settings grid} {
    set list {}
    foreach l [filter [dict get $grid fit_lengths] [dict get $settings lengths]] {
        foreach w [filter [dict get $grid fit_widths] [dict get $settings widths]] {
            lappend list [list $w $l]
        }
    }
    return $list
}

proc ::ketsi::char::plan_gmid {settings grid} {
    set out [dict get $settings out]
    set temps [filter [dict get $grid fit_temps] [dict get $settings temps]]
    set start [dict get $grid gmid_start]
    set rows [sweep_rows $start [dict get $grid gate_stop] [dict get $grid gate_step]]
    set runs {}
    foreach device [selection $settings devices] {
        foreach corner [selection $settings corners] {
            foreach geometry [fit_geometries $settings $grid] {
                lassign $geometry w l
                set run [mos_run $settings $grid gmid $device $corner $w $l]
                dict set run lists [dict create temps $temps points [points [llength $temps]]]
                dict set run values [dict create sweep_start $start sweep_stop [dict get $grid gate_stop] \
                    sweep_step [dict get $grid gate_step]]
                set outputs {}
                foreach temp $temps k [points [llength $temps]] {
                    set columns {vg vd vs vb id gm ich gmch}
                    set header [finish_header $run [mos_header $run gmid $temp] $columns]
                    set path [table_path $out gmid [dict get $run name] t$temp]
                    lappend outputs [dict create file out_$k.txt rows $rows \
                        scale [list $start [dict get $grid gate_stop] [dict get $grid gate_step]] \
                        tables [list [dict create path $path header $header \
                            columns [dict create vg vg vd vd vs vs vb vb id id gm gm ich ich gmch gmch]]]]
                }
                dict set run outputs $outputs
                lappend runs $run
            }
        }
    }
    return $runs
}

proc ::ketsi::char::plan_holdout {settings grid} {
    set out [dict get $settings out]
    set temps [filter [dict get $grid holdout_temps] [dict get $settings temps]]
    set biases [dict get $grid holdout_vsb]
    set modes [dict get $grid holdout_modes]
    set start [dict get $grid holdout_start]
    set rows [sweep_rows $start [dict get $grid holdout_stop] [dict get $grid holdout_step]]
    set runs {}
    foreach device [selection $settings devices] {
        foreach corner [selection $settings corners] {
            foreach geometry [dict get $grid holdout_geometries] {
                lassign $geometry w l
                if {![wanted $w [dict get $settings widths]] || ![wanted $l [dict get $settings lengths]]} {
                    continue
                }
                set run [mos_run $settings $grid holdout $device $corner $w $l]
                dict set run lists [dict create temps $temps points [points [llength $temps]] \
                    vsb $biases biases [points [llength $biases]]]
                dict set run values [dict create sweep_start $start sweep_stop [dict get $grid holdout_stop] \
                    sweep_step [dict get $grid holdout_step]]
                set outputs {}
                foreach temp $temps k [points [llength $temps]] {
                    foreach vsb $biases j [points [llength $biases]] {
                        set tables {}
                        foreach mode $modes m [points [llength $modes]] {
                            set columns {vg vd vs vb id gm ich}
                            set header [mos_header $run holdout $temp]
                            dict set header mode $mode
                            dict set header vsb $vsb
                            set header [finish_header $run $header $columns]
                            set map {}
                            foreach column $columns {
                                dict set map $column $column$m
                            }
                            lappend tables [dict create header $header columns $map \
                                path [table_path $out holdout [dict get $run name] t$temp vsb$vsb $mode]]
                        }
                        lappend outputs [dict create file out_${k}_$j.txt rows $rows \
                            scale [list $start [dict get $grid holdout_stop] [dict get $grid holdout_step]] \
                            tables $tables]
                    }
                }
                dict set run outputs $outputs
                lappend runs $run
            }
        }
    }
    return $runs
}

# Diodes of one device and corner over temperature. CTL sweeps ln I per square, and each
# slot's current is its squares times exp(V(CTL)). A table holds one slot at one V_SB, with
# a row for every temperature and current.
proc ::ketsi::char::slope_slots {grid kit device} {
    set slots [dict get $grid slope_geometries]
    if {[flavour $kit $device] eq "nmos"} {
        lassign [dict get $grid slope_pair] w l count
        lappend slots [list $w $l 1] [list $w $l $count]
    }
    return $slots
}

proc ::ketsi::char::plan_slope {settings grid} {
    variable slope_slots
    set out [dict get $settings out]
    set kit [dict get $settings kit]
    set temps [filter [dict get $grid slope_temps] [dict get $settings temps]]
    set biases [dict get $grid slope_vsb]
    set step [expr {log(10.0) / [dict get $grid slope_points_per_decade]}]
    set count [expr {[dict get $grid slope_decades] * [dict get $grid slope_points_per_decade]}]
    set start [format %.6f [expr {log([dict get $grid slope_current_low])}]]
    set stop [format %.6f [expr {$start + $count * $step}]]
    set step [format %.8f $step]
    set rows [expr {$count + 1}]
    set runs {}
    foreach device [selection $settings devices] {
        set slots [slope_slots $grid $kit $device]
        set drawn [dict get $slope_slots [flavour $kit $device]]
        if {[llength $slots] != $drawn} {
            ::ketsi::fail "the grid gives [llength $slots] slope slots for $device, the bench has $drawn"
        }
        foreach corner [selection $settings corners] {
            set name ${device}_$corner
            set run [base_run $settings $grid slope $name slope_[flavour $kit $device]]
            dict set run device $device
            dict set run polarity [::ketsi::kit::polarity $kit $device]
            dict set run corner $corner
            dict set run libs [list "[::ketsi::kit::get $kit mos_library] $corner"]
            set params [dict create vdd [::ketsi::kit::get $kit vdd]]
            foreach slot $slots k [points [llength $slots]] {
                lassign $slot w l m
                dict set params w$k ${w}u
                dict set params l$k ${l}u
                dict set params m$k $m
                dict set params s$k [format %.8g [expr {$m * double($w) / $l}]]
            }
            dict set run params $params
            dict set run lists [dict create temps $temps points [points [llength $temps]] \
                vsb $biases biases [points [llength $biases]]]
            dict set run values [dict create sweep_start $start sweep_stop $stop sweep_step $step]
            set outputs {}
            foreach temp $temps k [points [llength $temps]] {
                foreach vsb $biases j [points [llength $biases]] {
                    set tables {}
                    foreach slot $slots s [points [llength $slots]] {
                        lassign $slot w l m
                        set columns {temp vg vd vs vb id ich}
                        set header [dict create bench slope kit $kit device $device \
                            polarity [dict get $run polarity] corner $corner w $w l $l count $m length_unit um \
                            temp [join $temps ,] vsb $vsb]
                        set header [finish_header $run $header $columns]
                        set map [dict create temp temp]
                        foreach column [lrange $columns 1 end] {
                            dict set map $column $column$s
                        }
                        lappend tables [dict create header $header columns $map stack 1 \
                            path [table_path $out slope ${device}_${corner}_w${w}_l${l}_m$m vsb$vsb]]
                    }
                    lappend outputs [dict create file out_${k}_$j.txt rows $rows constants [dict create temp $temp] \
                        scale [list $start $stop $step] tables $tables]
                }
            }
            dict set run outputs $outputs
            lappend runs $run
        }
    }
    return $runs
}

# Gate current of one device and corner: every fit and held-out geometry on one gate sweep,
# at each drain voltage and temperature. A PMOS has its gate and drain swept below its source
# and bulk. A table holds one geometry, with a row for every temperature, drain and gate step.
proc ::ketsi::char::plan_gate {settings grid} {
    variable gate_slots
    set out [dict get $settings out]
    set kit [dict get $settings kit]
    set slots [concat [dict get $grid gate_fit_geometries] [dict get $grid gate_holdout_geometries]]
    if {[llength $slots] != $gate_slots} {
        ::ketsi::fail "the grid gives [llength $slots] gate geometries, the bench has $gate_slots"
    }
    set temps [filter [dict get $grid gate_temps] [dict get $settings temps]]
    set stop [dict get $grid gate_current_stop]
    set step [dict get $grid gate_current_step]
    set rows [expr {int(round($stop / $step)) + 1}]
    set runs {}
    foreach device [selection $settings devices] {
        set sign [expr {[::ketsi::kit::polarity $kit $device] eq "n" ? 1.0 : -1.0}]
        set drains [lmap vds [dict get $grid gate_vds] {format %.6g [expr {$sign * $vds}]}]
        foreach corner [selection $settings corners] {
            set run [base_run $settings $grid gate ${device}_$corner gate_[flavour $kit $device]]
            dict set run device $device
            dict set run polarity [::ketsi::kit::polarity $kit $device]
            dict set run corner $corner
            dict set run libs [list "[::ketsi::kit::get $kit mos_library] $corner"]
            set params {}
            foreach slot $slots k [points [llength $slots]] {
                lassign $slot w l
                dict set params w$k ${w}u
                dict set params l$k ${l}u
            }
            dict set run params $params
            dict set run lists [dict create temps $temps points [points [llength $temps]] \
                vds $drains drains [points [llength $drains]]]
            set scale [list 0 [format %.6g [expr {$sign * $stop}]] [format %.6g [expr {$sign * $step}]]]
            dict set run values [dict create sweep_start 0 sweep_stop [lindex $scale 1] sweep_step [lindex $scale 2]]
            set outputs {}
            foreach temp $temps k [points [llength $temps]] {
                foreach vd $drains j [points [llength $drains]] {
                    set tables {}
                    foreach slot $slots s [points [llength $slots]] {
                        lassign $slot w l
                        set columns {temp vg vd ig igt igs igd igb}
                        set header [dict create bench gate kit $kit device $device \
                            polarity [dict get $run polarity] corner $corner w $w l $l length_unit um \
                            temp [join $temps ,] vds [join $drains ,]]
                        set header [finish_header $run $header $columns]
                        set map [dict create temp temp]
                        foreach column [lrange $columns 1 end] {
                            dict set map $column $column$s
                        }
                        lappend tables [dict create header $header columns $map stack 1 \
                            path [table_path $out gate ${device}_${corner}_w${w}_l$l]]
                    }
                    lappend outputs [dict create file out_${k}_$j.txt rows $rows constants [dict create temp $temp] \
                        scale $scale tables $tables]
                }
            }
            dict set run outputs $outputs
            lappend runs $run
        }
    }
    return $runs
}

proc ::ketsi::char::plan_res {settings grid} {
    set out [dict get $settings out]
    set kit [dict get $settings kit]
    set geometries {}
    foreach {group prefix} {fit res_fit holdout res_holdout} {
        foreach w [filter [dict get $grid ${prefix}_widths] [dict get $settings widths]] {
            foreach l [filter [dict get $grid ${prefix}_lengths] [dict get $settings lengths]] {
                lappend geometries [list $w $l $group]
            }
        }
    }
    set start [dict get $grid res_temp_start]
    set stop [dict get $grid res_temp_stop]
    set step [dict get $grid res_temp_step]
    set rows [expr {int(round(double($stop - $start) / $step)) + 1}]
    set runs {}
    foreach corner [selection $settings res_corners] {
        foreach geometry $geometries {
            lassign $geometry w l group
            set name ${corner}_w${w}_l$l
            set run [base_run $settings $grid res $name res]
            dict set run corner $corner
            dict set run libs [list "[::ketsi::kit::get $kit res_library] $corner"]
            dict set run params [dict create vdd [::ketsi::kit::get $kit vdd] w_dut ${w}u l_dut ${l}u \
                vres [dict get $grid res_voltage]]
            dict set run values [dict create temp_start $start temp_stop $stop temp_step $step]
            set tables {}
            foreach resistor [::ketsi::kit::get $kit resistors] k {1 2} {
                set columns {temp v i}
                set header [dict create bench res kit $kit resistor $resistor corner $corner set $group \
                    w $w l $l length_unit um temp "sweep $start $stop $step" vres [dict get $grid res_voltage]]
                set header [finish_header $run $header $columns]
                lappend tables [dict create header $header columns [dict create temp temp-sweep v v$k i ir$k] \
                    path [table_path $out res ${resistor}_$name]]
            }
            dict set run outputs [list [dict create file out_1.txt rows $rows \
                scale [list $start $stop $step] tables $tables]]
            lappend runs $run
        }
    }
    return $runs
}

proc ::ketsi::char::plan_mc {settings grid} {
    set out [dict get $settings out]
    set kit [dict get $settings kit]
    set corner [::ketsi::kit::get $kit mismatch_corner]
    set samples [dict get $grid mc_samples]
    set temp [dict get $grid mc_temp]
    set rows [sweep_rows 0 [dict get $grid mc_stop] [dict get $grid mc_step]]
    set runs {}
    foreach device [selection $settings devices] {
        dict for {area seeds} [dict get $grid mc_seeds] {
            if {![wanted $area [dict get $settings widths]] || ![wanted $area [dict get $settings lengths]]} {
                continue
            }
            foreach seed $seeds {
                set run [mos_run $settings $grid mc $device $corner $area $area]
                dict set run name [mos_name $device $corner $area $area]_s$seed
                dict set run relative [file join runs mc [dict get $run name]]
                dict set run folder [file join $out [dict get $run relative]]
                dict set run seed $seed
                dict set run lists [dict create temps [list $temp] points 1]
                dict set run values [dict create sweep_stop [dict get $grid mc_stop] sweep_step [dict get $grid mc_step]]
                set columns vg
                set map [dict create vg vg]
                for {set k 1} {$k <= $samples} {incr k} {
                    lappend columns id$k
                    dict set map id$k id$k
                }
                set header [mos_header $run mc $temp]
                dict set header area $area
                dict set header samples $samples
                set header [finish_header $run $header $columns]
                dict set run outputs [list [dict create file out_1.txt rows $rows \
                    scale [list 0 [dict get $grid mc_stop] [dict get $grid mc_step]] \
                    tables [list [dict create header $header columns $map \
                        path [table_path $out mc [dict get $run name]]]]]]
                lappend runs $run
            }
        }
    }
    return $runs
}

# I_S and the gate voltages of one device, corner and geometry, from its gm/ID tables
proc ::ketsi::char::bias_points {settings grid device corner w l} {
    set out [dict get $settings out]
    set name [mos_name $device $corner $w $l]
    set points {}
    foreach temp [filter [dict get $grid fit_temps] [dict get $settings temps]] {
        set path [table_path $out gmid $name t$temp]
        set table [read_table $path]
        if {[catch {::ketsi::extract::specific_current $table} is]} {
            error "no I_S from $path: $is" {} {CHARACTERISE BIAS}
        }
        set vs [lindex [::ketsi::extract::column $table vs] 0]

        # gate drive in the direction of conduction, below zero where 0.1 I_S needs it
        set sign [expr {[dict get $table header polarity] eq "p" ? -1.0 : 1.0}]
        set gates {}
        foreach ratio [dict get $grid drain_ratios] {
            set current [expr {$ratio * $is}]
            if {[catch {::ketsi::extract::gate_at_current $table $current} vg]} {
                error "no gate voltage for $ratio I_S from $path: $vg" {} {CHARACTERISE BIAS}
            }
            lappend gates [expr {$sign * ($vg - $vs)}]
        }
        lappend points [dict create temp $temp is $is gates $gates]
    }
    return $points
}

# One table of a drain bench: a gate of one temperature, with the header keys that set it
proc ::ketsi::char::drain_table {run out bench bias gate ratio keys} {
    set columns {vg vd vs vb id ich}
    set header [mos_header $run $bench [dict get $bias temp]]
    dict set header gate $gate
    dict set header ratio $ratio
    dict set header is [format %.6e [dict get $bias is]]
    set header [finish_header $run [dict merge $header $keys] $columns]
    set map {}
    foreach column $columns {
        dict set map $column $column$gate
    }
    dict create header $header columns $map \
        path [table_path $out $bench [dict get $run name] t[dict get $bias temp] g$gate]
}

proc ::ketsi::char::drain_output {grid k tables} {
    set stop [dict get $grid drain_stop]
    set step [dict get $grid drain_step]
    dict create file out_$k.txt rows [sweep_rows 0 $stop $step] scale [list 0 $stop $step] tables $tables
}

# The driver's lists of a drain run: the temperatures, and for each gate its values by
# temperature under the name and the gate's number
proc ::ketsi::char::drain_lists {temps name values} {
    set lists [dict create temps $temps points [points [llength $temps]]]
    dict for {gate list} $values {
        dict set lists $name$gate $list
    }
    return $lists
}

proc ::ketsi::char::plan_stage2 {settings grid benches} {
    set out [dict get $settings out]
    set temps [filter [dict get $grid fit_temps] [dict get $settings temps]]
    set ratios [dict get $grid drain_ratios]
    set runs {}
    foreach device [selection $settings devices] {
        foreach corner [selection $settings corners] {
            foreach geometry [fit_geometries $settings $grid] {
                lassign $geometry w l
                set biases [bias_points $settings $grid $device $corner $w $l]
                if {"cd" in $benches} {
                    set run [mos_run $settings $grid cd $device $corner $w $l]
                    set sources {}
                    set outputs {}
                    foreach bias $biases k [points [llength $biases]] {
                        set is [dict get $bias is]
                        set source [expr {[dict get $grid source_ratio] * $is}]
                        lappend sources [format %.6e $source]
                        set columns {vg vd vs vb id}
                        set header [mos_header $run cd [dict get $bias temp]]
                        dict set header is [format %.6e $is]
                        dict set header isource [format %.6e $source]
                        set header [finish_header $run $header $columns]
                        lappend outputs [dict create file out_$k.txt \
                            rows [sweep_rows 0 [dict get $grid gate_stop] [dict get $grid gate_step]] \
                            scale [list 0 [dict get $grid gate_stop] [dict get $grid gate_step]] \
                            tables [list [dict create header $header \
                                columns [dict create vg vg vd vd vs vs vb vb id id] \
                                path [table_path $out cd [dict get $run name] t[dict get $bias temp]]]]]
                    }
                    dict set run lists [dict create temps $temps points [points [llength $temps]] isource $sources]
                    dict set run values [dict create sweep_stop [dict get $grid gate_stop] \
                        sweep_step [dict get $grid gate_step]]
                    dict set run outputs $outputs
                    lappend runs $run
                }
                if {"vds" in $benches} {
                    set run [mos_run $settings $grid vds $device $corner $w $l]
                    set gates {}
                    set outputs {}
                    foreach bias $biases k [points [llength $biases]] {
                        set is [dict get $bias is]
                        set tables {}
                        foreach ratio $ratios g [points [llength $ratios]] vgs [dict get $bias gates] {
                            dict lappend gates $g [format %.6f $vgs]
                            lappend tables [drain_table $run $out vds $bias $g $ratio [list vgs [format %.6f $vgs]]]
                        }
                        lappend outputs [drain_output $grid $k $tables]
                    }
                    dict set run lists [drain_lists $temps vgs $gates]
                    dict set run values [dict create sweep_stop [dict get $grid drain_stop] \
                        sweep_step [dict get $grid drain_step]]
                    dict set run outputs $outputs
                    lappend runs $run
                }

                # the same currents at V_DS = V_DD with the source off the bulk, each gate found in the run
                if {"vdsb" in $benches} {
                    set run [mos_run $settings $grid vdsb $device $corner $w $l]
                    set vsb [dict get $grid body_vsb]
                    dict set run params vsb $vsb
                    set sign [expr {[dict get $run polarity] eq "p" ? -1.0 : 1.0}]
                    set targets {}
                    set outputs {}
                    foreach bias $biases k [points [llength $biases]] {
                        set is [dict get $bias is]
                        set tables {}
                        foreach ratio $ratios g [points [llength $ratios]] {
                            dict lappend targets $g [format %.6e [expr {$sign * $ratio * $is}]]
                            lappend tables [drain_table $run $out vdsb $bias $g $ratio [list vsb $vsb]]
                        }
                        lappend outputs [drain_output $grid $k $tables]
                    }
                    dict set run lists [drain_lists $temps target $targets]
                    dict set run values [dict create sweep_stop [dict get $grid drain_stop] \
                        sweep_step [dict get $grid drain_step] drain_ref [::ketsi::kit::get [dict get $settings kit] vdd] \
                        gate_start [dict get $grid gmid_start] gate_stop [dict get $grid gate_stop] \
                        gate_step [dict get $grid gate_step]]
                    dict set run outputs $outputs
                    lappend runs $run
                }
            }
        }
    }
    return $runs
}

# Run folders

proc ::ketsi::char::prepare {run spiceinit netlists} {
    variable banner
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    file copy [file join $netlists [dict get $run deck].spice] [file join $folder bench.spice]

    set lines [list "* $banner, run [dict get $run relative]"]
    foreach library [dict get $run libs] {
        lappend lines ".lib $library"
    }
    set values {}
    dict for {name value} [dict get $run params] {
        lappend values $name=$value
    }
    lappend lines ".param [join $values]"
    ::ketsi::write_text [file join $folder run.spice] [join $lines \n]\n

    set lines [list "* ketsi characterise: [dict get $run relative]" .control]
    dict for {name value} [dict get $run values] {
        lappend lines "set $name = $value"
    }
    dict for {name value} [dict get $run lists] {
        lappend lines "set $name = ( [join $value] )"
    }

    # ngspice sets its own OpenMP team of num_threads (2 by default) over OMP_NUM_THREADS,
    # and with more threads than cores its spinning threads stalled 8 parallel runs for minutes.
    lappend lines "set num_threads = 1"
    lappend lines "setseed [dict get $run seed]" "source bench.spice" .endc .end
    ::ketsi::write_text [file join $folder driver.spice] [join $lines \n]\n
    ::ketsi::write_text [file join $folder outputs.tcl] [dict get $run outputs]\n
}

# Raw wrdata output of a run into tables

proc ::ketsi::char::read_raw {path} {
    if {![file isfile $path]} {
        error "no output [file tail $path]"
    }
    set lines [split [string trim [::ketsi::read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        error "output [file tail $path] is empty"
    }
    if {[catch {parse_rows [lrange $lines 1 end] [llength $names]} rows]} {
        error "output [file tail $path] $rows"
    }
    list $names $rows
}

# A sweep that converged to a false solution leaves voltages of kilovolts and currents of
# amperes in a well-formed output, so such values fail the run.
proc ::ketsi::char::check_bounds {file columns rows} {
    variable bounds
    set units [unit_list $columns]
    set limits {}
    foreach unit $units {
        lappend limits [expr {[dict exists $bounds $unit] ? [dict get $bounds $unit] : ""}]
    }
    set number 0
    foreach row $rows {
        incr number
        foreach value $row limit $limits column $columns unit $units {
            if {$limit ne "" && abs($value) > $limit} {
                error "output $file row $number holds $column = $value, beyond $limit $unit"
            }
        }
    }
}

# A table marked stack gathers its rows from every output that names it, in order, and a
# column that an output gives as a constant (the temperature of a loop) repeats on each row.
proc ::ketsi::char::collect {folder outputs} {
    set stacked {}
    foreach output $outputs {
        set file [dict get $output file]
        lassign [read_raw [file join $folder $file]] names rows
        set expected [dict get $output rows]
        if {[llength $rows] != $expected} {
            error "output $file has [llength $rows] rows, $expected expected"
        }
        lassign [dict get $output scale] start stop step
        set first [lindex $rows 0 0]
        set last [lindex $rows end 0]
        if {abs($first - $start) > 0.5 * abs($step) || abs($last - $stop) > 0.5 * abs($step)} {
            error "output $file sweeps from $first to $last, not $start to $stop"
        }
        set constants [expr {[dict exists $output constants] ? [dict get $output constants] : {}}]
        foreach table [dict get $output tables] {
            set indices {}
            dict for {column raw} [dict get $table columns] {
                if {[dict exists $constants $raw]} {
                    lappend indices [list constant [dict get $constants $raw]]
                    continue
                }
                set index [lsearch -exact $names $raw]
                if {$index < 0} {
                    error "output $file has no vector $raw"
                }
                lappend indices $index
            }
            set selected [lmap row $rows {
                lmap index $indices {
                    if {[llength $index] == 2} {
                        lindex $index 1
                    } else {
                        lindex $row $index
                    }
                }
            }]
            set columns [dict keys [dict get $table columns]]
            check_bounds $file $columns $selected
            set path [dict get $table path]
            if {[dict exists $table stack] && [dict get $table stack]} {
                if {![dict exists $stacked $path]} {
                    dict set stacked $path [dict create header [dict get $table header] columns $columns rows {}]
                }
                set entry [dict get $stacked $path]
                dict unset stacked $path
                dict lappend entry rows {*}$selected
                dict set stacked $path $entry
                continue
            }
            write_table $path [dict get $table header] $columns $selected
        }
    }
    dict for {path table} $stacked {
        write_table $path [dict get $table header] [dict get $table columns] [dict get $table rows]
    }
}

# Worker pool. Each worker runs ngspice in its run folder and then a tclsh that
# turns the run's output into tables, so the table work is shared across the cores too.
# The raw output is deleted once its tables are written, and kept when they are not.

proc ::ketsi::char::launch {run settings} {
    variable running
    variable logs
    prepare $run [dict get $settings spiceinit] [dict get $settings netlist_folder]
    set channel [spawn [dict get $run folder] [list env OMP_NUM_THREADS=1 PDK=[dict get $settings kit] \
        ngspice -b driver.spice < /dev/null 2>@1]]
    set timer [after [expr {int(1000 * [dict get $settings guard])}] [list ::ketsi::char::expire $channel]]
    dict set running $channel [dict create run $run timer $timer expired 0 phase ngspice]
    set logs($channel) {}
    fileevent $channel readable [list ::ketsi::char::readable $channel $settings]
}

proc ::ketsi::char::spawn {folder command} {
    set here [pwd]
    cd $folder
    try {
        set channel [open [linsert $command 0 |] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    return $channel
}

proc ::ketsi::char::convert {entry settings} {
    variable running
    variable logs
    variable home
    set script [join [list \
        [list source [file join $home ketsi.tcl]] \
        {set channel [open outputs.tcl r]} \
        {set outputs [read $channel]} \
        {close $channel} \
        {if {[catch {::ketsi::char::collect [pwd] $outputs} message]} {puts "collect: $message"; exit 1}} \
        {file delete {*}[glob -nocomplain out_*.txt]} \
        {exit 0}] \n]
    set channel [spawn [dict get $entry run folder] [list [info nameofexecutable] << $script 2>@1]]
    dict set entry phase collect
    dict set entry timer [after [expr {int(1000 * [dict get $settings guard])}] [list ::ketsi::char::expire $channel]]
    dict set running $channel $entry
    set logs($channel) {}
    fileevent $channel readable [list ::ketsi::char::readable $channel $settings]
}

proc ::ketsi::char::expire {channel} {
    variable running
    if {![dict exists $running $channel]} {
        return
    }
    dict set running $channel expired 1
    catch {exec kill {*}[pid $channel]}
}

proc ::ketsi::char::readable {channel settings} {
    variable running
    variable logs
    append logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }

    # A fault here must still end the pool, or vwait would never return.
    if {[catch {complete $channel $settings} message]} {
        variable failures
        lappend failures "runner fault after a run: $message"
        dict unset running $channel
        catch {close $channel}
        fill $settings
    }
}

proc ::ketsi::char::complete {channel settings} {
    variable running
    variable failures
    variable done
    variable logs
    set entry [dict get $running $channel]
    dict unset running $channel
    set output $logs($channel)
    unset logs($channel)
    after cancel [dict get $entry timer]
    set run [dict get $entry run]
    set phase [dict get $entry phase]
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]

    set log [file join [dict get $run folder] run.log]
    if {$phase eq "ngspice"} {
        ::ketsi::write_text $log $output
    } else {
        set handle [open $log a]
        puts -nonewline $handle "* tables\n$output"
        close $handle
    }

    set problems {}
    if {[dict get $entry expired]} {
        lappend problems "guard time-out after [dict get $settings guard] s in $phase"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend problems "$phase exited with status [lindex $code 2]"
        } else {
            lappend problems "$phase ended abnormally ([lrange $code 0 2])"
        }
    }
    foreach line [split $output \n] {
        if {[regexp {Error|error:|aborted|interrupted|^collect: } $line]} {
            lappend problems "log: [string trim $line]"
            break
        }
    }
    if {[llength $problems]} {
        lappend failures "run [dict get $run relative] failed: [join $problems {; }]; log $log"
    } elseif {$phase eq "ngspice"} {
        convert $entry $settings
        return
    } else {
        incr done
        progress
    }
    fill $settings
}

proc ::ketsi::char::progress {} {
    variable done
    variable total
    variable reported
    set step [expr {max(1, $total / 20)}]
    if {$done - $reported >= $step || $done == $total} {
        set reported $done
        puts "characterise: $done/$total runs"
        flush stdout
    }
}

proc ::ketsi::char::fill {settings} {
    variable queue
    variable running
    variable failures
    variable finished
    while {[dict size $running] < [dict get $settings jobs] && [llength $queue] && ![llength $failures]} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {launch $run $settings} message]} {
            lappend failures "run [dict get $run relative] could not start: $message"
        }
    }
    if {![dict size $running]} {
        set finished 1
    }
}

# Runs every run of a stage; a failure stops new starts and waits for those under way.
proc ::ketsi::char::execute {runs settings} {
    variable queue $runs
    variable running {}
    variable failures {}
    variable finished 0
    fill $settings
    if {!$finished} {
        vwait ::ketsi::char::finished
    }
    if {[llength $failures]} {
        set message [lindex $failures 0]
        if {[llength $failures] > 1} {
            append message " (and [expr {[llength $failures] - 1}] more failed runs)"
        }
        error $message {} {CHARACTERISE RUN}
    }
}

# Netlists

proc ::ketsi::char::netlist {settings decks} {
    variable root
    global env
    set folder [file join [dict get $settings out] netlist]
    file mkdir $folder
    set checker [file join $root bin netlist-check]
    set source [dict get $settings netlists]
    if {$source eq "" && [info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }
    foreach deck $decks {
        set target [file join $folder $deck.spice]
        if {$source ne ""} {
            set given [file join $source $deck.spice]
            if {![file isfile $given]} {
                ::ketsi::fail "netlist folder $source has no $deck.spice"
            }
            file copy -force $given $target
        } else {
            set schematic [file join $root char $deck.sch]
            if {![file isfile $schematic]} {
                error "no bench schematic $schematic" {} {CHARACTERISE NETLIST}
            }
            if {[catch {exec xschem --rcfile [file join $root char xschemrc] -n -s -q -x \
                    --tcl {set undo_type memory} -o $folder -N $deck.spice $schematic 2>@1} message]} {
                error "xschem failed on $schematic: $message" {} {CHARACTERISE NETLIST}
            }
        }
        if {[catch {exec $checker $target 2>@1} message]} {
            error "netlist check failed on $target: $message" {} {CHARACTERISE NETLIST}
        }
    }
}

# Index of every table under the output folder

proc ::ketsi::char::write_index {out} {
    variable banner
    variable benches
    set lines [list "# $banner"]
    foreach bench $benches {
        foreach path [lsort [glob -nocomplain -directory [file join $out $bench] *.txt]] {
            lappend lines [list [file join $bench [file tail $path]] {*}[read_header $path]]
        }
    }
    ::ketsi::write_text [file join $out index.txt] [join $lines \n]\n
    expr {[llength $lines] - 1}
}

# Stage 1 runs, the benches of stage 2 and the run count of each bench
proc ::ketsi::char::plan {settings grid} {

    # the common-drain and drain sweeps need I_S from the gm/ID tables
    set benches [dict get $settings benches]
    if {("cd" in $benches || "vds" in $benches || "vdsb" in $benches) && "gmid" ni $benches} {
        lappend benches gmid
    }

    set first {}
    set counts {}
    foreach bench {gmid holdout slope gate res mc} {
        if {$bench in $benches} {
            set runs [plan_$bench $settings $grid]
            if {![llength $runs]} {
                ::ketsi::fail "the selection leaves bench $bench with no run"
            }
            lappend first {*}$runs
            dict set counts $bench [llength $runs]
        }
    }
    set later {}
    set fits [expr {[llength [selection $settings devices]] * [llength [selection $settings corners]] \
        * [llength [fit_geometries $settings $grid]]}]
    foreach bench {cd vds vdsb} {
        if {$bench in $benches} {
            lappend later $bench
            dict set counts $bench $fits
        }
    }
    dict create benches $benches first $first later $later counts $counts \
        total [expr {[llength $first] + $fits * [llength $later]}]
}

proc ::ketsi::char::characterise {settings} {
    variable root
    variable total
    variable done
    variable reported
    set spiceinit [check $settings]
    set grid [read_grid [file join $root char grid.tcl]]
    if {[dict get $settings guard] eq ""} {
        dict set settings guard [dict get $grid guard_seconds]
    }
    set kit [dict get $settings kit]
    set out [file normalize [dict get $settings out]]
    dict set settings out $out
    dict set settings spiceinit $spiceinit
    dict set settings netlist_folder [file join $out netlist]

    set plan [plan $settings $grid]
    set benches [dict get $plan benches]
    set first [dict get $plan first]
    set later [dict get $plan later]
    set counts [lmap {bench count} [dict get $plan counts] {list $bench $count}]
    set total [dict get $plan total]
    set done 0
    set reported 0

    # output folders of the selected benches start empty
    file mkdir $out
    file delete -force [file join $out runs] [file join $out netlist] [file join $out index.txt]
    foreach bench $benches {
        file delete -force [file join $out $bench]
    }

    set decks {}
    foreach run $first {
        if {[dict get $run deck] ni $decks} {
            lappend decks [dict get $run deck]
        }
    }
    foreach bench $later {
        foreach device [selection $settings devices] {
            lappend decks ${bench}_[flavour $kit $device]
        }
    }
    set start [clock milliseconds]
    netlist $settings $decks
    puts "characterise: $total runs planned ([join $counts {, }]) on [dict get $settings jobs] jobs"
    flush stdout
    execute $first $settings
    if {[llength $later]} {
        execute [plan_stage2 $settings $grid $later] $settings
    }
    set tables [write_index $out]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterise: $done runs in [format %.1f $seconds] s, $tables tables in $out"
    flush stdout
    return
}

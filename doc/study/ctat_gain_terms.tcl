#!/usr/bin/env tclsh
# Small-signal terms of the CTAT loop in ngspice and in ketsi, at the loop's operating point

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root ketsi]
package require ketsi

set usage "usage: ctat_gain_terms.tcl --runs DIR --out DIR \[--step V\] \[--gates on|off\] \[--model FILE\] \[--sizing FILE\] CORNER..."

# Nets that the replica deck holds at the loop's voltages, each with its own source. CG sits
# at V(SD) as in the bench, where Vloop carries no DC voltage.
set forced {PGC SD RCT CG}

proc fail {message} {
    puts stderr "ctat_gain_terms: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# printed values of a log
proc printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc ngspice {folder deck} {
    # The notes go to their own file, because ngspice writes them into the printed lines.
    set log [file join $folder [file rootname $deck].log]
    set notes [file join $folder [file rootname $deck].notes]
    if {[catch {exec env PDK=ihp-sg13g2 sh -c "cd $folder && ngspice -b $deck" >$log 2>$notes}]} {
        fail "ngspice failed on $folder/$deck, see $log"
    }
    set text [read_file $log]
    if {[regexp -line {^.*(Error|error:|DC solution failed|singular|could not be simulated).*$} "$text\n[read_file $notes]" line]} {
        fail "$folder/$deck: $line"
    }
    return $text
}

# header, elements and gain_lf of a bench run
proc bench_run {runs corner} {
    set folder [lindex [glob -nocomplain -directory [file join $runs $corner spec ctat_loop] ${corner}_kick_0*] 0]
    if {$folder eq ""} {
        fail "no ctat_loop run at $corner under $runs"
    }
    set header {}
    set bench {}
    set part header
    foreach line [split [read_file [file join $folder run.sp]] \n] {
        if {[string match -nocase "xdut *" $line]} {
            set part bench
        }
        if {[string match -nocase ".control*" $line]} break
        if {[string match -nocase ".ic *" $line]} continue
        lappend $part $line
    }
    set figures [printed [read_file [file join $folder run.log]]]
    if {![dict exists $figures gain_lf]} {
        fail "no gain_lf in $folder/run.log"
    }
    dict create folder $folder header [join $header \n] bench [join $bench \n] gain_lf [dict get $figures gain_lf]
}

# devices of the cell netlist
proc cell_devices {path} {
    set devices {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[string match -nocase ".subckt iref_ctat *" $line]} {
            set inside 1
            continue
        }
        if {!$inside || ![string match X* $line]} {
            if {[string match -nocase ".ends*" $line]} {
                set inside 0
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string match XRC* $name]} {
            lappend devices [list $name [lrange $words 1 3] {p m b} [lindex $words 4] [lrange $words 5 end]]
        } else {
            lappend devices [list $name [lrange $words 1 4] {d g s b} [lindex $words 5] [lrange $words 6 end]]
        }
    }
    return $devices
}

# With --gates off, the kit's gate current (PSP's swigate) is switched off in every device
# whose gate is on SD, MC and the pull-ups, through the model copy that each instance holds.
proc gates_off {devices prefix} {
    global gates
    if {$gates eq "on"} {
        return {}
    }
    set lines {}
    foreach device $devices {
        lassign $device name nets terminals model
        if {[lindex $nets 1] eq "SD" && [string match sg13_lv_* $model]} {
            set psp [string map {sg13_lv_ sg13g2_lv_} $model]_psp
            lappend lines "altermod @$prefix[string tolower $name]:$psp\[swigate\] = 0"
        }
    }
    return $lines
}

# closed-loop deck
proc op_deck {run devices} {
    set lines [list [dict get $run header] [dict get $run bench] .control {*}[gates_off $devices xdut.] op]
    lappend lines "print v(PGC) v(SD) v(RCT) v(CG) v(xdut.SU) v(VDD)"
    foreach device $devices {
        lassign $device name nets terminals model
        if {[string match XRC* $name]} continue
        set instance "n.xdut.[string tolower $name].n$model"
        lappend lines "print @$instance\[gm\] @$instance\[gds\] @$instance\[gjd\] @$instance\[ige\] @$instance\[ids\]"
    }
    lappend lines "ac lin 1 1 1" "let loop_1hz = mag(-v(SD) / v(CG))" "print loop_1hz" .endc .end
    join $lines \n
}

# Replica deck: every device of the cell with each terminal on a forced net taken through its
# own 0 V source, so that each terminal's current is read alone. The inner nets of the stacks
# and SU stay free, as in the cell, and VDD, VSS and the output sit on their bench values.
proc replica_deck {run devices voltages cases} {
    global forced
    set lines [list [dict get $run header]]
    lappend lines "* replica of iref_ctat at the loop's operating point"
    lappend lines ".option reltol=1e-6"
    lappend lines "VRDD rVDD 0 [dict get $voltages vdd]"
    lappend lines "VRHALF rHALF 0 [expr {[dict get $voltages vdd] / 2.0}]"
    foreach net $forced {
        lappend lines "VF_$net f$net 0 [dict get $voltages [string tolower $net]]"
    }
    set meters {}
    foreach device $devices {
        lassign $device name nets terminals model parameters
        set mapped {}
        foreach net $nets terminal $terminals {
            switch -- $net {
                VDD {lappend mapped rVDD}
                VSS {lappend mapped 0}
                IOUT {lappend mapped rHALF}
                default {
                    if {$net in $forced} {
                        set node r_${name}_$terminal
                        lappend lines "VA_${name}_$terminal f$net $node 0"
                        lappend meters [list VA_${name}_$terminal $name $terminal $net]
                        lappend mapped $node
                    } else {
                        lappend mapped r_$net
                    }
                }
            }
        }
        lappend lines "$name [join $mapped] $model [join $parameters]"
    }
    lappend lines .control {*}[gates_off $devices {}]
    set names [lmap meter $meters {format "i(%s)" [string tolower [lindex $meter 0]]}]
    foreach {label settings} $cases {
        foreach {net value} $settings {
            lappend lines "alter VF_$net dc = $value"
        }
        lappend lines op "echo case $label"
        foreach name $names {
            lappend lines "print $name"
        }
    }
    lappend lines .endc .end
    list [join $lines \n] $meters
}

# terminal currents of each case
proc replica_currents {text} {
    set currents [dict create]
    set label ""
    foreach line [split $text \n] {
        if {[regexp {^case (\S+)} $line -> label]} continue
        if {$label ne "" && [regexp {^i\((\S+)\)\s+=\s+(\S+)} $line -> meter value]} {
            dict set currents $label $meter $value
        }
    }
    return $currents
}

# central differences
proc conductances {currents meters step} {
    global forced
    set table [dict create]
    foreach meter $meters {
        set key [string tolower [lindex $meter 0]]
        foreach net $forced {
            set up [dict get $currents ${net}_up $key]
            set down [dict get $currents ${net}_down $key]
            dict set table [lindex $meter 0] $net [expr {($up - $down) / (2.0 * $step)}]
        }
    }
    return $table
}

# sum over matching terminals
proc sum_of {table meters device terminal net} {
    set total 0.0
    foreach meter $meters {
        lassign $meter source name pin
        if {[string match $device $name] && [string match $terminal $pin]} {
            set total [expr {$total + [dict get $table $source $net]}]
        }
    }
    return $total
}

# ngspice's terms in ketsi's convention
proc ngspice_terms {table meters} {
    set S [list sum_of $table $meters]
    set terms [dict create]
    dict set terms gm1 [{*}$S XMN1A d CG]
    dict set terms gds_mn1 [{*}$S XMN1A d PGC]
    dict set terms g_mp1 [{*}$S XMP1 d PGC]
    dict set terms gp1 [expr {[dict get $terms gds_mn1] + [dict get $terms g_mp1]}]
    dict set terms k2 [{*}$S XMP2 d PGC]
    dict set terms k3 [{*}$S XMP3 d PGC]
    dict set terms gms [{*}$S XMNS d RCT]
    dict set terms gds_mp2 [{*}$S XMP2 d SD]
    dict set terms gds_mns [{*}$S XMNS d SD]
    dict set terms gsd [expr {[dict get $terms gds_mp2] + [dict get $terms gds_mns]}]
    dict set terms g_rc [{*}$S XRC p RCT]
    dict set terms gds_mp3 [{*}$S XMP3 d RCT]
    dict set terms grct [expr {[dict get $terms g_rc] + [dict get $terms gds_mp3]}]

    # gate currents on SD
    dict set terms gate_mc [{*}$S XMC g SD]
    dict set terms gate_pu [{*}$S XMPU* g SD]
    dict set terms startup_mi [{*}$S XMI s SD]
    dict set terms gate_sd [expr {[dict get $terms gate_mc] + [dict get $terms gate_pu] + [dict get $terms startup_mi]}]

    # gate currents on PGC and RCT
    dict set terms gate_pgc [{*}$S {XMP[1-4]} g PGC]
    dict set terms gate_rct [expr {[{*}$S XMNS g RCT] + [{*}$S XMND g RCT]}]
    return $terms
}

# Return ratio at DC from every terminal. SD and CG form one node, because Vloop carries the
# gate current of MN1 from SD.
proc full_gain {table meters} {
    set nets {PGC RCT SD}
    set rows {}
    foreach node {PGC RCT SD} {
        set pins [expr {$node eq "SD" ? {SD CG} : [list $node]}]
        set row {}
        foreach net {PGC RCT SD CG} {
            set total 0.0
            foreach meter $meters {
                if {[lindex $meter 3] in $pins} {
                    set total [expr {$total + [dict get $table [lindex $meter 0] $net]}]
                }
            }
            lappend row $total
        }
        lappend rows $row
    }

    # v(CG) = v(SD) + 1
    set matrix {}
    set right {}
    foreach row $rows {
        lassign $row p r s c
        lappend matrix [list $p $r [expr {$s + $c}]]
        lappend right [expr {-$c}]
    }
    set solution [solve3 $matrix $right]
    set sd [lindex $solution 2]
    expr {-$sd / ($sd + 1.0)}
}

# Gaussian elimination
proc solve3 {matrix right} {
    set n 3
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $right $i]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# ketsi's terms at given node voltages
proc model_terms {model sizing corner pgc sd rct} {
    set context [::ketsi::size::context $model $corner]
    set devices [::ketsi::size::ctat::Devices $sizing]
    set rc [::ketsi::size::ctat::Resistance $model $sizing $context]
    set vdd [dict get $context vdd]
    set I [list ::ketsi::size::ctat::I $context $devices]
    set D ::ketsi::size::ctat::Derivative
    set step 1e-4
    set terms [dict create]
    dict set terms gm1 [$D [list {*}$I mn1 @ $pgc 0.0] $sd $step]
    dict set terms gds_mn1 [$D [list {*}$I mn1 $sd @ 0.0] $pgc $step]
    dict set terms g_mp1 [expr {-[$D [list {*}$I mp1 @ @ $vdd] $pgc $step]}]
    dict set terms k2 [expr {-[$D [list {*}$I mp @ $sd $vdd] $pgc $step]}]
    dict set terms k3 [expr {-[$D [list {*}$I mp @ $rct $vdd] $pgc $step]}]
    dict set terms gms [$D [list {*}$I mns @ $sd 0.0] $rct $step]
    dict set terms gds_mp2 [expr {-[$D [list {*}$I mp $pgc @ $vdd] $sd $step]}]
    dict set terms gds_mns [$D [list {*}$I mns $rct @ 0.0] $sd $step]
    dict set terms g_rc [expr {1.0 / $rc}]
    dict set terms gds_mp3 [expr {-[$D [list {*}$I mp $pgc @ $vdd] $rct $step]}]
    dict set terms gp1 [expr {[dict get $terms g_mp1] + [dict get $terms gds_mn1]}]
    dict set terms gsd [expr {[dict get $terms gds_mp2] + [dict get $terms gds_mns]}]
    dict set terms grct [expr {[dict get $terms g_rc] + [dict get $terms gds_mp3]}]
    foreach name {gate_mc gate_pu startup_mi gate_sd gate_pgc gate_rct} {
        dict set terms $name 0.0
    }
    return $terms
}

# ketsi's point and terms, the cell alone on PGC. The terms formed here must equal those of
# Finish, which proves that both are formed alike.
proc ketsi_terms {model sizing corner} {
    set point [::ketsi::size::ctat::Loaded [::ketsi::size::ctat::operate $model $sizing $corner] $sizing 0]
    if {![dict get $point running]} {
        fail "ketsi finds no running point at $corner"
    }
    set terms [model_terms $model $sizing $corner [dict get $point PGC] [dict get $point SD] [dict get $point RCT]]
    foreach name {gm1 gp1 k2 k3 gms gsd grct} {
        set own [dict get $point $name]
        if {abs([dict get $terms $name] - $own) > 1e-9 * abs($own)} {
            fail "$name at $corner is [dict get $terms $name] here and $own in Finish"
        }
    }
    list $point $terms
}

# ketsi's Return at 1 Hz
proc gain_of {point sizing terms {extra 0.0}} {
    foreach name {gm1 gp1 k2 k3 gms grct} {
        dict set point $name [dict get $terms $name]
    }
    dict set point gsd [expr {[dict get $terms gsd] + $extra}]
    set caps [::ketsi::size::ctat::Capacitances $sizing $point 0]
    lassign [::ketsi::size::ctat::Return $point $caps [expr {2.0 * acos(-1.0)}]] re im
    expr {hypot($re, $im)}
}

# main

set options [dict create --runs {} --out {} --step 1e-3 --gates on --model [file join $root model sg13g2.tcl] \
    --sizing [file join $root design iref sizing.tcl]]
set corners {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set word [lindex $argv $k]
    if {[string match --* $word]} {
        if {![dict exists $options $word] || $k + 1 >= [llength $argv]} {
            fail $usage
        }
        dict set options $word [lindex $argv [incr k]]
    } else {
        lappend corners $word
    }
}
if {[dict get $options --runs] eq "" || [dict get $options --out] eq "" || ![llength $corners]} {
    fail $usage
}
set step [dict get $options --step]
set gates [dict get $options --gates]
if {$gates ni {on off}} {
    fail $usage
}
set model [::ketsi::params::load [dict get $options --model]]
set sizing [::ketsi::size::ctat::given [::ketsi::size::read_sizing [dict get $options --sizing]]]
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

set results [dict create]
foreach corner $corners {
    set run [bench_run [dict get $options --runs] $corner]
    set folder [file join [dict get $options --out] $corner]
    file mkdir $folder
    file copy -force [file join [dict get $run folder] cells.spice] $folder
    write_file [file join $folder .spiceinit] "[read_file $spiceinit]\nset num_threads=1\nset numdgt=10\n"
    set devices [cell_devices [file join $folder cells.spice]]

    # closed loop
    write_file [file join $folder op.sp] "* ctat_loop operating point at $corner\n[op_deck $run $devices]\n"
    set op [printed [ngspice $folder op.sp]]
    set voltages [dict create]
    foreach {key name} {pgc v(pgc) sd v(sd) rct v(rct) cg v(cg) su v(xdut.su) vdd v(vdd)} {
        dict set voltages $key [dict get $op $name]
    }

    # replica, each forced net a step up and down
    set cases [list base {}]
    foreach net $forced {
        set base [dict get $voltages [string tolower $net]]
        lappend cases ${net}_up [list $net [expr {$base + $step}]] ${net}_down [list $net [expr {$base - $step}]] \
            ${net}_back [list $net $base]
    }
    lassign [replica_deck $run $devices $voltages $cases] deck meters
    write_file [file join $folder replica.sp] "* replica of iref_ctat at $corner\n$deck\n"
    set currents [replica_currents [ngspice $folder replica.sp]]
    set table [conductances $currents $meters $step]
    set spice [ngspice_terms $table $meters]

    lassign [ketsi_terms $model $sizing $corner] point ketsi
    set moved [model_terms $model $sizing $corner [dict get $voltages pgc] [dict get $voltages sd] [dict get $voltages rct]]
    set psp [dict filter $op key @*]
    dict set results $corner [dict create gain_lf [dict get $run gain_lf] loop_1hz [dict get $op loop_1hz] \
        voltages $voltages ketsi_voltages [dict create pgc [dict get $point PGC] sd [dict get $point SD] \
        rct [dict get $point RCT] loop [dict get $point loop]] ketsi $ketsi spice $spice psp $psp \
        ketsi_gain [dict get $point gain_lf] \
        full [full_gain $table $meters] \
        spice_no_gate [gain_of $point $sizing $spice] \
        spice_gate [gain_of $point $sizing $spice [dict get $spice gate_sd]] \
        ketsi_gate [gain_of $point $sizing $ketsi [dict get $spice gate_sd]] \
        ketsi_mc [gain_of $point $sizing $ketsi [dict get $spice gate_mc]] \
        moved $moved moved_gate [gain_of $point $sizing $moved [dict get $spice gate_sd]] \
        moved_no_gate [gain_of $point $sizing $moved]]
    set swapped [dict create]
    foreach name {gm1 gp1 k2 k3 gms gsd grct} {
        set mixed [dict replace $ketsi $name [dict get $spice $name]]
        dict set swapped $name [gain_of $point $sizing $mixed [dict get $spice gate_sd]]
    }
    dict set results $corner swapped $swapped
    puts stderr "ctat_gain_terms: $corner done"
}

# tables

set rows {
    gm1      "gm1, MN1 stack gate (uS)"
    gds_mn1  "gds of MN1 stack at PGC (nS)"
    g_mp1    "MP1 diode (uS)"
    gp1      "gp1 at PGC (uS)"
    k2       "k2, gm of MP2 (uS)"
    k3       "k3, gm of MP3 (uS)"
    gms      "gms, gm of MNS (uS)"
    g_rc     "1/R_C (nS)"
    gds_mp3  "gds of MP3 (nS)"
    grct     "grct at RCT (nS)"
    gds_mp2  "gds of MP2 (nS)"
    gds_mns  "gds of MNS (nS)"
    gsd      "gsd at SD, channels (nS)"
    gate_mc  "gate current of MC on SD (nS)"
    gate_pu  "gate current of pull-ups on SD (nS)"
    startup_mi "MI source on SD (nS)"
    gate_sd  "gate conductance on SD (nS)"
    gate_pgc "gate conductance on PGC (nS)"
    gate_rct "gate conductance on RCT (nS)"
}
proc scaled {name value} {
    if {[string match *(uS)* $name]} {
        return [expr {$value * 1e6}]
    }
    expr {$value * 1e9}
}
proc number {value} {
    if {$value == 0.0} {
        return 0
    }
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    format %.4g $value
}

set text {}
dict for {corner result} $results {
    lappend text "## $corner" ""
    dict with result {}
    lappend text [format "Loop point, ketsi / ngspice: V(SD) %.1f / %.1f mV, V(RCT) %.1f / %.1f mV, V(PGC) %.1f / %.1f mV." \
        [expr {[dict get $ketsi_voltages sd] * 1e3}] [expr {[dict get $voltages sd] * 1e3}] \
        [expr {[dict get $ketsi_voltages rct] * 1e3}] [expr {[dict get $voltages rct] * 1e3}] \
        [expr {[dict get $ketsi_voltages pgc] * 1e3}] [expr {[dict get $voltages pgc] * 1e3}]] ""
    lappend text "| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice | at ngspice's voltages / ngspice |"
    lappend text "|---|---|---|---|---|---|"
    foreach {name label} $rows {
        set k [dict get $ketsi $name]
        set m [dict get $moved $name]
        set s [dict get $spice $name]
        set ratio [expr {$s != 0.0 && $k != 0.0 ? [format %.3f [expr {$k / $s}]] : "-"}]
        set moved_ratio [expr {$s != 0.0 && $m != 0.0 ? [format %.3f [expr {$m / $s}]] : "-"}]
        lappend text "| $label | [number [scaled $label $k]] | [number [scaled $label $m]] | [number [scaled $label $s]] | $ratio | $moved_ratio |"
    }
    lappend text "" "| Gain at 1 Hz | Value |" "|---|---|"
    lappend text "| ctat_loop gain_lf | [number $gain_lf] |"
    lappend text "| op deck, -v(SD)/v(CG) at 1 Hz | [number $loop_1hz] |"
    lappend text "| ngspice terms, every terminal | [number $full] |"
    lappend text "| ngspice terms in Return, channels only | [number $spice_no_gate] |"
    lappend text "| ngspice terms in Return, gate conductance on SD | [number $spice_gate] |"
    lappend text "| ketsi | [number $ketsi_gain] |"
    lappend text "| ketsi with ngspice's gate conductance on SD | [number $ketsi_gate] |"
    lappend text "| ketsi with ngspice's gate conductance of MC alone | [number $ketsi_mc] |"
    lappend text "| ketsi's terms at ngspice's voltages | [number $moved_no_gate] |"
    lappend text "| ketsi's terms at ngspice's voltages, with ngspice's gate conductance | [number $moved_gate] |"
    dict for {name value} $swapped {
        lappend text "| ketsi with gate, $name from ngspice | [number $value] |"
    }
    lappend text ""
}
file mkdir [dict get $options --out]
write_file [file join [dict get $options --out] terms.md] [join $text \n]
write_file [file join [dict get $options --out] terms.dict] $results
puts [join $text \n]

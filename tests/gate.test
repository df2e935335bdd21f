# Gate-current law: hand values, fitted ranges, the model file and the fit from gate tables
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set handfile [file join $cases model_hand.tcl]
set hand [::ketsi::params::load $handfile]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-gate-[pid]]
file mkdir $work

# Gate current of the hand file, W 2 L 1 at 27 C unless given, with the bulk at 0 V
proc gate {device args} {
    set point [dict merge {w 2 l 1 temp 27 vg 0.5 vd 0.5 vs 0 vb 0} $args]
    dict with point {}
    ::ketsi::model::gate $::hand $device mos_tt $w $l $temp $vg $vd $vs $vb
}

# ig, is, id and ib in pA, to five places
proc picoamps {result} {
    lmap key {ig is id ib} {format %.5f [expr {[dict get $result $key] * 1e12}]}
}

# hand values; the comment of the hand file gives the densities and the falls

test hand-half {V_GS 0.5 V, V_DS 0.5 V: 1 pA/um2 on 2 um2, halved, half to each side} -body {
    picoamps [gate sg13_lv_nmos]
} -result {1.00000 0.50000 0.50000 0.00000}

test hand-full {V_DS 1.0 V: 0.4 of 2 pA, 0.6 of it to the drain, and -0.1 pA/um on the drain edge} -body {
    picoamps [gate sg13_lv_nmos vd 1.0]
} -result {0.60000 0.32000 0.28000 0.00000}

test hand-swapped {with the drain 1.0 V below the source the source takes the drain's part} -body {
    picoamps [gate sg13_lv_nmos vd 0 vs 1.0]
} -result {0.60000 0.28000 0.32000 0.00000}

test hand-pmos {a PMOS at the mirrored voltages gives every current negated} -body {
    list [picoamps [gate sg13_lv_pmos vg -0.5 vd -0.5]] [picoamps [gate sg13_lv_pmos vg -0.5 vd -1.0]]
} -result {{-1.00000 -0.50000 -0.50000 0.00000} {-0.60000 -0.32000 -0.28000 0.00000}}

test hand-hot {at 77 C the area density is e^0.5 times its 27 C value and the overlap is unchanged} -body {
    # 0.8 e^0.5 = 1.31898 pA in the channel, 0.48 e^0.5 - 0.2 = 0.59139 pA to the drain
    list [picoamps [gate sg13_lv_nmos temp 77]] [picoamps [gate sg13_lv_nmos temp 77 vd 1.0]]
} -result {{1.64872 0.82436 0.82436 0.00000} {1.11898 0.52759 0.59139 0.00000}}

test hand-overlap-only {with the gate on the source only the drain edge conducts, from the drain} -body {
    list [picoamps [gate sg13_lv_nmos vg 0]] [picoamps [gate sg13_lv_nmos vg 0 vd 0]]
} -result {{-0.20000 0.00000 -0.20000 0.00000} {0.00000 0.00000 0.00000 0.00000}}

test hand-bulk {the bulk takes nothing, and the gate current is the sum of the source and drain parts} -body {
    set found {}
    foreach {device vg vd vs} {sg13_lv_nmos 0.5 1.0 0 sg13_lv_nmos 0.8 0 0.3 sg13_lv_pmos -0.7 -0.2 0} {
        set result [gate $device vg $vg vd $vd vs $vs]
        lappend found [dict get $result ib] \
            [expr {abs([dict get $result ig] - [dict get $result is] - [dict get $result id]) <= 1e-27}]
    }
    return $found
} -result {0.0 1 0.0 1 0.0 1}

# fitted ranges of the hand law: the limit passes, just past it fails

foreach {name key inside outside} {
    w-low w 0.5 0.4999  w-high w 20 20.001  l-low l 1 0.999  l-high l 10 10.001
    temp-low temp -40 -40.01  temp-high temp 125 125.01
} {
    test range-$name-inside "$key = $inside at the edge of the fitted range passes" -body {
        dict get [gate sg13_lv_nmos $key $inside] ib
    } -result 0.0
    test range-$name-outside "$key = $outside just past the fitted range fails" -body {
        gate sg13_lv_nmos $key $outside
    } -returnCodes error -errorCode KETSI -match glob -result "gate current: $key = $outside is outside the fitted range *"
}

test range-message {the message names the range, the device and the corner} -body {
    gate sg13_lv_nmos w 20.001
} -returnCodes error -result {gate current: w = 20.001 is outside the fitted range 0.5 to 20.0 of sg13_lv_nmos at mos_tt}

test range-vgs-inside {V_GS of 0 and 1.32 V pass} -body {
    list [dict get [gate sg13_lv_nmos vg 0] ib] [dict get [gate sg13_lv_nmos vg 1.32] ib]
} -result {0.0 0.0}

test range-vgs-low {a gate 1 mV below the source fails} -body {
    gate sg13_lv_nmos vg -0.001
} -returnCodes error -result {gate current: vgs = -0.001 is outside the fitted range 0.0 to 1.32 of sg13_lv_nmos at mos_tt}

test range-vgs-high {V_GS 1.3201 V fails} -body {
    gate sg13_lv_nmos vg 1.3201
} -returnCodes error -match glob -result {gate current: vgs = 1.320* is outside the fitted range 0.0 to 1.32 *}

test range-vds-inside {V_DS of 0 and 1.0 V pass, either way round} -body {
    list [dict get [gate sg13_lv_nmos vd 0] ib] [dict get [gate sg13_lv_nmos vd 1.0] ib] \
        [dict get [gate sg13_lv_nmos vd 0 vs 1.0] ib]
} -result {0.0 0.0 0.0}

test range-vds-high {V_DS 1.0001 V fails} -body {
    gate sg13_lv_nmos vd 1.0001
} -returnCodes error -match glob -result {gate current: vds = 1.000* is outside the fitted range 0.0 to 1.0 *}

test range-vds-swapped {a drain 1.0001 V below the source fails as V_DS = 1.0001 V} -body {
    gate sg13_lv_nmos vd 0 vs 1.0001
} -returnCodes error -match glob -result {gate current: vds = 1.000* is outside the fitted range 0.0 to 1.0 *}

test range-pmos {a PMOS gate 1.3201 V below its source fails as V_GS = 1.3201 V} -body {
    gate sg13_lv_pmos vg -1.3201 vd -0.5
} -returnCodes error -match glob -result {gate current: vgs = 1.320* is outside the fitted range 0.0 to 1.32 of sg13_lv_pmos at mos_tt}

# the model file

test law-absent {a device and corner without a gate law fail with a clear message} -body {
    ::ketsi::model::gate $hand sg13_lv_nmos mos_ff 2 1 27 0.5 0.5 0 0
} -returnCodes error -errorCode KETSI -match glob -result {model file *model_hand.tcl has no gate current of sg13_lv_nmos at mos_ff}

test law-unknown-device {a device that the kit lacks fails} -body {
    ::ketsi::model::gate $hand sg13_lv_xmos mos_tt 2 1 27 0.5 0.5 0 0
} -returnCodes error -match glob -result {unknown device 'sg13_lv_xmos' in kit ihp-sg13g2*}

test law-garbled-voltage {a voltage that is not a number fails} -body {
    gate sg13_lv_nmos vd 0.5x
} -returnCodes error -result {vd must be a number, not '0.5x'}

# The hand file with its NMOS gate law changed, or with that law given again at the end
proc variant {name from to} {
    set text [::ketsi::read_text $::handfile]
    set start [string first "gate sg13_lv_nmos mos_tt \{" $text]
    set end [string first "\n\}\n" $text $start]
    set law [string range $text $start $end]
    if {$from eq ""} {
        append text \n $law "\}\n"
    } else {
        if {[string first $from $law] < 0} {
            error "variant $name: '$from' is not in the NMOS gate law"
        }
        set text [string replace $text $start $end [string map [list $from $to] $law]]
    }
    set path [file join $::work $name.tcl]
    ::ketsi::write_text $path $text
    return $path
}

test file-hand {the hand file holds both gate laws with their nodes} -body {
    list [dict keys [dict get $hand gate]] [dict get $hand gate sg13_lv_nmos mos_tt drains]
} -result {{sg13_lv_nmos sg13_lv_pmos} {0.5 1.0}}

test file-count {an area curve short of one value fails} -body {
    ::ketsi::params::load [variant count "area \{9.9034876 0.01 0 14.508658 0.01 0\}" "area \{9.9034876 0.01 0 14.508658 0.01\}"]
} -returnCodes error -errorCode KETSI -match glob \
    -result {model file *count.tcl, line 43: area of gate current of sg13_lv_nmos at mos_tt holds 5 values, not 2 nodes of three}

test file-count-overlap {an overlap curve without its node at zero fails} -body {
    ::ketsi::params::load [variant overlap "overlap \{0 0 0 -7.6009025 0 0 0 0 0 " "overlap \{0 0 0 -7.6009025 0 0 "]
} -returnCodes error -match glob -result {*line 43: overlap of gate current of sg13_lv_nmos at mos_tt holds 12 values, not 5 nodes of three}

test file-count-ratio {a ratio plane with one drain too few fails} -body {
    ::ketsi::params::load [variant ratio "ratio \{0.5 0 0 0.4 0 0 0.5 0 0 0.4 0 0\}" "ratio \{0.5 0 0 0.4 0 0 0.5 0 0\}"]
} -returnCodes error -match glob -result {*line 43: ratio of gate current of sg13_lv_nmos at mos_tt holds 9 values, not 4 nodes of three}

test file-falling {channel nodes that fall fail} -body {
    ::ketsi::params::load [variant falling "channel_nodes \{0.5 1.0\}" "channel_nodes \{1.0 0.5\}"]
} -returnCodes error -match glob -result {*line 43: channel_nodes of gate current of sg13_lv_nmos at mos_tt must rise}

test file-flat {a drain given twice in a row fails} -body {
    ::ketsi::params::load [variant flat "drains \{0.5 1.0\}" "drains \{0.5 0.5\}"]
} -returnCodes error -match glob -result {*line 43: drains of gate current of sg13_lv_nmos at mos_tt must rise}

test file-zero-node {a ratio node at 0 V fails} -body {
    ::ketsi::params::load [variant zero "ratio_nodes \{0.5 1.0\}" "ratio_nodes \{0 1.0\}"]
} -returnCodes error -match glob -result {*line 43: ratio_nodes of gate current of sg13_lv_nmos at mos_tt must hold at least two positive voltages}

test file-number {a value that is not a number fails} -body {
    ::ketsi::params::load [variant number "share \{0.5 0 0 0.6" "share \{0.5 0 0 0.6x"]
} -returnCodes error -match glob -result {*line 43: share of gate current of sg13_lv_nmos at mos_tt must be a number, not '0.6x'}

test file-lacks {a law without its share fails} -body {
    ::ketsi::params::load [variant lacks "    share \{0.5 0 0 0.6 0 0 0.5 0 0 0.6 0 0\}\n" ""]
} -returnCodes error -match glob -result {*line 43: gate current of sg13_lv_nmos at mos_tt lacks share}

test file-range {a range without V_DS fails} -body {
    ::ketsi::params::load [variant range " vds \{0 1.0\}\}" "\}"]
} -returnCodes error -match glob -result {*line 43: range of gate current of sg13_lv_nmos at mos_tt lacks vds}

test file-twice {a gate law given twice fails on its second line} -body {
    ::ketsi::params::load [variant twice "" ""]
} -returnCodes error -match glob -result {model file *twice.tcl, line 73: gate current of sg13_lv_nmos at mos_tt is given twice}

test file-corner {a gate law at a corner the kit lacks fails} -body {
    ::ketsi::params::load [variant corner "gate sg13_lv_nmos mos_tt" "gate sg13_lv_nmos mos_xx"]
} -returnCodes error -match glob -result {*line 43: unknown mos corner 'mos_xx'*}

# Fit from gate tables of a law of our own, in NMOS sense. The densities vanish at 0 V and
# change by a fixed factor a kelvin, so their asinh is a straight line in T. The channel part
# falls as 1 - rho V_DS / (V_DS + 0.3) with rho linear in V_GS and T, and the drain's share
# rises from one half. Every density stays above the 1e-16 scale of the law at every node.

proc areaDensity {v temp} {
    expr {2e-12 * $v * $v * exp(4.0 * $v) * exp(2e-3 * ($temp - 27.0))}
}

proc edgeDensity {v temp} {
    expr {0.1 * [areaDensity $v $temp]}
}

proc overlapDensity {v temp} {
    expr {2e-13 * $v * exp(3.0 * abs($v)) * exp(4e-3 * ($temp - 27.0))}
}

proc synthetic {w l temp vgs vds} {
    set fall [expr {0.4 * (1.0 - 0.25 * $vgs) * (1.0 + 1e-3 * ($temp - 27.0))}]
    set ratio [expr {1.0 - $fall * $vds / ($vds + 0.3)}]
    set share [expr {0.5 + 0.2 * $vds / ($vds + 0.2)}]
    set channel [expr {$ratio * ($w * $l * [areaDensity $vgs $temp] + $l * [edgeDensity $vgs $temp])}]
    set source [expr {(1.0 - $share) * $channel + $w * [overlapDensity $vgs $temp]}]
    set drain [expr {$share * $channel + $w * [overlapDensity [expr {$vgs - $vds}] $temp]}]
    list [expr {$source + $drain}] $source $drain
}

set grid [::ketsi::char::read_grid [file join $root char grid.tcl]]
set columns {temp vg vd ig igt igs igd igb}

# rows of every fit geometry over the grid's fit temperatures, drains and gate steps
set sweeps {}
set steps [expr {int(round([dict get $grid gate_current_stop] / [dict get $grid gate_current_step]))}]
foreach geometry [dict get $grid gate_fit_geometries] {
    lassign $geometry w l
    set rows {}
    foreach temp [dict get $grid fit_temps] {
        foreach vds [dict get $grid gate_vds] {
            for {set k 0} {$k <= $steps} {incr k} {
                set vgs [expr {$k * [dict get $grid gate_current_step]}]
                lassign [synthetic $w $l $temp $vgs $vds] total source drain
                lappend rows [list $temp $vgs $vds $total $total $source $drain 0.0]
            }
        }
    }
    dict set sweeps $geometry $rows
}

# A characterisation folder of the given rows, with its index, as ketsi characterise writes it
proc gateFolder {name tables {device sg13_lv_nmos}} {
    set out [file join $::work $name]
    file delete -force $out
    dict for {geometry rows} $tables {
        lassign $geometry w l
        set header [dict create bench gate kit ihp-sg13g2 device $device \
            polarity [::ketsi::kit::polarity ihp-sg13g2 $device] corner mos_tt \
            w $w l $l length_unit um temp [join [dict get $::grid fit_temps] ,] \
            vds [join [dict get $::grid gate_vds] ,] seed 1 run runs/gate/${device}_mos_tt \
            units [::ketsi::char::unit_list $::columns]]
        ::ketsi::char::write_table [::ketsi::char::table_path $out gate ${device}_mos_tt_w${w}_l$l] \
            $header $::columns $rows
    }
    ::ketsi::char::write_index $out
    return $out
}

proc gateFit {name tables {device sg13_lv_nmos}} {
    ::ketsi::gate::fit [::ketsi::fit::index [gateFolder $name $tables $device]] $::grid $device mos_tt
}

# the sweeps with the rows of one geometry passed through a script on row
proc edited {geometry script} {
    set tables $::sweeps
    dict set tables $geometry [uplevel 1 [list lmap row [dict get $tables $geometry] $script]]
    return $tables
}

# the fitted law as ketsi fit writes it, with the one device a model file needs beside it
set record [gateFit good $sweeps]
::ketsi::write_text [file join $work fitted.tcl] [join [list "kit ihp-sg13g2" "tnom 27" \
    "resistor rppd res_typ {range {l {1 100} w {0.5 4} temp {-40 125}} rsh 260 dw 0 rend 70 tc1 0 tc2 0}" \
    [::ketsi::gate::text sg13_lv_nmos mos_tt $record]] \n]\n
set fitted [::ketsi::params::load [file join $work fitted.tcl]]

test fit-currents {the fitted law gives the gate, source and drain currents within 1 % between nodes} -body {
    set found {}
    foreach point {
        {3 4 50 0.75 0.33} {0.8 7 -10 1.15 0.7} {15 2 110 0.55 0.15} {6 3 27 0.95 1.1}
        {2 5 -30 0.35 0.05} {12 9 90 1.25 0.0} {1.5 1.5 5 0.65 0.62} {4 6 100 0.15 0.12}
    } {
        lassign $point w l temp vgs vds
        set result [::ketsi::model::gate $fitted sg13_lv_nmos mos_tt $w $l $temp $vgs $vds 0 0]
        foreach key {ig is id} expected [synthetic $w $l $temp $vgs $vds] {
            set error [expr {[dict get $result $key] / $expected - 1.0}]
            if {abs($error) > 0.01} {
                lappend found [format "%s %s %+.2f %%" $point $key [expr {100.0 * $error}]]
            }
        }
    }
    return $found
} -result {}

test fit-swapped {a fitted law evaluated with the drain below the source swaps the parts} -body {
    set forward [::ketsi::model::gate $fitted sg13_lv_nmos mos_tt 3 4 50 0.75 0.33 0 0]
    set reverse [::ketsi::model::gate $fitted sg13_lv_nmos mos_tt 3 4 50 0.75 0 0.33 0]
    list [expr {[dict get $forward is] == [dict get $reverse id]}] [expr {[dict get $forward id] == [dict get $reverse is]}]
} -result {1 1}

test fit-temperature {the densities keep their laws in T: 2e-3 and 4e-3 a kelvin, no curvature} -body {
    # 1.0 V is channel node 10 from 0, and overlap node 20 after the nine drains and zero
    lassign [lrange [dict get $record area] 30 32] value slope curvature
    lassign [lrange [dict get $record overlap] 60 62] overlap overlap_slope overlap_curvature
    list [format %.4f $value] [format %.5f $slope] [expr {abs($curvature) < 1e-8}] \
        [format %.4f $overlap] [format %.5f $overlap_slope] [expr {abs($overlap_curvature) < 1e-8}]
} -result [list [format %.4f [::ketsi::gate::Asinh [expr {[areaDensity 1.0 27] / 1e-16}]]] 0.00200 1 \
    [format %.4f [::ketsi::gate::Asinh [expr {[overlapDensity 1.0 27] / 1e-16}]]] 0.00400 1]

test fit-range {the fitted range spans the fit geometries, temperatures, the gate sweep and the drains} -body {
    list [dict get $record range] [dict get $record drains]
} -result {{w {0.5 20} l {1 10} temp {-40 125} vgs {0 1.32} vds {0 1.32}} {0.025 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.32}}

# The kit gives a PMOS gate current in NMOS sense and its ammeter reads it negated (a gate run
# of both devices at mos_tt and 27 C). The bench sweeps the PMOS gate and drain below the source.
test fit-pmos {PMOS tables of the same law, below the source, give the NMOS record} -body {
    set mirrored {}
    dict for {geometry rows} $sweeps {
        dict set mirrored $geometry [lmap row $rows {
            lassign $row temp vg vd ig
            lreplace $row 0 3 $temp [expr {-$vg}] [format %.6g [expr {-1.0 * $vd}]] [expr {-$ig}]
        }]
    }
    expr {[gateFit pmos $mirrored sg13_lv_pmos] eq $record}
} -result 1

# A table of one row, for the checks of its readings
proc gateRow {row {polarity n}} {
    ::ketsi::gate::Rows [dict create header [dict create bench gate device sg13_lv_nmos polarity $polarity \
        corner mos_tt w 1 l 1] columns $::columns rows [list $row]]
}

test rows-ammeter-limit {the ammeter may read up to 1 pA off the device where the device reads nothing} -body {
    gateRow {27 0.0 0.0 0.9e-12 0.0 0.0 0.0 0.0}
} -result {27 {0 {0 {0.0 0.0 0.0}}}}

test rows-ammeter {an ammeter 1.1 pA off the device fails} -body {
    gateRow {27 0.0 0.0 1.1e-12 0.0 0.0 0.0 0.0}
} -returnCodes error -errorCode KETSI -result {table (bench gate, device sg13_lv_nmos, corner mos_tt, w 1, l 1) at 27 C, V_G = 0.0 V: the gate reads 1.1e-12 A at its ammeter and 0.0 A in the device}

test rows-bulk-limit {the bulk may take up to 1e-3 of the gate current} -body {
    dict get [gateRow {27 1.0 0.0 1e-9 1e-9 5e-10 5e-10 0.9e-12}] 27 0 1000
} -result {1e-9 5e-10 5e-10}

test rows-bulk {a bulk that takes 1.1e-3 of the gate current fails} -body {
    gateRow {27 1.0 0.0 1e-9 1e-9 5e-10 5e-10 1.1e-12}
} -returnCodes error -errorCode KETSI -match glob -result {*at 27 C, V_G = 1.0 V: the bulk takes 1.1e-12 A of 1e-9 A}

test rows-pmos {a PMOS row below its source reads in NMOS sense, its ammeter negated} -body {
    gateRow {-40 -0.52 -0.3 -2e-12 2e-12 1.2e-12 0.8e-12 0.0} p
} -result {-40 {300 {520 {2e-12 1.2e-12 0.8e-12}}}}

test fit-ammeter {a table whose ammeter is 1.5 pA off the device at one row fails the fit} -body {
    gateFit ammeter [edited {20 10} {
        if {[lindex $row 0] == 80 && [lindex $row 1] == 0.0 && [lindex $row 2] == 0.0} {
            lset row 3 1.5e-12
        }
        set row
    }]
} -returnCodes error -errorCode KETSI -match glob \
    -result {table (bench gate, device sg13_lv_nmos, corner mos_tt, w 20, l 10, *) at 80 C, V_G = 0.0 V: the gate reads 1.5e-12 A at its ammeter and 0.0 A in the device}

test fit-bulk {a table whose bulk takes 2e-3 of the gate current at one row fails the fit} -body {
    gateFit bulk [edited {0.5 1} {
        if {[lindex $row 0] == 27 && [lindex $row 1] == 1.0 && [lindex $row 2] == 0.6} {
            lset row 7 [expr {2e-3 * [lindex $row 4]}]
        }
        set row
    }]
} -returnCodes error -errorCode KETSI -match glob -result {table (bench gate, device sg13_lv_nmos, corner mos_tt, w 0.5, l 1, *) at 27 C, V_G = 1.0 V: the bulk takes *}

test fit-missing-sweep {a table without its sweep at 80 C and V_DS 0.45 V fails} -body {
    gateFit sweep [edited {20 10} {
        if {[lindex $row 0] == 80 && [lindex $row 2] == 0.45} continue
        set row
    }]
} -returnCodes error -errorCode KETSI -result {the gate table of 20/10 um has no sweep at 80 C and V_DS = 0.45 V}

test fit-missing-step {a sweep without its step at a channel node fails} -body {
    gateFit step [edited {1 10} {
        if {[lindex $row 0] == 0 && [lindex $row 2] == 0.0 && abs([lindex $row 1] - 0.6) < 1e-9} continue
        set row
    }]
} -returnCodes error -errorCode KETSI -result {the gate table 1/10 has no point at V_GS = 0.6 V}

test fit-missing-table {a fit geometry without a table fails} -body {
    gateFit table [dict remove $sweeps {10 10}]
} -returnCodes error -errorCode KETSI -result {the characterisation has no table for 10 10}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

# Tests of the crossing and prediction tables of bin/cell-results
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bin cell-results]
set work [makeDirectory cell_results]

# Sim output at one crossing, with figures replaced or dropped by name.
proc output {corner args} {
    set figures [dict merge {
        i_out_na 361.36 core_na 1512.4 v_rpt_mv 93.464 margin_min_mv 66.3
        line_pct_per_v 0.627 drift_ppm_per_c 4224 rising 1
        settle_1u 6.8 settle_10u 0.29 settle_100u 0 settle_1m 0
    } $args]
    set text ""
    foreach {bench names} {ptat_dc {i_out_na core_na v_rpt_mv margin_min_mv} ptat_supply line_pct_per_v ptat_temp {drift_ppm_per_c rising}} {
        set pairs {}
        foreach name $names {
            if {[dict get $figures $name] ne "drop"} {
                lappend pairs $name=[dict get $figures $name]
            }
        }
        append text "$bench $corner: [join $pairs {, }]\n"
    }
    foreach ramp $::ramps {
        if {[dict get $figures settle_$ramp] ne "drop"} {
            append text "ptat_startup $corner tramp=$ramp: settle_us=[dict get $figures settle_$ramp], i_end_na=361.36\n"
        }
    }
    return "${text}Not a sign-off. Schematic of iref_ptat; runs in build/signoff/x\n"
}

proc parsed {text} {
    set results [dict create]
    foreach bench {ptat_dc ptat_supply ptat_temp ptat_startup} {
        dict set results $bench [parse $bench $text]
    }
    return $results
}

proc missed {args} {
    misses [parsed [output sf_hot {*}$args]] sf_hot
}

# verdicts at the limits

test limits-inside {every figure exactly at its target meets it} -body {
    missed margin_min_mv 50 line_pct_per_v 1 rising 1 settle_1u 20 settle_10u 20 settle_100u 20 settle_1m 20
} -result {}

test line-inside {a line just under 1 %/V meets it} -body {
    missed line_pct_per_v 0.999
} -result {}

test line-past {a line just over 1 %/V misses} -body {
    missed line_pct_per_v 1.001
} -result line

test margin-inside {a least margin just over 50 mV meets it} -body {
    missed margin_min_mv 50.1
} -result {}

test margin-past {a least margin just under 50 mV misses} -body {
    missed margin_min_mv 49.9
} -result margin

test rising-past {a current that falls at one step misses} -body {
    missed rising 0
} -result rising

test settle-inside {settling just under 20 us at every ramp meets it} -body {
    missed settle_1u 19.99 settle_10u 19.99 settle_100u 19.99 settle_1m 19.99
} -result {}

test settle-past {settling just over 20 us misses at that ramp alone} -body {
    missed settle_10u 20.01
} -result {{settling at 10u}}

test stuck-loop {a stuck run misses every target it touches, in row order} -body {
    missed margin_min_mv -119 line_pct_per_v 1.03 settle_1u 1000 settle_1m 1000
} -result {margin line {settling at 1u} {settling at 1m}}

# figures that are not there or not numbers

test missing-figure {a crossing without its line figure fails} -body {
    missed line_pct_per_v drop
} -returnCodes error -result {schematic ptat_supply gave no line_pct_per_v at sf_hot }

test missing-ramp {a ramp without its settling figure fails} -body {
    missed settle_100u drop
} -returnCodes error -result {schematic ptat_startup gave no settle_us at sf_hot 100u}

test missing-corner {a crossing that printed nothing fails} -body {
    misses [parsed [output sf_hot]] fs_hot
} -returnCodes error -match glob -result {schematic ptat_dc gave no margin_min_mv at fs_hot *}

test not-finite {a figure of nan fails instead of counting as a miss} -body {
    missed margin_min_mv nan
} -returnCodes error -result {schematic ptat_dc gave margin_min_mv = nan at sf_hot }

test garbled-line {a bench line without its colon fails} -body {
    parse ptat_supply "ptat_supply sf_hot line_pct_per_v=0.627\n"
} -returnCodes error -result {unparsed line: ptat_supply sf_hot line_pct_per_v=0.627}

test garbled-figure {a figure with a unit stuck to it fails} -body {
    parse ptat_supply "ptat_supply sf_hot: line_pct_per_v=0.627%/V\n"
} -returnCodes error -match glob -result {unparsed figure 'line_pct_per_v=0.627%/V' in: *}

test no-lines {output without a line of the bench fails} -body {
    parse ptat_temp "Not a sign-off.\n"
} -returnCodes error -result {no figures from ptat_temp}

# table

test table-verdicts {the last row names each crossing's misses, or none} -body {
    set text [output sf_hot line_pct_per_v 1.03][output ff_hot_lv_rwcs]
    lindex [split [crossing_table [parsed $text] {sf_hot ff_hot_lv_rwcs}] \n] end
} -result {| Targets missed | | line | none | |}

test table-targets {the target column states the bounds} -body {
    set lines [split [crossing_table [parsed [output sf_hot]] sf_hot] \n]
    lmap index {5 6 8 9} {lindex [split [lindex $lines $index] |] end-1}
} -result {{ at least 50 } { at most 1 } { 1 } { at most 20 }}

test table-digits {a miss that rounds onto its bound is printed with the digits that show it} -body {
    set lines [split [crossing_table [parsed [output sf_hot line_pct_per_v 1.0035 settle_1u 20.0004]] sf_hot] \n]
    lmap index {6 9} {string trim [lindex [split [lindex $lines $index] |] 3]}
} -result {1.004 20.0004}

# simulation through a stand-in signoff

test failed-sim {a sim that exits non-zero fails} -setup {
    set bin [makeDirectory bin $work]
    set stand_in [makeFile "#!/bin/sh\necho 'ptat_dc sf_hot: i_out_na=1'\nexit 1" signoff $bin]
    file attributes $stand_in -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
} -body {
    simulate signoff/iref_crossings.toml ptat_dc schematic sf_hot
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {signoff sim ptat_dc sf_hot failed:*}

test error-in-sim {a sim that prints an ngspice error fails} -setup {
    set bin [makeDirectory bin $work]
    set stand_in [makeFile "#!/bin/sh\necho 'ptat_dc sf_hot: i_out_na=1'\necho 'ngspice: singular matrix'" signoff $bin]
    file attributes $stand_in -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
} -body {
    simulate signoff/iref_crossings.toml ptat_dc schematic sf_hot
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {signoff sim ptat_dc sf_hot: ngspice: singular matrix}

# predictions: the figures file

set cases [file join $root tests cases]
set good [file join $cases predictions_good]

# The good file with lines replaced (by "corner figure") or added.
proc edited {name replace {add ""}} {
    set in [open $::good r]
    set lines {}
    foreach line [split [string trimright [read $in]] \n] {
        set key [join [lrange $line 0 1]]
        if {[dict exists $replace $key]} {
            set line [dict get $replace $key]
            if {$line eq ""} continue
        }
        lappend lines $line
    }
    close $in
    if {$add ne ""} {
        lappend lines $add
    }
    makeFile [join $lines \n] $name $::work
}

test figures-good {the good file gives every figure of the nine corners} -body {
    set predictions [read_predictions $good]
    list [dict keys $predictions] [lsort -unique [lmap corner [dict keys $predictions] {dict size [dict get $predictions $corner]}]] \
        [dict get $predictions ff_hot_lv_rwcs margin_mn6c_mv] [dict get $predictions fs_hot core_1v2_na]
} -result {{tt ss_cold ff_hot ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot} 26 -88.9 852.2}

test figures-missing-file {a figures file that is not there fails} -body {
    read_predictions [file join $cases predictions_absent]
} -returnCodes error -match glob -result {no figures file */predictions_absent}

test figures-garbled {a line without its value fails} -body {
    read_predictions [file join $cases predictions_garbled]
} -returnCodes error -match glob -result {*predictions_garbled line 3: not 'CORNER FIGURE VALUE': tt loop_na}

test figures-not-a-number {a value with its unit stuck to it fails} -body {
    read_predictions [file join $cases predictions_not_a_number]
} -returnCodes error -match glob -result {*predictions_not_a_number line 3: loop_na at tt is '216.1nA', not a number}

test figures-nan {a value of nan fails} -body {
    read_predictions [edited nan {{sf_hot v_x6_mv} {sf_hot v_x6_mv nan}}]
} -returnCodes error -match glob -result {*line * v_x6_mv at sf_hot is 'nan', not a number}

test figures-unknown-corner {a corner outside the nine fails} -body {
    read_predictions [file join $cases predictions_unknown_corner]
} -returnCodes error -match glob -result {*predictions_unknown_corner line 3: unknown corner 'ff_cold'}

test figures-unknown-figure {a figure that no row knows fails} -body {
    read_predictions [edited unknown {} {tt v_su_mv 10.8}]
} -returnCodes error -match glob -result {*line 236: unknown figure 'v_su_mv'}

test figures-gate {ketsi's gate current on a bias node is read, though no row compares it} -body {
    dict get [read_predictions [edited gate {} {tt gate_vcn_na -0.409}]] tt gate_vcn_na
} -result -0.409

test figures-missing {a corner without one of its figures fails} -body {
    read_predictions [file join $cases predictions_missing_figure]
} -returnCodes error -match glob -result {*predictions_missing_figure gives no v_pg_mv at tt}

test figures-missing-last {the last corner without its last device margin fails} -body {
    read_predictions [edited last {{fs_hot margin_mp7c_mv} {}}]
} -returnCodes error -match glob -result {*last gives no margin_mp7c_mv at fs_hot}

test figures-twice {a figure given twice fails} -body {
    read_predictions [edited twice {} {tt v_ng_mv 300.0}]
} -returnCodes error -match glob -result {*line 236: v_ng_mv at tt is given twice (first on line 7)}

test figures-least-wrong {a least margin that is not the least device margin fails} -body {
    read_predictions [edited least {{tt margin_min_mv} {tt margin_min_mv 85.4}}]
} -returnCodes error -match glob -result {*least at tt: margin_min_mv is 85.4, but the least device margin is 81.8 (MN2)}

# predictions: verdicts at the limits

proc verdict {kind ketsi ngspice} {
    set verdict [judge $kind $ketsi $ngspice]
    list [dict get $verdict difference] [dict get $verdict miss]
}

test current-inside-above {ketsi 14.9 % above ngspice is no miss} -body {
    verdict current 114.9 100
} -result {{+14.9 %} 0}

test current-past-above {ketsi 15.1 % above ngspice misses} -body {
    verdict current 115.1 100
} -result {{+15.1 %} 1}

test current-inside-below {ketsi 14.9 % below ngspice is no miss} -body {
    verdict current 85.1 100
} -result {{-14.9 %} 0}

test current-past-below {ketsi 15.1 % below ngspice misses} -body {
    verdict current 84.9 100
} -result {{-15.1 %} 1}

test current-at-limit {exactly 15 % either way is no miss} -body {
    list [verdict current 115 100] [verdict current 85 100]
} -result {{{+15.0 %} 0} {{-15.0 %} 0}}

test current-digits {a miss that rounds onto 15 % is printed with the digit that shows it} -body {
    list [verdict current 115.04 100] [verdict current 84.96 100]
} -result {{{+15.04 %} 1} {{-15.04 %} 1}}

test current-relative {the difference is taken against ngspice, not ketsi} -body {
    verdict current 200 173
} -result {{+15.6 %} 1}

test voltage-inside-above {ketsi 19.9 mV above ngspice is no miss} -body {
    verdict voltage 319.9 300
} -result {{+19.9 mV} 0}

test voltage-past-above {ketsi 20.1 mV above ngspice misses} -body {
    verdict voltage 320.1 300
} -result {{+20.1 mV} 1}

test voltage-inside-below {ketsi 19.9 mV below ngspice is no miss} -body {
    verdict voltage 280.1 300
} -result {{-19.9 mV} 0}

test voltage-past-below {ketsi 20.1 mV below ngspice misses} -body {
    verdict voltage 279.9 300
} -result {{-20.1 mV} 1}

test voltage-at-limit {exactly 20 mV either way is no miss} -body {
    list [verdict voltage 85.4 65.4] [verdict voltage 45.4 65.4]
} -result {{{+20.0 mV} 0} {{-20.0 mV} 0}}

test voltage-digits {a miss that rounds onto 20 mV is printed with the digit that shows it} -body {
    verdict voltage 20.04 0
} -result {{+20.04 mV} 1}

test difference-zero {a difference that rounds to zero is printed without a sign} -body {
    list [verdict current 388.9 388.93] [verdict voltage 366.6 366.65] [verdict voltage 66.9 66.537]
} -result {{{0.0 %} 0} {{0.0 mV} 0} {{+0.4 mV} 0}}

test margin-negative {a negative margin on either side is compared like any other} -body {
    list [verdict voltage -106.0 -88.9] [verdict voltage -88.9 -106.0]
} -result {{{-17.1 mV} 0} {{+17.1 mV} 0}}

# predictions: the least margin

proc margins {args} {
    set figures [dict create]
    foreach device $::devices {
        dict set figures margin_${device}_mv 300
    }
    dict merge $figures $args
}

test least-first {the least device is found when it comes first in row order} -body {
    least_device [margins margin_mn2_mv 60 margin_mp7_mv 70]
} -result mn2

test least-second {the least device is found when it comes later in row order} -body {
    least_device [margins margin_mn2_mv 70 margin_mp7_mv 60]
} -result mp7

test least-negative {a negative margin is the least} -body {
    least_device [margins margin_mn2_mv 60 margin_mn6c_mv -106]
} -result mn6c

test least-tie {on a tie the first device in row order is named} -body {
    least_device [margins margin_mp3_mv 94 margin_mp7_mv 94]
} -result mp3

# predictions: ngspice output and tables

# ptat_dc output that agrees with the good file, with figures replaced or dropped by corner,supply,name.
proc dc_output {corners args} {
    set predictions [read_predictions $::good]
    set text ""
    foreach corner $corners {
        foreach supply {"" 1.2} {
            set figures [dict get $predictions $corner]
            if {$supply ne ""} {
                dict set figures core_na [dict get $figures core_1v2_na]
            }
            set pairs {}
            foreach name [concat i_out_na core_na v_rpt_mv margin_min_mv [lmap device $::devices {string cat margin_ $device _mv}] \
                    v_ng_mv v_pg_mv v_vcn_mv v_vcp_mv v_n2_mv v_x6_mv] {
                set value [dict get $figures $name]
                if {[dict exists $args $corner,$supply,$name]} {
                    set value [dict get $args $corner,$supply,$name]
                }
                if {$value ne "drop"} {
                    lappend pairs $name=$value
                }
            }
            append text "ptat_dc $corner[expr {$supply eq "" ? "" : " vdd=$supply"}]: [join $pairs {, }], v_su_mv=10.767\n"
        }
    }
    return "${text}Not a sign-off. Schematic of iref_ptat; runs in build/signoff/x\n"
}

proc compared {netlist corners args} {
    prediction_table [read_predictions $::good] [dict create $netlist [parse ptat_dc [dc_output $corners {*}$args]]] $netlist $corners
}

# The cell of one row (by label) and corner from a table.
proc cell {table label corner corners} {
    foreach line [split $table \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] eq $label} {
            return [lindex $cells [expr {[lsearch $corners $corner] + 2}]]
        }
    }
    return "no row $label"
}

test parse-supply {a run at 1.2 V is keyed by its supply beside the corner's own} -body {
    set figures [parse ptat_dc "ptat_dc ff_hot: core_na=1046.5\nptat_dc ff_hot vdd=1.2: core_na=1014\n"]
    list [dict get $figures ff_hot,,core_na] [dict get $figures ff_hot,1.2,core_na]
} -result {1046.5 1014}

test table-agrees {output that agrees with ketsi gives no miss} -body {
    lindex [compared schematic $prediction_corners] 1
} -result {}

test table-layout {each cell gives ketsi, ngspice and the difference} -body {
    lassign [compared schematic {tt ss_cold} tt,,i_out_na 205.7 ss_cold,,v_vcp_mv 340.0 tt,1.2,core_na 500] table
    list [lindex [split $table \n] 0] [cell $table "Output current (nA)" tt {tt ss_cold}] \
        [cell $table "V(VCP) (mV)" ss_cold {tt ss_cold}] [cell $table "Core current at 1.2 V (nA)" tt {tt ss_cold}]
} -result {{| Figure | tt | ss_cold |} {216 / 206 (+5.1 %)} {328.6 / 340.0 (-11.4 mV)} {**589 / 500 (+17.9 %)**}}

test table-rows {the table has the two currents, seven voltages, fourteen margins and the least} -body {
    lassign [compared extracted {tt ss_cold ff_hot}] table
    llength [split $table \n]
} -result 26

test table-misses {misses are bold and listed in row order, then corner order} -body {
    lassign [compared schematic {tt ff_hot_lv_rwcs} tt,1.2,core_na 500 ff_hot_lv_rwcs,,margin_mn6c_mv -68.8 ff_hot_lv_rwcs,,margin_min_mv -68.8 tt,,v_x6_mv 230] table misses
    list [cell $table "MN6C V_DS margin (mV)" ff_hot_lv_rwcs {tt ff_hot_lv_rwcs}] $misses
} -result {{**-88.9 / -68.8 (-20.1 mV)**} {{ketsi:miss:predict_ptat_core_1v2_na_tt   ketsi 589.4 nA, ngspice 500.0 nA (+17.9 %) above 15 %} {ketsi:miss:predict_ptat_v_x6_mv_tt       ketsi 256.1 mV, ngspice 230.0 mV (+26.1 mV) above 20 mV} {ketsi:miss:predict_ptat_margin_mn6c_mv_ff_hot_lv_rwcs ketsi -88.9 mV, ngspice -68.8 mV (-20.1 mV) above 20 mV} {ketsi:miss:predict_ptat_margin_min_mv_ff_hot_lv_rwcs ketsi -88.9 mV, ngspice -68.8 mV (-20.1 mV) above 20 mV}}}

test least-row {the least-margin row names the least device on each side, and the device row misses too} -body {
    lassign [compared schematic tt tt,,margin_mp7_mv 60.0 tt,,margin_min_mv 60.0] table misses
    list [cell $table "Least V_DS margin (mV)" tt tt] $misses
} -result {{**MN2 81.8 / MP7 60.0 (+21.8 mV)**} {{ketsi:miss:predict_ptat_margin_mp7_mv_tt ketsi 94.0 mV, ngspice 60.0 mV (+34.0 mV) above 20 mV} {ketsi:miss:predict_ptat_margin_min_mv_tt ketsi 81.8 mV, ngspice 60.0 mV (+21.8 mV) above 20 mV}}}

test least-row-ngspice-below {the least-margin row compares the least margins, whichever devices hold them} -body {
    lassign [compared schematic tt tt,,margin_mp3_mv 70.0 tt,,margin_min_mv 70.0] table misses
    list [cell $table "Least V_DS margin (mV)" tt tt] $misses
} -result {{MN2 81.8 / MP3 70.0 (+11.8 mV)} {{ketsi:miss:predict_ptat_margin_mp3_mv_tt ketsi 94.6 mV, ngspice 70.0 mV (+24.6 mV) above 20 mV}}}

test least-row-ngspice-wrong {an ngspice least margin that is not its least device margin fails} -body {
    compared schematic tt tt,,margin_min_mv 90.0
} -returnCodes error -result {schematic ptat_dc at tt: margin_min_mv is 90.0, but the least device margin is 81.8 (MN2)}

test sim-lacks-figure {an ngspice run without one of the figures fails} -body {
    compared schematic {tt ss_cold} ss_cold,,v_x6_mv drop
} -returnCodes error -result {schematic ptat_dc gave no v_x6_mv at ss_cold}

test sim-lacks-supply {an ngspice run at 1.2 V without its core current fails} -body {
    compared extracted {tt ff_hot} ff_hot,1.2,core_na drop
} -returnCodes error -result {extracted ptat_dc gave no core_na at ff_hot vdd=1.2}

test sim-lacks-corner {a corner that ngspice did not print fails} -body {
    prediction_table [read_predictions $good] [dict create schematic [parse ptat_dc [dc_output tt]]] schematic {tt sf_hot}
} -returnCodes error -result {schematic ptat_dc gave no i_out_na at sf_hot}

test sim-nan {an ngspice figure of nan fails} -body {
    compared schematic tt tt,,v_pg_mv nan
} -returnCodes error -result {schematic ptat_dc gave v_pg_mv = nan at tt}

test sim-dead {an ngspice current of zero fails instead of dividing by it} -body {
    compared schematic tt tt,,i_out_na 0
} -returnCodes error -result {schematic ptat_dc gave i_out_na = 0 at tt, not a current to compare in %}

# predictions: pending rows

test row-schematic {a schematic miss is a pending row with its key in 40 columns} -body {
    miss_row v_ng_mv sf_hot schematic "ketsi 31.0 mV, ngspice 120.0 mV (-89.0 mV) above 20 mV"
} -result {ketsi:miss:predict_ptat_v_ng_mv_sf_hot   ketsi 31.0 mV, ngspice 120.0 mV (-89.0 mV) above 20 mV}

test row-extracted {an extracted miss carries the suffix} -body {
    miss_row core_1v2_na ff_hot extracted "ketsi 1200.0 nA, ngspice 1014.0 nA (+18.3 %) above 15 %"
} -result {ketsi:miss:predict_ptat_core_1v2_na_ff_hot_extracted ketsi 1200.0 nA, ngspice 1014.0 nA (+18.3 %) above 15 %}

test row-reason {the reason gives both figures, the difference and the limit} -body {
    list [dict get [judge voltage 31.0 120.0] reason] [dict get [judge current 260 216.06] reason]
} -result {{ketsi 31.0 mV, ngspice 120.0 mV (-89.0 mV) above 20 mV} {ketsi 260.0 nA, ngspice 216.1 nA (+20.3 %) above 15 %}}

# predictions: the whole command through a stand-in signoff

test predictions-usage {--predictions without its output fails} -body {
    main [list --predictions $good]
} -returnCodes error -match glob -result {usage: *}

test predictions-write {the section is written between its markers and the misses go to stdout} -setup {
    set bin [makeDirectory bin $work]
    makeFile [dc_output $prediction_corners sf_hot,,v_ng_mv 215.0 ff_hot,1.2,core_na 800] ptat_dc.txt $work
    # prints the line of the asked corner and supply, as signoff sim does
    set stand_in [makeFile [join [list "#!/bin/sh" \
        {corner=; at=; while [ $# -gt 0 ]; do case $1 in --corner) corner=$2; shift;; --at) at=" $2";; esac; shift; done} \
        "grep \"^ptat_dc \$corner\$at:\" [file join $work ptat_dc.txt]" \
        "echo 'Not a sign-off.'"] \n] signoff $bin]
    file attributes $stand_in -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
    lassign [dict get $markers predictions] begin end
    set document [makeFile "# Cell\n\n$begin\n\nold table\n\n$end\n\nAfter.\n" document.md $work]
} -body {
    write_predictions $good $document
    set in [open $document r]
    set text [read $in]
    close $in
    list [string match "# Cell\n\n$begin\n\nMade by `bin/cell-results --predictions $good $document` at commit *" $text] \
        [string match "*old table*" $text] [string match "*\n$end\n\nAfter.\n" $text] \
        [cell $text "V(NG) (mV)" sf_hot $prediction_corners] [cell $text "Core current at 1.2 V (nA)" ff_hot $corners] \
        [regexp {Misses: 2 on the schematic netlist, 1 on the extracted netlist\.} $text]
} -cleanup {
    set env(PATH) $path
} -output "ketsi:miss:predict_ptat_core_1v2_na_ff_hot ketsi 1014.0 nA, ngspice 800.0 nA (+26.8 %) above 15 %
ketsi:miss:predict_ptat_v_ng_mv_sf_hot   ketsi 330.2 mV, ngspice 215.0 mV (+115.2 mV) above 20 mV
ketsi:miss:predict_ptat_core_1v2_na_ff_hot_extracted ketsi 1014.0 nA, ngspice 800.0 nA (+26.8 %) above 15 %
" -result {1 0 1 {**330.2 / 215.0 (+115.2 mV)**} {**1014 / 800 (+26.8 %)**} 1}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

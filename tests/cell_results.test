# Tests of the crossing table of bin/cell-results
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

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

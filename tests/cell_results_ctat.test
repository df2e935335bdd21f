# Tests of the iref_ctat tables of bin/cell-results
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bin cell-results]
set work [makeDirectory cell_results_ctat]
set cases [file join $root tests cases]
set sim [file join $cases ctat_sim_good]
set good_figures [file join $cases ctat_figures_good]
set good_table [file join $cases ctat_check_good]
set nine $ctat::prediction_corners
set six {ss_cold_rbcs ff_hot_lv_rwcs sf_cold_lv fs_cold_lv sf_hot fs_hot}

proc read_lines {path} {
    set in [open $path r]
    set lines [split [string trimright [read $in]] \n]
    close $in
    return $lines
}

# The run of a canned line: bench, corner and condition, with signoff's kick=1.0 read as kick=1
proc run_of {line} {
    regexp {^(\S+) (\S+)((?: \S+=\S+)*):} $line -> bench corner condition
    list $bench $corner [regsub {\.0$} [string trim $condition] ""]
}

# Results parsed from the canned sim lines, with figures replaced or dropped by
# "bench corner condition figure" keys.
proc canned {args} {
    set edits [dict create]
    foreach {key value} $args {
        dict set edits [list {*}$key] $value
    }
    set results [dict create]
    foreach line [read_lines $::sim] {
        if {[string index $line 0] eq "#"} continue
        lassign [run_of $line] bench corner condition
        dict for {name value} [ctat::parse_run $bench $corner $condition $line 0] {
            set key [list $bench $corner $condition $name]
            if {[dict exists $edits $key]} {
                set value [dict get $edits $key]
                if {$value eq "drop"} continue
            }
            dict set results $bench $corner,$condition,$name $value
        }
    }
    return $results
}

proc missed {corner args} {
    ctat::misses $ctat::rows [canned {*}$args] $corner
}

# verdicts of the cell targets

test limits-inside {every figure exactly at its target meets it} -body {
    missed tt {ctat_dc tt "" margin_min_mv} 50 {ctat_supply tt "" line_pct_per_v} 1 \
        {ctat_startup tt tramp=1u settle_us} 20 {ctat_loop tt kick=0 phase_margin_deg} 45 \
        {ctat_loop tt kick=1 return_us} 20 {ctat_leak tt "" startup_pct} 2
} -result {}

test window-past {R_C outside its running window misses} -body {
    missed tt {ctat_dc tt "" rct_window} 0
} -result rct_window

test margin-past {a least margin just under 50 mV misses} -body {
    list [missed tt {ctat_dc tt "" margin_min_mv} 49.9] [missed tt {ctat_dc tt "" margin_min_mv} 50.1]
} -result {margin {}}

test line-past {a line just over 1 %/V misses, just under meets} -body {
    list [missed tt {ctat_supply tt "" line_pct_per_v} 1.001] [missed tt {ctat_supply tt "" line_pct_per_v} 0.999]
} -result {line {}}

test falling-past {an output that rises at one step misses} -body {
    missed ss_cold {ctat_temp ss_cold "" falling} 0
} -result falling

test settling-past {settling just over 20 us misses at that ramp alone} -body {
    missed tt {ctat_startup tt tramp=100u settle_us} 20.01
} -result {{settling at tramp=100u}}

test phase-past {a phase margin just under 45 deg misses, with no kick named} -body {
    list [missed tt {ctat_loop tt kick=0 phase_margin_deg} 44.9] [missed tt {ctat_loop tt kick=0 phase_margin_deg} 45.1]
} -result {phase_margin {}}

test return-past {a return just over 20 us misses at that kick alone} -body {
    missed tt {ctat_loop tt kick=1 return_us} 20.01
} -result {{return at kick=1}}

test startup-past {a start-up current just over 2 % misses} -body {
    missed tt {ctat_leak tt "" startup_pct} 2.01
} -result startup

test canned-locked {the canned locked corners miss the line and the return from VSS at ff_hot} -body {
    lmap corner {tt ss_cold ff_hot} {missed $corner}
} -result {{} {} {line {return at kick=0}}}

# the worst corner

test worst-max-first {the highest value against a max is found when it comes first} -body {
    ctat::worst_corner max 20 {tt 22.7 ss_cold 11.9 ff_hot 15.8} {tt ss_cold ff_hot}
} -result tt

test worst-max-last {the highest value against a max is found when it comes last} -body {
    ctat::worst_corner max 20 {tt 11.9 ss_cold 15.8 ff_hot 22.7} {tt ss_cold ff_hot}
} -result ff_hot

test worst-min-first {the lowest value against a min is found when it comes first} -body {
    ctat::worst_corner min 45 {tt 43.6 ss_cold 67.0 ff_hot 86.6} {tt ss_cold ff_hot}
} -result tt

test worst-min-last {the lowest value against a min is found when it comes last} -body {
    ctat::worst_corner min 45 {tt 86.6 ss_cold 67.0 ff_hot 43.6} {tt ss_cold ff_hot}
} -result ff_hot

test worst-equal {the first corner away from an equal bound is the worst, in either order} -body {
    list [ctat::worst_corner equal 1 {tt 1 ss_cold 0 ff_hot 0} {tt ss_cold ff_hot}] \
        [ctat::worst_corner equal 1 {tt 0 ss_cold 1 ff_hot 0} {tt ss_cold ff_hot}]
} -result {ss_cold tt}

test worst-tie {on a tie the first corner in order is named} -body {
    ctat::worst_corner max 20 {tt 15.8 ss_cold 15.8 ff_hot 3} {tt ss_cold ff_hot}
} -result tt

test least-both-orders {the least device margin is found wherever it stands} -body {
    set margins {margin_mp1_mv 300 margin_mn1_mv 300 margin_mp2_mv 300 margin_mns_mv 300 margin_mp3_mv 300 margin_mp4_mv 300}
    list [ctat::least_device [dict merge $margins {margin_mp1_mv 60 margin_mp4_mv 70}]] \
        [ctat::least_device [dict merge $margins {margin_mp1_mv 70 margin_mp4_mv 60}]] \
        [ctat::least_device [dict merge $margins {margin_mn1_mv 60 margin_mns_mv 60}]]
} -result {mp1 mp4 mn1}

# figures that are missing or garbled

test missing-figure {a run without one of its figures fails} -body {
    missed sf_hot {ctat_supply sf_hot "" line_pct_per_v} drop
} -returnCodes error -result {schematic ctat_supply gave no line_pct_per_v at ctat_supply sf_hot}

test missing-kick {a loop run without its return figure fails} -body {
    missed tt {ctat_loop tt kick=1 return_us} drop
} -returnCodes error -result {schematic ctat_loop gave no return_us at ctat_loop tt kick=1}

test not-finite {a figure of nan fails instead of counting as a miss} -body {
    missed tt {ctat_dc tt "" margin_min_mv} nan
} -returnCodes error -result {schematic ctat_dc gave margin_min_mv = nan at ctat_dc tt}

test garbled-line {a line of the run without its colon fails} -body {
    ctat::parse_run ctat_supply sf_hot "" "ctat_supply sf_hot line_pct_per_v=0.436\n" 0
} -returnCodes error -result {unparsed line: ctat_supply sf_hot line_pct_per_v=0.436}

test garbled-figure {a figure with its unit stuck to it fails} -body {
    ctat::parse_run ctat_supply sf_hot "" "ctat_supply sf_hot: line_pct_per_v=0.436%/V\n" 0
} -returnCodes error -result {unparsed figure 'line_pct_per_v=0.436%/V' in: ctat_supply sf_hot: line_pct_per_v=0.436%/V}

test no-line {output without the run's line fails} -body {
    ctat::parse_run ctat_temp tt "" "ctat_temp tt_other: falling=1\nNot a sign-off.\n" 0
} -returnCodes error -result {no figures from ctat_temp tt}

test two-lines {output with two lines of the run fails} -body {
    ctat::parse_run ctat_temp tt "" "ctat_temp tt: falling=1\nctat_temp tt: falling=0\n" 0
} -returnCodes error -result {signoff sim ctat_temp tt printed 2 lines of figures}

test ngspice-error {output with an ngspice error fails} -body {
    ctat::parse_run ctat_dc tt "" "ctat_dc tt: i_out_na=1\nngspice: singular matrix\n" 0
} -returnCodes error -result {signoff sim ctat_dc tt: ngspice: singular matrix}

test failed-exit {a non-zero exit that no missed row explains fails} -body {
    ctat::parse_run ctat_dc tt "" "ctat_dc tt: i_out_na=1\n" 1
} -returnCodes error -result "signoff sim ctat_dc tt failed:\nctat_dc tt: i_out_na=1\n"

test missed-row-exit-extracted {a missed row on the extracted netlist, which names no netlist, keeps the figures} -body {
    ctat::parse_run ctat_supply ff_hot "" "ctat_supply ff_hot: inom=1.7787e-07, line_pct_per_v=2.3987, i_nom_na=177.87\nrow ctat_line, missed: 2.39866 %/V (at most 1) at ff_hot\nNot a sign-off. Extracted netlists; runs in x\n" 1
} -result {inom 1.7787e-07 line_pct_per_v 2.3987 i_nom_na 177.87}

test missed-row-exit {a non-zero exit from a missed spec row keeps the figures} -body {
    ctat::parse_run ctat_loop ff_hot kick=0 "ctat_loop ff_hot kick=0.0: phase_margin_deg=86.6, return_us=22.743\nrow ctat_return, missed on the schematic: 22.743 us (at most 20) at ff_hot kick=0.0\n" 1
} -result {phase_margin_deg 86.6 return_us 22.743}

# tables and pending rows

test table-verdicts {the last row names each corner's misses, or none} -body {
    set results [canned {ctat_supply sf_hot "" line_pct_per_v} 1.03 {ctat_startup fs_hot tramp=1u settle_us} 1000]
    set rows [lmap row $ctat::rows {expr {[lindex $row 1] ne "ctat_leak" ? $row : [continue]}}]
    lindex [split [ctat::table $rows $results {sf_hot fs_hot}] \n] end
} -result {| Targets missed | | line | settling at tramp=1u | | |}

test table-worst {the worst column names the value and corner, the margin row its least} -body {
    set lines [split [ctat::table $ctat::rows [canned] {tt ss_cold ff_hot}] \n]
    lmap index {6 7 16 17} {string trim [lindex [split [lindex $lines $index] |] end-1]}
} -result {{167 at ff_hot} {2.38 at ff_hot} {22.7 at ff_hot} {15.8 at ff_hot}}

test table-digits {a miss that rounds onto its bound is printed with the digits that show it} -body {
    set lines [split [ctat::table $ctat::rows [canned {ctat_loop tt kick=0 phase_margin_deg} 44.9996] {tt}] \n]
    string trim [lindex [split [lindex $lines 14] |] 3]
} -result 44.9996

test crossing-rows {each miss of a crossing is a pending row with its figure, limit, bench and commit} -body {
    set results [canned {ctat_dc sf_hot "" margin_min_mv} 42.9 {ctat_dc sf_hot "" margin_mp1_mv} 42.9 \
        {ctat_startup sf_hot tramp=10u settle_us} 1000 {ctat_loop fs_hot kick=0 phase_margin_deg} 43.6 \
        {ctat_loop fs_hot kick=1 return_us} 20.5 {ctat_dc fs_hot "" rct_window} 0]
    set rows [lmap row $ctat::rows {expr {[lindex $row 1] ne "ctat_leak" ? $row : [continue]}}]
    ctat::crossing_rows $rows $results {sf_hot fs_hot} abc1234
} -result {{ketsi:crossing:ctat_margin_sf_hot        least V_DS margin above 4 phi_t 42.9 mV (MP1) against at least 50 mV, ctat_dc on the schematic at commit abc1234} {ketsi:crossing:ctat_settling_10u_sf_hot  settling 1000 us at tramp=10u against at most 20 us, ctat_startup on the schematic at commit abc1234} {ketsi:crossing:ctat_rct_window_fs_hot    V(RCT) in its running window, rct_window 0 against 1, ctat_dc on the schematic at commit abc1234} {ketsi:crossing:ctat_phase_margin_fs_hot  phase margin 43.6 deg against at least 45 deg, ctat_loop on the schematic at commit abc1234} {ketsi:crossing:ctat_return_kick1_fs_hot  return 20.5 us at kick=1 against at most 20 us, ctat_loop on the schematic at commit abc1234}}

test crossing-canned {the canned crossings miss the line at ff_hot_lv_rwcs, settling at 100 us and both returns} -body {
    set rows [lmap row $ctat::rows {expr {[lindex $row 1] ne "ctat_leak" ? $row : [continue]}}]
    lmap row [ctat::crossing_rows $rows [canned] $six abc1234] {lindex $row 0}
} -result {ketsi:crossing:ctat_line_ff_hot_lv_rwcs ketsi:crossing:ctat_settling_100u_ff_hot_lv_rwcs ketsi:crossing:ctat_return_kick1_ff_hot_lv_rwcs}

# the runs through a stand-in signoff

# prints the canned line of the asked bench, corner and condition, as signoff sim does
proc stand_in {{status 0} {extra ""}} {
    set bin [makeDirectory bin $::work]
    set script [join [list "#!/bin/sh" \
        {bench=$3; corner=; at=; out=; shift 3} \
        {while [ $# -gt 0 ]; do case $1 in --corner) corner=$2; shift;; --at) at=$2; shift;; --out) out=$2; shift;; esac; shift; done} \
        "echo \"\$bench \$corner \$at \$out\" >> [file join $::work calls.txt]" \
        "if \[ -n \"\$at\" \]; then grep -E \"^\$bench \$corner \$at(\\.0)?:\" $::sim; else grep -E \"^\$bench \$corner:\" $::sim; fi" \
        $extra \
        "echo 'Not a sign-off. Schematic of iref_ctat'" \
        "exit $status"] \n]
    set path [makeFile $script signoff $bin]
    file attributes $path -permissions 0755
    file delete -force [file join $::work calls.txt]
    return $bin
}

proc with_stand_in {bin script} {
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $path
    }
}

test runs-folders {every run has a folder of its own, one signoff sim a run} -body {
    set bin [stand_in]
    with_stand_in $bin {
        set results [ctat::simulate signoff/iref.toml [file join $work runs] \
            {{ctat_loop tt kick=0} {ctat_loop tt kick=1} {ctat_startup ss_cold tramp=1u} {ctat_dc tt ""}} 3]
    }
    set folders [lmap line [read_lines [file join $work calls.txt]] {file tail [lindex $line end]}]
    list [lsort $folders] [dict get $results ctat_loop tt,kick=1,return_us] [dict get $results ctat_startup ss_cold,tramp=1u,settle_us]
} -result {{ctat_dc.tt ctat_loop.tt.kick0 ctat_loop.tt.kick1 ctat_startup.ss_cold.1u} 8.2424 6.1556}

test runs-failed {a run that exits non-zero without a missed row fails} -body {
    set bin [stand_in 1]
    with_stand_in $bin {
        ctat::simulate signoff/iref.toml [file join $work runs] {{ctat_dc tt ""}} 2
    }
} -returnCodes error -match glob -result {signoff sim ctat_dc tt failed:*}

test results-write {the results section is written between its markers} -setup {
    set bin [stand_in]
    lassign [dict get $markers results] begin end
    set document [makeFile "# Cell\n\n$begin\n\nold table\n\n$end\n\nAfter.\n" results.md $work]
} -body {
    with_stand_in $bin {
        cd $work
        try {
            ctat::write_results signoff/iref.toml $document 4
        } finally {
            cd $root
        }
    }
    set text [join [read_lines $document] \n]
    list [string match "*Made by `bin/cell-results --cell ctat signoff/iref.toml $document` at commit *" $text] \
        [string match "*old table*" $text] [llength [read_lines [file join $work calls.txt]]] \
        [lindex [split $text \n] end-4] [regexp {Schematic netlist:.*Targets missed.*Extracted netlist.*Targets missed} $text]
} -result {1 0 60 {| Targets missed | | none | none | line, return at kick=0 | | |} 1}

# predictions: ketsi's files

# The good figures file with lines replaced (by "corner figure") or added.
proc edited {name replace {add ""}} {
    set lines {}
    foreach line [read_lines $::good_figures] {
        set key [join [lrange $line 0 1]]
        if {[dict exists $replace $key]} {
            set line [dict get $replace $key]
            if {$line eq ""} continue
        }
        lappend lines $line
    }
    lappend lines {*}$add
    makeFile [join $lines \n] $name $::work
}

test figures-good {the good file gives every figure at the nine corners, return_us without gain_lf} -body {
    set predictions [ctat::read_predictions $good_figures]
    list [lsort [dict keys $predictions]] [dict size [dict get $predictions tt]] [dict get $predictions fs_hot v_rct_mv]
} -result [list [lsort $nine] 19 247.618]

test figures-missing-file {a figures file that is not there fails} -body {
    ctat::read_predictions [file join $cases ctat_figures_absent]
} -returnCodes error -match glob -result {no figures file */ctat_figures_absent}

test figures-garbled {a line without its value fails} -body {
    ctat::read_predictions [edited garbled {{tt v_rct_mv} {tt v_rct_mv}}]
} -returnCodes error -match glob -result {*garbled line *: not 'CORNER FIGURE VALUE': tt v_rct_mv}

test figures-not-a-number {a value with its unit stuck to it fails} -body {
    ctat::read_predictions [edited unit {{tt ugf_khz} {tt ugf_khz 81.8kHz}}]
} -returnCodes error -match glob -result {*unit line *: ugf_khz at tt is '81.8kHz', not a number}

test figures-missing {a corner without one of its figures fails} -body {
    ctat::read_predictions [edited missing {{sf_hot phase_margin_deg} {}}]
} -returnCodes error -match glob -result {*missing gives no phase_margin_deg at sf_hot}

test figures-unknown {a figure that no row knows fails} -body {
    ctat::read_predictions [edited unknown {} {{tt cap_pf 1.6}}]
} -returnCodes error -match glob -result {*unknown line *: unknown figure 'cap_pf'}

test figures-least-wrong {a least margin that is not the least device margin fails} -body {
    ctat::read_predictions [edited least {{tt margin_min_mv} {tt margin_min_mv 400}}]
} -returnCodes error -match glob -result {*least at tt: margin_min_mv is 400, but the least device margin is 335.166 (MP1)}

test figures-gain-partial {gain_lf at some corners but not all fails} -body {
    ctat::read_predictions [edited partial {} {{tt gain_lf 70.1}}]
} -returnCodes error -match glob -result {*partial gives gain_lf at some corners but not at ss_cold}

test summing-good {the summing drifts, ratios and copies are read from ketsi's table} -body {
    set summing [ctat::read_summing $good_table]
    list [dict get $summing drift ss_cold_rbcs] [dict get $summing doubled ff_hot_lv_rwcs] \
        [dict get $summing a] [dict get $summing b] [dict get $summing copies]
} -result {381.3 1097 1.683 2.958 18}

# The good table with one line changed by a regsub, or left out.
proc table_with {name pattern replacement} {
    set lines [lmap line [read_lines $::good_table] {regsub -- $pattern $line $replacement}]
    makeFile [join [lsearch -all -inline -not -exact $lines DROP] \n] $name $::work
}

test summing-missing-file {a table that is not there fails} -body {
    ctat::read_summing [file join $cases ctat_check_absent]
} -returnCodes error -match glob -result {no ketsi table */ctat_check_absent}

test summing-no-solution {a table whose summing has no solution fails} -body {
    ctat::read_summing [table_with unsolved {^summing: CTAT share.*} {summing: no solution, the loops do not run at tt}]
} -returnCodes error -match glob -result {*unsolved: summing: no solution, the loops do not run at tt}

test summing-not-running {a drift of 'not running' fails} -body {
    ctat::read_summing [table_with dead {^(box drift \(ppm/C\) {23}218.6 {10}203.2) {10}237.1} "\\1    not running"]
} -returnCodes error -match glob -result {*dead: 'box drift (ppm/C)' at ff_hot is 'not running', not a number}

test summing-garbled {a drift row with a column lost fails} -body {
    ctat::read_summing [table_with short {^(doubled CTAT mirror \(ppm/C\).*?) +719$} "\\1"]
} -returnCodes error -match glob -result {*short: 'doubled CTAT mirror (ppm/C)' at fs_hot is '', not a number}

test summing-no-row {a table without the doubled-mirror row fails} -body {
    ctat::read_summing [table_with norow {^doubled CTAT mirror \(ppm/C\).*} DROP]
} -returnCodes error -match glob -result {*norow has no row 'doubled CTAT mirror (ppm/C)'}

test summing-no-copies {a table without the summing copies fails} -body {
    ctat::read_summing [table_with nocopies {^summing copies on PGC.*} DROP]
} -returnCodes error -match glob -result {*nocopies has no line 'summing copies on PGC (units)'}

# predictions: verdicts

proc verdict {kind ketsi ngspice} {
    set verdict [ctat::judge $kind "" $ketsi $ngspice]
    list [dict get $verdict difference] [dict get $verdict miss]
}

test relative-limits {15 % either way is no miss, just past it is} -body {
    list [verdict current 115 100] [verdict current 115.1 100] [verdict ratio 85 100] [verdict ratio 84.9 100]
} -result {{{+15.0 %} 0} {{+15.1 %} 1} {{-15.0 %} 0} {{-15.1 %} 1}}

test voltage-limits {20 mV either way is no miss, just past it is} -body {
    list [verdict voltage 320 300] [verdict voltage 320.1 300] [verdict least 279.9 300]
} -result {{{+20.0 mV} 0} {{+20.1 mV} 1} {{-20.1 mV} 1}}

test no-base {a figure of zero from ngspice is a miss without a difference} -body {
    verdict ratio 48.3 0
} -result {{no base} 1}

test unjudged {an unjudged row never misses} -body {
    verdict unjudged 3.97 74.9
} -result {{not compared} 0}

# predictions: the table

proc compared {args} {
    ctat::prediction_table [ctat::read_predictions $::good_figures] [ctat::read_summing $::good_table] [canned {*}$args] $::nine
}

proc prediction_cell {table label corner} {
    foreach line [split $table \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] eq $label} {
            return [lindex $cells [expr {[lsearch $::nine $corner] + 2}]]
        }
    }
    return "no row $label"
}

test prediction-canned {the canned runs miss the phase margin at fs_cold_lv, the returns and the summed drifts} -body {
    lassign [compared] table misses
    list [llength $misses] [lindex $misses 0] [lindex $misses end]
} -result {33 {ketsi:miss:predict_ctat_phase_margin_deg_fs_cold_lv phase_margin_deg ketsi 48.3 deg against ngspice 57.2 deg at fs_cold_lv (-15.6 %, limit 15 %)} {ketsi:miss:predict_ctat_drift_doubled_ppm_per_c_fs_hot drift_doubled_ppm_per_c ketsi 719 ppm/°C against ngspice 1102 ppm/°C at fs_hot (-34.8 %, limit 15 %)}}

test prediction-cells {each cell gives ketsi, ngspice and the difference, the margin row its devices} -body {
    lassign [compared {ctat_dc tt vdd=1.2 core_na} 590] table
    list [prediction_cell $table "I_C, output copy (nA)" tt] [prediction_cell $table "Core current at 1.2 V (nA)" tt] \
        [prediction_cell $table "Least V_DS margin (mV)" fs_cold_lv] \
        [prediction_cell $table "Loop gain: ketsi g_m R_C, ngspice at 1 Hz" tt]
} -result {{252 / 249 (+1.5 %)} {**682 / 590 (+15.6 %)**} {MNS 335.4 / MN1 332.1 (+3.3 mV)} {3.97 / 74.9 (not compared)}}

test prediction-gain {with gain_lf in ketsi's figures the gain row is judged} -body {
    set lines [read_lines $good_figures]
    foreach corner $nine {
        lappend lines "$corner gain_lf 70"
    }
    set path [makeFile [join $lines \n] with_gain $work]
    lassign [ctat::prediction_table [ctat::read_predictions $path] [ctat::read_summing $good_table] [canned] $nine] table misses
    list [prediction_cell $table "Loop gain at 1 Hz" tt] [lsearch -all -inline -glob $misses "*gain_lf_ss_cold *"]
} -result {{70 / 74.9 (-6.6 %)} {{ketsi:miss:predict_ctat_gain_lf_ss_cold  gain_lf ketsi 70 against ngspice 151 at ss_cold (-53.7 %, limit 15 %)}}}

test prediction-return {ketsi's return stands beside both kicks, and without it the rows go} -body {
    lassign [compared] table misses
    set older [edited older [dict create {*}[concat {*}[lmap corner $nine {list "$corner return_us" ""}]]]]
    lassign [ctat::prediction_table [ctat::read_predictions $older] [ctat::read_summing $good_table] [canned] $nine] older_table
    list [prediction_cell $table "Return, R_C started near VSS (us)" tt] [prediction_cell $table "Return, R_C started near VDD (us)" tt] \
        [lsearch -all -inline -glob $misses "*return_us_kick?_tt *"] [regexp {Return} $older_table]
} -result {{**6.27 / 8.78 (-28.6 %)**} {**6.27 / 8.24 (-24.0 %)**} {{ketsi:miss:predict_ctat_return_us_kick0_tt return_us_kick0 ketsi 6.27 us against ngspice 8.78 us at tt (-28.6 %, limit 15 %)} {ketsi:miss:predict_ctat_return_us_kick1_tt return_us_kick1 ketsi 6.27 us against ngspice 8.24 us at tt (-24.0 %, limit 15 %)}} 0}

test prediction-margin-miss {a least margin 20.1 mV off misses, naming both devices} -body {
    lassign [compared {ctat_dc tt "" margin_min_mv} 315.1 {ctat_dc tt "" margin_mp4_mv} 315.1] table misses
    lsearch -all -inline -glob $misses *margin_min_mv_tt*
} -result {{ketsi:miss:predict_ctat_margin_min_mv_tt margin_min_mv ketsi 335.2 mV (MP1) against ngspice 315.1 mV (MP4) at tt (+20.1 mV, limit 20 mV)}}

test prediction-lacks {a corner's run without a figure that a row needs fails} -body {
    compared {ctat_loop sf_hot kick=0 ugf_khz} drop
} -returnCodes error -result {schematic ctat_loop gave no ugf_khz at ctat_loop sf_hot kick=0}

test prediction-dead-current {an output current of zero fails instead of dividing by it} -body {
    compared {ctat_dc tt "" i_out_na} 0
} -returnCodes error -result {schematic ctat_dc gave i_out_na = 0 at ctat_dc tt, not a current to compare in %}

test ratios-differ {a sum_temp run with other ratios than ketsi's fails} -body {
    ctat::check_ratios [ctat::read_summing $good_table] [canned {sum_temp sf_hot "" sum_b} 3.4] $nine
} -returnCodes error -result {sum_temp at sf_hot sums with sum_b = 3.4, ketsi's table with b = 2.958; netlist the bench from the same sizing}

test predictions-write {the section is written and the misses go to stdout} -setup {
    set bin [stand_in]
    lassign [dict get $markers predictions] begin end
    set document [makeFile "# Cell\n\n$begin\n\nold table\n\n$end\n" predictions.md $work]
} -body {
    with_stand_in $bin {
        cd $work
        try {
            ctat::write_predictions $good_figures $good_table $document 4
        } finally {
            cd $root
        }
    }
    set text [join [read_lines $document] \n]
    list [string match "*`bin/cell-results --cell ctat --predictions $good_figures $good_table $document` at commit *" $text] \
        [regexp {has 18 units of summing copies on PGC} $text] [regexp {Misses: 33\.} $text] \
        [llength [read_lines [file join $work calls.txt]]]
} -output "*ketsi:miss:predict_ctat_phase_margin_deg_fs_cold_lv *" -match glob -result {1 1 1 45}

test usage {the ctat commands check their arguments} -body {
    list [catch {main {--cell ctat --predictions a b}} message] [string match "usage: *" $message] \
        [catch {main {--cell ctat --jobs 0 a b}} message] $message \
        [catch {main {--cell nmos a b}} message] $message
} -result {1 1 1 {--jobs takes a whole number of at least 1, not '0'} 1 {--cell takes ptat or ctat, not 'nmos'}}

# schematic against extracted

test command-extracted {a run on the extracted netlist drops --schematic and has a folder of its own} -body {
    list [ctat::command signoff/iref.toml runs {ctat_loop tt kick=1} schematic] \
        [ctat::command signoff/iref.toml runs {ctat_loop tt kick=1} extracted]
} -result {{signoff sim signoff/iref.toml ctat_loop --corner tt --schematic -j 1 --out runs/ctat_loop.tt.kick1 --at kick=1} {signoff sim signoff/iref.toml ctat_loop --corner tt -j 1 --out runs/ctat_loop.tt.kick1.extracted --at kick=1}}

test command-unknown-netlist {a netlist that is neither fails} -body {
    ctat::command signoff/iref.toml runs {ctat_dc tt ""} layout
} -returnCodes error -result {no netlist named 'layout'}

test move-relative-past {a move just past 5 % is named either way, one at 5 % is not} -body {
    lmap extracted {105.01 94.99 105 95} {ctat::move relative 100 $extracted}
} -result {{{+5.01 %} 1} {{-5.01 %} 1} {{+5.0 %} 0} {{-5.0 %} 0}}

test move-relative-negative {a move off a negative figure is in % of its size} -body {
    ctat::move relative -200 -189
} -result {{+5.5 %} 1}

test move-phase-past {a phase move just past 5 deg is named, in degrees and not in %} -body {
    list [ctat::move phase 50 44.99] [ctat::move phase 50 54.9] [ctat::move phase 10 10.6]
} -result {{{-5.01 deg} 1} {{+4.9 deg} 0} {{+0.6 deg} 0}}

test move-zero-base {a move off zero has no base and is named, zero to zero is not} -body {
    list [ctat::move relative 0 0.5] [ctat::move relative 0 0]
} -result {{{no base} 1} {{0 %} 0}}

test worst-settling-orders {the worst settling is the highest ramp, first or last} -body {
    list [ctat::row_figure [canned {ctat_startup tt tramp=1u settle_us} 19.5] ctat_startup tt worst settle_us] \
        [ctat::row_figure [canned {ctat_startup tt tramp=1m settle_us} 19.5] ctat_startup tt worst settle_us]
} -result {19.5 19.5}

test worst-settling-lacks {a missing ramp fails the worst settling} -body {
    ctat::row_figure [canned {ctat_startup tt tramp=100u settle_us} drop] ctat_startup tt worst settle_us
} -returnCodes error -result {schematic ctat_startup gave no settle_us at ctat_startup tt tramp=100u}

test extracted-runs {the comparison runs every ramp for the worst settling and one kick} -body {
    lmap run [ctat::extracted_runs $ctat::extracted_rows tt] {join $run}
} -result {{ctat_dc tt } {ctat_supply tt } {ctat_temp tt } {ctat_startup tt tramp=1u} {ctat_startup tt tramp=10u} {ctat_startup tt tramp=100u} {ctat_startup tt tramp=1m} {ctat_loop tt kick=0}}

# The good figures with ketsi's line at the nine corners, as the table of the same commit gives it
proc with_line {} {
    set values {tt 0.1577 ss_cold 1.486 ff_hot 1.009 ss_cold_rbcs 1.507 ff_hot_lv_rwcs 1.224
        sf_cold_lv 1.481 fs_cold_lv 1.451 sf_hot 0.8657 fs_hot 1.047}
    ctat::read_predictions [edited with_line.txt {} [lmap {corner value} $values {list $corner line_pct_per_v $value}]]
}

test extracted-table {moves are bold and listed, and figures ketsi does not give are a dash} -body {
    set schematic [canned]
    set extracted [canned {ctat_dc tt "" core_na} 900 {ctat_loop ff_hot kick=0 phase_margin_deg} 80]
    lassign [ctat::extracted_table [with_line] $schematic $extracted {tt ff_hot}] table moves
    set lines [split $table \n]
    list [string trim [lindex [split [lindex $lines 3] |] 2]] \
        [regexp {^- / (\S+) / \1 \(0\.0 %\)$} [string trim [lindex [split [lindex $lines 7] |] 2]]] $moves
} -result {{**682 / 678 / 900 (+32.8 %)**} 1 {{Core current (nA) at tt, 678 to 900 (+32.8 %)} {Phase margin (deg) at ff_hot, 86.6 to 80 (-6.6 deg)}}}

test extracted-lacks-ketsi {a ketsi figure that a row needs and the file lacks fails} -body {
    set predictions [dict remove [with_line] tt]
    ctat::extracted_table $predictions [canned] [canned] {tt}
} -returnCodes error -result {ketsi's figures give no i_out_na at tt}

test extracted-lacks-run {an extracted run without a figure fails, naming the netlist} -body {
    set extracted [dict merge [canned {ctat_temp tt "" drift_ppm_per_c} drop] {netlist extracted}]
    ctat::extracted_table [with_line] [canned] $extracted {tt}
} -returnCodes error -result {extracted ctat_temp gave no drift_ppm_per_c at ctat_temp tt}

# area

test area-ketsi {ketsi's CTAT area is the area row after the CTAT figures, not the PTAT one} -body {
    ctat::read_area $good_table
} -result 4821

test area-no-ctat {a table with the PTAT part alone fails} -body {
    set path [makeFile [join [lrange [read_lines $good_table] 0 30] \n] ptat_only.txt $work]
    ctat::read_area $path
} -returnCodes error -match glob -result {*has no CTAT table}

test area-garbled {an area row with its unit stuck to the number fails} -body {
    set path [makeFile [string map {"4821" "4821um2"} [join [read_lines $good_table] \n]] garbled_area.txt $work]
    ctat::read_area $path
} -returnCodes error -match glob -result {*has no CTAT row 'area (um2)' with a number}

test drawn-good {the drawn area is the report's figure of iref_ctat, not of iref_ptat} -body {
    set path [makeFile {{"figures": {"iref_ptat.area_um2": 3642.8, "iref_ctat.area_um2": 4429.5249, "spec.ctat_line": 2.4}}} report.json $work]
    ctat::read_drawn $path
} -result 4429.5249

test drawn-missing {a report without the figure fails, and so does a missing report} -body {
    set path [makeFile {{"figures": {"iref_ptat.area_um2": 3642.8}}} report_ptat.json $work]
    list [catch {ctat::read_drawn $path} message] $message [catch {ctat::read_drawn [file join $work none.json]} message] \
        [string match "cannot read signoff report *" $message]
} -result [list 1 "[file join $work report_ptat.json] has no figure iref_ctat.area_um2" 1 1]

test drawn-garbled {a figure that is not a positive number fails} -body {
    set path [makeFile {{"figures": {"iref_ctat.area_um2": null}}} report_null.json $work]
    ctat::read_drawn $path
} -returnCodes error -match glob -result {*gives iref_ctat.area_um2 as 'null', not an area}

test area-past {a count just over 10 % off either way is a pending row, one at 10 % is not} -body {
    lmap ketsi {1100.1 899.9 1100 900} {lindex [ctat::area_verdict $ketsi 1000] 1}
} -result {{ketsi:miss:ctat_area_count               ketsi counts 1100 um2 against 1000 um2 drawn (+10.01 %, limit 10 %)} {ketsi:miss:ctat_area_count               ketsi counts 900 um2 against 1000 um2 drawn (-10.01 %, limit 10 %)} {} {}}

test area-hand {the committed count and the drawn cell of the report give 8.8 % by hand} -body {
    lindex [ctat::area_verdict 4821 4429.5249] 0
} -result {ketsi counts 4821 um2 against 4430 um2 drawn (+8.8 %, limit 10 %)}

test area-write {the area table is written between its markers, and a count past 10 % goes to stdout} -setup {
    lassign [dict get $markers area] begin end
    set document [makeFile "# Cell\n\n$begin\n\nold table\n\n$end\n" area.md $work]
    set report [makeFile {{"figures": {"iref_ctat.area_um2": 4300}}} report_small.json $work]
} -body {
    ctat::write_area $good_table $report $document
    set text [join [read_lines $document] \n]
    list [string match "*| ketsi's count | 4821 |*| Drawn, signoff's iref_ctat.area_um2 | 4300 |*| Difference | +12.1 % (limit 10 %) |*" $text] \
        [string match "*old table*" $text]
} -output "ketsi:miss:ctat_area_count               ketsi counts 4821 um2 against 4300 um2 drawn (+12.1 %, limit 10 %)\n" -result {1 0}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

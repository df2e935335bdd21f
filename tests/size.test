# ketsi size iref: constraints at their limits, ranking, search, sizing files and bad inputs
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-size-[pid]]
file mkdir $work

# The PTAT sizer needs a gate law, which the fitted model does not hold yet. A law of no
# current leaves its figures as they were without one.
source [file join $root tests gate_helpers.tcl]
set model [gate_model [file join $work model.tcl] {sg13_lv_nmos 0 sg13_lv_pmos 0}]
set ::ketsi::size::ptat::quiet 1

proc write {name text} {
    set path [file join $::work $name]
    ::ketsi::write_text $path $text
    return $path
}

# An operating point that holds every constraint by a wide margin, and one changed figure
proc point {args} {
    set margins [dict create]
    foreach device $::ketsi::size::ptat::saturated {
        dict set margins $device 0.100
    }
    set point [dict create running 1 vdd 1.2 loop 200e-9 i5 30e-9 i6 30e-9 leak 1e-9 dead_su 1.1 margins $margins]
    foreach {key value} $args {
        if {[string match margin:* $key]} {
            dict set point margins [string range $key 7 end] $value
        } else {
            dict set point $key $value
        }
    }
    return $point
}

# names of the hard shortfalls of one point
proc shortfalls {corner args} {
    lmap item [::ketsi::size::ptat::Shortfalls [point {*}$args] $corner] {lindex $item 0}
}

# limits of one operating point

test point-good {a point inside every limit has no shortfall} {
    shortfalls tt
} {}

test loop-low-past {149.9 nA at tt falls short} {
    shortfalls tt loop 149.9e-9 i5 20e-9 i6 20e-9
} loop_low

test loop-low-inside {150.1 nA at tt holds} {
    shortfalls tt loop 150.1e-9 i5 20e-9 i6 20e-9
} {}

test loop-high-past {300.1 nA at tt falls short} {
    shortfalls tt loop 300.1e-9
} loop_high

test loop-high-inside {299.9 nA at tt holds} {
    shortfalls tt loop 299.9e-9
} {}

test loop-range-tt-only {the loop current range holds at tt alone} {
    shortfalls ff_hot loop 340e-9
} {}

test vcn-share-past {a VCN branch of 0.2501 of the loop falls short} {
    shortfalls ff_hot i5 [expr {0.2501 * 200e-9}]
} vcn_share

test vcn-share-inside {a VCN branch of 0.2499 of the loop holds} {
    shortfalls ff_hot i5 [expr {0.2499 * 200e-9}]
} {}

test vcp-share-past {a VCP branch of 0.2501 of the loop falls short} {
    shortfalls ss_cold i6 [expr {0.2501 * 200e-9}]
} vcp_share

test vcp-share-inside {a VCP branch of 0.2499 of the loop holds} {
    shortfalls ss_cold i6 [expr {0.2499 * 200e-9}]
} {}

test leak-past {a start-up current of 2.01 % of the loop falls short} {
    shortfalls ff_hot leak [expr {0.0201 * 200e-9}]
} leak_share

test leak-inside {a start-up current of 1.99 % of the loop holds} {
    shortfalls ff_hot leak [expr {0.0199 * 200e-9}]
} {}

test dead-past {a dead-state SU just under VDD/2 falls short} {
    shortfalls tt dead_su 0.599
} startup_dead

test dead-inside {a dead-state SU just over VDD/2 holds} {
    shortfalls tt dead_su 0.601
} {}

test not-running {a corner without a running point falls short} {
    shortfalls tt running 0
} running

test excess-relative {each shortfall is summed relative to its limit, a margin not at all} {
    lmap item {
        {core {} ff_hot 1.1e-6 1.0e-6}
        {loop_low {} tt 120e-9 150e-9}
        {line {} sf_hot 1.5 1.0}
        {margin MN2 ss_cold 0.02 0.05}
        {running {} tt 0 1}
    } {format %.3f [::ketsi::size::ptat::excess $item]}
} {0.100 0.200 0.500 0.000 1.000}

test area-past {an area over 4500 um2 is a shortfall before any operating point} {
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    dict set sizing ptat_rp_n 180
    set result [::ketsi::size::ptat::judge {} $sizing [::ketsi::size::Score ptat 0.0 {} 3000.0]]
    list [lindex [dict get $result shortfalls] 0 0] [dict get $result complete]
} {area 0}

test area-inside {a hand sizing of about 3000 um2 is within the area limit} {
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    expr {[::ketsi::size::ptat::area $sizing] <= 4500}
} 1

# whole judgements with the fitted model

set hand [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
set judged [::ketsi::size::ptat::judge $model $hand]

test judge-complete {an unbounded judgement runs every corner at its own supply and at 1.2 V} {
    list [dict get $judged complete] [dict size [dict get $judged points]] [dict size [dict get $judged core]] [dict size [dict get $judged line]]
} {1 9 9 9}

test judge-margin-listed {a margin under 50 mV is listed, but is not a hard shortfall} {
    set result [::ketsi::size::ptat::judge $model [dict replace $hand ptat_rp_n 18]]
    set margins [lsearch -all -inline -index 0 [dict get $result shortfalls] margin]
    list [expr {[llength $margins] > 0}] [expr {[lindex [dict get $result score] 1 0] < 50}]
} {1 1}

test judge-cut {a bound that the candidate cannot beat stops the judgement early} {
    set result [::ketsi::size::ptat::judge $model $hand [::ketsi::size::Score ptat 0.0 {} 100.0]]
    list [dict get $result complete] [expr {[dict size [dict get $result points]] < 9}]
} {0 1}

test judge-seeded {a judgement seeded with a neighbour's points gives the same figures} {
    set seeded [::ketsi::size::ptat::judge $model $hand {} $judged]
    set differences {}
    foreach corner {tt ss_cold ff_hot_lv_rwcs} {
        lappend differences [expr {abs([dict get $seeded points $corner loop] / [dict get $judged points $corner loop] - 1.0) < 1e-4}]
        lappend differences [expr {abs([dict get $seeded points $corner margins MN2] - [dict get $judged points $corner margins MN2]) < 1e-4}]
    }
    set differences
} {1 1 1 1 1 1}

# ranking

test ahead-margin-first {the larger least margin ranks ahead when it comes first} {
    ::ketsi::size::ahead {0.0 {31 50} 3000.0} {0.0 {22 50} 2500.0}
} 1

test ahead-margin-second {the larger least margin ranks ahead when it comes second} {
    ::ketsi::size::ahead {0.0 {22 50} 2500.0} {0.0 {31 50} 3000.0}
} 0

test ahead-next-margin {with equal least margins, the larger next margin ranks ahead in both orders} {
    list [::ketsi::size::ahead {0.0 {22 40 50} 3000.0} {0.0 {22 35 50} 2500.0}] \
        [::ketsi::size::ahead {0.0 {22 35 50} 2500.0} {0.0 {22 40 50} 3000.0}]
} {1 0}

test ahead-shortfall {a smaller summed shortfall ranks ahead of any margin and area} {
    list [::ketsi::size::ahead {0.01 {-200 50} 4000.0} {0.02 {50 50} 1000.0}] [::ketsi::size::ahead {0.02 {50 50} 1000.0} {0.01 {-200 50} 4000.0}]
} {1 0}

test ahead-area {with the margin target kept, the smaller area ranks ahead in both orders} {
    set a [::ketsi::size::score 0.0 {0.080 0.120} 2900.0 0.05 2]
    set b [::ketsi::size::score 0.0 {0.060 0.051} 2800.0 0.05 2]
    list [::ketsi::size::ahead $b $a] [::ketsi::size::ahead $a $b]
} {1 0}

test score-whole-mv {margins are counted in whole mV up to the target, sorted, and filled to the count} {
    ::ketsi::size::score 0.0 {0.0731 -0.0104 0.0336} 3000.0 0.05 5
} {0.0 {-10 34 50 50 50} 3000.0}

test ahead-tie {equal scores rank neither ahead} {
    ::ketsi::size::ahead {0.0 {50 50} 3000.0} {0.0 {50 50} 3000.0}
} 0

test ahead-garbled {a score that is not a number fails} -body {
    ::ketsi::size::ahead {0.0 {n/a 50} 3000.0} {0.0 {50 50} 3000.0}
} -returnCodes error -result {score: margins is not a number ('n/a')}

test ahead-lengths {margin lists of unequal length fail} -body {
    ::ketsi::size::ahead {0.0 {50 50} 3000.0} {0.0 {50} 3000.0}
} -returnCodes error -result {score: margin lists of 2 and 1 values}

# search on stand-in judges

# A stand-in judge: the margin and area of each candidate from a table keyed by its values
proc stand_in {table sizing bound} {
    set key [lmap name [lsort [dict keys $sizing]] {dict get $sizing $name}]
    lassign [dict get $table $key] shortfall margin area
    set score [::ketsi::size::score $shortfall [list $margin] $area 0.05 1]
    dict create score $score complete 1 sizing $sizing
}

test exhaustive-unequal-first {of two candidates, the one of larger margin wins when it comes first} {
    set table {{1} {0.0 0.040 3000.0} {2} {0.0 0.030 2000.0}}
    lassign [::ketsi::size::exhaustive {x {1 2}} {} [list stand_in $table]] best winner count
    list $winner $count
} {{x 0} 2}

test exhaustive-unequal-second {of two candidates, the one of larger margin wins when it comes second} {
    set table {{1} {0.0 0.030 2000.0} {2} {0.0 0.040 3000.0}}
    lassign [::ketsi::size::exhaustive {x {1 2}} {} [list stand_in $table]] best winner count
    list $winner $count
} {{x 1} 2}

test exhaustive-too-large {an exhaustive search past its candidate count is refused before any judgement} -body {
    ::ketsi::size::exhaustive {x {1 2 3} y {1 2 3 4}} {} {error "no judgement expected"} 11
} -returnCodes error -result {an exhaustive search of 12 candidates is refused (at most 11); search locally}

test exhaustive-at-count {an exhaustive search of exactly its candidate count runs} {
    set table {}
    foreach x {1 2 3} {foreach y {1 2 3 4} {dict set table [list $x $y] [list 0.0 [expr {0.01 * $x + 0.001 * $y}] 1000.0]}}
    lindex [::ketsi::size::exhaustive {x {1 2 3} y {1 2 3 4}} {} [list stand_in $table] 12] 1
} {x 2 y 3}

test local-climbs {the local search climbs to the best of a single-peaked stand-in} {
    set table {}
    foreach x {1 2 3 4 5} {
        foreach y {1 2 3} {
            dict set table [list $x $y] [list 0.0 [expr {0.04 - 0.005 * abs($x - 4) - 0.004 * abs($y - 2)}] 1000.0]
        }
    }
    lassign [::ketsi::size::local {x {1 2 3 4 5} y {1 2 3}} {} {x 0 y 0} [list stand_in $table] {{x y}}] best centre checked steps
    list $centre [expr {$checked < 15}]
} {{x 3 y 1} 1}

test nearest-log {the start takes the nearest value of each variable in ln} {
    ::ketsi::size::nearest {w {0.5 1 2} m {4 5 6 8}} {w 0.8 m 7.1}
} {w 1 m 3}

test nearest-missing {a start that lacks a variable fails} -body {
    ::ketsi::size::nearest {w {0.5 1 2}} {l 5}
} -returnCodes error -result {start of the search lacks w}

# local against exhaustive on a small grid of the fitted model

set small [source [file join $cases size_small_grid.tcl]]

# On the model of five fit temperatures the local search stops at a least margin of 29 mV
# where the exhaustive search finds 33 mV. The case stands in signoff/pending as
# ketsi:miss:size_search_small_grid, so it passes while it misses and the row is listed, and
# fails once it lands with the row still there.
test local-equals-exhaustive {the local search finds the winner of the exhaustive search on a small grid} {
    lassign $small space fixed begin
    lassign [::ketsi::size::ptat::search $model local $space $fixed $begin] local_sizing
    lassign [::ketsi::size::ptat::search $model exhaustive $space $fixed] full_sizing - count
    set size 1
    dict for {name values} $space {
        set size [expr {$size * [llength $values]}]
    }
    set listed [regexp -line {^ketsi:miss:size_search_small_grid\s} [::ketsi::read_text [file join $root signoff pending]]]
    list [expr {($local_sizing eq $full_sizing) != $listed}] [expr {$count == $size}]
} {1 1}

# worst corner

test worst-min-first {the least value is found when it comes first} {
    ::ketsi::size::worst {ss_cold 0.061 ff_hot 0.083} min
} {ss_cold 0.061}

test worst-min-second {the least value is found when it comes second} {
    ::ketsi::size::worst {ff_hot 0.083 ss_cold 0.061} min
} {ss_cold 0.061}

test worst-max-first {the greatest value is found when it comes first} {
    ::ketsi::size::worst {ff_hot 930e-9 tt 520e-9} max
} {ff_hot 930e-9}

test worst-max-second {the greatest value is found when it comes second} {
    ::ketsi::size::worst {tt 520e-9 ff_hot 930e-9} max
} {ff_hot 930e-9}

test worst-garbled {a value that is not a number fails} -body {
    ::ketsi::size::worst {tt 0.1 ff_hot n/a} min
} -returnCodes error -match glob -result {*ff_hot is not a number*}

test worst-empty {no values fail} -body {
    ::ketsi::size::worst {} min
} -returnCodes error -result {worst of no values}

# shortfall rows and the pending list

set rows_hand [::ketsi::size::ptat::rows $judged]

test rows-form {each shortfall is a named row with its figure} {
    set row [::ketsi::size::row ptat {margin MN6C ff_hot_lv_rwcs -0.1059 0.05} ::ketsi::size::ptat::describe]
    set row
} {ketsi:miss:size_ptat_margin_mn6c_ff_hot_lv_rwcs V_DS margin of MN6C above 4 phi_t at ff_hot_lv_rwcs, -105.9 mV against 50 mV}

test rows-order {rows come in the order of the corner table, then constraint, then device} {
    set row_names [lmap line $rows_hand {lindex $line 0}]
    set places [lmap name $row_names {
        set best -1
        foreach corner [dict keys $::ketsi::size::corners] index [lsearch -all [dict keys $::ketsi::size::corners] *] {
            if {[string match *_$corner $name]} {set best $index}
        }
        set best
    }]
    expr {$places eq [lsort -integer $places] && [llength $rows_hand] > 0}
} 1

test pending-agrees {a pending list that holds every row exactly agrees} {
    set path [write pending_good "# rows\nketsi:cell:iref_top not built yet\n[join $rows_hand \n]\n"]
    ::ketsi::size::compare_pending $path ptat $rows_hand
} {}

test pending-unlisted {a shortfall that the pending list lacks is found} {
    set path [write pending_short "[join [lrange $rows_hand 1 end] \n]\n"]
    string match "unlisted shortfall; list it as: [lindex $rows_hand 0]" [lindex [::ketsi::size::compare_pending $path ptat $rows_hand] 0]
} 1

test pending-stale {a listed size row that is no longer a shortfall is found} {
    set path [write pending_stale "[join $rows_hand \n]\nketsi:miss:size_ptat_leak_share_tt start-up off current at tt, 2.10 % of the loop against 2 %\n"]
    ::ketsi::size::compare_pending $path ptat $rows_hand
} [list "ketsi:miss:size_ptat_leak_share_tt is listed in [file join $work pending_stale] but is no longer a shortfall; remove its row"]

test pending-figure {a listed row whose figure differs is found} {
    set changed "[lindex $rows_hand 0 0] [string map {against {well inside}} [lrange [lindex $rows_hand 0] 1 end]]"
    set path [write pending_figure "$changed\n[join [lrange $rows_hand 1 end] \n]\n"]
    llength [::ketsi::size::compare_pending $path ptat $rows_hand]
} 1

test pending-wildcard {a wildcard size row fails} -body {
    ::ketsi::size::compare_pending [write pending_wild "ketsi:miss:size_ptat_* anything\n"] ptat $rows_hand
} -returnCodes error -match glob -result {*wildcards are not allowed*}

test pending-twice {a size row listed twice fails} -body {
    set line [lindex $rows_hand 0]
    ::ketsi::size::compare_pending [write pending_twice "$line\n$line\n"] ptat $rows_hand
} -returnCodes error -match glob -result {*is listed twice}

test pending-missing {a missing pending list fails} -body {
    ::ketsi::size::compare_pending [file join $work none] ptat $rows_hand
} -returnCodes error -match glob -result {no pending list *}

# sizing files

test sizing-written {the file names its command first and keeps the other variables} {
    set old [write old.tcl "set ptat_k 8\nset ctat_r_n 12\n"]
    set text [::ketsi::size::write_sizing $hand "ketsi size iref --model M --out O" [::ketsi::size::read_sizing $old] $::ketsi::size::ptat::layout ptat_]
    set path [write new.tcl $text]
    set back [::ketsi::size::read_sizing $path]
    list [lindex [split $text \n] 0] [dict get $back ctat_r_n] [expr {[dict remove $back ctat_r_n] eq [dict filter $hand key ptat_*]}]
} {{# written by ketsi size iref --model M --out O} 12 1}

test sizing-garbled {a sizing file that runs another command fails} -body {
    ::ketsi::size::read_sizing [write garbled.tcl "set ptat_k 8\nexec rm -rf /tmp/nothing\n"]
} -returnCodes error -match glob -result {sizing file * invalid command name "exec"}

test sizing-missing {a missing sizing file fails} -body {
    ::ketsi::size::read_sizing [file join $work none.tcl]
} -returnCodes error -match glob -result {no sizing file *}

test sizing-lacks {a checked sizing that lacks a variable of the cell is refused} -body {
    ::ketsi::size::ptat::given [dict remove $hand ptat_nc_m]
} -returnCodes error -result {sizing lacks ptat_nc_m}

test sizing-not-number {a checked sizing with a value that is not a positive number is refused} -body {
    ::ketsi::size::ptat::given [dict replace $hand ptat_k four]
} -returnCodes error -result {sizing: ptat_k must be a positive number, not 'four'}

# command line

set both [concat $::ketsi::size::ptat::layout $::ketsi::size::ctat::layout]

proc ketsi {args} {
    set status [catch {exec tclsh [file join $::root bin ketsi] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

test check-hard-fails {a checked sizing with a hard shortfall prints its table and exits non-zero} {
    set path [write slow.tcl [::ketsi::size::write_sizing [dict replace $hand ptat_rp_n 6] test {} $both {ptat_ ctat_}]]
    set status [catch {exec tclsh [file join $root bin ketsi] size iref --check $path 2>@1} output]
    list $status [string match "*least V_DS - 4 phi_t*shortfalls*fails * hard constraints, first the * at tt, *" $output]
} {1 1}

test check-margin-only {a checked sizing whose shortfalls are margins only exits zero} -setup {
    # the PTAT sizing of sizing_margins.tcl with the CTAT values of the committed sizing, whose
    # CTAT limits are opened here so that only the PTAT margins remain. The model of five fit
    # temperatures puts this PTAT loop at 145 nA at tt, under its 150 nA floor, so the floor is
    # lowered too, and it puts SU of the hand CTAT values above VDD/2 at ff_hot, which no limit
    # opens, so the CTAT values are the committed ones.
    set saved $::ketsi::size::ctat::limits
    set saved_ptat $::ketsi::size::ptat::limits
    set ::ketsi::size::ctat::limits [dict merge $saved {core 1 loop_low 0 loop_high 1 gain 0 phase 0 latch 0
        leak_share 1 drive_share 1e9 start_time 1 return_time 1 rct_floor 0 rct_ceiling 2 area 1e9 line 1e9 margin 0
        gate_share 1}]
    dict set ::ketsi::size::ptat::limits loop_low 140e-9
    # With the injectors' leakage counted at PG and VCP and no gate current against it, this
    # PTAT loop moves 1.1 to 2.7 %/V at the hot corners, so its line is opened too.
    dict set ::ketsi::size::ptat::limits line 1e9
} -body {
    set margins [::ketsi::size::read_sizing [file join $cases sizing_margins.tcl]]
    set rows [lmap item [dict get [::ketsi::size::ptat::judge $model $margins] shortfalls] {lindex $item 0}]
    set committed [::ketsi::size::read_sizing [file join $root design iref sizing.tcl]]
    set path [write margins_check.tcl [::ketsi::size::write_sizing [dict merge $margins [dict filter $committed key ctat_*]] \
        test {} $both {ptat_ ctat_}]]
    set status [catch {::ketsi::size::command iref --check $path} message]
    list [expr {[lsort -unique $rows] eq "margin"}] $status
} -cleanup {
    set ::ketsi::size::ctat::limits $saved
    set ::ketsi::size::ptat::limits $saved_ptat
} -match glob -output * -result {1 0}

test check-figures {--figures writes every figure of each corner, headed by its command} {
    set path [write hand_check.tcl [::ketsi::size::write_sizing $hand test {} $both {ptat_ ctat_}]]
    set figures [file join $work figures.txt]
    ketsi size iref --check $path --figures $figures
    set lines [split [string trim [::ketsi::read_text $figures]] \n]
    list [string match "# written by ketsi size iref --check*" [lindex $lines 0]] [expr {[llength $lines] - 1}] \
        [llength [lsearch -all -inline -index 1 [lrange $lines 1 end] margin_min_mv]]
} {1 324 9}

test model-missing {a missing model file fails and writes nothing} {
    set out [file join $work missing_out.tcl]
    list {*}[ketsi size iref --model [file join $work none.tcl] --out $out] [file exists $out]
} [list 1 "ketsi: no model file [file join $work none.tcl]" 0]

test model-garbled {a garbled model file fails with its line} {
    set path [write garbled_model.tcl "kit ihp-sg13g2\ntnom 27\nmos sg13_lv_nmos mos_tt \{\n"]
    ketsi size iref --model $path --out [file join $work garbled_out.tcl]
} [list 1 "ketsi: model file [file join $work garbled_model.tcl], line 3: the command does not end (a brace or quote is missing)"]

test model-nokit {a model file for the made-up kit nokit is refused} {
    set path [write nokit.tcl "kit nokit\ntnom 27\n"]
    ketsi size iref --model $path --out [file join $work nokit_out.tcl]
} [list 1 "ketsi: model file [file join $work nokit.tcl], line 1: unknown kit 'nokit' (ketsi knows ihp-sg13g2)"]

test block-unknown {only iref is sized} {
    ketsi size ring
} {1 {ketsi: size knows only 'iref', not 'ring'}}

test search-unknown {a search other than local or exhaustive is refused} {
    ketsi size iref --search random --out [file join $work random_out.tcl]
} {1 {ketsi: size iref: --search takes local or exhaustive, not 'random'}}

test bench-garbled {a --bench value other than 0 or 1 is refused} {
    ketsi size iref --bench yes --out [file join $work bench_out.tcl]
} {1 {ketsi: size iref: --bench takes 0 or 1, not 'yes'}}

# nothing holds

test none-holds-written {a space where no candidate holds every hard constraint still writes the least summed shortfall and lists each one} -setup {
    set saved [list $::ketsi::size::ptat::space $::ketsi::size::ptat::fixed $::ketsi::size::ctat::space $::ketsi::size::ctat::fixed]
    set ::ketsi::size::ptat::space {ptat_rp_n {4 6}}
    set ::ketsi::size::ptat::fixed [dict remove $hand ptat_rp_n]
    set ::ketsi::size::ctat::space {ctat_rc_n {62}}
    set ::ketsi::size::ctat::fixed [dict remove [dict filter $hand key ctat_*] ctat_rc_n]
    set ::ketsi::size::ctat::quiet 1
} -body {
    set out [file join $work none_out.tcl]
    set status [catch {::ketsi::size::command iref --model [file join $root model sg13g2.tcl] --out $out} message]
    set written [::ketsi::size::read_sizing $out]
    set sums [lmap n {4 6} {lindex [dict get [::ketsi::size::ptat::judge $model [dict replace $hand ptat_rp_n $n]] score] 0}]
    list $status [dict get $written ptat_rp_n] [expr {[lindex $sums 0] < [lindex $sums 1] ? 4 : 6}] [expr {min(
        [lindex $sums 0], [lindex $sums 1]) > 0}]
} -cleanup {
    lassign $saved ::ketsi::size::ptat::space ::ketsi::size::ptat::fixed ::ketsi::size::ctat::space ::ketsi::size::ctat::fixed
} -output {*ketsi:miss:size_ptat_loop_high_tt*size: wrote*} -match glob -result {0 [46] [46] 1}

file delete -force $work
cleanupTests

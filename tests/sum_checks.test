# sum_temp's log and table checks, its nodesets and the ratio solved on its tables
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-sum-checks-[pid]]
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    ::ketsi::write_text $path $text
    return $path
}

proc case {name} {
    file join $::cases $name
}

# the clean log of R5.4's point, from ketsi's nodesets, with one line put in after the solver's
proc faulted {line} {
    set text [::ketsi::read_text [case sum_temp_r54_ketsi_log.txt]]
    regsub {Using SPARSE 1.3 as Direct Linear Solver\n} $text "&$line\n" text
    write faulted.log $text
}

# the faults of a log, by kind alone
proc kinds {path} {
    lsort -unique [lmap line [::ketsi::bench::log_faults $path] {
        regexp {, ([^:]+):} $line -> kind
        set kind
    }]
}

# A table in wrdata's form: every column grows by the same factor at each step
proc geometric {name factor {rows 34} {columns {}}} {
    if {$columns eq ""} {
        set columns $::ketsi::bench::columns
    }
    set lines [list [join $columns "  "]]
    for {set k 0} {$k < $rows} {incr k} {
        set row [expr {-40.0 + 5.0 * $k}]
        foreach column [lrange $columns 1 end] {
            lappend row [format %.10e [expr {1e-7 * pow($factor, $k)}]]
        }
        lappend lines [join $row "  "]
    }
    write $name [join $lines \n]\n
}

# One column changed at one row of a table, counting the rows after its header
proc edited {name source column row value} {
    set lines [split [string trim [::ketsi::read_text $source]] \n]
    set header [lsearch -not -glob $lines #*]
    set line [expr {$header + 1 + $row}]
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    lset fields [lsearch $::ketsi::bench::columns $column] $value
    lset lines $line [join $fields "  "]
    write $name [join $lines \n]\n
}

# The log

test log-clean {ketsi's nodesets at R5.4's point give a log with no fault} -body {
    ::ketsi::bench::log_faults [case sum_temp_r54_ketsi_log.txt]
} -result {}

test log-clean-nine {sum_temp's kept logs at the nine corners have no fault} -body {
    lmap corner [dict keys $::ketsi::size::corners] {
        llength [::ketsi::bench::log_faults [case sum_temp_tables/$corner.log.txt]]
    }
} -result {0 0 0 0 0 0 0 0 0}

test log-gmin {a log whose gmin stepping failed fails, though source stepping then converged} -body {
    kinds [case sum_temp_tt_former_log.txt]
} -result {{failed gmin stepping}}

test log-gmin-alone {each of the three gmin methods failing fails} -body {
    lmap line {"Warning: Dynamic gmin stepping failed" "Warning: True gmin stepping failed"
            "Warning: spice3 gmin stepping failed"} {
        kinds [faulted $line]
    }
} -result {{{failed gmin stepping}} {{failed gmin stepping}} {{failed gmin stepping}}}

test log-gmin-completed {gmin stepping that completes is no fault} -body {
    ::ketsi::bench::log_faults [faulted "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"]
} -result {}

test log-source {a log whose source stepping failed fails} -body {
    kinds [faulted "Warning: source stepping failed"]
} -result {{failed source stepping}}

test log-transient {a log with a transient operating point fails, though it finished} -body {
    kinds [faulted "Note: Transient op started\nNote: Transient op finished successfully"]
} -result {{fallback to a transient operating point}}

test log-error {a log with an ngspice error fails} -body {
    kinds [faulted "Error: no such vector gm_mns"]
} -result {{ngspice error}}

test log-r54 {R5.4's log shows all three faults} -body {
    kinds [case sum_temp_r54_former_log.txt]
} -result {{failed gmin stepping} {failed source stepping} {fallback to a transient operating point}}

test log-missing {a missing log fails} -body {
    ::ketsi::bench::log_faults [file join $work nothing.log]
} -match glob -result {{no log */nothing.log}}

test log-folder {a folder in place of the log fails} -body {
    ::ketsi::bench::log_faults $work
} -match glob -result {{no log *}}

test log-empty {an empty log fails} -body {
    ::ketsi::bench::log_faults [write empty.log "\n  \n"]
} -match glob -result {{log */empty.log is empty}}

test log-garbled {a log cut off before its analysis reports rows fails} -body {
    set text [::ketsi::read_text [case sum_temp_r54_ketsi_log.txt]]
    ::ketsi::bench::log_faults [write cut.log [string range $text 0 [string first "No. of" $text]-1]]
} -match glob -result {{log */cut.log reports no rows of an analysis}}

test log-binary {a log of bytes that are not ngspice's fails} -body {
    ::ketsi::bench::log_faults [write binary.log [binary format c* {0 1 2 200 255 13 10 7}]]
} -match glob -result {{log */binary.log reports no rows of an analysis}}

# The table

test table-read {a kept table reads as 34 rows of its columns} -body {
    set table [::ketsi::bench::read_table [case sum_temp_tables/tt.txt]]
    list [dict keys $table] [llength [dict get $table ip]] [lindex [dict get $table temp-sweep] end]
} -result [list $::ketsi::bench::columns 34 1.2500000000e+02]

test table-missing {a missing table fails} -body {
    ::ketsi::bench::read_table [file join $work nothing.txt]
} -returnCodes error -match glob -result {no table */nothing.txt}

test table-empty {an empty table fails} -body {
    ::ketsi::bench::read_table [write empty.txt "# a first line alone\n"]
} -returnCodes error -match glob -result {table */empty.txt is empty}

test table-short {a table one step short fails} -body {
    ::ketsi::bench::read_table [geometric short.txt 1.01 33]
} -returnCodes error -match glob -result {table */short.txt has 33 rows, not the 34 steps from -40.0 to 125.0 C}

test table-nan {a value of nan fails} -body {
    ::ketsi::bench::read_table [edited nan.txt [case sum_temp_tables/tt.txt] ic 12 nan]
} -returnCodes error -match glob -result {table */nan.txt: ic is not a number in row *}

test table-word {a value that is not a number fails} -body {
    ::ketsi::bench::read_table [edited word.txt [case sum_temp_tables/tt.txt] v_rct 3 1.2e-0x]
} -returnCodes error -match glob -result {table */word.txt: v_rct is not a number in row *}

test table-negative {a current of zero fails} -body {
    ::ketsi::bench::read_table [edited zero.txt [case sum_temp_tables/tt.txt] ip 0 0.0]
} -returnCodes error -match glob -result {table */zero.txt: ip is 0.0 at -4.0000000000e+01 C, not above zero}

test table-columns {a table with a column left out fails} -body {
    ::ketsi::bench::read_table [geometric columns.txt 1.01 34 [lrange $::ketsi::bench::columns 0 end-1]]
} -returnCodes error -match glob -result {table */columns.txt has the columns *}

test table-row {a row with a value left out fails} -body {
    set text [::ketsi::read_text [case sum_temp_tables/tt.txt]]
    ::ketsi::bench::read_table [write row.txt [regsub {(\n-3\.5\S+\s+\S+)\s+\S+} $text {\1}]]
} -returnCodes error -match glob -result {table */row.txt: row * has 7 values, not 8}

test table-steps {a table whose rows are not the sweep's temperatures fails} -body {
    ::ketsi::bench::read_table [edited steps.txt [case sum_temp_tables/tt.txt] temp-sweep 5 -14.0]
} -returnCodes error -match glob -result {table */steps.txt: row at -14.0 C where the sweep has -15.0 C}

# Jumps: a step may differ from the one before it by 2 % of the values. A table whose
# values rise by r a step from -40 C and by r + c from 40 C on has one change of step of c.
proc kinked {name rise change} {
    set columns $::ketsi::bench::columns
    set lines [list [join $columns "  "]]
    set value 1e-7
    for {set k 0} {$k < 34} {incr k} {
        set row [expr {-40.0 + 5.0 * $k}]
        foreach column [lrange $columns 1 end] {
            lappend row [format %.12e $value]
        }
        lappend lines [join $row "  "]
        set value [expr {$value * (1.0 + $rise + ($k >= 15 ? $change : 0.0))}]
    }
    ::ketsi::bench::read_table [write $name [join $lines \n]\n]
}

test jump-steep {a steep table whose steps do not change passes, rising or falling} -body {
    list [llength [::ketsi::bench::jump_faults [kinked steep.txt 0.08 0.0]]] \
        [llength [::ketsi::bench::jump_faults [kinked steep.txt -0.08 0.0]]]
} -result {0 0}

test jump-inside {a step that changes by just under 2 % passes, either way} -body {
    list [llength [::ketsi::bench::jump_faults [kinked inside.txt 0.01 0.01999]]] \
        [llength [::ketsi::bench::jump_faults [kinked inside.txt 0.01 -0.01999]]]
} -result {0 0}

test jump-past {a step that changes by just past 2 % fails on every column, either way} -body {
    list [llength [::ketsi::bench::jump_faults [kinked past.txt 0.01 0.02001]]] \
        [llength [::ketsi::bench::jump_faults [kinked past.txt 0.01 -0.02001]]]
} -result {7 7}

test jump-one-step {one kink just past the bound is named with its temperatures} -body {
    set table [::ketsi::bench::read_table [case sum_temp_tables/tt.txt]]
    set values [dict get $table ic]
    set step [expr {[lindex $values 20] / [lindex $values 19]}]
    set raised [expr {[lindex $values 19] * ($step + 0.0205)}]
    set scale [expr {$raised / [lindex $values 20]}]
    for {set k 20} {$k < 34} {incr k} {
        lset values $k [expr {[lindex $values $k] * $scale}]
    }
    dict set table ic $values
    ::ketsi::bench::jump_faults $table
} -match glob -result {{ic steps by * from 50 to 55 C and by * from 55 to 60 C, +2.0* % apart against 2.00 %} {ic steps by * from 55 to 60 C and by * from 60 to 65 C, -2.0* % apart against 2.00 %}}

test jump-kept {sum_temp's kept tables at the nine corners have no jump} -body {
    lmap corner [dict keys $::ketsi::size::corners] {
        llength [::ketsi::bench::jump_faults [::ketsi::bench::read_table [case sum_temp_tables/$corner.txt]]]
    }
} -result {0 0 0 0 0 0 0 0 0}

test jump-missing-column {a bound on a column the table lacks fails} -body {
    ::ketsi::bench::jump_faults [dict create temp-sweep {-40 -35} ip {1 1}] {ic 0.1}
} -result {{the table has no column ic}}

# R5.4

test r54-refused {R5.4's run fails the log check and the jump check} -body {
    catch {::ketsi::bench::checked_table [case sum_temp_r54_former_table.txt] [case sum_temp_r54_former_log.txt]} message
    lsort -unique [lmap line [split $message \n] {
        expr {[regexp {^log } $line] ? "log" : [lindex $line 0]}
    }]
} -result {gm_mns ic iout_c iout_p ip log v_rct v_rpt}

test r54-first-point {R5.4's run read I_P 136.0 and I_C 339.3 nA at -40 C, ketsi's nodesets 125.2 and 353.6} -body {
    lmap name {former ketsi} {
        set table [::ketsi::bench::read_table [case sum_temp_r54_${name}_table.txt]]
        format "%.1f %.1f" [expr {[lindex [dict get $table ip] 0] * 1e9}] [expr {[lindex [dict get $table ic] 0] * 1e9}]
    }
} -result {{136.0 339.3} {125.2 353.6}}

test r54-clean {the same point from ketsi's nodesets passes both checks} -body {
    dict size [::ketsi::bench::checked_table [case sum_temp_r54_ketsi_table.txt] [case sum_temp_r54_ketsi_log.txt]]
} -result 8

# Nodesets and the deck

test nodeset-nets {ketsi's nodesets hold every net that no source holds, inside the supply} -body {
    set model [::ketsi::params::load [file join $root model sg13g2.tcl]]
    set sizing [::ketsi::size::read_sizing [file join $root design iref sizing.tcl]]
    set values [::ketsi::bench::nodesets $model $sizing ss_cold_rbcs]
    set outside [dict filter $values script {net volts} {expr {$volts < 0.0 || $volts > 0.9}}]
    list [dict size $values] [dict size $outside] [format %.3f [dict get $values RCT]] [format %.3f [dict get $values xptat.T1_1]]
} -result {48 0 0.422 0.034}

test nodeset-text {a nodeset file names its command and corner, then one card a net} -body {
    split [::ketsi::bench::nodeset_text "ketsi nodeset iref" tt {PG 0.84567 xctat.SU 0.0074}] \n
} -result [list "* written by ketsi nodeset iref" \
    "* ketsi's node voltages at tt (mos_tt, res_typ, 1.2 V) and -40 C, where sum_temp's sweep starts" \
    ".nodeset v(PG)=0.8457" ".nodeset v(xctat.SU)=0.0074"]

test deck-body {the deck loses its title, its .end and its copies of the cells} -body {
    ::ketsi::bench::Body "** title\nxptat VDD 0 IOUT_P PG VCP VCN RPT iref_ptat\n.subckt iref_ptat VDD VSS\nXM1 a b c d n\n.ends\n.SUBCKT other A\nR1 A 0 1\n.ends\n.end\n" {{.subckt iref_ptat} iref_ptat}
} -result {{xptat VDD 0 IOUT_P PG VCP VCN RPT iref_ptat} {.SUBCKT other A} {R1 A 0 1} .ends {}}

test bench-outside-signoff {the bench command outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    ::ketsi::bench::command sum_temp
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {bench sum_temp runs under signoff, and SIGNOFF_CORNER is not set}

test command-inputs {the commands refuse an unknown block or bench and a ratio without tables} -body {
    list [catch {::ketsi::bench::nodeset_command ring} a] $a [catch {::ketsi::bench::command ptat_dc} b] $b \
        [catch {::ketsi::ratio::command} c] $c
} -result {1 {nodeset knows only 'iref', not 'ring'} 1 {bench knows only 'sum_temp', not 'ptat_dc'} 1 {ratio needs --tables DIR, with CORNER.txt and CORNER.log.txt of sum_temp at each corner}}

# The ratio solve

# Two linear loops: a P (1 + alpha (T - 27)) + b C (1 + beta (T - 27)) is flat when
# b/a = -P alpha / (C beta) = (150 x 3e-3) / (250 x 2e-3) = 0.9.
proc linear {p alpha c beta} {
    set temps [::ketsi::size::summing::temperatures]
    dict create ptat [lmap t $temps {expr {$p * (1.0 + $alpha * ($t - 27.0))}}] \
        ctat [lmap t $temps {expr {$c * (1.0 + $beta * ($t - 27.0))}}]
}

test ratio-hand {two linear loops land on the hand ratio 0.9 within 0.5 %, with no drift left} -body {
    lassign [::ketsi::ratio::solve [dict create tt [linear 150e-9 3e-3 250e-9 -2e-3]] tt] ratio drift corner
    list [expr {abs($ratio / 0.9 - 1.0) < 0.005}] [expr {$drift < 1.0}] $corner
} -result {1 1 tt}

# With P flat at ff_hot and C falling the same at both corners, tt wants b/a = 0.9 and ff_hot
# wants none; the least worst lies between, with both corners equal.
test ratio-worst-orders {unequal corners give the same ratio and worst corner in both orders} -body {
    set hot [linear 150e-9 1e-3 250e-9 -2e-3]
    set cold [linear 150e-9 3e-3 250e-9 -2e-3]
    set one [::ketsi::ratio::solve [dict create tt $cold ff_hot $hot] {tt ff_hot}]
    set other [::ketsi::ratio::solve [dict create ff_hot $hot tt $cold] {ff_hot tt}]
    list [expr {abs([lindex $one 0] - [lindex $other 0]) < 1e-9}] [expr {abs([lindex $one 1] - [lindex $other 1]) < 1e-6}] \
        [expr {[lindex $one 0] > 0.3 && [lindex $one 0] < 0.9}]
} -result {1 1 1}

test ratio-drift-orders {a fixed ratio names the worse corner in both orders} -body {
    set hot [linear 150e-9 1e-3 250e-9 -2e-3]
    set cold [linear 150e-9 3e-3 250e-9 -2e-3]
    list [lindex [::ketsi::ratio::drift [dict create tt $cold ff_hot $hot] 0.9 {tt ff_hot}] 1] \
        [lindex [::ketsi::ratio::drift [dict create ff_hot $hot tt $cold] 0.9 {ff_hot tt}] 1] \
        [lindex [::ketsi::ratio::drift [dict create tt $cold ff_hot $hot] 0.3 {tt ff_hot}] 1] \
        [lindex [::ketsi::ratio::drift [dict create ff_hot $hot tt $cold] 0.3 {ff_hot tt}] 1]
} -result {ff_hot ff_hot tt tt}

test ratio-missing-corner {a solve over a corner with no currents fails} -body {
    ::ketsi::ratio::solve [dict create tt [linear 150e-9 3e-3 250e-9 -2e-3]] {tt ss_cold}
} -returnCodes error -result {no loop currents at ss_cold}

test ratio-kept {the kept tables give b/a 1.3827 over the locked corners and 1.3535 over all nine} -body {
    set currents [::ketsi::ratio::currents [::ketsi::ratio::read_tables [case sum_temp_tables]]]
    lmap corners [list $::ketsi::size::locked [dict keys $::ketsi::size::corners]] {
        lassign [::ketsi::ratio::solve $currents $corners] ratio drift corner
        format "%.4f %.0f %s" $ratio $drift $corner
    }
} -result {{1.3827 74 ff_hot} {1.3535 323 ss_cold_rbcs}}

test ratio-r54-corner {tables with R5.4's run at one corner fail and name it} -body {
    set folder [file join $work r54]
    file copy [case sum_temp_tables] $folder
    file copy -force [case sum_temp_r54_former_table.txt] [file join $folder ss_cold_rbcs.txt]
    file copy -force [case sum_temp_r54_former_log.txt] [file join $folder ss_cold_rbcs.log.txt]
    ::ketsi::ratio::read_tables $folder
} -returnCodes error -match glob -result "sum_temp's tables in */r54 fail their checks:\nss_cold_rbcs: log *"

test ratio-missing-table {tables without one corner fail} -body {
    set folder [file join $work short]
    file copy [case sum_temp_tables] $folder
    file delete [file join $folder fs_hot.txt]
    ::ketsi::ratio::read_tables $folder
} -returnCodes error -match glob -result "*\nfs_hot: no table */fs_hot.txt"

test ratio-miss-rows {a model ratio more than 3 % off is a pending row with both figures, one within is not} -body {
    set currents [::ketsi::ratio::currents [::ketsi::ratio::read_tables [case sum_temp_tables]]]
    list [lsearch -all -inline [::ketsi::ratio::lines [::ketsi::ratio::compare $currents 1.7574]] ketsi:miss:*] \
        [lsearch -all -inline [::ketsi::ratio::lines [::ketsi::ratio::compare $currents 1.39]] ketsi:miss:*]
} -match glob -result {{{ketsi:miss:ratio_locked * b/a 1.7574 on ketsi's model against 1.3827 *(+27.1 %, limit 3 %)*} {ketsi:miss:ratio_nine * b/a 1.7574 * against 1.3535 *(+29.8 %, limit 3 %)*}} {}}

test ratio-pending {the miss rows against a pending list: listed, unlisted, changed, stale and wildcard} -body {
    set rows [list "ketsi:miss:ratio_locked                  b/a 1.7574 against 1.3827" \
        "ketsi:miss:ratio_nine                    b/a 1.7574 against 1.3535"]
    set listed [write listed.txt "iref:spec:drift  not built\n[join $rows \n]\n"]
    set changed [write changed.txt "ketsi:miss:ratio_locked b/a 1.7574 against 1.3900\n[lindex $rows 1]\n"]
    set wildcard [write wildcard.txt "ketsi:miss:ratio_* any\n"]
    list [::ketsi::ratio::compare_pending $listed $rows] \
        [::ketsi::ratio::compare_pending $listed [lrange $rows 0 0]] \
        [::ketsi::ratio::compare_pending [write none.txt "iref:spec:drift  not built\n"] [lrange $rows 1 1]] \
        [::ketsi::ratio::compare_pending $changed $rows] \
        [catch {::ketsi::ratio::compare_pending $wildcard $rows}]
} -match glob -result {{} {{ketsi:miss:ratio_nine is listed in * but is no longer a miss; remove its row}} {{unlisted miss; list it as: ketsi:miss:ratio_nine *}} {{ketsi:miss:ratio_locked reads 'b/a 1.7574 against 1.3900' in *, but the ratio gives 'b/a 1.7574 against 1.3827'}} 1}

test ratio-command {bin/ketsi ratio on the kept tables prints both simulated ratios beside ketsi's} -body {
    exec tclsh [file join $root bin ketsi] ratio --tables [case sum_temp_tables] \
        --model [file join $root model sg13g2.tcl] --sizing [file join $root design iref sizing.tcl]
} -match glob -result {*sum_temp, tt, ss_cold, ff_hot*1.3827*ketsi's model, tt, ss_cold, ff_hot*sum_temp, all nine corners*1.3535*ketsi's model, all nine corners*misses*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

# bin/ketsi: clear errors and no output for bad input
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set hand [file join $root tests cases model_hand.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-cli-[pid]]
file mkdir $work

# Runs bin/ketsi in an empty folder; returns the exit status, the output and what was written.
proc ketsi {args} {
    set folder [file join $::work run[incr ::runs]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr env {*}$::environment [file join $::root bin ketsi] {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [string trim $output] [glob -nocomplain -tails -directory $folder *]
}
set runs 0
set environment {}

set point {--w 1 --l 1 --temp 27 --vg 0.59 --vd 1.2 --vs 0.2 --vb 0}

test cli-device {a device at a hand point prints its figures} -body {
    lassign [ketsi device $hand sg13_lv_nmos mos_tt {*}$point] status output
    list $status [regexp {gm_id   = 21.479} $output] [regexp {if      = 3\n} $output]
} -result {0 1 1}

test cli-device-gate {a device prints its gate current and its split after its drain current} -body {
    # 0.4 of 2 pA in the channel, 0.6 of it to the drain, -0.2 pA on the drain edge
    lassign [ketsi device $hand sg13_lv_nmos mos_tt --w 2 --l 1 --temp 27 --vg 0.5 --vd 1.0 --vs 0 --vb 0] status output
    list $status [regexp {\nig      = 6e-13\nig_s    = 3.2e-13\nig_d    = 2.8e-13\nig_b    = 0\nif      = } $output] \
        [regexp {^id      = } $output]
} -result {0 1 1}

test cli-device-gate-pmos {a PMOS at the mirrored point prints the gate currents negated} -body {
    lassign [ketsi device $hand sg13_lv_pmos mos_tt --w 2 --l 1 --temp 27 --vg -0.5 --vd -1.0 --vs 0 --vb 0] status output
    list $status [regexp {\nig      = -6e-13\nig_s    = -3.2e-13\nig_d    = -2.8e-13\nig_b    = 0\n} $output]
} -result {0 1}

test cli-device-gate-off {a gate below its source lies outside the gate law, and the request is refused} -body {
    lassign [ketsi device $hand sg13_lv_nmos mos_tt --w 1 --l 1 --temp 27 --vg 0.1 --vd 1.0 --vs 0.2 --vb 0] status output
    list $status $output
} -match glob -result {1 {ketsi: gate current: vgs = -0.1* is outside the fitted range 0.0 to 1.32 of sg13_lv_nmos at mos_tt}}

test cli-device-model {the project's model file answers a device query} -body {
    lassign [ketsi device [file join $root model sg13g2.tcl] sg13_lv_nmos mos_tt {*}$point] status output
    list $status [regexp {^id      = } $output]
} -result {0 1}

test cli-resistor {a resistor prints its value} -body {
    lassign [ketsi resistor $hand rppd res_typ --w 0.5 --l 62.5 --temp 125] status output
    list $status [regexp {r       = 32911.4} $output]
} -result {0 1}

test cli-unknown-device {an unknown device is refused with a clear message} -body {
    ketsi device $hand nokit_nmos mos_tt {*}$point
} -match glob -result {1 {ketsi: unknown device 'nokit_nmos' in kit ihp-sg13g2*} {}}

test cli-nokit {a model file for the made-up kit nokit is refused} -body {
    set path [file join $work nokit.tcl]
    set channel [open $path w]
    puts $channel "kit nokit\ntnom 27"
    close $channel
    ketsi device $path sg13_lv_nmos mos_tt {*}$point
} -match glob -result {1 {ketsi: model file *nokit.tcl, line 1: unknown kit 'nokit'*} {}}

test cli-garbled {a garbled model file is refused} -body {
    set path [file join $work garbled.tcl]
    set channel [open $path w]
    puts $channel "kit ihp-sg13g2\ntnom 27\nmos sg13_lv_nmos mos_tt \{range"
    close $channel
    ketsi device $path sg13_lv_nmos mos_tt {*}$point
} -match glob -result {1 {ketsi: model file *garbled.tcl, line 3: the command does not end*} {}}

test cli-range {a length outside the fitted range is refused} -body {
    ketsi device $hand sg13_lv_nmos mos_tt --w 1 --l 12 --temp 27 --vg 0.59 --vd 1.2 --vs 0.2 --vb 0
} -match glob -result {1 {ketsi: l = 12 is outside the fitted range 0.13 to 10.0 *} {}}

test cli-temperature {a temperature outside the fitted range is refused} -body {
    ketsi device $hand sg13_lv_nmos mos_tt --w 1 --l 1 --temp 150 --vg 0.59 --vd 1.2 --vs 0.2 --vb 0
} -match glob -result {1 {ketsi: temp = 150 is outside the fitted range -40.0 to 125.0 *} {}}

test cli-odd-options {an option without a value is refused} -body {
    ketsi device $hand sg13_lv_nmos mos_tt --w
} -match glob -result {1 {ketsi: device needs MODEL DEVICE CORNER and options in pairs} {}}

test cli-no-pdk-root {characterise without PDK_ROOT is refused and writes nothing} -body {
    set ::environment {-u PDK_ROOT}
    try {
        ketsi characterise --out build/char
    } finally {
        set ::environment {}
    }
} -match glob -result {1 {ketsi: PDK_ROOT is not set*} {}}

test cli-nokit-characterise {characterise for the made-up kit nokit is refused and writes nothing} -body {
    ketsi characterise --kit nokit --out build/char
} -match glob -result {1 {ketsi: unknown kit 'nokit'*} {}}

test cli-unknown-command {an unknown command is refused} -body {
    lrange [ketsi size] 0 0
} -result 1

test cli-fit-option {fit with an unknown option is refused and writes nothing} -body {
    ketsi fit --chars build/char
} -match glob -result {1 {ketsi: fit: unknown option or missing value '--chars'*} {}}

test cli-fit-nokit {fit for the made-up kit nokit is refused and writes nothing} -body {
    ketsi fit --kit nokit --grid [file join $root char grid.tcl]
} -match glob -result {1 {ketsi: unknown kit 'nokit'*} {}}

test cli-fit-no-index {fit without a characterisation is refused and writes nothing} -body {
    ketsi fit --char build/char --grid [file join $root char grid.tcl] --part sg13_lv_nmos mos_tt
} -match glob -result {1 {ketsi: no index build/char/index.txt*} {}}

test cli-fit-jobs {fit on no workers is refused and writes nothing} -body {
    ketsi fit --jobs 0 --grid [file join $root char grid.tcl]
} -result {1 {ketsi: --jobs must be a whole number of at least 1} {}}

test cli-check-what {check of anything but the model is refused} -body {
    ketsi check sizing
} -result {1 {ketsi: check knows only 'model', not 'sizing'} {}}

test cli-check-no-model {check model with a missing model file is refused and writes nothing} -body {
    ketsi check model --model nothing.tcl
} -result {1 {ketsi: no model file nothing.tcl} {}}

test cli-check-no-pending {check model with a missing pending list is refused} -body {
    ketsi check model --model $hand --pending nothing
} -match glob -result {1 {ketsi: no pending list nothing*} {}}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

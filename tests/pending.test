# The project's own pending rows for held-out model points that miss
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set ff sg13_lv_nmos_mos_ff_w2_l0.5_t-25_vsb0.2_diode_if0.1
set ss sg13_lv_pmos_mos_ss_w1_l0.13_t125_vsb0_sat_if100
set tt sg13_lv_nmos_mos_tt_w5_l1_t27_vsb0_sat_if10

proc listed {name} {
    ::ketsi::pending::read [file join $::cases $name]
}

proc findings {name results} {
    dict get [::ketsi::pending::judge [listed $name] $results] findings
}

# reading

test read-good {model rows are read and other rows are left alone} -body {
    listed pending_good
} -result [list $ff {gmid 17.3 id -4.1 worst 17.3 line 5} $ss {gmid -2.0 id -19.6 worst 19.6 line 6}]

test read-no-model-rows {a list without model rows is empty} -body {
    listed pending_unlisted
} -result {}

test read-missing {a missing file fails} -body {
    listed pending_none
} -returnCodes error -errorCode KETSI -match glob -result {no pending list */pending_none}

test read-wildcard {the old locked row is refused} -body {
    listed pending_wildcard
} -returnCodes error -errorCode KETSI -match glob \
    -result {*pending_wildcard line 3: wildcards are not allowed in the project's own rows ('ketsi:model:\*')*}

test read-wildcard-fault {a wildcard in any ketsi row is refused} -body {
    listed pending_wildcard_fault
} -returnCodes error -match glob -result {*pending_wildcard_fault line 2: wildcards are not allowed*}

test read-empty-point {a model row without a point fails} -body {
    listed pending_empty_point
} -returnCodes error -match glob -result {*pending_empty_point line 2: row 'ketsi:model:' names no point}

foreach kind {figure percent sign label extra} {
    test read-garbled-$kind "a reason with a fault of kind $kind fails" -body {
        listed pending_garbled_$kind
    } -returnCodes error -errorCode KETSI -match glob -result "*pending_garbled_$kind line 3: reason of ketsi:model:$ff is not *"
}

test read-twice {a point listed twice fails} -body {
    listed pending_twice
} -returnCodes error -match glob -result "*pending_twice line 4: $ff is listed twice (first on line 2)"

# judging

test judge-good {listed misses at or below their record give no finding} -body {
    ::ketsi::pending::judge [listed pending_good] [list \
        $ff {gmid 17.1 id -4.0} $ss {gmid -2.2 id -19.6} $tt {gmid 1.0 id -0.5}]
} -result [list landed [list $tt] misses [list $ff $ss] findings {}]

test judge-landing {a listed point that lands is a finding} -body {
    findings pending_landing [list $tt {gmid 3.0 id -1.2}]
} -result [list "$tt now lands with gm/ID +3.0 %, I_D -1.2 %; remove its row"]

test judge-unlisted {an unlisted miss is a finding that gives its row} -body {
    findings pending_unlisted [list $ss {gmid 2.04 id -19.56}]
} -result [list "unlisted miss $ss: gm/ID +2.0 %, I_D -19.6 %; list it as: ketsi:model:$ss gm/ID +2.0 %, I_D -19.6 %"]

test judge-limit {15.0 % lands and anything past it misses, on either figure} -body {
    set result [::ketsi::pending::judge {} {
        a {gmid 15.0 id 0.0} b {gmid 0.0 id -15.0} c {gmid 15.05 id 0.0} d {gmid -2.0 id -15.1}
    }]
    list [dict get $result landed] [dict get $result misses]
} -result {{a b} {c d}}

test judge-limit-option {the limit can be given} -body {
    dict get [::ketsi::pending::judge {} {a {gmid 18.0 id 0.0}} 20.0] landed
} -result a

test judge-not-grown {a miss equal to its record after rounding is not a finding} -body {
    lmap gmid {17.3 17.34 -17.34 17.0} {
        findings pending_grown [list $ff [list gmid $gmid id -4.1]]
    }
} -result {{} {} {} {}}

test judge-grown {a miss past its record after rounding is a finding} -body {
    findings pending_grown [list $ff {gmid 17.36 id -4.1}]
} -result [list "$ff has grown from 17.3 % to 17.4 %"]

test judge-grown-id {the larger figure is the worst, whichever it is} -body {
    list [findings pending_grown [list $ff {gmid 3.0 id -17.36}]] \
        [findings pending_good [list $ff {gmid 17.3 id -4.1} $ss {gmid -19.7 id 3.0}]]
} -result [list [list "$ff has grown from 17.3 % to 17.4 %"] [list "$ss has grown from 19.6 % to 19.7 %"]]

test judge-stale {a listed point that is not held out is a finding} -body {
    findings pending_good [list $ff {gmid 17.3 id -4.1}]
} -result [list "$ss is listed but is not a held-out point"]

test judge-order {findings are ordered by point name} -body {
    set result [findings pending_good [list $ss {gmid 1.0 id 1.0} $tt {gmid 16.0 id 0.0}]]
    lmap finding $result {lindex $finding 0}
} -result [list $ff unlisted $ss]

# rows

test row-format {a row pads its key to the column of the reason} -body {
    ::ketsi::pending::row nmos_point 17.26 -4.05
} -result "ketsi:model:nmos_point                   gm/ID +17.3 %, I_D -4.0 %"

test row-bad-point {a point with a wildcard is not a row} -body {
    ::ketsi::pending::row nmos_* 17.3 4.1
} -returnCodes error -errorCode KETSI -result {'nmos_*' is not a name for a held-out point}

test row-round-trip {a row written and read back has the same figures} -setup {
    set path [makeFile [join [list [::ketsi::pending::row $ff -17.34 4.06] \
        [::ketsi::pending::row nmos_point 0.02 -15.04]] \n] pending_round_trip]
} -body {
    set read [::ketsi::pending::read $path]
    list $read [dict get [::ketsi::pending::judge $read [list $ff {gmid -17.34 id 4.06} nmos_point {gmid 0.02 id -15.04}]] findings]
} -cleanup {
    removeFile pending_round_trip
} -result [list [list $ff {gmid -17.3 id 4.1 worst 17.3 line 1} nmos_point {gmid 0.0 id -15.0 worst 15.0 line 2}] {}]

# slope rows

set device sg13_lv_nmos_mos_tt_w2_l2_vsb0_if3
set flat sg13_lv_pmos_mos_ss_w1_l5_vsb0.4_if30
set pair pair_mos_tt_w1_l10_k8_i150n
set slopeLimits {dv 1.0 cold 2.5 hot 2.5 pair 2.0}

proc slopeFindings {results} {
    dict get [::ketsi::pending::judge_slope [::ketsi::pending::read_slope [file join $::cases pending_slope]] \
        $results $::slopeLimits] findings
}

test slope-read {slope rows are read with their figures, an unjudged slope left out, model rows left alone} -body {
    ::ketsi::pending::read_slope [file join $cases pending_slope]
} -result [list $device {dv -1.4 cold 0.5 hot -3.0 line 3} $flat {dv 0.6 hot -2.8 line 4} $pair {pair -2.4 line 5}]

test slope-read-garbled {a slope reason in another form fails} -body {
    ::ketsi::pending::read_slope [file join $cases pending_slope_garbled]
} -returnCodes error -errorCode KETSI -match glob -result "*line 2: reason of ketsi:slope:$device is not *"

test slope-read-twice {a slope point listed twice fails} -body {
    ::ketsi::pending::read_slope [file join $cases pending_slope_twice]
} -returnCodes error -errorCode KETSI -match glob -result "*line 3: $pair is listed twice (first on line 2)"

test slope-judge-good {listed misses at their records give no finding} -body {
    slopeFindings [dict create $device {dv -1.4 cold 0.5 hot -3.0} $flat {dv 0.6 hot -2.8} $pair {pair -2.4}]
} -result {}

test slope-judge-limits {1.0 mV, 2.5 % and 2.0 % land, just past each misses unlisted} -body {
    set found {}
    foreach figures {{dv 1.0 cold 2.5 hot -2.5} {dv -1.01 cold 0 hot 0} {dv 0 cold 2.51 hot 0} {dv 0 cold 0 hot -2.51}} {
        lappend found [llength [::ketsi::pending::judge_slope {} [dict create x $figures] $slopeLimits]]
        lappend found [llength [dict get [::ketsi::pending::judge_slope {} [dict create x $figures] $slopeLimits] misses]]
    }
    lappend found [llength [dict get [::ketsi::pending::judge_slope {} {y {pair 2.0}} $slopeLimits] misses]] \
        [llength [dict get [::ketsi::pending::judge_slope {} {y {pair -2.01}} $slopeLimits] misses]]
} -result {6 0 6 1 6 1 6 1 0 1}

test slope-judge-landing {a listed point that lands is a finding} -body {
    slopeFindings [dict create $device {dv -0.9 cold 0.5 hot -2.0} $flat {dv 0.6 hot -2.8} $pair {pair -2.4}]
} -match glob -result "{$device now lands with dV_GS -0.9 mV, cold slope +0.5 %, hot slope -2.0 %; remove its row}"

test slope-judge-grown {a figure grown past its record, in either sign, is a finding} -body {
    slopeFindings [dict create $device {dv 1.5 cold 0.5 hot -3.0} $flat {dv 0.6 hot -2.8} $pair {pair 2.5}]
} -result [list "$pair has grown in pair from 2.4 to 2.5" "$device has grown in dv from 1.4 to 1.5"]

test slope-judge-new-figure {a slope that its row holds as unjudged and now misses is a finding} -body {
    slopeFindings [dict create $device {dv -1.4 cold 0.5 hot -3.0} $flat {dv 0.6 cold 2.6 hot -2.8} $pair {pair -2.4}]
} -result [list "$flat misses on a figure its row does not hold (cold 2.6)"]

test slope-judge-stale {a listed point that is not a slope point is a finding} -body {
    slopeFindings [dict create $device {dv -1.4 cold 0.5 hot -3.0} $flat {dv 0.6 hot -2.8}]
} -result [list "$pair is listed but is not a point of the slope table"]

test slope-judge-nan {a figure that is not a number fails} -body {
    ::ketsi::pending::judge_slope {} {x {dv nan}} $slopeLimits
} -returnCodes error -errorCode KETSI -result {figure dv of slope point x is 'nan', which is not a number}

test slope-row-round-trip {a row written and read back holds the same figures} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-slope-[pid]]
    ::ketsi::write_text $path [::ketsi::pending::slope_row $device {dv -1.23 hot 2.04}]\n
    set read [::ketsi::pending::read_slope $path]
    file delete $path
    dict remove [dict get $read $device] line
} -result {dv -1.2 hot 2.0}

# gate-current rows

set gateHot sg13_lv_nmos_mos_ss_w0.75_l10_t125_vgs0.2_vds0.6
set gateCold sg13_lv_pmos_mos_ff_w4_l4_t-25_vgs0.3_vds0
set gateRoom sg13_lv_nmos_mos_tt_w2_l5_t27_vgs0.8_vds0.1
set gateLimit $::ketsi::proof::gate_limit
set gateWork [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-pending-gate-[pid]]
file mkdir $gateWork

proc gateListed {} {
    ::ketsi::pending::read_gate [file join $::cases pending_gate]
}

proc gateFindings {results} {
    dict get [::ketsi::pending::judge_gate [gateListed] $results $::gateLimit] findings
}

test gate-read {gate rows are read with their error, other rows left alone} -body {
    gateListed
} -result [list $gateHot {error 31.4 line 3} $gateCold {error -24.0 line 4}]

foreach {kind reason} {
    sign {I_G 31.4 %} percent {I_G +31.4%} label {I_D +31.4 %} figure {I_G +31 %}
    extra {I_G +31.4 %, I_D -2.0 %} empty {}
} {
    test gate-read-garbled-$kind "a gate reason with a fault of kind $kind fails" -body {
        set path [file join $gateWork garbled_$kind]
        ::ketsi::write_text $path "# a garbled row\nketsi:gate:$gateHot $reason\n"
        ::ketsi::pending::read_gate $path
    } -returnCodes error -errorCode KETSI -match glob \
        -result "*garbled_$kind line 2: reason of ketsi:gate:$gateHot is not 'I_G +x.x %' but '$reason'"
}

test gate-read-wildcard {a gate row with a wildcard is refused} -body {
    ::ketsi::pending::read_gate [file join $cases pending_gate_wildcard]
} -returnCodes error -errorCode KETSI -match glob \
    -result {*pending_gate_wildcard line 2: wildcards are not allowed in the project's own rows ('ketsi:gate:sg13_lv_nmos_mos_ss_\*')*}

test gate-read-twice {a gate point listed twice fails} -body {
    set path [file join $gateWork twice]
    ::ketsi::write_text $path "ketsi:gate:$gateHot I_G +31.4 %\nketsi:gate:$gateHot I_G +31.0 %\n"
    ::ketsi::pending::read_gate $path
} -returnCodes error -errorCode KETSI -match glob -result "*twice line 2: $gateHot is listed twice (first on line 1)"

test gate-judge-good {listed misses at their records and an unlisted landing give no finding} -body {
    ::ketsi::pending::judge_gate [gateListed] [list $gateHot 31.4 $gateCold -24.0 $gateRoom 5.0] $gateLimit
} -result [list landed [list $gateRoom] misses [list $gateHot $gateCold] findings {}]

test gate-judge-limit {the limit is 20 %: 19.99 % and -20.0 % land, 20.01 % and -20.01 % miss} -body {
    set result [::ketsi::pending::judge_gate {} {a 19.99 b -20.0 c 20.01 d -20.01} $gateLimit]
    list $gateLimit [dict get $result landed] [dict get $result misses]
} -result {20.0 {a b} {c d}}

test gate-judge-unlisted {an unlisted miss is a finding that gives its row} -body {
    ::ketsi::pending::judge_gate {} [list $gateRoom 25.04] $gateLimit
} -result [list landed {} misses [list $gateRoom] \
    findings [list "unlisted miss $gateRoom; list it as: ketsi:gate:$gateRoom I_G +25.0 %"]]

test gate-judge-not-grown {a miss equal to its record after rounding, in either sign, is not a finding} -body {
    lmap pair [list {31.44 -24.04} {-31.4 24.0} {31.35 -23.96}] {
        lassign $pair hot cold
        gateFindings [list $gateHot $hot $gateCold $cold]
    }
} -result {{} {} {}}

test gate-judge-grown {a miss past its record after rounding is a finding} -body {
    gateFindings [list $gateHot 31.46 $gateCold -24.06]
} -result [list "$gateHot has grown from 31.4 % to 31.5 %" "$gateCold has grown from 24.0 % to 24.1 %"]

test gate-judge-landing {a listed point that lands is a finding} -body {
    gateFindings [list $gateHot 12.0 $gateCold -24.0]
} -result [list "$gateHot now lands with I_G +12.0 %; remove its row"]

test gate-judge-stale {a listed point that is not judged is a finding} -body {
    gateFindings [list $gateHot 31.4]
} -result [list "$gateCold is listed but is not a judged gate-current point"]

test gate-judge-nan {an error that is not a number fails} -body {
    ::ketsi::pending::judge_gate {} {x nan} $gateLimit
} -returnCodes error -errorCode KETSI -result {error of gate-current point x is 'nan', which is not a number}

test gate-row-format {a gate row pads its key to the column of the reason} -body {
    ::ketsi::pending::gate_row nmos_point 31.44
} -result "ketsi:gate:nmos_point                    I_G +31.4 %"

test gate-row-bad {a point with a wildcard or an error that is not a number is not a row} -body {
    list [catch {::ketsi::pending::gate_row nmos_* 31.4} first] $first \
        [catch {::ketsi::pending::gate_row nmos_point inf} second] $second
} -result {1 {'nmos_*' is not a name for a gate-current point} 1 {error of gate-current point nmos_point is 'inf', which is not a number}}

test gate-row-round-trip {rows written and read back hold the same figures and judge clean} -body {
    set path [file join $gateWork round_trip]
    ::ketsi::write_text $path [join [list [::ketsi::pending::gate_row $gateHot 31.44] \
        [::ketsi::pending::gate_row $gateCold -24.04]] \n]\n
    set read [::ketsi::pending::read_gate $path]
    list $read [dict get [::ketsi::pending::judge_gate $read [list $gateHot 31.44 $gateCold -24.04] $gateLimit] findings]
} -result [list [list $gateHot {error 31.4 line 1} $gateCold {error -24.0 line 2}] {}]

file delete -force $gateWork

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

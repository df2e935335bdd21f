# ketsi size iref: constraints at their limits, worst corners, sizing files and bad inputs
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-size-[pid]]
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    ::ketsi::write_text $path $text
    return $path
}

# An operating point that holds every constraint by a wide margin, and one changed figure
proc point {args} {
    set margins [dict create]
    foreach device {MN1 MN2 MN2C MN5 MN6 MN6C MP3 MP3C MP4 MP5 MP5C MP6 MP7 MP7C} {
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

proc judge {corner args} {
    set core 500e-9
    set line 0.5
    foreach name {core line} {
        if {[dict exists $args $name]} {
            set $name [dict get $args $name]
            dict unset args $name
        }
    }
    lindex [::ketsi::size::Judge [point {*}$args] $corner $core $line] 0
}

# limits

test judge-good {a point inside every limit holds} {
    judge tt
} {}

test margin-past {a V_DS margin of 49.9 mV is refused} {
    judge ss_cold margin:MN2 0.0499
} margin:MN2

test margin-inside {a V_DS margin of 50.1 mV holds} {
    judge ss_cold margin:MN2 0.0501
} {}

test margin-diode-past {the diode MN1 is held to the same margin} {
    judge ff_hot margin:MN1 0.0499
} margin:MN1

test loop-low-past {149.9 nA at tt is refused} {
    judge tt loop 149.9e-9 i5 20e-9 i6 20e-9
} loop_low

test loop-low-inside {150.1 nA at tt holds} {
    judge tt loop 150.1e-9 i5 20e-9 i6 20e-9
} {}

test loop-high-past {300.1 nA at tt is refused} {
    judge tt loop 300.1e-9
} loop_high

test loop-high-inside {299.9 nA at tt holds} {
    judge tt loop 299.9e-9
} {}

test loop-range-tt-only {the loop current range holds at tt alone} {
    judge ff_hot loop 340e-9
} {}

test core-past {1.001 uA of core current at 1.2 V is refused} {
    judge ff_hot core 1.001e-6
} core

test core-inside {0.999 uA of core current holds} {
    judge ff_hot core 0.999e-6
} {}

test line-past {a line figure of 1.001 %/V is refused} {
    judge sf_hot line 1.001
} line

test line-inside {a line figure of 0.999 %/V holds} {
    judge sf_hot line 0.999
} {}

test vcn-share-past {a VCN branch of 0.2501 of the loop is refused} {
    judge ff_hot i5 [expr {0.2501 * 200e-9}]
} vcn_share

test vcn-share-inside {a VCN branch of 0.2499 of the loop holds} {
    judge ff_hot i5 [expr {0.2499 * 200e-9}]
} {}

test vcp-share-past {a VCP branch of 0.2501 of the loop is refused} {
    judge ss_cold i6 [expr {0.2501 * 200e-9}]
} vcp_share

test vcp-share-inside {a VCP branch of 0.2499 of the loop holds} {
    judge ss_cold i6 [expr {0.2499 * 200e-9}]
} {}

test leak-past {a start-up current of 2.01 % of the loop is refused} {
    judge ff_hot leak [expr {0.0201 * 200e-9}]
} leak_share

test leak-inside {a start-up current of 1.99 % of the loop holds} {
    judge ff_hot leak [expr {0.0199 * 200e-9}]
} {}

test dead-past {a dead-state SU just under VDD/2 is refused} {
    judge tt dead_su 0.599
} startup_dead

test dead-inside {a dead-state SU just over VDD/2 holds} {
    judge tt dead_su 0.601
} {}

test not-running {a corner without a running point is refused} {
    judge tt running 0
} running

test area-past {an area over 4500 um2 is refused before any operating point} {
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    dict set sizing ptat_rp_n 180
    set result [::ketsi::size::check {} $sizing]
    list [lindex [dict get $result failed] 0] [expr {[dict get $result area] > 4500}]
} {area 1}

test area-inside {a hand sizing of about 3000 um2 is within the area limit} {
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    expr {[::ketsi::size::area $sizing] <= 4500}
} 1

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

# sizing files

test sizing-written {the file names its command first and keeps the other variables} {
    set old [write old.tcl "set ptat_k 8\nset ctat_r_n 12\n"]
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    set text [::ketsi::size::write_sizing $sizing "ketsi size iref --model M --out O" [::ketsi::size::read_sizing $old]]
    set path [write new.tcl $text]
    set back [::ketsi::size::read_sizing $path]
    list [lindex [split $text \n] 0] [dict get $back ctat_r_n] [expr {[dict remove $back ctat_r_n] eq [dict remove $sizing]}]
} {{# written by ketsi size iref --model M --out O} 12 1}

test sizing-garbled {a sizing file that runs another command fails} -body {
    ::ketsi::size::read_sizing [write garbled.tcl "set ptat_k 8\nexec rm -rf /tmp/nothing\n"]
} -returnCodes error -match glob -result {sizing file * invalid command name "exec"}

test sizing-missing {a missing sizing file fails} -body {
    ::ketsi::size::read_sizing [file join $work none.tcl]
} -returnCodes error -match glob -result {no sizing file *}

test sizing-checked-refused {a checked sizing that misses names the constraint and corner} -body {
    set sizing [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
    dict set sizing ptat_rp_n 18
    set path [write slow.tcl [::ketsi::size::write_sizing $sizing test {}]]
    ::ketsi::size::command iref --model [file join $root model sg13g2.tcl] --out [file join $work unused.tcl] --check $path
} -returnCodes error -match glob -result {*slow.tcl: the V_DS margin of MN2 at ff_hot, 38.4 mV against 50 mV}

# model files

proc ketsi {args} {
    set status [catch {exec tclsh [file join $::root bin ketsi] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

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

# no sizing holds

test none-holds {a grid with no usable loop exits non-zero, names the constraint and writes nothing} -setup {
    set saved $::ketsi::size::grid
    set ::ketsi::size::grid {pair {{2 5}} k {4} mirror {{4 10}} count {8} rp_n {6 6}}
} -body {
    set out [file join $work none_out.tcl]
    set status [catch {::ketsi::size::command iref --model [file join $root model sg13g2.tcl] --out $out} message]
    list $status [file exists $out] [string match "no sizing of the PTAT loop holds every constraint*nothing written" $message]
} -cleanup {
    set ::ketsi::size::grid $saved
} -result {1 0 1}

file delete -force $work
cleanupTests

# ketsi size: the CTAT loop and the summing ratios
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root ketsi ketsi.tcl]
set model [::ketsi::params::load [file join $root model sg13g2.tcl]]
set ::ketsi::size::ctat::quiet 1
set hand [::ketsi::size::read_sizing [file join $cases sizing_hand.tcl]]
set ctat [dict filter $hand key ctat_*]

# A running point inside every limit, with the given figures changed
proc point {args} {
    dict merge {running 1 light 0 vdd 1.2 loop 200e-9 gain 3.0 phase_margin 60.0 latch 2.0 leak 0.0
        dead_su 1.2 trip_su 0.0 drive 400e-9 charge 1e-6 slew 1e-6 return 5e-6 RCT 0.3 SD 0.4 margins {}
        gate 0.0} $args
}

proc shortfalls {corner args} {
    lmap item [::ketsi::size::ctat::Shortfalls [point {*}$args] $corner] {lindex $item 0}
}

# constraints just past and inside each limit

test point-good {a point inside every limit has no shortfall} {
    shortfalls tt
} {}

test loop-low-past {179.9 nA at tt falls short} {
    shortfalls tt loop 179.9e-9
} {loop_low}

test loop-low-inside {180.1 nA at tt holds} {
    shortfalls tt loop 180.1e-9
} {}

test loop-high-past {220.1 nA at tt falls short} {
    shortfalls tt loop 220.1e-9
} {loop_high}

test loop-high-inside {219.9 nA at tt holds} {
    shortfalls tt loop 219.9e-9
} {}

test loop-range-tt-only {the I_C window holds at tt alone} {
    shortfalls ff_hot loop 100e-9
} {}

test gain-past {a loop gain of 1.499 falls short} {
    shortfalls ff_hot gain 1.499
} {gain}

test gain-inside {a loop gain of 1.501 holds} {
    shortfalls ff_hot gain 1.501
} {}

test phase-past {a phase margin of 44.9 deg falls short} {
    shortfalls ss_cold phase_margin 44.9
} {phase}

test phase-inside {a phase margin of 45.1 deg holds} {
    shortfalls ss_cold phase_margin 45.1
} {}

test latch-past {MNS sinking 0.999 of MP2 above the point is a latched state} {
    shortfalls ff_hot latch 0.999
} {latch}

test latch-at {MNS sinking exactly what MP2 delivers is a latched state} {
    shortfalls ff_hot latch 1.0
} {latch}

test latch-inside {MNS sinking 1.001 of MP2 holds} {
    shortfalls ff_hot latch 1.001
} {}

test leak-past {a start-up current of 2.01 % of I_C falls short} {
    shortfalls ff_hot leak [expr {0.0201 * 200e-9}]
} {leak_share}

test leak-inside {a start-up current of 1.99 % of I_C holds} {
    shortfalls ff_hot leak [expr {0.0199 * 200e-9}]
} {}

test dead-past {a dead-state SU just under VDD/2 falls short} {
    shortfalls tt dead_su 0.599
} {startup_dead}

test dead-inside {a dead-state SU just over VDD/2 holds} {
    shortfalls tt dead_su 0.601
} {}

test trip-past {SU just over VDD/2 with RCT at 3/4 of its running value falls short} {
    shortfalls tt trip_su 0.601
} {startup_trip}

test trip-inside {SU just under VDD/2 with RCT at 3/4 of its running value holds} {
    shortfalls tt trip_su 0.599
} {}

test start-past {a start-up charge time of 10.1 us falls short} {
    shortfalls tt charge 10.1e-6
} {start_time}

test return-past {a return of 20.1 us from 50 % off falls short} {
    shortfalls ff_hot return 20.1e-6
} {return_time}

test return-inside {a return of 19.9 us holds} {
    shortfalls ff_hot return 19.9e-6
} {}

test return-row {the return's shortfall reads as a pending row} {
    ::ketsi::size::ctat::describe {return_time {} ff_hot_lv_rwcs 23.4e-6 20e-6}
} {return from 50 % off at ff_hot_lv_rwcs, 23.4 us against 20 us}

test start-inside {a start-up charge time of 9.9 us holds} {
    shortfalls tt charge 9.9e-6
} {}

test drive-past {an injector of 5.01 times I_C in the dead state falls short} {
    shortfalls tt drive [expr {5.01 * 200e-9}]
} {startup_drive}

test drive-inside {an injector of 4.99 times I_C in the dead state holds} {
    shortfalls tt drive [expr {4.99 * 200e-9}]
} {}

test rct-low-past {a running V(RCT) of 99.9 mV is less than twice the 50 mV floor} {
    shortfalls ff_hot RCT 0.0999
} {rct_low}

test rct-low-inside {a running V(RCT) of 100.1 mV holds} {
    shortfalls ff_hot RCT 0.1001
} {}

test rct-high-past {a running V(RCT) of 700.1 mV lies above the ceiling} {
    shortfalls ss_cold RCT 0.7001
} {rct_high}

test rct-high-inside {a running V(RCT) of 699.9 mV holds} {
    shortfalls ss_cold RCT 0.6999
} {}

test gate-past {gate current into SD of 1.01 % of I_C at ff_hot falls short} {
    shortfalls ff_hot gate 2.02e-9
} {gate_share}

test gate-inside {gate current into SD of 0.99 % of I_C at ff_hot holds} {
    shortfalls ff_hot gate 1.98e-9
} {}

test gate-driven {a net current driven into SD counts by its size} {
    shortfalls ff_hot_lv_rwcs gate -2.02e-9
} {gate_share}

test gate-printed-only {the gate current is held only at the ff, 125 C corners} {
    shortfalls tt gate 10e-9
} {}

test gate-row {the gate current's shortfall reads as a pending row} {
    ::ketsi::size::ctat::describe [list gate_share "" ff_hot 0.0253 0.01]
} {gate current into SD at ff_hot, 2.53 % of I_C against 1 %}

# gate load on SD from the hand gate law: 1 pA/um2 at V_GS = 0.5 V, V_DS = 0
test gate-load-hand {MC and MN1 draw their hand currents from SD, and the pull-ups drive into it} -body {
    set hand_model [::ketsi::params::load [file join $cases model_hand.tcl]]
    set context [::ketsi::size::context $hand_model tt]
    set sizing [dict merge $ctat {ctat_c_w 10 ctat_c_l 10 ctat_c_m 9 ctat_cs_w 0.5 ctat_cs_l 5 ctat_pu_w 0.5 ctat_pu_l 10}]
    lassign [::ketsi::size::ctat::GateLoad $context [::ketsi::size::ctat::Devices $sizing] 0.5 1.0] \
        total capacitor common pullup
    list [format %.4g $capacitor] [format %.4g $common] [expr {$pullup < 0}] \
        [expr {abs($total - $capacitor - $common - $pullup) < 1e-18}]
} -result {9e-10 1e-11 1 1}

test not-running {a corner without a running point falls short} {
    ::ketsi::size::ctat::Shortfalls {running 0} ff_hot
} {{running {} ff_hot 0 1}}

test excess-capped {a shortfall counts at most 1, and a corner that does not run 10} {
    list [::ketsi::size::ctat::excess {running {} ff_hot 0 1}] [::ketsi::size::ctat::excess {start_time {} tt 1e-3 10e-6}] \
        [format %.3f [::ketsi::size::ctat::excess {gain {} tt 1.2 1.5}]] [::ketsi::size::ctat::excess {margin MNS tt 0.01 0.05}]
} {10.0 1.0 0.200 0.0}

# core current and line, through a stand-in operating point at each supply

proc stand_in_operate {model sizing corner supply seed {temp {}}} {
    dict create running 1 vdd $supply core [dict get $sizing core $supply] i4 [dict get $sizing out $supply]
}

proc supplies {core out} {
    set point [dict create running 1 vdd 0.9 core [dict get $core 0.9] i4 [dict get $out 0.9]]
    lassign [::ketsi::size::supplies stand_in_operate {} [dict create core $core out $out] ss_cold $point {} \
        $::ketsi::size::ctat::limits i4] at items
    list [lmap item $items {lindex $item 0}] [format %.4f [dict get $at line]]
}

test core-past {a core current of 700.1 nA at 1.2 V falls short} {
    supplies {0.9 600e-9 1.2 700.1e-9 1.32 710e-9} {0.9 200e-9 1.2 200e-9 1.32 200e-9}
} {core 0.0000}

test core-inside {a core current of 699.9 nA at 1.2 V holds} {
    supplies {0.9 600e-9 1.2 699.9e-9 1.32 710e-9} {0.9 200e-9 1.2 200e-9 1.32 200e-9}
} {{} 0.0000}

test line-past {an output that moves 1.01 %/V falls short} {
    supplies {0.9 6e-7 1.2 6e-7 1.32 6e-7} [list 0.9 200e-9 1.2 200e-9 1.32 [expr {200e-9 * (1 + 0.0101 * 0.42)}]]
} {line 1.0100}

test line-inside {an output that moves 0.99 %/V holds, whichever end is higher} {
    supplies {0.9 6e-7 1.2 6e-7 1.32 6e-7} [list 0.9 [expr {200e-9 * (1 + 0.0099 * 0.42)}] 1.2 200e-9 1.32 200e-9]
} {{} 0.9900}

# loop gain and phase margin against a hand calculation

# A two-pole loop: MP2's path off (k2 = 0) and no capacitance on PGC, so
# T(s) = A0 / ((1 + s/p1)(1 + s/p2)) with A0 = gm1 k3 gms / (gp1 grct gsd), p1 = gsd/C_sd and
# p2 = grct/C_rct
proc two_pole {args} {
    set point [dict merge {gm1 1e-6 gp1 1e-6 k2 0.0 k3 1e-6 gms 1e-6 grct 1e-6 gsd 1e-8} $args]
    ::ketsi::size::ctat::Margin $point {pgc 1e-30 rct 1e-12 sd 1e-12}
}

test margin-two-pole {phase margin and unity-gain frequency equal the hand figures from the two poles} {
    set a0 100.0
    set p1 1e4
    set p2 1e6
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set y [expr {(-$b + sqrt($b * $b - 4.0 * $a * (1.0 - $a0 ** 2))) / (2.0 * $a)}]
    set wu [expr {sqrt($y)}]
    set hand [expr {180.0 - (atan($wu / $p1) + atan($wu / $p2)) * 180.0 / acos(-1.0)}]
    set loop [two_pole]
    list [dict get $loop valid] [expr {abs([dict get $loop margin] - $hand) < 0.5}] \
        [expr {abs([dict get $loop ugf] * 2.0 * acos(-1.0) / $wu - 1.0) < 0.01}] \
        [expr {abs([dict get $loop gain_lf] / $a0 - 1.0) < 1e-3}] [format %.1f $hand]
} {1 1 1 1 52.6}

test margin-mp2-path {MP2's path takes 1 from g_m R_C in the low-frequency gain} {
    # g_m R_C = 3 with k2 = k3: T0 = gm1 k2 (g_m R_C - 1) / (gp1 gsd)
    set point {gm1 1e-6 gp1 1e-6 k2 1e-6 k3 1e-6 gms 3e-6 grct 1e-6 gsd 1e-8}
    set loop [::ketsi::size::ctat::Margin $point {pgc 1e-30 rct 1e-12 sd 1e-12}]
    format %.2f [dict get $loop gain_lf]
} {200.00}

test margin-dead {a loop gain below 1 gives no margin} {
    set loop [two_pole gm1 1e-9]
    list [dict get $loop valid] [dict get $loop margin]
} {0 0.0}

test margin-wrong-sign {a loop gain of the wrong sign (positive feedback) gives no margin} {
    set loop [two_pole gms -1e-6]
    list [dict get $loop valid] [dict get $loop margin] [expr {abs(abs([dict get $loop phase_lf]) - 180.0) < 1.0}]
} {0 0.0 1}

test margin-two-branch {g_m R_C below 1 with MP2's path is positive feedback and gives no margin} {
    set point {gm1 1e-6 gp1 1e-6 k2 1e-6 k3 1e-6 gms 0.5e-6 grct 1e-6 gsd 1e-8}
    dict get [::ketsi::size::ctat::Margin $point {pgc 1e-30 rct 1e-12 sd 1e-12}] valid
} {0}

test margin-no-crossing {a gain that does not fall to 1 below 1 GHz gives no margin} {
    set point {gm1 1e-6 gp1 1e-6 k2 0.0 k3 1e-6 gms 1e-6 grct 1e-6 gsd 1e-8}
    set loop [::ketsi::size::ctat::Margin $point {pgc 1e-30 rct 1e-30 sd 1e-30}]
    list [dict get $loop valid] [dict get $loop margin]
} {0 0.0}

# operating points of the fitted model

set judged [::ketsi::size::ctat::judge $model $ctat {} {} 6.0]

test judge-complete {an unbounded judgement runs every corner and keeps the copies it was given} {
    list [dict get $judged complete] [dict size [dict get $judged points]] [dict get $judged load]
} {1 9 6.0}

test return-hand {the return is ln(25) time constants of the unity-gain frequency} {
    set point [::ketsi::size::ctat::Loaded [dict get $judged points ff_hot] $ctat 6.0]
    format %.4f [expr {[dict get $point return] * 2.0 * acos(-1.0) * [dict get $point ugf] / log(25.0)}]
} {1.0000}

test judge-gain-form {g_m R_C is the sensing device's transconductance times R_C} {
    set point [dict get $judged points tt]
    format %.6f [expr {[dict get $point gain] - [dict get $point gms] * [dict get $point rc]}]
} {0.000000}

test judge-balance {at the running point MNS sinks what MP2 delivers, and R_C carries I_C} {
    set point [dict get $judged points tt]
    list [expr {abs([dict get $point RCT] / [dict get $point rc] / [dict get $point loop] - 1.0) < 1e-9}] \
        [expr {[dict get $point latch] > 1.0}]
} {1 1}

test judge-copies-cost-margin {more summing copies on PGC leave less phase margin} {
    set more [::ketsi::size::ctat::judge $model $ctat {} {} 20.0]
    expr {[dict get $more points ss_cold phase_margin] < [dict get $judged points ss_cold phase_margin]}
} {1}

test judge-seeded {a judgement seeded with a neighbour's points gives the same figures} {
    set next [dict replace $ctat ctat_rc_n 64]
    set cold [::ketsi::size::ctat::judge $model $next]
    set warm [::ketsi::size::ctat::judge $model $next {} $judged]
    set diffs {}
    foreach corner {tt ss_cold ff_hot} {
        foreach key {loop SD PGC} {
            lappend diffs [expr {abs([dict get $cold points $corner $key] / [dict get $warm points $corner $key] - 1.0) < 1e-3}]
        }
    }
    lsort -unique $diffs
} {1}

test latch-weak-sensing {a weak sensing device against a strong common-source stack leaves a latched state} {
    set weak [dict replace $ctat ctat_s_w 0.5 ctat_s_l 10 ctat_cs_w 2 ctat_cs_l 2.5]
    set point [::ketsi::size::ctat::operate $model $weak tt]
    list [dict get $point running] [expr {[dict get $point latch] < 1.0}] \
        [expr {[dict get [::ketsi::size::ctat::operate $model $ctat tt] latch] > 1.0}]
} {1 1 1}

# The latch figure against ngspice: started near VDD, the weak-sensing loop stays latched with
# V(RCT) near VDD, and the hand sizing returns to its running point.
proc latched_rct {deck} {
    global env
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-latch-[pid]-$deck]
    file mkdir $folder
    file copy -force [file join $::cases $deck.spice] [file join $folder deck.spice]
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    file copy -force [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    try {
        set log [exec env PDK=ihp-sg13g2 PDK_ROOT=$kit ngspice -b deck.spice 2>@1]
    } finally {
        cd $here
        file delete -force $folder
    }
    if {![regexp -line {^v\(rct\) = (\S+)} $log -> value]} {
        error "no V(RCT) in the log of $deck"
    }
    return $value
}

test latch-ngspice {ngspice keeps the weak-sensing loop latched near VDD and returns the hand sizing to its running point} {
    list [expr {[latched_rct ctat_latch_weak] > 1.0}] [expr {[latched_rct ctat_latch_hand] < 0.5}]
} {1 1}

# local search against the exhaustive search on a small grid of the fitted model

test local-equals-exhaustive {the local search finds the winner of the exhaustive search on a small CTAT grid} -body {
    set space {ctat_rc_n {58 62 66} ctat_c_m {4 8 12}}
    set fixed [dict remove $ctat ctat_rc_n ctat_c_m]
    lassign [::ketsi::size::ctat::search $model exhaustive $space $fixed {} 6.0] wide
    lassign [::ketsi::size::ctat::search $model local $space $fixed {ctat_rc_n 58 ctat_c_m 4} 6.0] near
    list [expr {$wide eq $near}] [dict get $wide ctat_rc_n] [dict get $wide ctat_c_m]
} -match glob -result {1 * *}

# summing

# Loop currents over the sweep, linear in temperature about 27 C with the given slopes in ppm/C
proc lines {ptat_slope ctat_slope {ptat 150e-9} {ctat 200e-9}} {
    set p {}
    set c {}
    foreach temp [::ketsi::size::summing::temperatures] {
        lappend p [expr {$ptat * (1.0 + $ptat_slope * 1e-6 * ($temp - 27.0))}]
        lappend c [expr {$ctat * (1.0 + $ctat_slope * 1e-6 * ($temp - 27.0))}]
    }
    dict create ptat $p ctat $c
}

test sweep-steps {the drift sweep runs from -40 to 125 C in 5 C steps} {
    set temps [::ketsi::size::summing::temperatures]
    list [llength $temps] [lindex $temps 0] [lindex $temps end]
} {34 -40.0 125.0}

test typical-between-steps {the value at 27 C lies between the 25 C and 30 C steps} {
    set values [lmap temp [::ketsi::size::summing::temperatures] {expr {$temp * 2.0}}]
    ::ketsi::size::summing::Typical $values
} {54.0}

test box-hand {the box drift of a line of 3000 ppm/C is 3000 ppm/C} {
    format %.1f [::ketsi::size::summing::box [lines 3000 -2000] 1.0 0.0]
} {3000.0}

test solve-flat {the share that cancels a +3000 and a -2000 ppm/C loop is 0.6} {
    set currents [dict create tt [lines 3000 -2000]]
    set share [::ketsi::size::summing::solve $currents]
    list [expr {abs($share - 0.6) < 0.002}] [expr {[lindex [::ketsi::size::summing::worst_drift $currents \
        {*}[::ketsi::size::summing::ratios $currents $share]] 1] < 5.0}]
} {1 1}

test ratios-output {the ratios give 1 uA at tt, 27 C} {
    set currents [dict create tt [lines 3000 -2000]]
    lassign [::ketsi::size::summing::ratios $currents 0.6] a b
    format %.4f [expr {($a * 150e-9 + $b * 200e-9) * 1e6}]
} {1.0000}

test worst-first {the worse corner is found when it comes first} {
    set currents [dict create ff_hot [lines 3000 -1000] tt [lines 3000 -2000]]
    lindex [::ketsi::size::summing::worst_drift $currents [expr {0.6e-6 / 150e-9}] [expr {0.4e-6 / 200e-9}]] 0
} {ff_hot}

test worst-second {the worse corner is found when it comes second} {
    set currents [dict create tt [lines 3000 -2000] ff_hot [lines 3000 -1000]]
    lindex [::ketsi::size::summing::worst_drift $currents [expr {0.6e-6 / 150e-9}] [expr {0.4e-6 / 200e-9}]] 0
} {ff_hot}

# Rows with their padding taken out
proc spaced {rows} {
    lmap line $rows {regsub -all {\s+} $line " "}
}

# A result dict over the three locked corners with given doubled-mirror drifts
proc summed {drifts doubled} {
    dict create solved 1 missing {} share 0.6 a 2.0 b 3.0 copies 9.0 drifts $drifts doubled $doubled \
        falling {tt 1 ss_cold 1 ff_hot 1}
}

test doubled-escapes {a doubled mirror that stays under 400 ppm/C at every locked corner is listed} {
    spaced [::ketsi::size::summing::rows [summed {tt 100 ss_cold 120 ff_hot 110} {tt 399 ss_cold 300 ff_hot 350}]]
} {{ketsi:miss:ctat_doubled_escapes with the CTAT mirror doubled the worst drift at the locked corners is 399 ppm/C (tt), under the 400 ppm/C row, so the fault would escape}}

test doubled-caught {a doubled mirror over 400 ppm/C at one locked corner is caught and not listed} {
    ::ketsi::size::summing::rows [summed {tt 100 ss_cold 120 ff_hot 110} {tt 300 ss_cold 401 ff_hot 350}]
} {}

test drift-past {a worst drift over 250 ppm/C is a size_summing row} {
    spaced [::ketsi::size::summing::rows [summed {tt 100 ss_cold 250.6 ff_hot 110} {tt 900 ss_cold 900 ff_hot 900}]]
} {{ketsi:miss:size_summing_drift_ss_cold worst box drift of a I_P + b I_C, 251 ppm/C at ss_cold against 250 ppm/C}}

test falling-row {a CTAT loop that does not fall at every step is a size_ctat row} {
    spaced [::ketsi::size::summing::falling_rows [dict replace [summed {tt 1} {tt 900}] falling {tt 1 ff_hot 0}]]
} {{ketsi:miss:size_ctat_falling_ff_hot I_C does not fall at every 5 C step at ff_hot}}

test pending-doubled-owned {a listed doubled-mirror row that no longer stands is found with the summing} {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-ctat-pending-[pid]]
    ::ketsi::write_text $path "ketsi:miss:ctat_doubled_escapes     old figure\n"
    set findings [::ketsi::size::compare_pending $path {ptat ctat summing} {}]
    set other [::ketsi::size::compare_pending $path {ptat} {}]
    file delete $path
    list [llength $findings] [string match "*no longer a shortfall*" [lindex $findings 0]] [llength $other]
} {1 1 0}

# sizing files

test given-lacks {a checked sizing that lacks a CTAT variable is refused} -body {
    ::ketsi::size::ctat::given [dict remove $ctat ctat_c_m]
} -returnCodes error -result {sizing lacks ctat_c_m}

test given-garbled {a checked sizing with a CTAT value that is not a positive number is refused} -body {
    ::ketsi::size::ctat::given [dict replace $ctat ctat_rc_n -62]
} -returnCodes error -result {sizing: ctat_rc_n must be a positive number, not '-62'}

test summing-sizing {the ratios go into the sizing file with four digits} {
    ::ketsi::size::summing::sizing [summed {tt 1} {tt 900}]
} {sum_a 2 sum_b 3}

cleanupTests

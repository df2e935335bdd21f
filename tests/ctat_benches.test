# iref_ctat bench decks run on stand-in cells with known behaviour
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] bench_helpers.tcl]
set dropped iref_ctat
set netlist [file join $root build netlist iref_ctat.spice]

# figures each deck must print
set figures {
    ctat_dc {i_out_na core_na v_rct_mv v_sd_mv v_pgc_mv v_su_mv rct_window margin_min_mv
             margin_mp1_mv margin_mn1_mv margin_mp2_mv margin_mns_mv margin_mp3_mv margin_mp4_mv}
    ctat_leak {startup_na startup_pct shift_uv}
    ctat_supply {line_pct_per_v i_nom_na}
    ctat_temp {drift_ppm_per_c tc_ppm_per_c falling i_cold_na i_hot_na}
    ctat_startup {settle_us i_end_na v_rct_end_mv}
    ctat_loop {gain_lf phase_lf_deg ugf_khz phase_margin_deg loop_valid return_us}
}

# every figure of every deck
test figures-every-deck {each deck prints each of its figures, and a number for each} -body {
    set decks {
        ctat_dc {bench_ctat_bias {}}
        ctat_leak {bench_ctat_injector {-kit {tt typ}}}
        ctat_supply {bench_ctat_line {}}
        ctat_temp {bench_ctat_tempco {}}
        ctat_startup {bench_ctat_settle {}}
        ctat_loop {bench_ctat_loop {}}
    }
    set outcome {}
    dict for {deck run} $decks {
        lassign $run stand options
        set result [bench $deck [standIn $stand] {*}$options]
        lappend outcome $deck [expr {[lsort [dict keys $result]] eq [lsort [dict get $figures $deck]]}]
    }
    return $outcome
} -result {ctat_dc 1 ctat_leak 1 ctat_supply 1 ctat_temp 1 ctat_startup 1 ctat_loop 1}

# operating point
proc marginMv {drain source celsius} {
    expr {($drain - $source - 4 * [phit $celsius]) * 1e3}
}

test dc-hand {currents, node voltages and margins at 27 C, MP1 the least} -body {
    set result [bench ctat_dc [standIn bench_ctat_bias]]

    # VDD = 1.2 V and IOUT = 0.6 V
    set t 27
    list [within [dict get $result i_out_na] 180.0 1e-4] \
        [within [dict get $result core_na] 520.0 1e-4] \
        [within [dict get $result v_rct_mv] 290.0 1e-6] \
        [within [dict get $result v_sd_mv] 380.0 1e-6] \
        [within [dict get $result v_pgc_mv] 850.0 1e-6] \
        [within [dict get $result v_su_mv] 12.0 1e-6] \
        [dict get $result rct_window] \
        [within [dict get $result margin_min_mv] [marginMv 1.2 0.85 $t] 0.01] \
        [within [dict get $result margin_mp1_mv] [marginMv 1.2 0.85 $t] 0.01] \
        [within [dict get $result margin_mn1_mv] [marginMv 0.85 0 $t] 0.01] \
        [within [dict get $result margin_mp2_mv] [marginMv 1.2 0.38 $t] 0.01] \
        [within [dict get $result margin_mns_mv] [marginMv 0.38 0 $t] 0.01] \
        [within [dict get $result margin_mp3_mv] [marginMv 1.2 0.29 $t] 0.01] \
        [within [dict get $result margin_mp4_mv] [marginMv 1.2 0.6 $t] 0.01]
} -result {ok ok ok ok ok ok 1 ok ok ok ok ok ok ok}

test dc-cold {margins at 0.9 V and -40 C, MNS the least} -body {
    set params {output 210n core 530n vpgc 0.46 vrct 0.36 vsd 0.43}
    set result [bench ctat_dc [standIn bench_ctat_bias] -vdd 0.9 -temp -40 -params $params]

    # IOUT = 0.45 V; MNS has 430 mV and MP1 440 mV before 4 phi_t
    set t -40
    list [within [dict get $result i_out_na] 210.0 1e-4] \
        [within [dict get $result core_na] 530.0 1e-4] \
        [within [dict get $result margin_min_mv] [marginMv 0.43 0 $t] 0.01] \
        [within [dict get $result margin_mns_mv] [marginMv 0.43 0 $t] 0.01] \
        [within [dict get $result margin_mp1_mv] [marginMv 0.9 0.46 $t] 0.01] \
        [within [dict get $result margin_mn1_mv] [marginMv 0.46 0 $t] 0.01] \
        [within [dict get $result margin_mp2_mv] [marginMv 0.9 0.43 $t] 0.01] \
        [within [dict get $result margin_mp3_mv] [marginMv 0.9 0.36 $t] 0.01] \
        [within [dict get $result margin_mp4_mv] [marginMv 0.9 0.45 $t] 0.01]
} -result {ok ok ok ok ok ok ok ok ok}

# Each row sets one device to 120 mV of V_DS while every other device keeps 290 mV or more.
# IOUT sits at VDD/2, so MP1 or MN1 never has more headroom than MP4, which has no row.
set leastCases {
    mp1 {vpgc 1.08}
    mn1 {vpgc 0.12}
    mp2 {vsd 1.08}
    mns {vsd 0.12}
    mp3 {vrct 1.08}
}

test dc-each-least {margin_min_mv and the device's own margin follow each of five devices in turn} -body {
    set outcome {}
    set least [marginMv 0.12 0 27]
    foreach {device params} $leastCases {
        set result [bench ctat_dc [standIn bench_ctat_bias] -params $params]
        lappend outcome $device [within [dict get $result margin_min_mv] $least 0.01] \
            [within [dict get $result margin_${device}_mv] $least 0.01]
    }
    return $outcome
} -result {mp1 ok ok mn1 ok ok mp2 ok ok mns ok ok mp3 ok ok}

test dc-window {rct_window at 40, 60, 690 and 710 mV on the R_C node} -body {
    lmap volts {0.04 0.06 0.69 0.71} {
        dict get [bench ctat_dc [standIn bench_ctat_bias] -params [list vrct $volts]] rct_window
    }
} -result {0 1 1 0}

# start-up current
proc drainCurrentNa {cell options} {
    set control {
        .control
        op
        let drain_na = i(v.xdut.vprobe_mi) * 1e9
        echo "drain_na = $&drain_na"
        .endc
        .end
    }
    set body [circuitLines [withoutCell [benchLines ctat_leak] iref_ctat]]
    lappend body {*}[lmap line [split [string trim $control] \n] {string trim $line}]
    set deck [assemble "start-up drain current" [drainProbes $cell MI] $body $options]
    lassign [simulate $deck 1] log problems
    dict get [figuresOf $log $problems drain_na] drain_na
}

proc leakCase {cell options} {
    set result [bench ctat_leak $cell {*}$options]
    set measured [drainCurrentNa $cell $options]
    list [dict get $result startup_na] $measured
}

# A case of the cell that misses stands in signoff/pending as ketsi:miss:NAME with its figure:
# ok when the case holds and no row stands, or when it misses and its row reads exactly so
proc listedMiss {name holds text} {
    set key ketsi:miss:$name
    set reason {}
    foreach line [split [readText [file join $::root signoff pending]] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> listed rest] && $listed eq $key} {
            set reason $rest
        }
    }
    if {$holds} {
        return [expr {$reason eq "" ? "ok" : "$key is listed, but the case holds"}]
    }
    if {$reason eq ""} {
        return "unlisted miss: $key $text"
    }
    if {$reason ne $text} {
        return "$key reads '$reason', but the case gives '$text'"
    }
    return ok
}

proc leakNetlist {name corner options} {
    lassign [leakCase [readText $::netlist] $options] ids probe
    set holds [expr {$probe > 0 && abs($ids - $probe) <= 0.01 * $probe}]
    listedMiss $name $holds [format "startup_na %.2g nA (MI's channel) against %.2g nA on a 0 V probe at its drain at %s, which also carries MI's gate-drain tunnelling" $ids $probe $corner]
}

test leak-injector {injector current of a lone MI against a 0 V probe on its drain, and its share of 180 nA} -body {
    set cell [standIn bench_ctat_injector]
    set options {-kit {tt typ}}
    set result [bench ctat_leak $cell {*}$options]
    set measured [drainCurrentNa $cell $options]
    list [expr {$measured > 0}] \
        [within [dict get $result startup_na] $measured [expr {0.01 * $measured}]] \
        [within [dict get $result startup_pct] [expr {$measured / 180.0 * 100}] [expr {0.01 * $measured / 180.0 * 100}]] \
        [dict get $result shift_uv]
} -result {1 ok ok 0}

# replica against MI itself
proc swapGateSource {line} {
    regsub {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line {\1 \2 \4 \3}
}

proc doubleReplica {line} {
    regsub {\mm=1\M} $line m=2
}

# startup_na of the bench and MI's channel current read in the same (second) op of the cell netlist
proc replicaAndDirect {options {mutation {}}} {
    set body {}
    foreach line [withoutCell [benchLines ctat_leak] iref_ctat] {
        if {$mutation ne "" && [regexp -nocase {^XMREPLICA\s} $line]} {
            set line [$mutation $line]
        }
        if {[regexp -nocase {^\s*\.endc} $line]} {
            lappend body {let direct_na = @n.xdut.xmi.nsg13_lv_nmos[ids] * 1e9} {echo "direct_na = $&direct_na"}
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.control} $line]} {
            lappend body {save @n.xdut.xmi.nsg13_lv_nmos[ids]}
        }
    }
    set deck [assemble "ctat_leak with MI read in the same op" [readText $::netlist] $body $options]
    lassign [simulate $deck 1] log problems
    set result [figuresOf $log $problems {startup_na direct_na}]
    list [dict get $result startup_na] [dict get $result direct_na]
}

test leak-replica-tt {the replica's startup_na against MI's own channel current, cell netlist at tt} -body {
    lassign [replicaAndDirect {-kit {tt typ} -vdd 1.2 -temp 27}] replica direct
    list [expr {$direct > 0}] [within $replica $direct [expr {0.01 * $direct}]]
} -result {1 ok}

test leak-replica-ff-hot {the replica's startup_na against MI's own channel current, cell netlist at ff_hot} -body {
    lassign [replicaAndDirect {-kit {ff bcs} -vdd 1.32 -temp 125}] replica direct
    list [expr {$direct > 0}] [within $replica $direct [expr {0.01 * $direct}]]
} -result {1 ok}

# A replica with drain and source swapped reads the same ids as MI (0.000838804 nA at ff_hot),
# as the device is symmetric. The faults below swap its gate and source, or double it.
test leak-replica-faults {a replica with gate and source swapped, or with m=2, misses MI by more than 1 %} -body {
    lmap mutation {swapGateSource doubleReplica} {
        lassign [replicaAndDirect {-kit {ff bcs} -vdd 1.32 -temp 125} $mutation] replica direct
        expr {abs($replica - $direct) > 0.01 * $direct}
    }
} -result {1 1}

# The stand-in's SD follows the replica's gate (0 V, then 0.8 V) and its SU the replica's
# drain (0 V, then 1.2 V). Each moves between the two op runs by the amount given in uV.
proc movedCase {sdUv suUv} {
    set params [list follow_sd [expr {$sdUv * 1e-6 / 0.8}] follow_su [expr {$suUv * 1e-6 / 1.2}]]
    bench ctat_leak [standIn bench_ctat_moving] -kit {tt typ} -params $params
}

test leak-moved-inside {SD moving 9.5 uV between the op runs still gives the figures} -body {
    set result [movedCase 9.5 0]
    list [within [dict get $result shift_uv] 9.5 0.01] [expr {[dict get $result startup_na] > 0}]
} -result {ok 1}

test leak-moved-outside {SD or SU moving 10.5 uV between the op runs voids the figures} -body {
    lmap {sd su} {10.5 0 0 10.5} {
        catch {movedCase $sd $su} message
        string match "failed run: ngspice: Error: the cell moved by 10.5 uV*; no figure startup_na; no figure startup_pct" $message
    }
} -result {1 1}

test leak-moved-worst {shift_uv is the larger move of SD and SU, in both orders} -body {
    lmap {sd su} {8 4 4 8} {
        within [dict get [movedCase $sd $su] shift_uv] 8.0 0.01
    }
} -result {ok ok}

test leak-no-su {a cell without the net SU fails the leak bench} -body {
    bench ctat_leak [standIn bench_ctat_no_su] -kit {tt typ}
} -returnCodes error -match glob -result {failed run: *ngspice: Error*xdut.su*}

# The drain of MI sits on VDD and its terminal current holds the gate-drain tunnelling too
# (537 fA against 65 fA of channel current at tt on the hand netlist), so these two miss and
# stand in signoff/pending.
test leak-netlist-tt {start-up current of the cell at tt and 27 C against the probe on the MI drain} -body {
    leakNetlist bench_ctat_leak_probe_tt tt {-kit {tt typ} -vdd 1.2 -temp 27}
} -result ok

test leak-netlist-ff-hot {start-up current of the cell at ff, 1.32 V and 125 C against the probe} -body {
    leakNetlist bench_ctat_leak_probe_ff_hot ff_hot {-kit {ff bcs} -vdd 1.32 -temp 125}
} -result ok

test listed-miss-forms {a listed miss holds only with its exact figure, and a listed case that holds is stale} -body {
    list [listedMiss no_such_case 1 x] [string match "unlisted miss:*" [listedMiss no_such_case 0 x]]
} -result {ok 1}

# supply sweep
test supply-rising {line figure of a current rising 5 %/V with the supply} -body {
    set result [bench ctat_supply [standIn bench_ctat_line] -params {nominal 180n slope 0.05}]
    list [within [dict get $result line_pct_per_v] 5.0 1e-4] \
        [within [dict get $result i_nom_na] 180.0 1e-4]
} -result {ok ok}

test supply-falling {line figure of a current falling 0.7 %/V, so the minimum is at 1.32 V} -body {
    set result [bench ctat_supply [standIn bench_ctat_line] -params {nominal 210n slope -0.007}]
    list [within [dict get $result line_pct_per_v] 0.7 1e-4] \
        [within [dict get $result i_nom_na] 210.0 1e-4]
} -result {ok ok}

# temperature sweep
test temp-falling {box, end-point slope and end currents of a current falling 2000 ppm/C} -body {
    set result [bench ctat_temp [standIn bench_ctat_tempco] -params {nominal 180n tempco -2e-3}]
    list [within [dict get $result drift_ppm_per_c] 2000.0 0.01] \
        [within [dict get $result tc_ppm_per_c] -2000.0 0.01] \
        [dict get $result falling] \
        [within [dict get $result i_cold_na] [expr {180 * (1 - 2e-3 * (-40 - 27))}] 1e-4] \
        [within [dict get $result i_hot_na] [expr {180 * (1 - 2e-3 * (125 - 27))}] 1e-4]
} -result {ok ok 1 ok ok}

test temp-one-rising-step {a 2 % step up between 60 and 65 C on a falling current} -body {
    set result [bench ctat_temp [standIn bench_ctat_tempco] -params {nominal 180n tempco -2e-3 jump 0.02}]

    # maximum at -40 C; minimum at 125 C, raised by the step
    set imax [expr {1 - 2e-3 * (-40 - 27)}]
    set imin [expr {1 - 2e-3 * (125 - 27) + 0.02}]
    list [within [dict get $result drift_ppm_per_c] [expr {($imax - $imin) / 165 * 1e6}] 0.01] \
        [dict get $result falling]
} -result {ok 0}

test temp-rising {a current rising 1000 ppm/C is not falling} -body {
    dict get [bench ctat_temp [standIn bench_ctat_tempco] -params {nominal 180n tempco 1e-3}] falling
} -result 0

# start-up after the supply ramp
proc settleCase {params} {
    bench ctat_startup [standIn bench_ctat_settle] -params $params
}

# The deck reports the last sample outside the band, so it may fall short of the
# crossing by one maximum step of tstop / 4000.
proc maxStepUs {tramp} {
    expr {($tramp + 200e-6) / 4000 * 1e6}
}

test startup-settle {settling time of a 50 % overshoot decaying with tau = 5 us} -body {
    set result [settleCase {tramp 20u excess 0.5 tau 5u}]
    list [within [dict get $result settle_us] [expr {5 * log(0.5 / 0.02)}] [maxStepUs 20e-6]] \
        [within [dict get $result i_end_na] 180.0 1e-4] \
        [within [dict get $result v_rct_end_mv] 300.0 1e-6]
} -result {ok ok ok}

test startup-band-inside {deviation of 1.9 % at the end of the run} -body {
    # tau = 50 us leaves exp(-4) of the overshoot 200 us after the ramp
    set excess [expr {0.019 * exp(4)}]
    set result [settleCase [list tramp 10u excess $excess tau 50u]]
    within [dict get $result settle_us] [expr {50 * log($excess / 0.02)}] [maxStepUs 10e-6]
} -result ok

test startup-band-outside {deviation of 2.1 % at the end of the run counts as stuck} -body {
    set excess [expr {0.021 * exp(4)}]
    dict get [settleCase [list tramp 10u excess $excess tau 50u]] settle_us
} -result 1000

test startup-dead {R_C node ending at 40 mV, below the floor} -body {
    set result [settleCase {tramp 10u excess 0.5 tau 5u vrct_end 0.04}]
    list [dict get $result settle_us] [within [dict get $result v_rct_end_mv] 40.0 1e-6]
} -result {1000 ok}

test startup-latched {R_C node ending at 710 mV, above the ceiling} -body {
    set result [settleCase {tramp 10u excess 0.5 tau 5u vrct_end 0.71}]
    list [dict get $result settle_us] [within [dict get $result v_rct_end_mv] 710.0 1e-6]
} -result {1000 ok}

test startup-window-inside {R_C node ending at 60 mV and at 690 mV gives the normal figure} -body {
    lmap volts {0.06 0.69} {
        set result [settleCase [list tramp 10u excess 0.5 tau 5u vrct_end $volts]]
        within [dict get $result settle_us] [expr {5 * log(0.5 / 0.02)}] [maxStepUs 10e-6]
    }
} -result {ok ok}

test startup-op-outside {an operating point with the R_C node at 40 mV or 710 mV} -body {
    lmap volts {0.04 0.71} {
        dict get [settleCase [list tramp 10u excess 0.5 tau 5u vrct $volts]] settle_us
    }
} -result {1000 1000}

# loop gain and return from a perturbed start
proc loopCase {params args} {
    bench ctat_loop [standIn bench_ctat_loop] -params $params {*}$args
}

# unity-gain frequency in kHz and phase margin in degrees of a0 / ((1 + s/w1) (1 + s/w2))
proc twoPole {a0 f1 f2} {
    set pi [expr {acos(-1)}]
    set w1 [expr {2 * $pi * $f1}]
    set w2 [expr {2 * $pi * $f2}]

    # (1 + x/w1^2) (1 + x/w2^2) = a0^2 in x = w^2, root taken in the form free of cancellation
    set a [expr {1.0 / ($w1 * $w2) ** 2}]
    set b [expr {1.0 / $w1 ** 2 + 1.0 / $w2 ** 2}]
    set c [expr {$a0 ** 2 - 1.0}]
    set wu [expr {sqrt(2 * $c / ($b + sqrt($b ** 2 + 4 * $a * $c)))}]
    set margin [expr {180 - (atan($wu / $w1) + atan($wu / $w2)) * 180 / $pi}]
    list [expr {$wu / 2 / $pi / 1e3}] $margin
}

test loop-two-pole {phase margin and crossing of gain 100 with poles at 1 kHz and 100 kHz} -body {
    set result [loopCase {a0 100 pole1 1k pole2 100k}]
    lassign [twoPole 100 1e3 1e5] ugf margin
    list [within [dict get $result phase_margin_deg] $margin 1.0] \
        [within [dict get $result ugf_khz] $ugf [expr {0.02 * $ugf}]] \
        [within [dict get $result gain_lf] 100.0 0.01] \
        [within [dict get $result phase_lf_deg] 0.0 0.1] \
        [dict get $result loop_valid]
} -result {ok ok ok ok 1}

test loop-two-pole-close {phase margin and crossing of gain 1000 with poles at 100 Hz and 20 kHz} -body {
    set result [loopCase {a0 1000 pole1 100 pole2 20k}]
    lassign [twoPole 1000 100 2e4] ugf margin
    list [within [dict get $result phase_margin_deg] $margin 1.0] \
        [within [dict get $result ugf_khz] $ugf [expr {0.02 * $ugf}]] \
        [dict get $result loop_valid]
} -result {ok ok 1}

test loop-dead {a loop gain of 0.5 never reaches unity} -body {
    set result [loopCase {a0 0.5}]
    list [within [dict get $result gain_lf] 0.5 1e-3] [dict get $result loop_valid] \
        [dict get $result phase_margin_deg] [dict get $result ugf_khz]
} -result {ok 0 0 0}

test loop-wrong-sign {positive feedback at low frequency, phase near 180 degrees} -body {
    set result [loopCase {a0 -100}]
    list [within [expr {abs([dict get $result phase_lf_deg])}] 180.0 0.1] \
        [within [dict get $result gain_lf] 100.0 0.01] \
        [dict get $result loop_valid] [dict get $result phase_margin_deg]
} -result {ok ok 0 0}

test loop-no-crossing {poles at 2 GHz and 5 GHz keep the gain above 1 over the whole sweep} -body {
    set result [loopCase {a0 100 pole1 2g pole2 5g}]
    list [dict get $result loop_valid] [dict get $result phase_margin_deg] [dict get $result ugf_khz]
} -result {0 0 0}

test loop-outside-window {a healthy gain with the R_C node at 40 mV or 800 mV} -body {
    lassign [twoPole 100 1e3 1e5] ugf
    lmap volts {0.04 0.8} {
        set result [loopCase [list a0 100 vrct $volts]]
        list [dict get $result loop_valid] [dict get $result phase_margin_deg] \
            [within [dict get $result ugf_khz] $ugf [expr {0.02 * $ugf}]]
    }
} -result {{0 0 ok} {0 0 ok}}

# The R_C node of the stand-in starts 20 mV from VSS or VDD and returns to 300 mV with tau;
# the output follows it, so its deviation decays as exp(-t/tau) from (V0 - 0.3) / 0.3.
proc returnUs {start tau} {
    expr {$tau * log(abs($start - 0.3) / 0.3 / 0.02)}
}

test loop-return-low {return from the R_C node at 20 mV, tau = 2 us} -body {
    within [dict get [loopCase {kick 0 tau 2u}] return_us] [returnUs 0.02 2] 0.015
} -result ok

test loop-return-high {return from the R_C node at VDD - 20 mV, tau = 2 us} -body {
    within [dict get [loopCase {kick 1 tau 2u}] return_us] [returnUs 1.18 2] 0.015
} -result ok

test loop-return-high-supply {return from VDD - 20 mV at 1.32 V, tau = 3 us} -body {
    within [dict get [loopCase {kick 1 tau 3u} -vdd 1.32] return_us] [returnUs 1.30 3] 0.015
} -result ok

test loop-never-returns {an R_C node with tau = 1 s stays where it started} -body {
    lmap kick {0 1} {
        dict get [loopCase [list kick $kick tau 1]] return_us
    }
} -result {1000 1000}

# failed runs
test harness-missing-net {a stand-in without SU fails the operating point bench} -body {
    bench ctat_dc [standIn bench_ctat_no_su]
} -returnCodes error -match glob -result {failed run: *ngspice: Error*xdut.su*}

test harness-missing-cell {a deck with no iref_ctat subcircuit fails} -body {
    bench ctat_supply [standIn bench_ctat_misnamed]
} -returnCodes error -match glob -result {failed run: ngspice exited with status 1; *unknown subckt*no figure line_pct_per_v; no figure i_nom_na}

test harness-empty-run {a dead stand-in prints the line figure without a value} -body {
    bench ctat_supply [standIn bench_ctat_dead]
} -returnCodes error -match glob -result {failed run: *ngspice: Error: argument out of range for divide*no figure line_pct_per_v}

test harness-missing-figure {a log without one of the figures fails} -body {
    figuresOf "gain_lf = 80\nphase_lf_deg = 0.1\n" {} {gain_lf phase_lf_deg loop_valid}
} -returnCodes error -result {failed run: no figure loop_valid}

test harness-not-a-number {a figure printed as nan fails} -body {
    figuresOf "phase_margin_deg = nan\nloop_valid = 1\n" {} {phase_margin_deg loop_valid}
} -returnCodes error -result {failed run: figure phase_margin_deg is not a number: nan}

test harness-garbled-number {a figure printed as a garbled number fails} -body {
    figuresOf "return_us = 1.2.3\n" {} {return_us}
} -returnCodes error -result {failed run: figure return_us is not a number: 1.2.3}

test harness-exit-status {a non-zero exit fails even when every figure is printed} -body {
    figuresOf "return_us = 7.7\n" {{ngspice exited with status 1}} {return_us}
} -returnCodes error -result {failed run: ngspice exited with status 1}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]

# ketsi size iref: the gate current on the nodes of the PTAT loop
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root ketsi]
package require ketsi
source [file join $root tests gate_helpers.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-size-ptat-gate-[pid]]
file mkdir $work

set nmos $::ketsi::size::nmos
set pmos $::ketsi::size::pmos
# ketsi's sizing of commit 4a2b7b5 (PTAT pair 1/10 um), kept as a case so that the flat laws
# below meet a loop that runs with them
set sizing [::ketsi::size::ptat::given [::ketsi::size::read_sizing [file join $root tests cases sizing_pair_1x10.tcl]]]

# models: no gate current, 10 pA/um2 on NMOS gates alone, 100 pA/um2 on PMOS gates alone
set none [gate_model [file join $work none.tcl] [dict create $nmos 0 $pmos 0]]
set drawn [gate_model [file join $work nmos.tcl] [dict create $nmos 1e-11 $pmos 0]]
set driven [gate_model [file join $work pmos.tcl] [dict create $nmos 0 $pmos 1e-10]]

# The point at tt, the current of the MN5 stack at its nodes, and its V_GS at the VCN branch
# alone. The gate currents of a point are taken from its last nodes, which the stack solved
# with the gate currents of the pass before, so the two agree only to the bound of a pass.
proc stack {model} {
    set point [::ketsi::size::ptat::operate $model $::sizing tt]
    set context [::ketsi::size::context $model tt]
    set devices [::ketsi::size::ptat::Devices $::sizing]
    dict with point {}
    set carried [::ketsi::size::ptat::I $context $devices mb $VCN $VCN $RPT]
    set alone [::ketsi::size::Solve [list ::ketsi::size::ptat::I $context $devices mb @ @ $RPT] $RPT $vdd $i5]
    list $point $carried [expr {$alone - $RPT}]
}

lassign [stack $none] plain plain_carried plain_alone
lassign [stack $drawn] nmos_point nmos_carried nmos_alone
lassign [stack $driven] pmos_point pmos_carried pmos_alone

proc gate {point node} {
    dict get $point gates $node
}

# the law at and outside its range

test any-flat {a flat law gives its density times the gate area, negative for a PMOS: three 1/2 um NMOS units at 10 pA/um2, one PMOS unit at 100 pA/um2} -body {
    set context [::ketsi::size::context $drawn tt]
    set n [::ketsi::size::GateAny $context $nmos 1 2 3 0.5 0.2 0.0]
    set context [::ketsi::size::context $driven tt]
    set p [::ketsi::size::GateAny $context $pmos 1 2 1 0.7 1.0 1.2]
    list [format %.4g [expr {$n * 1e12}]] [format %.4g [expr {$p * 1e12}]]
} -result {60 -200}

test any-long {a unit of 20 um, past the law's 10 um, draws twice what a unit of 10 um draws} -body {
    set context [::ketsi::size::context $drawn tt]
    set long [::ketsi::size::GateAny $context $nmos 1 20 1 0.5 0.0 0.0]
    set short [::ketsi::size::GateAny $context $nmos 1 10 1 0.5 0.0 0.0]
    list [format %.4g [expr {$long * 1e12}]] [format %.4g [expr {$long / $short}]]
} -result {200 2}

test any-below-source {an NMOS gate below its source, outside the law, is taken at its source} -body {
    set context [::ketsi::size::context $drawn tt]
    list [catch {::ketsi::size::Gate $context $nmos 1 2 1 0.1 0.5 0.3} message] $message \
        [::ketsi::size::GateAny $context $nmos 1 2 1 0.1 0.5 0.3]
} -match glob -result {1 {gate current: vgs = -0.* is outside the fitted range 0.0 to 1.32 of sg13_lv_nmos at mos_tt} 0.0}

# the node solutions

test none-nothing {a law of no current leaves the stack carrying the VCN branch alone} -body {
    list [expr {abs([gate $plain vcn])}] [expr {abs($plain_carried / [dict get $plain i5] - 1.0) < 1e-4}]
} -result {0.0 1}

test nmos-draws {NMOS gates on VCN draw from it, and the stack carries the branch less that} -body {
    set drawn_current [gate $nmos_point vcn]
    list [expr {$drawn_current > 1e-9}] [expr {[gate $nmos_point vcn_pullup] == 0.0}] \
        [expr {abs($nmos_carried / ([dict get $nmos_point i5] - $drawn_current) - 1.0) < 1e-3}]
} -result {1 1 1}

test nmos-lowers-vcn {the gates drawn from VCN lower it, against its stack's V_GS at the branch alone and against no law} -body {
    dict with nmos_point {}
    list [expr {$VCN - $RPT < $nmos_alone - 1e-3}] [expr {$VCN < [dict get $plain VCN] - 1e-3}]
} -result {1 1}

test pmos-drives {the pull-up gates drive current into VCN, and the stack carries the branch and that} -body {
    set driven_current [gate $pmos_point vcn]
    list [expr {$driven_current < -1e-9}] [expr {[gate $pmos_point vcn_cascode] == 0.0}] \
        [expr {abs($pmos_carried / ([dict get $pmos_point i5] - $driven_current) - 1.0) < 1e-3}]
} -result {1 1 1}

test pmos-raises-vcn {the gates driving VCN raise it above its stack's V_GS at the branch alone} -body {
    dict with pmos_point {}
    expr {$VCN - $RPT > $pmos_alone + 1e-3}
} -result 1

test rp-carries {R_P carries the loop and what the MN5 stack carries} -body {
    set context [::ketsi::size::context $drawn tt]
    lassign [::ketsi::size::ptat::Setup $drawn $sizing tt {}] - - rp
    dict with nmos_point {}
    expr {abs($RPT / (($loop + $nmos_carried) * $rp) - 1.0) < 1e-4}
} -result 1

test figures-share {the figures give the gate current on VCN in nA and as a share of the VCN branch} -body {
    set figures [dict get [::ketsi::size::ptat::figures [dict create points [dict create tt $nmos_point]]] tt]
    list [expr {abs([dict get $figures gate_vcn_na] - 1e9 * [gate $nmos_point vcn]) < 1e-6}] \
        [expr {abs([dict get $figures gate_vcn_pct] - 100.0 * [gate $nmos_point vcn] / [dict get $nmos_point i5]) < 1e-6}]
} -result {1 1}

# models without a gate law

test law-missing {the fitted model with its gate laws taken out is refused by name} -body {
    set model [gate_model [file join $work no_law.tcl] {}]
    ::ketsi::size::ptat::operate $model $sizing tt
} -returnCodes error -errorCode KETSI -match glob \
    -result {size iref: the PTAT loop counts the gate current on its bias nodes, and model file */no_law.tcl has no gate current of sg13_lv_nmos at mos_tt}

test law-missing-pmos {a model with the NMOS law alone is refused for the PMOS} -body {
    set model [gate_model [file join $work nmos_only.tcl] [dict create $nmos 0]]
    ::ketsi::size::ptat::operate $model $sizing ss_cold
} -returnCodes error -errorCode KETSI -match glob \
    -result {size iref: * has no gate current of sg13_lv_pmos at mos_ss}

test law-missing-command {size iref --check on a model without a gate law fails with the same words} -body {
    gate_model [file join $work no_law_command.tcl] {}
    set status [catch {exec tclsh [file join $root bin ketsi] size iref --model [file join $work no_law_command.tcl] \
        --check [file join $root design iref sizing.tcl] 2>@1} output]
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    list $status [lindex $lines end]
} -match glob -result {1 {ketsi: size iref: the PTAT loop counts the gate current on its bias nodes, and model file * has no gate current of sg13_lv_nmos at mos_*}}

file delete -force $work
cleanupTests

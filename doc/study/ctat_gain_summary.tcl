#!/usr/bin/env tclsh
# Tables of doc/study/ctat_gain_terms.md from the results of ctat_gain_terms.tcl

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: ctat_gain_summary.tcl ON_DIR OFF_DIR \[STEP_DIR\] (the --out folders of --gates on, --gates off and a finer --step)"
    exit 1
}
lassign $argv on_dir off_dir step_dir

proc load {folder} {
    set channel [open [file join $folder terms.dict] r]
    set results [read $channel]
    close $channel
    return $results
}
set on [load $on_dir]
set off [load $off_dir]
set stepped [expr {$step_dir eq "" ? {} : [load $step_dir]}]

proc percent {value reference} {
    set change [expr {100.0 * ($value / $reference - 1.0)}]
    if {abs($change) < 0.05} {
        return "0.0 %"
    }
    format "%+.1f %%" $change
}
proc gain {value} {
    format %.1f $value
}
proc number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    format %.3g $value
}

# factors of Return at low frequency
proc factors {terms {gate 0.0}} {
    dict with terms {}
    list [expr {$gm1 / $gp1}] [expr {$k3 * $gms / $grct - $k2}] [expr {$gsd + $gate}]
}

set lines {}

# gains
lappend lines "| Corner | ctat_loop gain_lf | ngspice terms in Return | every terminal | ketsi | ketsi with ngspice's gate conductance | the same, MC alone | ngspice, gate current off on SD | ketsi against it |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
dict for {corner result} $on {
    dict with result {}
    set bare [dict get $off $corner loop_1hz]
    lappend lines [format "| %s | %s | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s (%s) | %s | %s |" $corner [gain $gain_lf] \
        [gain $spice_gate] [percent $spice_gate $gain_lf] [gain $full] [percent $full $gain_lf] \
        [gain $ketsi_gain] [percent $ketsi_gain $gain_lf] [gain $ketsi_gate] [percent $ketsi_gate $gain_lf] \
        [gain $ketsi_mc] [percent $ketsi_mc $gain_lf] \
        [gain $bare] [percent $ketsi_gain $bare]]
}
lappend lines ""

# factors
lappend lines "| Corner | gm1/gp1 | k3 gms/grct - k2 | gsd, channels | gsd with gate | gate share of SD | ketsi / gain_lf | ketsi with gate / gain_lf |"
lappend lines "|---|---|---|---|---|---|---|---|"
dict for {corner result} $on {
    dict with result {}
    set gate [dict get $spice gate_sd]
    lassign [factors $ketsi] a_k b_k g_k
    lassign [factors $spice] a_s b_s g_s
    set g_kg [expr {$g_k + $gate}]
    set g_sg [expr {$g_s + $gate}]
    lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f | %.0f %% | %.3f | %.3f |" $corner \
        [expr {$a_k / $a_s}] [expr {$b_k / $b_s}] [expr {$g_k / $g_s}] [expr {$g_kg / $g_sg}] \
        [expr {100.0 * $gate / $g_sg}] [expr {$ketsi_gain / $gain_lf}] [expr {$ketsi_gate / $gain_lf}]]
}
lappend lines ""

# one term at a time from ngspice
lappend lines "| Corner | ketsi with gate | gm1 | gp1 | k2 | k3 | gms | gsd | grct | gain_lf |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
dict for {corner result} $on {
    dict with result {}
    set row "| $corner | [gain $ketsi_gate] |"
    foreach name {gm1 gp1 k2 k3 gms gsd grct} {
        append row " [gain [dict get $swapped $name]] |"
    }
    lappend lines "$row [gain $gain_lf] |"
}
lappend lines ""

# drain conductances at ngspice's voltages
lappend lines "| Corner | V(SD) (mV) | V(RCT) (mV) | gds MNS, ketsi / ngspice (nS) | ratio | gds MP2, ketsi / ngspice (nS) | ratio | gate current off: gds MNS ratio |"
lappend lines "|---|---|---|---|---|---|---|---|"
dict for {corner result} $on {
    dict with result {}
    set m_mns [dict get $moved gds_mns]
    set s_mns [dict get $spice gds_mns]
    set m_mp2 [dict get $moved gds_mp2]
    set s_mp2 [dict get $spice gds_mp2]
    set bare [dict get $off $corner]
    lappend lines [format "| %s | %.1f | %.1f | %.1f / %.1f | %.3f | %.2f / %.2f | %.3f | %.3f |" $corner \
        [expr {[dict get $voltages sd] * 1e3}] [expr {[dict get $voltages rct] * 1e3}] \
        [expr {$m_mns * 1e9}] [expr {$s_mns * 1e9}] [expr {$m_mns / $s_mns}] \
        [expr {$m_mp2 * 1e9}] [expr {$s_mp2 * 1e9}] [expr {$m_mp2 / $s_mp2}] \
        [expr {[dict get $bare moved gds_mns] / [dict get $bare spice gds_mns]}]]
}
lappend lines ""

# gate current of MC
lappend lines "| Corner | MC gate current (nA) | MC gate conductance (nS) | current / conductance (mV) | pull-up gates (nS) | V(SD), ketsi - ngspice (mV) |"
lappend lines "|---|---|---|---|---|---|"
dict for {corner result} $on {
    dict with result {}
    set current [dict get $psp {@n.xdut.xmc.nsg13_lv_nmos[ige]}]
    set conductance [dict get $spice gate_mc]
    lappend lines [format "| %s | %.2f | %.1f | %.0f | %.2f | %+.1f |" $corner [expr {$current * 1e9}] \
        [expr {$conductance * 1e9}] [expr {$current / $conductance * 1e3}] [expr {[dict get $spice gate_pu] * 1e9}] \
        [expr {([dict get $ketsi_voltages sd] - [dict get $voltages sd]) * 1e3}]]
}
lappend lines ""

# every term at each corner
set rows {
    gm1      "gm1, MN1 stack gate (uS)"
    gds_mn1  "gds of MN1 stack at PGC (nS)"
    g_mp1    "MP1 diode (uS)"
    gp1      "gp1 at PGC (uS)"
    k2       "k2, gm of MP2 (uS)"
    k3       "k3, gm of MP3 (uS)"
    gms      "gms, gm of MNS (uS)"
    g_rc     "1/R_C (nS)"
    gds_mp3  "gds of MP3 (nS)"
    grct     "grct at RCT (nS)"
    gds_mp2  "gds of MP2 (nS)"
    gds_mns  "gds of MNS (nS)"
    gsd      "gsd at SD, channels (nS)"
    gate_mc  "MC gate on SD (nS)"
    gate_pu  "pull-up gates on SD (nS)"
    gate_sd  "gate conductance on SD, with MI (nS)"
    gate_pgc "gate conductance on PGC (nS)"
    gate_rct "gate conductance on RCT (nS)"
}
dict for {corner result} $on {
    dict with result {}
    lappend lines "### $corner" ""
    lappend lines [format "Loop point, ketsi / ngspice: V(SD) %.1f / %.1f mV, V(RCT) %.1f / %.1f mV, V(PGC) %.1f / %.1f mV, I_C %.1f / %.1f nA. Gain at 1 Hz: ketsi %s, with ngspice's gate conductance %s, ctat_loop %s." \
        [expr {[dict get $ketsi_voltages sd] * 1e3}] [expr {[dict get $voltages sd] * 1e3}] \
        [expr {[dict get $ketsi_voltages rct] * 1e3}] [expr {[dict get $voltages rct] * 1e3}] \
        [expr {[dict get $ketsi_voltages pgc] * 1e3}] [expr {[dict get $voltages pgc] * 1e3}] \
        [expr {[dict get $ketsi_voltages loop] * 1e9}] [expr {[dict get $psp {@n.xdut.xmp3.nsg13_lv_pmos[ids]}] * 1e9}] \
        [gain $ketsi_gain] [gain $ketsi_gate] [gain $gain_lf]] ""
    lappend lines "| Term | ketsi | ketsi at ngspice's voltages | ngspice | ketsi / ngspice |" "|---|---|---|---|---|"
    foreach {name label} $rows {
        set scale [expr {[string match *(uS)* $label] ? 1e6 : 1e9}]
        set k [dict get $ketsi $name]
        set m [dict get $moved $name]
        set s [dict get $spice $name]
        set ratio [expr {$k != 0.0 && $s != 0.0 ? [format %.3f [expr {$k / $s}]] : "-"}]
        set cells [lmap value [list $k $m $s] {expr {$value == 0.0 ? "-" : [number [expr {$value * $scale}]]}}]
        lappend lines "| $label | [join $cells { | }] | $ratio |"
    }
    lappend lines ""
}
# checks of the replica
set worst 0.0
dict for {corner result} $on {
    dict with result {}
    foreach {name device variable} {gms xmns gm gds_mns xmns gds k2 xmp2 gm gds_mp2 xmp2 gds k3 xmp3 gm gds_mp3 xmp3 gds} {
        set model [expr {$device eq "xmns" ? "nmos" : "pmos"}]
        set own [expr {abs([dict get $psp "@n.xdut.$device.nsg13_lv_$model\[$variable\]"])}]
        set worst [expr {max($worst, abs([dict get $spice $name] / $own - 1.0))}]
    }
}
lappend lines [format "Replica against PSP's gm and gds of MNS, MP2 and MP3, largest difference: %.2g %%" [expr {100.0 * $worst}]]
dict for {corner result} $stepped {
    set terms 0.0
    foreach name {gm1 gp1 k2 k3 gms gsd grct gate_sd} {
        set terms [expr {max($terms, abs([dict get $result spice $name] / [dict get $on $corner spice $name] - 1.0))}]
    }
    set gains {}
    foreach name {spice_gate full} {
        lappend gains [format %+.2f [expr {100.0 * ([dict get $result $name] / [dict get $on $corner $name] - 1.0)}]]
    }
    lappend lines [format "Finer step at %s: terms of Return and the gate conductance on SD move by at most %.2f %%, the gain in Return by %s %%, the gain of every terminal by %s %%" \
        $corner [expr {100.0 * $terms}] {*}$gains]
}
puts [join $lines \n]

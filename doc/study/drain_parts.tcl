#!/usr/bin/env tclsh
# Parts of the model's drain conductance of MNS and MP2 at ngspice's loop voltages

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root ketsi]
package require ketsi

if {[llength $argv] != 1} {
    puts stderr "usage: drain_parts.tcl TERMS_DIR (the --out folder of ctat_gain_terms.tcl)"
    exit 1
}
set channel [open [file join [lindex $argv 0] terms.dict] r]
set results [read $channel]
close $channel
set model [::ketsi::params::load [file join $root model sg13g2.tcl]]
set sizing [::ketsi::size::read_sizing [file join $root design iref sizing.tcl]]

# The drain conductance of eq. 1.2a splits into the reverse level (g_md), the barrier lowering
# (g_mg sigma dE/dV_DS) and the V_A factor (I_D / (V_A + V_DS)). The three must add up to the
# central difference, which the last column checks.
proc parts {model corner device w l vg vd vs vb} {
    set context [::ketsi::size::context $model $corner]
    set mos [dict get $context mos]
    set temp [dict get $context temp]
    set point [::ketsi::model::evaluate $model $device $mos -w $w -l $l -temp $temp -vg $vg -vd $vd -vs $vs -vb $vb]
    lassign [::ketsi::model::record $model $device $mos] record tag
    set params [::ketsi::model::local $tag $record $w $l $temp]
    set vds [dict get $point vds]
    set knee [dict get $params knee]
    set reverse [dict get $point gmd]
    set lowering [expr {[dict get $point gmg] * [dict get $params sigma] * $knee / ($knee + $vds)}]
    set early [expr {abs([dict get $point id]) / ([dict get $params va] + $vds)}]
    set step 1e-5
    set up [::ketsi::model::current $model $device $mos $w $l $temp $vg [expr {$vd + $step}] $vs $vb]
    set down [::ketsi::model::current $model $device $mos $w $l $temp $vg [expr {$vd - $step}] $vs $vb]
    set total [expr {abs($up - $down) / (2.0 * $step)}]
    list $total $reverse $lowering $early [dict get $params va] [expr {$vds / [dict get $point phit]}]
}

puts "| Device | Corner | V_DS / phi_t | V_A (V) | reverse level (nS) | barrier lowering (nS) | V_A (nS) | model total (nS) | sum of parts (nS) | ngspice (nS) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach {device label} {mns MNS mp2 MP2} {
    dict for {corner result} $results {
        set voltages [dict get $result voltages]
        dict with voltages {}
        dict with sizing {}
        if {$device eq "mns"} {
            set figures [parts $model $corner sg13_lv_nmos $ctat_s_w $ctat_s_l $rct $sd 0.0 0.0]
            set count 1
            set spice [dict get $result spice gds_mns]
        } else {
            set figures [parts $model $corner sg13_lv_pmos $ctat_p_w $ctat_p_l $pgc $sd $vdd $vdd]
            set count $ctat_p_m
            set spice [dict get $result spice gds_mp2]
        }
        lassign $figures total reverse lowering early va ratio
        puts [format "| %s | %s | %.1f | %.1f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" $label $corner $ratio $va \
            [expr {$count * $reverse * 1e9}] [expr {$count * $lowering * 1e9}] [expr {$count * $early * 1e9}] \
            [expr {$count * $total * 1e9}] [expr {$count * ($reverse + $lowering + $early) * 1e9}] [expr {$spice * 1e9}]]
    }
}

# b/a against the bounds of the slope table, on sum_temp's loop currents at the nine corners
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root ketsi]
package require ketsi

set tables [::ketsi::ratio::read_tables [file join $root tests cases sum_temp_tables]]
set temps [::ketsi::size::summing::temperatures]
set limit 3.0

# Moves of b/a past the limit that stand as ketsi:miss rows, each with its figure in %. A listed
# move must still miss and must not grow; one that lands must leave the list.
set misses {
    nphit_tilt_up   6.23
    nphit_tilt_down 6.21
}

# A value at 27 C, between the steps at 25 and 30 C
proc typical {values} {
    set k [lsearch -exact $::temps 25.0]
    expr {[lindex $values $k] + 0.4 * ([lindex $values $k+1] - [lindex $values $k])}
}

# V_GS of MNS at the current it carries at 27 C, less its value there. The loop moves I_C with
# temperature, so V(RCT) is taken back to the held current along the gm that sum_temp saves.
proc held {table} {
    set held_current [typical [dict get $table ic]]
    set vgs [lmap v [dict get $table v_rct] i [dict get $table ic] gm [dict get $table gm_mns] {
        expr {$v + ($held_current - $i) / $gm}
    }]
    set reference [typical $vgs]
    lmap v $vgs {expr {$v - $reference}}
}

# I_C after a move dV of V_GS at each step. The loop holds I_C R_C = V_GS(I_C), so
# dI_C / I_C = dV / (V(RCT) (1 - 1 / (g_m R_C))), with V(RCT), I_C and g_m from the table and
# R_C = V(RCT) / I_C.
proc moved_ctat {table shifts} {
    lmap i [dict get $table ic] v [dict get $table v_rct] gm [dict get $table gm_mns] dv $shifts {
        set loop_gain [expr {$gm * $v / $i}]
        expr {$i * (1.0 + $dv / ($v * (1.0 - 1.0 / $loop_gain)))}
    }
}

# The loop currents of every corner with V_GS moved by a command on the table's temperatures
# and held V_GS, or with I_P scaled by a command on the temperatures
proc vgs_move {command} {
    dict map {corner table} $::tables {
        set shifts [lmap t $::temps dv [held $table] {{*}$command $t $dv}]
        dict create ptat [dict get $table ip] ctat [moved_ctat $table $shifts]
    }
}

proc ptat_move {command} {
    dict map {corner table} $::tables {
        dict create ptat [lmap t $::temps i [dict get $table ip] {expr {$i * (1.0 + [{*}$command $t])}}] \
            ctat [dict get $table ic]
    }
}

# V_GS(T) - V_GS(27 C) off by exactly 1 mV at -40 and 125 C: tilted (opposite signs at the two
# ends) or bowed (the same sign), linear in T on each side of 27 C
proc level {shape sign t dv} {
    set end [expr {$t >= 27.0 ? ($t - 27.0) / 98.0 : (27.0 - $t) / 67.0}]
    expr {$sign * 1e-3 * $end * ($shape eq "tilt" && $t < 27.0 ? -1.0 : 1.0)}
}

# The slope from -40 to 27 C and from 27 to 125 C off by exactly 2.5 %: each half-range alone,
# both steeper or shallower together, or one steeper and the other shallower
proc slope {halves sign t dv} {
    set factor [dict get {cold {1 0} hot {0 1} both {1 1} opposite {1 -1}} $halves]
    expr {$sign * 0.025 * $dv * [lindex $factor [expr {$t < 27.0 ? 0 : 1}]]}
}

# n phi_t ln K off by exactly 2 %: everywhere alike, or tilted from one sign at -40 C to the
# other at 125 C
proc pair {shape sign t} {
    expr {$sign * 0.02 * ($shape eq "level" ? 1.0 : ($t - 42.5) / 82.5)}
}

# Largest move of b/a in % over the locked corners and over all nine
set corner_sets [list $::ketsi::size::locked [dict keys $::ketsi::size::corners]]
set base [lmap corners $corner_sets {lindex [::ketsi::ratio::solve [::ketsi::ratio::currents $tables] $corners] 0}]
set report {}

proc move {name currents} {
    set moves [lmap corners $::corner_sets ratio $::base {
        expr {100.0 * ([lindex [::ketsi::ratio::solve $currents $corners] 0] / $ratio - 1.0)}
    }]
    lappend ::report [format "%-24s locked %+6.2f %%, nine %+6.2f %%" $name {*}$moves]
    tcl::mathfunc::max {*}[lmap m $moves {expr {abs($m)}}]
}

# within the limit, or listed and still as recorded
proc judged {name figure} {
    if {![dict exists $::misses $name]} {
        return [expr {$figure <= $::limit ? "ok" : [format "moves b/a by %.2f %%" $figure]}]
    }
    set listed [dict get $::misses $name]
    if {$figure <= $::limit} {
        return [format "lands at %.2f %%, so ketsi:miss:r55_%s must leave the list" $figure $name]
    }
    expr {$figure <= $listed + 0.01 ? "ok" : [format "grew from %.2f to %.2f %%" $listed $figure]}
}

test base {the unmoved tables give the ratios of sum_temp} -body {
    lmap ratio $base {format %.4f $ratio}
} -result {1.3827 1.3535}

foreach shape {tilt bow} {
    foreach sign {1 -1} word {up down} {
        set name vgs_level_${shape}_$word
        test $name "V_GS off by exactly 1 mV at both ends, $shape, $word" -body {
            judged $name [move $name [vgs_move [list level $shape $sign]]]
        } -result ok
    }
}

foreach halves {cold hot both opposite} {
    foreach sign {1 -1} word {up down} {
        set name vgs_slope_${halves}_$word
        test $name "V_GS slope off by exactly 2.5 %, $halves, $word" -body {
            judged $name [move $name [vgs_move [list slope $halves $sign]]]
        } -result ok
    }
}

foreach shape {level tilt} {
    foreach sign {1 -1} word {up down} {
        set name nphit_${shape}_$word
        test $name "n phi_t ln K off by exactly 2 %, $shape, $word" -body {
            judged $name [move $name [ptat_move [list pair $shape $sign]]]
        } -result ok
    }
}

test listed-cases {every listed miss is a case of this file} -body {
    lmap name [dict keys $misses] {
        expr {[lsearch -glob $report "$name *"] >= 0}
    }
} -result {1 1}

puts "b/a moved by each bound, against [format %.4f [lindex $base 0]] (locked) and [format %.4f [lindex $base 1]] (nine):"
puts [join $report \n]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

# Mismatch extraction on square-law samples and real mc tables, and mismatch lines of model files
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set nmos [::ketsi::char::read_table [file join $cases mc_nmos_w1_l1_s101.txt]]
set pmos [::ketsi::char::read_table [file join $cases mc_pmos_w1_l1_s101.txt]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-mismatch-[pid]]
file mkdir $work

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc written {name text} {
    set path [file join $::work $name.tcl]
    ::ketsi::write_text $path $text
    return $path
}

# An mc table of square-law samples I = K (V_G - V_T)^2, one sample per {vt k} pair. The
# PMOS has its source at 1.2 V and its gate swept down from there, as on the bench.
proc square_law {side pairs {polarity n}} {
    set device [expr {$polarity eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set columns vg
    for {set k 1} {$k <= [llength $pairs]} {incr k} {
        lappend columns id$k
    }
    set rows {}
    for {set step 0} {$step <= 120} {incr step} {
        set drive [expr {$step * 0.01}]
        set row [list [expr {$polarity eq "p" ? 1.2 - $drive : $drive}]]
        foreach pair $pairs {
            lassign $pair vt k
            set current [expr {$drive > $vt ? $k * ($drive - $vt) ** 2 : 0.0}]
            lappend row [format %.12e [expr {$polarity eq "p" ? -$current : $current}]]
        }
        lappend rows $row
    }
    dict create header [dict create bench mc kit ihp-sg13g2 device $device polarity $polarity \
        corner mos_tt_mismatch w $side l $side area $side samples [llength $pairs]] \
        columns $columns rows $rows
}

# Ten offsets of mean zero and sample standard deviation one
set unit {-1.6 -1.1 -0.7 -0.4 -0.1 0.2 0.5 0.8 1.1 1.3}
set mean [expr {[tcl::mathop::+ {*}$unit] / 10.0}]
set unit [lmap value $unit {expr {$value - $mean}}]
set scale [expr {sqrt([tcl::mathop::+ {*}[lmap value $unit {expr {$value * $value}}]] / 9.0)}]
set unit [lmap value $unit {expr {$value / $scale}}]
set shuffled [lmap k {3 7 0 9 5 1 8 2 6 4} {lindex $unit $k}]

# Samples of one gate area with pair figures avt (V um) and abeta (fraction um) built in
proc spread {side avt abeta} {
    set single_vt [expr {$avt / sqrt(2.0) / $side}]
    set single_beta [expr {$abeta / sqrt(2.0) / $side}]
    set pairs {}
    foreach z $::unit y $::shuffled {
        lappend pairs [list [expr {0.35 + $single_vt * $z}] [expr {1.5e-4 * (1.0 + $single_beta * $y)}]]
    }
    square_law $side $pairs
}

proc relabel {table key value} {
    dict set table header $key $value
    return $table
}

# maximum slope on square-law samples

test samples-square-law {V_T and beta = 2 K of square-law samples come back exactly} -body {
    set result [::ketsi::mismatch::samples [square_law 1 {{0.3 1e-4} {0.4123 2.5e-4} {0.55 7e-5}}]]
    set checks {}
    foreach name {id1 id2 id3} pair {{0.3 1e-4} {0.4123 2.5e-4} {0.55 7e-5}} {
        lassign $pair vt k
        lappend checks [near [dict get $result $name vt] $vt 1e-9] [near [dict get $result $name beta] [expr {2 * $k}] 1e-9]
    }
    set checks
} -result {1 1 1 1 1 1}

test samples-pmos {a PMOS sample gives the gate voltage of its crossing, 1.2 V less |V_T|} -body {
    set result [::ketsi::mismatch::samples [square_law 1 {{0.38 6e-5}} p]]
    list [near [dict get $result id1 vt] 0.82 1e-9] [near [dict get $result id1 beta] 1.2e-4 1e-9]
} -result {1 1}

test samples-real {every sample of the real NMOS table gets a V_T and a beta} -body {
    set result [::ketsi::mismatch::samples $::nmos]
    set plausible 1
    dict for {name sample} $result {
        dict with sample {}
        if {$vt < 0.1 || $vt > 0.5 || $beta < 1e-4 || $beta > 1e-3} {
            set plausible 0
        }
    }
    list [dict keys $result] $plausible
} -result {{id1 id2 id3 id4 id5 id6 id7 id8 id9 id10} 1}

test samples-flat {a sample whose current never rises fails} -body {
    set table [square_law 1 {{0.3 1e-4} {0.4 1e-4}}]
    dict set table rows [lmap row [dict get $table rows] {lreplace $row 2 2 1e-9}]
    ::ketsi::mismatch::samples $table
} -returnCodes error -errorCode KETSI -result {table (bench mc, device sg13_lv_nmos, corner mos_tt_mismatch, w 1, l 1): the current of id2 never rises with the gate drive}

test samples-wrong-bench {a table of another bench fails} -body {
    ::ketsi::mismatch::samples [relabel $::nmos bench gmid]
} -returnCodes error -errorCode KETSI -result {table (bench gmid, device sg13_lv_nmos, corner mos_tt_mismatch, w 1, l 1, temp 27, seed 101) is of the gmid bench, not mc}

test samples-wrong-corner {a table at a corner without mismatch fails} -body {
    ::ketsi::mismatch::samples [relabel $::nmos corner mos_tt]
} -returnCodes error -errorCode KETSI -result {table (bench mc, device sg13_lv_nmos, corner mos_tt, w 1, l 1, temp 27, seed 101) is at corner mos_tt, not the mismatch corner mos_tt_mismatch}

# fit

test fit-synthetic {fit gives back the A_VT and A_beta built into the samples} -body {
    set result [::ketsi::mismatch::fit [list [spread 1 0.005 0.01] [spread 2 0.005 0.01] [spread 4 0.005 0.01]]]
    list [near [dict get $result avt] 0.005 1e-6] [near [dict get $result abeta] 0.01 1e-6]
} -result {1 1}

test fit-areas {the areas carry their sample counts and pair sigmas} -body {
    set result [::ketsi::mismatch::fit [list [spread 1 0.005 0.01] [spread 4 0.005 0.01]]]
    set rows {}
    dict for {area figures} [dict get $result areas] {
        dict with figures {}
        lappend rows $area $samples [near $sigma_vt [expr {0.005 / sqrt($area)}] 1e-6] [near $sigma_beta [expr {0.01 / sqrt($area)}] 1e-6]
    }
    set rows
} -result {1 10 1 1 16 10 1 1}

test fit-one-area {samples of one gate area fail} -body {
    ::ketsi::mismatch::fit [list $::nmos]
} -returnCodes error -errorCode KETSI -result {mismatch fit of sg13_lv_nmos needs two or more gate areas, not 1 um2}

test fit-few-samples {fewer than 10 samples at an area fail} -body {
    ::ketsi::mismatch::fit [list [spread 1 0.005 0.01] [square_law 3 {{0.35 1e-4} {0.36 1e-4} {0.37 1e-4}}]]
} -returnCodes error -errorCode KETSI -result {mismatch fit of sg13_lv_nmos has 3 samples at 9 um2, fewer than 10}

test fit-mixed-devices {tables of two devices fail} -body {
    ::ketsi::mismatch::fit [list $::nmos [relabel [spread 3 0.005 0.01] device sg13_lv_pmos]]
} -returnCodes error -errorCode KETSI -result {mismatch tables mix the devices sg13_lv_nmos and sg13_lv_pmos}

test fit-wrong-corner {a table at another corner fails in the fit too} -body {
    ::ketsi::mismatch::fit [list [spread 1 0.005 0.01] [relabel [spread 3 0.005 0.01] corner mos_ff]]
} -returnCodes error -errorCode KETSI -match glob -result {*is at corner mos_ff, not the mismatch corner mos_tt_mismatch}

# second method on the real tables

# At 1/1000 of the current at full drive both devices are in weak inversion, where the
# gate voltage at a fixed current moves with V_T. On the copied tables the two spreads
# agree to 2 %, so the window of 0.8 to 1.25 catches a slip of sqrt 2 (single against
# pair) as well as one of 2.
foreach {name device} {nmos sg13_lv_nmos pmos sg13_lv_pmos} {
    test gate-spread-$name "gate spread in weak inversion matches the sigma of V_T ($device)" -body {
        set table [set ::$name]
        set current [expr {1e-3 * [::ketsi::mismatch::drive_current $table]}]
        set spread [::ketsi::mismatch::gate_spread $table $current]
        set vts [lmap sample [dict values [::ketsi::mismatch::samples $table]] {dict get $sample vt}]
        set mean [expr {[tcl::mathop::+ {*}$vts] / 10.0}]
        set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap vt $vts {expr {($vt - $mean) ** 2}}]] / 9.0)}]
        set ratio [expr {[dict get $spread sigma] / $sigma}]
        list [dict size [dict get $spread gates]] [expr {$ratio > 0.8 && $ratio < 1.25}] \
            [near [dict get $spread pair] [expr {sqrt(2.0) * [dict get $spread sigma]}]]
    } -result {10 1 1}
}

test gate-spread-square-law {gate voltages at one current follow the square law} -body {
    set spread [::ketsi::mismatch::gate_spread [square_law 1 {{0.3 1e-4} {0.4 1e-4}}] 1e-6]
    list [near [dict get $spread gates id1] 0.4 1e-9] [near [dict get $spread gates id2] 0.5 1e-9] \
        [near [dict get $spread sigma] [expr {0.1 / sqrt(2.0)}] 1e-9]
} -result {1 1 1}

test gate-spread-pmos-gate {PMOS gate voltages at one current are read on the gate axis} -body {
    set spread [::ketsi::mismatch::gate_spread [square_law 1 {{0.3 1e-4} {0.4 1e-4}} p] 1e-6]
    list [near [dict get $spread gates id1] 0.8 1e-9] [near [dict get $spread gates id2] 0.7 1e-9]
} -result {1 1}

test gate-spread-outside {a current the sweep never reaches fails} -body {
    ::ketsi::mismatch::gate_spread $::nmos 1
} -returnCodes error -errorCode KETSI -result {table (bench mc, device sg13_lv_nmos, corner mos_tt_mismatch, w 1, l 1, temp 27, seed 101): the current of id1 never passes 1 A}

test gate-spread-bad-current {a current that is not positive fails} -body {
    ::ketsi::mismatch::gate_spread $::nmos -1e-7
} -returnCodes error -errorCode KETSI -result {gate_spread needs a positive current, not '-1e-7'}

# mismatch lines of model files

set resistor {resistor rppd res_typ {range {l {1 10} w {1 2} temp {-40 125}} rsh 1 dw 0 rend 0 tc1 0 tc2 0}}

test params-good {a mismatch line loads and is looked up} -body {
    set model [::ketsi::params::load [written good "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5e-3 abeta 0.01}\n"]]
    ::ketsi::params::mismatch $model sg13_lv_nmos
} -result {avt 0.005 abeta 0.01}

test params-absent {a device without a mismatch line fails on lookup} -body {
    set model [::ketsi::params::load [written absent "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5e-3 abeta 0.01}\n"]]
    ::ketsi::params::mismatch $model sg13_lv_pmos
} -returnCodes error -errorCode KETSI -match glob -result {model file *absent.tcl has no mismatch for sg13_lv_pmos}

test params-absent-other {a file without mismatch lines loads as before} -body {
    set model [::ketsi::params::load [written none "kit ihp-sg13g2\ntnom 27\n$resistor\n"]]
    list [dict exists $model mismatch] [catch {::ketsi::params::mismatch $model sg13_lv_nmos}]
} -result {0 1}

test params-no-avt {a mismatch line without avt fails} -body {
    ::ketsi::params::load [written noavt "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: mismatch of sg13_lv_nmos lacks avt}

test params-negative {a negative avt fails} -body {
    ::ketsi::params::load [written negative "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt -5e-3 abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: avt of sg13_lv_nmos = -0.005 must be positive}

test params-zero-abeta {an abeta of zero fails} -body {
    ::ketsi::params::load [written zero "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_pmos {avt 5e-3 abeta 0}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: abeta of sg13_lv_pmos = 0.0 must be positive}

test params-not-a-number {a value that is not a number fails} -body {
    ::ketsi::params::load [written word "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5mV abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: avt of sg13_lv_nmos must be a number, not '5mV'}

test params-extra-key {an unknown key fails} -body {
    ::ketsi::params::load [written extra "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5e-3 abeta 0.01 agamma 1}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: mismatch of sg13_lv_nmos has unknown agamma}

test params-unknown-device {a device the kit does not know fails} -body {
    ::ketsi::params::load [written unknown "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_hv_nmos {avt 5e-3 abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: unknown device 'sg13_hv_nmos' in kit ihp-sg13g2 (MOS devices: sg13_lv_nmos, sg13_lv_pmos)}

test params-resistor-name {a resistor is not a device for mismatch} -body {
    ::ketsi::params::load [written resistor "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch rppd {avt 5e-3 abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 4: unknown device 'rppd' in kit ihp-sg13g2*}

test params-twice {a second mismatch line for one device fails} -body {
    ::ketsi::params::load [written twice "kit ihp-sg13g2\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5e-3 abeta 0.01}\nmismatch sg13_lv_nmos {avt 4e-3 abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 5: mismatch of sg13_lv_nmos is given twice}

test params-before-kit {a mismatch line before the kit line fails} -body {
    ::ketsi::params::load [written early "mismatch sg13_lv_nmos {avt 5e-3 abeta 0.01}\nkit ihp-sg13g2\ntnom 27\n$resistor\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 1: kit must come before the first device}

test params-nokit-line {the kit line refuses a made-up kit} -body {
    ::ketsi::params::load [written nokit "kit nokit\ntnom 27\n$resistor\nmismatch sg13_lv_nmos {avt 5e-3 abeta 0.01}\n"]
} -returnCodes error -errorCode KETSI -match glob -result {*line 1: unknown kit 'nokit' (ketsi knows ihp-sg13g2)}

test params-nokit-lookup {a lookup in a model of a made-up kit fails} -body {
    ::ketsi::params::mismatch {path made-up.tcl kit nokit mismatch {sg13_lv_nmos {avt 0.005 abeta 0.01}}} sg13_lv_nmos
} -returnCodes error -errorCode KETSI -result {unknown kit 'nokit' (ketsi knows ihp-sg13g2)}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

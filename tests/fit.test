# ketsi fit: least squares, searches, model compare and a round trip through the extraction
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root ketsi]
package require ketsi

set hand [file join $cases model_hand.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-fit-[pid]]
file mkdir $work

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A copy of the hand file with one piece of text changed
proc variant {name from to} {
    set text [::ketsi::read_text $::hand]
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in the hand file"
    }
    set path [file join $::work $name.tcl]
    ::ketsi::write_text $path [string map [list $from $to] $text]
    return $path
}

proc written {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    ::ketsi::write_text $path $text
    return $path
}

proc parabola {centre x} {
    expr {($x - $centre) ** 2}
}

proc exponential {xs ys parameters} {
    lassign $parameters a b
    lmap x $xs y $ys {expr {$a * exp($b * $x) - $y}}
}

set abscissae {}
for {set k 0} {$k <= 10} {incr k} {
    lappend abscissae [expr {0.1 * $k}]
}

proc samples {a b} {
    lmap x $::abscissae {expr {$a * exp($b * $x)}}
}

# least squares

test solve-exact {two equations in two unknowns are solved exactly} -body {
    lassign [::ketsi::fit::solve {{1 1} {1 -1}} {3 1}] x y
    list [near $x 2.0 1e-12] [near $y 1.0 1e-12]
} -result {1 1}

test solve-overdetermined {a line through three points gives the hand least-squares answer} -body {
    # normal equations [3 3; 3 5] (a b) = (7 10): a = 5/6, b = 3/2, residual 1/36 + 1/9 + 1/36
    set rows {{1 0} {1 1} {1 2}}
    lassign [::ketsi::fit::solve $rows {1 2 4}] a b
    list [near $a [expr {5.0 / 6}] 1e-12] [near $b 1.5 1e-12] \
        [near [::ketsi::fit::residual $rows {1 2 4} [list $a $b]] [expr {1.0 / 6}] 1e-12]
} -result {1 1 1}

test solve-scaled {a column in other units leaves the answer in those units} -body {
    lassign [::ketsi::fit::solve {{1 0} {1 1e-9} {1 2e-9}} {1 2 4}] a b
    list [near $a [expr {5.0 / 6}] 1e-12] [near $b 1.5e9 1e-12]
} -result {1 1}

test solve-few-rows {fewer rows than unknowns fail} -body {
    ::ketsi::fit::solve {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -errorCode KETSI -result {least squares with 2 rows for 3 unknowns}

test solve-zero-column {an unknown that no row depends on fails} -body {
    ::ketsi::fit::solve {{1 0} {2 0} {3 0}} {1 2 3}
} -returnCodes error -errorCode KETSI -result {least squares: unknown 1 has no row that depends on it}

test solve-dependent {a column that is twice another fails} -body {
    ::ketsi::fit::solve {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -errorCode KETSI -result {least squares: the unknowns are not independent (column 1)}

test solve-nearly-dependent {columns a part in a thousand apart are still solved} -body {
    lassign [::ketsi::fit::solve {{1 1} {1 1.001}} {2 2.001}] x y
    list [near $x 1.0 1e-6] [near $y 1.0 1e-6]
} -result {1 1}

# searches

test golden-left {golden section finds the least of a parabola left of the middle} -body {
    expr {abs([::ketsi::fit::golden {parabola 0.3} 0.0 1.0] - 0.3) < 1e-4}
} -result 1

test golden-right {and right of the middle} -body {
    expr {abs([::ketsi::fit::golden {parabola 0.7} 0.0 1.0] - 0.7) < 1e-4}
} -result 1

test marquardt-exact {Marquardt fits a exp(b x) to exact samples, falling and rising} -body {
    set found {}
    foreach b {-1.5 1.5} {
        lassign [::ketsi::fit::marquardt [list exponential $abscissae [samples 2.0 $b]] {1.0 0.0} \
            {1e-7 1e-7} {{0.1 10} {-3 3}}] parameters cost
        lassign $parameters a fitted
        lappend found [near $a 2.0 1e-6] [near $fitted $b 1e-6] [expr {$cost < 1e-20}]
    }
    return $found
} -result {1 1 1 1 1 1}

# The free minimum lies at b = 1.5 (or -1.5), beyond the bound at 1 (or -1)
foreach {name b bounds} {
    upper 1.5 {{0.1 10} {-3 1.0}}
    lower -1.5 {{0.1 10} {-1.0 3}}
} {
    test marquardt-bound-$name "a free minimum past the $name bound leaves b inside and lowers the cost" -body {
        set command [list exponential $abscissae [samples 2.0 $b]]
        lassign [::ketsi::fit::marquardt $command {1.0 0.0} {1e-7 1e-7} $bounds] parameters cost
        set start [::tcl::mathop::+ {*}[lmap r [{*}$command {1.0 0.0}] {expr {$r * $r}}]]
        set inside 1
        foreach value $parameters bound $bounds {
            lassign $bound low high
            set inside [expr {$inside && $value >= $low && $value <= $high}]
        }
        list $inside [expr {$cost < $start}]
    } -result {1 1}
}

# On the bound b = 1 (or -1) the best amplitude is sum y e^(bx) / sum e^(2bx), 2.845 (or 1.725).
test marquardt-bound-optimum {a search stopped by a bound still fits the free parameter} -body {
    set found {}
    foreach b {1.5 -1.5} bounds {{{0.1 10} {-3 1.0}} {{0.1 10} {-1.0 3}}} edge {1.0 -1.0} {
        set ys [samples 2.0 $b]
        lassign [::ketsi::fit::marquardt [list exponential $abscissae $ys] {1.0 0.0} {1e-7 1e-7} $bounds] parameters
        set numerator 0.0
        set denominator 0.0
        foreach x $abscissae y $ys {
            set numerator [expr {$numerator + $y * exp($edge * $x)}]
            set denominator [expr {$denominator + exp(2 * $edge * $x)}]
        }
        set best [expr {$numerator / $denominator}]
        lassign $parameters a fitted
        if {abs($fitted - $edge) > 1e-4 || ![near $a $best 1e-3]} {
            lappend found [format "b %.6f a %.4f, on the bound a %.4f" $fitted $a $best]
        }
    }
    return $found
} -result {}

# inversion level at a current ratio

test level-ratio-plain {without the mobility term the level is the ratio} -body {
    lmap ratio {0.01 3 100} {near [::ketsi::fit::level_ratio $ratio 0.0 0.025] $ratio 1e-12}
} -result {1 1 1}

test level-ratio-anchor {ratio 3 gives the level where gm/ID is 2/3 of its plateau} -body {
    # I_S is read as I_D/3 at the 2/3 point, so a ratio of 3 lands there: i_f = 3 without
    # the mobility term, and the root of 2/(q + 2) - t q / ((1 + q)(1 + t q)) = 2/3 with it
    set found {}
    foreach theta {0.0 0.1 0.5 2.0} phit {0.026 0.020 0.026 0.034} {
        set level [::ketsi::fit::level_ratio 3.0 $theta $phit]
        set q [expr {sqrt(1.0 + $level) - 1.0}]
        set t [expr {$theta * $phit}]
        lappend found [near [expr {2.0 / ($q + 2.0) - $t * $q / ((1.0 + $q) * (1.0 + $t * $q))}] [expr {2.0 / 3.0}] 1e-9]
    }
    list $found [near [::ketsi::fit::anchor 0.0 0.026] 3.0 1e-12] [expr {[::ketsi::fit::anchor 0.5 0.025] < 3.0}]
} -result {{1 1 1 1} 1 1}

test level-ratio-hand {a hand value with the mobility term} -body {
    # i = 15: sqrt(1 + i) = 4 and D = 1 + 0.0125 x 3 = 1.0375; the current over I_S is
    # i / D(i) times the scale 3 D(i*) / i* of the 2/3 point i*
    set anchor [::ketsi::fit::anchor 0.5 0.025]
    set scale [expr {3.0 * (1.0 + 0.0125 * (sqrt(1.0 + $anchor) - 1.0)) / $anchor}]
    list [near [::ketsi::fit::level_ratio [expr {15 / 1.0375 * $scale}] 0.5 0.025] 15.0 1e-12] \
        [near [::ketsi::fit::scale 0.5 0.025] $scale 1e-12]
} -result {1 1}

# straight line

test line-orders {two points give the value at x0 and the slope in either order} -body {
    list [lmap value [::ketsi::fit::line {0 1 2 5} 1.0] expected {3.0 2.0} {near $value $expected 1e-12}] \
        [lmap value [::ketsi::fit::line {2 5 0 1} 1.0] expected {3.0 2.0} {near $value $expected 1e-12}]
} -result {{1 1} {1 1}}

test line-falling {a falling line has a negative slope} -body {
    lmap value [::ketsi::fit::line {0 5 2 1} 0.0] expected {5.0 -2.0} {near $value $expected 1e-12}
} -result {1 1}

test line-one-point {one point fails} -body {
    ::ketsi::fit::line {1 2} 0.0
} -returnCodes error -errorCode KETSI -result {least squares with 1 rows for 2 unknowns}

test line-same-x {two points at one x fail} -body {
    ::ketsi::fit::line {1 2 1 3} 0.0
} -returnCodes error -errorCode KETSI -result {least squares: the unknowns are not independent (column 1)}

# model files compared

test compare-same {a file agrees with itself} -body {
    ::ketsi::fit::compare $hand $hand 1e-3
} -result {}

test compare-within {V_T0 of 0.30029 against 0.30 lies within 1e-3} -body {
    ::ketsi::fit::compare $hand [variant within "1.5 \{vt0 0.30 " "1.5 \{vt0 0.30029 "] 1e-3
} -result {}

test compare-past {V_T0 of 0.30031 against 0.30 lies just past 1e-3 and is reported with its line} -body {
    set differences [::ketsi::fit::compare $hand [variant past "1.5 \{vt0 0.30 " "1.5 \{vt0 0.30031 "] 1e-3]
    list [llength $differences] [string match "line 20: *1.5 \{vt0 0.30 kvt*\n    fresh fit: *1.5 \{vt0 0.30031 kvt*" \
        [lindex $differences 0]]
} -result {1 1}

test compare-word {a changed corner is reported} -body {
    set differences [::ketsi::fit::compare $hand [variant word "resistor rppd res_typ" "resistor rppd res_bcs"] 1e-3]
    if {[llength $differences] != 1} {
        return "[llength $differences] differences"
    }
    lindex $differences 0
} -result "line 33: resistor rppd res_typ \{\n    fresh fit: resistor rppd res_bcs \{"

test compare-lines {a different line count is reported} -body {
    ::ketsi::fit::compare $hand [variant lines "tnom 27\n" "tnom 27\n\n"] 1e-3
} -match glob -result {{*model_hand.tcl has 72 lines, the fresh fit 73}}

test compare-comment {a changed comment is not a difference} -body {
    ::ketsi::fit::compare $hand [variant comment "not fitted to the kit" "fitted to nothing"] 1e-3
} -result {}

# characterisation index

test index-missing {a missing folder fails} -body {
    ::ketsi::fit::index [file join $work none]
} -returnCodes error -errorCode KETSI -match glob -result {no index */none/index.txt; run ketsi characterise first}

test index-foreign {an index without the banner fails} -body {
    written foreign/index.txt "# written by hand\ngmid/a.txt bench gmid\n"
    ::ketsi::fit::index [file join $work foreign]
} -returnCodes error -errorCode KETSI -match glob -result {*foreign/index.txt is not an index of ketsi characterise}

test index-unpaired {a header key without a value fails} -body {
    written unpaired/index.txt "# written by ketsi characterise\ngmid/a.txt bench gmid device\n"
    ::ketsi::fit::index [file join $work unpaired]
} -returnCodes error -errorCode KETSI -match glob \
    -result {*unpaired/index.txt holds a line that is not a table and its header: gmid/a.txt bench gmid device}

test index-brace {an unbalanced brace fails} -body {
    written brace/index.txt "# written by ketsi characterise\ngmid/a.txt bench \{gmid device n\n"
    ::ketsi::fit::index [file join $work brace]
} -returnCodes error -errorCode KETSI -match glob -result {*brace/index.txt holds a line that is not a table and its header: *}

test index-bare {a table without its header fails} -body {
    written bare/index.txt "# written by ketsi characterise\ngmid/a.txt\n"
    ::ketsi::fit::index [file join $work bare]
} -returnCodes error -errorCode KETSI -match glob -result {*bare/index.txt holds a line that is not a table and its header: gmid/a.txt}

test index-good {entries carry the joined path and the header} -body {
    written good/index.txt "# written by ketsi characterise\ngmid/a.txt bench gmid units {V A}\n"
    set entries [::ketsi::fit::index [file join $work good]]
    list [llength $entries] [lindex $entries 0 0] [lindex $entries 0 1]
} -result [list 1 [file join $work good gmid/a.txt] {bench gmid units {V A}}]

# Round trip of the extraction. The tables are written from a known record through the
# model and fitted back.
# The file needs two lengths for its range l to run from low to high, so L = 2 um repeats
# the record of L = 1 um. The cd rows start at V_G = 0, where the source lies up to 0.3 V
# below the bulk and V_DS reaches 1.5 V, so the ranges are wider than the kit's.

set device sg13_lv_nmos
set corner mos_tt
set widths {0.5 1 4 10}
set temps {-40 27 125}
set grid [dict create kit ihp-sg13g2 fit_lengths {1} fit_widths $widths fit_temps $temps drain_stop 1.32]

proc known {theta ktheta} {
    dict create vt0 0.3 kvt -8e-4 kvt2 0 kvt_w 0 isq 2e-7 amu 1.6 kisq2 0 kisq_w 0 n0 1.25 kn 1e-4 kn2 0 \
        gamma 0.4 kgamma 2e-4 dgamma_w 0 dgamma_w2 0 phi0 0.8 \
        sigma 0.02 ksigma 5e-5 dsigma_b 0.01 kdsigma_b 0 knee 0.3 kknee 0 va 8 kva 2e-3 \
        theta $theta ktheta $ktheta ktheta2 0 dvt_w -0.003 dvt_w2 -0.005 disq_w 0.04 disq_w2 -0.006
}

proc known_model {name record} {
    set path [file join $::work $name known.tcl]
    file mkdir [file dirname $path]
    ::ketsi::write_text $path "kit ihp-sg13g2\ntnom 27\nmos $::device $::corner \{
    range \{l \{1 2\} w \{0.5 10\} temp \{-40 125\} vds \{0 1.6\} vsb \{-0.5 1.2\}\}
    lengths \{1 \{$record\} 2 \{$record\}\}\n\}\n"
    ::ketsi::params::load $path
}

proc operating {model w temp vg vd vs} {
    ::ketsi::model::evaluate $model $::device $::corner w $w l 1 temp $temp vg $vg vd $vd vs $vs vb 0
}

proc figures {values} {
    lmap value $values {format %.12e $value}
}

proc header {bench w temp args} {
    dict create bench $bench kit ihp-sg13g2 device $::device polarity n corner $::corner w $w l 1 \
        length_unit um temp $temp {*}$args seed 1 run runs/$bench/${::device}_${::corner}_w${w}_l1
}

# source voltage of the common-drain bench, by the secant method on ln I_D
proc source_voltage {model w temp vg current start} {
    set v0 $start
    set f0 [expr {log([dict get [operating $model $w $temp $vg 1.2 $v0] id] / $current)}]
    set v1 [expr {$start + 0.002}]
    for {set step 0} {$step < 40} {incr step} {
        set f1 [expr {log([dict get [operating $model $w $temp $vg 1.2 $v1] id] / $current)}]
        if {abs($f1) < 1e-13} {
            return $v1
        }
        set next [expr {$v1 - $f1 * ($v1 - $v0) / ($f1 - $f0)}]
        set next [expr {max(min($next, $v1 + 0.1), $v1 - 0.1)}]
        lassign [list $v1 $f1 $next] v0 f0 v1
    }
    error "no source voltage carries $current A at V_G = $vg"
}

# gate of the source at vs that carries a current at V_DS = V_DD, by the secant method on ln I_D
proc body_gate {model w temp current vs start} {
    set g0 $start
    set f0 [expr {log([dict get [operating $model $w $temp $g0 [expr {$vs + 1.2}] $vs] id] / $current)}]
    set g1 [expr {$start + 0.002}]
    for {set step 0} {$step < 40} {incr step} {
        set f1 [expr {log([dict get [operating $model $w $temp $g1 [expr {$vs + 1.2}] $vs] id] / $current)}]
        if {abs($f1) < 1e-13} {
            return $g1
        }
        set next [expr {$g1 - $f1 * ($g1 - $g0) / ($f1 - $f0)}]
        set next [expr {max(min($next, $g1 + 0.1), $g1 - 0.1)}]
        lassign [list $g1 $f1 $next] g0 f0 g1
    }
    error "no gate carries $current A with the source at $vs V"
}

# gm/ID, cd, vds and vdsb tables of every width and temperature, as the benches write them
proc synthetic_folder {name model} {
    set dir [file join $::work $name]
    foreach w $::widths {
        foreach temp $::temps {
            set stem ${::device}_${::corner}_w${w}_l1_t$temp

            # gm/ID sweep, V_GS from -0.3 V to 1.2 V in 2 mV
            set rows {}
            for {set k 0} {$k <= 750} {incr k} {
                set vg [expr {-0.3 + 0.002 * $k}]
                set point [operating $model $w $temp $vg 1.2 0]
                set id [dict get $point id]
                set gm [dict get $point gmg]
                lappend rows [figures [list $vg 1.2 0 0 $id $gm $id $gm]]
            }
            set path [file join $dir gmid $stem.txt]
            ::ketsi::char::write_table $path [header gmid $w $temp units {V V V V A S A S}] \
                {vg vd vs vb id gm ich gmch} $rows

            # I_S and the gates of the drain sweeps as the runner takes them
            set sweep [::ketsi::char::read_table $path]
            set is [::ketsi::extract::specific_current $sweep]
            set isource [format %.6e [expr {3 * $is}]]

            # common drain, gate from 0 to 1.2 V in 2 mV and the source fed with 3 I_S
            set rows {}
            set vs -0.3
            for {set k 0} {$k <= 600} {incr k} {
                set vg [expr {0.002 * $k}]
                set vs [source_voltage $model $w $temp $vg $isource $vs]
                lappend rows [figures [list $vg 1.2 $vs 0 [dict get [operating $model $w $temp $vg 1.2 $vs] id]]]
            }
            ::ketsi::char::write_table [file join $dir cd $stem.txt] \
                [header cd $w $temp is [format %.6e $is] isource $isource units {V V V V A}] {vg vd vs vb id} $rows

            # drain sweeps, V_DS from 0 to 1.32 V in 5 mV at 0.1, 3 and 30 I_S, with the source at
            # the bulk and 0.4 V above it, where the gate is found for the same current at V_DD
            foreach ratio {0.1 3 30} gate {1 2 3} {
                set vgs [format %.6f [::ketsi::extract::gate_at_current $sweep [expr {$ratio * $is}]]]
                set raised [body_gate $model $w $temp [expr {$ratio * $is}] 0.4 [expr {$vgs + 0.5}]]
                foreach bench {vds vdsb} vs {0 0.4} vg [list $vgs $raised] {
                    set rows {}
                    for {set k 0} {$k <= 264} {incr k} {
                        set vd [expr {$vs + 0.005 * $k}]
                        set id [dict get [operating $model $w $temp $vg $vd $vs] id]
                        lappend rows [figures [list $vg $vd $vs 0 $id $id]]
                    }
                    ::ketsi::char::write_table [file join $dir $bench ${stem}_g$gate.txt] \
                        [header $bench $w $temp gate $gate ratio $ratio is [format %.6e $is] vsb $vs units {V V V V A A}] \
                        {vg vd vs vb id ich} $rows
                }
            }
        }
    }
    ::ketsi::char::write_index $dir
    return $dir
}

# Every parameter must come back within 0.1 % of the value put in (0.3 mV on V_T0), and
# theta = 0 within 3e-4 /V, the 0.1 % of 0.3 /V. Without the mobility term the worst
# recovered parameter is amu at 1e-4 relative, and V_T0 is off by 1 uV. They are not exact
# because I_S is read by interpolation in ln I_D on the 2 mV grid, the plateau is the gm/ID
# of the lowest sample (i_f near 1e-5 at 125 C), and phi_0 and theta come from golden
# sections of 1e-4.
# With theta = 0.3 /V the gm/ID sweep falls to 2/3 of its plateau at i_f = 2.93, not at
# the i_f = 3 that the fit assumes, so I_S is read 2.3 % low and that case misses.
proc recovered {case name} {
    set fitted [dict get $::fitted $case $name]
    set put [dict get $::records $case $name]
    set allowed [expr {$put == 0 ? 3e-4 : 1e-3 * abs($put)}]
    if {abs($fitted - $put) <= $allowed} {
        return ok
    }
    format "%s %.6g, put in %.6g, off by %.3g (allowed %.3g)" $name $fitted $put [expr {$fitted - $put}] $allowed
}

set fitted {}
set records [dict create mobility [known 0.3 -5e-4] plain [known 0 0]]
set parameters {vt0 n0 gamma isq sigma va theta kvt amu kgamma dsigma_b kva}

foreach {case title} {mobility "theta 0.3 /V" plain "no mobility term"} {
    test roundtrip-$case-fit "the fit runs on the synthetic folder with $title" -body {
        set model [known_model $case [dict get $records $case]]
        set entries [::ketsi::fit::index [synthetic_folder $case $model]]
        dict set fitted $case [::ketsi::fit::length $entries $grid $device $corner 1]
        lsort [dict keys [dict get $fitted $case]]
    } -result [lsort [list {*}$::ketsi::params::mos_keys quality]]

    foreach name $parameters {
        test roundtrip-$case-$name "$name comes back from the synthetic folder with $title" -body {
            recovered $case $name
        } -result ok
    }
}

test roundtrip-missing-table {a folder without one common-drain table fails} -body {
    set entries [::ketsi::fit::index [file join $work mobility]]
    set entries [lsearch -all -inline -not -glob $entries */cd/*_w0.5_l1_t-40.txt*]
    ::ketsi::fit::length $entries $grid $device $corner 1
} -returnCodes error -errorCode KETSI -result {the characterisation has no table for 0.5 1 -40}

test roundtrip-short-drain {a drain sweep that stops short of V_DD fails} -body {
    set entries [::ketsi::fit::index [file join $work mobility]]
    set name ${device}_${corner}_w0.5_l1_t-40_g1.txt
    set table [::ketsi::char::read_table [file join $work mobility vds $name]]
    set short [file join $work short $name]
    ::ketsi::char::write_table $short [dict get $table header] [dict get $table columns] \
        [lrange [dict get $table rows] 0 200]
    set entries [lmap entry $entries {
        expr {[string match */vds/$name [lindex $entry 0]] ? [lreplace $entry 0 0 $short] : $entry}
    }]
    ::ketsi::fit::length $entries $grid $device $corner 1
} -returnCodes error -errorCode KETSI -match glob -result {table (bench vds, *, temp -40, *gate 1) has no row at V_DS = 1.2 V}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]

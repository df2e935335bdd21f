# Magic generator for the layout of iref_ctat; run it from the repository root.

set top iref_ctat
set parts ${top}_parts
set gds_path build/gds/$top.gds
set here [file dirname [info script]]

# Groups

# PMOS diode MP1 and its copies MP2 (SD), MP3 (RCT) and MP4 (IOUT) in one
# common-centroid row, a dummy at each end. The tracks run over the channels,
# VDD lowest because the sources rise to it; the VDD rail is also a tap, for
# the injector's drain. The ring is drawn wider by east.
proc mirror_group {cell {east 0}} {
    global units ctat_p_m ctat_pd_m
    set unit $units(p)
    set drains [dict create P2 SD P3 RCT P4 IOUT P1 PGC]
    set order [centroid_order [dict create P2 $ctat_p_m P3 $ctat_p_m P4 $ctat_p_m P1 $ctat_pd_m]]

    group_begin $cell
    set slots [list [list $unit 1 w VDD VDD VDD]]
    set i 0
    foreach name $order {
        set side [expr {$i < [llength $order] / 2 ? "w" : "e"}]
        lappend slots [list $unit 1 $side [dict get $drains $name] PGC VDD]
        incr i
    }
    lappend slots [list $unit 1 e VDD VDD VDD]
    set columns [row $slots 0 0]

    set centre [dict get [lindex $columns 0] y]
    set nets {VDD PGC SD RCT IOUT}
    set tracks [dict create]
    foreach net $nets y [track_heights $centre [llength $nets]] {
        dict set tracks $net $y
    }
    foreach col $columns {
        wire $col $tracks
    }
    set outer [enclose pmos [columns_box $columns] $east]
    lassign [inner_x $outer] x1 x2
    dict for {net y} $tracks {
        if {$net eq "VDD"} {
            rail $y $outer
            lappend ::taps [list VDD $y $x1 $x2]
        } else {
            track $net $y $x1 $x2
        }
    }
    group_end $cell $outer
}

# NMOS in one ring: the common-source stack MN1A-D (a column of four), the
# injector MI, and the detector MND (two units) about the sensing MNS with a
# dummy at each end of the row and of the stack. The tracks run over the
# channels of the single units, whose ends reach them on legs: SD below VDD,
# because MI's source rises to SD and its drain falls to VDD. PGC leaves the
# stack's top.
proc nmos_group {cell} {
    global units rule ctat_su_det_m
    group_begin $cell
    set cs $units(cs)
    set s $units(s)
    set slots [list [list $cs 4 w VSS VSS VSS] [list $cs 4 w PGC CG VSS] \
        [list $units(su) 1 e VDD SU SD] [list $s 1 e VSS VSS VSS]]
    set half [expr {$ctat_su_det_m / 2}]
    for {set i 0} {$i < $ctat_su_det_m - $half} {incr i} {
        lappend slots [list $s 1 w SU RCT VSS]
    }
    lappend slots [list $s 1 e SD RCT VSS]
    for {set i 0} {$i < $half} {incr i} {
        lappend slots [list $s 1 e SU RCT VSS]
    }
    lappend slots [list $s 1 e VSS VSS VSS]
    set columns [row $slots 0 0]

    set single [lindex $columns 2]
    set tracks [dict create]
    foreach net {SD VDD SU RCT CG} y [track_heights [dict get $single y] 5] {
        dict set tracks $net $y
    }
    dict set tracks PGC [expr {[strip_y [lindex $columns 1] top] + $rule(pitch)}]

    set box [union [columns_box $columns] [track_band $columns $tracks]]
    set outer [enclose nmos $box]
    set rails [dict create VSS [side_y $outer bottom]]
    foreach col $columns {
        wire $col $tracks $rails
    }
    lassign [inner_x $outer] x1 x2
    dict for {net y} $tracks {
        track $net $y $x1 $x2
    }
    group_end $cell $outer
}

# Pull-up stack MPU1-8 folded into two columns, a dummy column at each end
proc pullup_group {cell {north 0}} {
    global units fold_height
    set pu $units(pu)
    set slots [list [list $pu 4 w VDD VDD VDD]]
    lappend slots {*}[stack $pu 8 $fold_height VDD SD SU S4]
    lappend slots [list $pu 4 e VDD VDD VDD]
    stack_group $cell pmos VDD $slots {S4} $north
}

# Capacitor MC: NMOS units with their gates on SD and every strip on VSS, in
# two columns whose gate bars face each other and are joined. The strips run
# out to the ring's west and east sides.
proc cap_group {cell} {
    global units rule geo ctat_c_m
    set unit $units(c)
    set west [expr {($ctat_c_m + 1) / 2}]
    set slots [list [list $unit $west e VSS SD VSS] [list $unit [expr {$ctat_c_m - $west}] w VSS SD VSS]]
    group_begin $cell
    lassign [row $slots 0 0] a b
    set outer [enclose nmos [columns_box [list $a $b]]]

    set half $geo($unit,strip)
    set w [expr {$rule(ring) / 2.0}]
    lassign $outer X1 - X2
    foreach col [list $a $b] edge [list [expr {$X1 + $w}] [expr {$X2 - $w}]] {
        lassign [strip_span $col] s1 s2
        set count [dict get $col count]
        for {set i 0} {$i <= $count} {incr i} {
            set y [expr {[dict get $col y] + $geo($unit,sd) * (2 * $i - 1)}]
            rect m1 [expr {min($edge, $s1)}] [expr {$y - $half}] [expr {max($edge, $s2)}] [expr {$y + $half}]
        }
    }
    lassign [bar_span $b] y1 y2
    set x1 [lindex [pad_x_span $a] 0]
    set x2 [lindex [pad_x_span $b] 1]
    rect m1 $x1 $y1 $x2 $y2
    set y [dict get $b y]
    via 1 [expr {($x1 + $x2) / 2.0}] $y
    lassign [inner_x $outer] t1 t2
    track SD $y $t1 $t2
    group_end $cell $outer
}

# Floorplan

# Left to right: R_C, the capacitor, the NMOS, the pull-up. The mirror lies
# over the NMOS and the pull-up, sharing the pull-up ring's top side. Rings of
# one kind share their sides, which joins VSS and VDD in the rings, and the
# NWell keeps its spacing from the NMOS rings. The pull-up ring is drawn taller
# by north and the mirror ring wider by east to reach their neighbours.
proc floorplan {sizes} {
    global rule
    lassign $sizes res cap nmos mirror pullup
    set w $rule(ring)
    set apart [expr {$rule(well) + $rule(well_gap)}]
    lassign $res res_w res_h
    lassign $cap cap_w cap_h
    lassign $nmos nmos_w nmos_h
    lassign $mirror mirror_w mirror_h
    lassign $pullup pullup_w pullup_h

    set places [dict create res {0 0}]
    set x_cap [expr {$res_w - $w}]
    dict set places cap [list $x_cap 0]
    set x_nmos [expr {$x_cap + $cap_w - $w}]
    dict set places nmos [list $x_nmos 0]
    set x_mirror [expr {$x_nmos + $w + $apart}]
    set x_pullup [expr {max($x_nmos + $nmos_w + $apart, $x_mirror + $mirror_w - $pullup_w)}]
    dict set places pullup [list $x_pullup 0]
    set y_mirror [expr {max($nmos_h + $apart, $pullup_h - $w)}]
    dict set places mirror [list $x_mirror $y_mirror]

    set east [expr {$x_pullup + $pullup_w - $x_mirror - $mirror_w}]
    set north [expr {$y_mirror + $w - $pullup_h}]
    set width [expr {$x_pullup + $pullup_w + $rule(well)}]
    set height [expr {max($res_h, $cap_h, $y_mirror + $mirror_h + $rule(well))}]
    list $places $east $north [expr {$width * $height}]
}

# Top level

proc draw {} {
    global top parts rule units fold_height
    foreach name [info globals ctat_*] {
        global $name
    }

    set units(p) [unit ctat pmos $ctat_p_w $ctat_p_l]
    set units(cs) [unit ctat nmos $ctat_cs_w $ctat_cs_l]
    set units(s) [unit ctat nmos $ctat_s_w $ctat_s_l]
    set units(su) [unit ctat nmos $ctat_su_w $ctat_su_l]
    set units(pu) [unit ctat pmos $ctat_pu_w $ctat_pu_l]
    set units(c) [unit ctat nmos $ctat_c_w $ctat_c_l]
    set units(rc) [segment ctat $ctat_r_w $ctat_r_l]
    set fold_height [stack_height $units(pu) 4]

    set groups(res) [resistor_group ${top}_res $units(rc) $ctat_rc_n RCT]
    set groups(cap) [cap_group ${top}_cap]
    set groups(nmos) [nmos_group ${top}_nmos]
    set trial(mirror) [mirror_group ${top}_mirror_trial]
    set trial(pullup) [pullup_group ${top}_pullup_trial]
    set sizes [list [group_size $groups(res)] [group_size $groups(cap)] \
        [group_size $groups(nmos)] [group_size $trial(mirror)] [group_size $trial(pullup)]]
    lassign [floorplan $sizes] places east north
    set groups(mirror) [mirror_group ${top}_mirror $east]
    set groups(pullup) [pullup_group ${top}_pullup $north]

    set order [dict create]
    foreach name {res cap nmos mirror pullup} {
        dict set order $name $groups($name)
    }

    # SU is labelled too, because ctat_dc probes it
    assemble $parts $order $places {mirror pullup} res pullup {IOUT PGC RCT SD CG SU}

    # Areas for the sizing model
    set gates [expr {(3 * $ctat_p_m + $ctat_pd_m) * $ctat_p_w * $ctat_p_l \
        + 4 * $ctat_cs_w * $ctat_cs_l + (1 + $ctat_su_det_m) * $ctat_s_w * $ctat_s_l \
        + $ctat_su_w * $ctat_su_l + 8 * $ctat_pu_w * $ctat_pu_l}]
    set dummies [expr {2 * $ctat_p_w * $ctat_p_l + 4 * $ctat_cs_w * $ctat_cs_l \
        + 2 * $ctat_s_w * $ctat_s_l + 8 * $ctat_pu_w * $ctat_pu_l}]
    set bodies [expr {$ctat_rc_n * $ctat_r_w * $ctat_r_l}]
    set capacitor [expr {$ctat_c_m * $ctat_c_w * $ctat_c_l}]
    puts [format "%s: gates %.1f um2, dummy gates %.1f um2, resistor bodies %.1f um2, capacitor %.1f um2" \
        $top $gates $dummies $bodies $capacitor]
}

if {[catch {
    source [file join $here .. lib.tcl]
    source design/iref/sizing.tcl
    draw
    write_gds $top $parts $gds_path
} message]} {
    puts stderr "$top: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

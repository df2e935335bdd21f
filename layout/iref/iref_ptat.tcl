# Magic generator for the layout of iref_ptat; run it from the repository root.

set top iref_ptat
set parts ${top}_parts
set gds_path build/gds/$top.gds
set here [file dirname [info script]]

# Groups

# PTAT pair in one row, MN1 amid the MN2 units and MND next to the end
# dummies. The MN2C units and MN6C stand beyond the east dummy or, with split,
# in a row of their own above. Tracks run over the channels, and the VSS
# sources drop to the ring.
proc pair_group {cell split} {
    global units rule ptat_k ptat_su_det_m ptat_nc_m
    group_begin $cell
    set unit $units(n)
    set slots [list [list $unit 1 w VSS VSS VSS]]
    for {set i 0} {$i < ($ptat_su_det_m + 1) / 2} {incr i} {
        lappend slots [list $unit 1 w SU NG VSS]
    }
    for {set i 0} {$i < $ptat_k / 2} {incr i} {
        lappend slots [list $unit 1 w N2 NG RPT]
    }
    lappend slots [list $unit 1 e NG NG VSS]
    for {set i 0} {$i < $ptat_k - $ptat_k / 2} {incr i} {
        lappend slots [list $unit 1 e N2 NG RPT]
    }
    for {set i 0} {$i < $ptat_su_det_m / 2} {incr i} {
        lappend slots [list $unit 1 e SU NG VSS]
    }
    lappend slots [list $unit 1 e VSS VSS VSS]
    set pair [row $slots 0 0]
    set centre [dict get [lindex $pair 0] y]

    set nets [expr {$split ? {RPT NG N2 SU} : {RPT NG N2 VCN PG SU X6 VCP}}]
    set tracks [dict create]
    foreach net $nets y [track_heights $centre [llength $nets]] {
        dict set tracks $net $y
    }

    set cascodes {}
    set side [unit_side $units(nc)]
    foreach nets [concat [lrepeat $ptat_nc_m {PG VCN N2}] {{VCP VCN X6}}] {
        lappend cascodes [list $units(nc) 1 $side {*}$nets]
    }
    if {$split} {
        set y_floor [expr {[lindex [columns_box $pair] 3] + $rule(row_gap)}]
        lassign [upright_row $cascodes 0 $y_floor] upper upper_tracks
    } else {
        set edge [lindex [columns_box $pair] 2]
        lassign [unit_core $units(nc) $side] x1 - x2
        set upper {}
        foreach slot $cascodes {
            lassign $slot - - - top gate bottom
            set x [expr {$edge + $rule(gap) - $x1}]
            set y [aside_y $units(nc) $side $centre $tracks $top $gate $bottom]
            lappend upper [column $units(nc) 1 $x $y $side $top $gate $bottom]
            set edge [expr {$x + $x2}]
        }
        set upper_tracks $tracks
    }

    set box [union [columns_box [concat $pair $upper]] [track_band $pair $tracks]]
    set outer [enclose nmos $box]
    set rails [dict create VSS [side_y $outer bottom]]
    foreach col $pair {
        wire $col $tracks $rails
    }
    foreach col $upper {
        wire $col $upper_tracks
    }
    lassign [inner_x $outer] x1 x2
    set row_tracks [list $tracks]
    if {$split} {
        lappend row_tracks $upper_tracks
    }
    foreach tracks $row_tracks {
        dict for {net y} $tracks {
            track $net $y $x1 $x2
        }
    }
    group_end $cell $outer
}

# PMOS mirror of MP3, MP4 and MP7 (ptat_p_m units each) and MP5 in a
# common-centroid array of rows, with a dummy at each end of every row. The
# cascodes are shared out over the rows, each beyond the east dummy on its
# row's tracks, or with split stand in a row of their own on top. The ring is
# drawn wider by east.
proc mirror_group {cell rows split {east 0}} {
    global units rule geo ptat_p_m
    set unit $units(p)
    set order [centroid_order [dict create P3 $ptat_p_m PG $ptat_p_m P5 1 P7 $ptat_p_m]]
    set lengths [fold_lengths [llength $order] $rows]
    if {$lengths eq ""} {
        error "the mirror does not fold into $rows rows"
    }
    set cascodes {{P3 NG} {P5 VCN} {P7 IOUT}}
    set longest [tcl::mathfunc::max {*}$lengths]
    set step [expr {[column_width $unit] + $rule(gap)}]
    set room [expr {$geo($unit,sd) - 0.46}]
    set side [unit_side $units(pc)]
    lassign [unit_core $units(pc) $side] cx1 - cx2

    group_begin $cell
    set columns {}
    set row_tracks {}
    set y_floor 0
    set first 0
    for {set r 0} {$r < $rows} {incr r} {
        set count [lindex $lengths $r]
        set nets [lrange $order $first [expr {$first + $count - 1}]]
        incr first $count
        set slots [list [list $unit 1 w VDD VDD VDD]]
        set i 0
        foreach net $nets {
            lappend slots [list $unit 1 [expr {$i < $count / 2 ? "w" : "e"}] $net PG VDD]
            incr i
        }
        lappend slots [list $unit 1 e VDD VDD VDD]
        set mirror [row $slots [expr {($longest - $count) / 2.0 * $step}] $y_floor]

        set mine {}
        for {set i $r} {!$split && $i < [llength $cascodes]} {incr i $rows} {
            lappend mine [lindex $cascodes $i]
        }
        set names [concat VDD [lmap pair $mine {lindex $pair 1}] PG]
        if {$mine ne ""} {
            lappend names VCP
        }
        foreach net {P3 P5 P7} {
            if {$net in $nets || $net in [lmap pair $mine {lindex $pair 0}]} {
                lappend names $net
            }
        }
        set centre [dict get [lindex $mirror 0] y]
        set tracks [dict create]
        foreach net $names y [track_heights $centre [llength $names]] {
            if {abs($y - $centre) > $room + 1e-6} {
                error "[llength $names] tracks do not fit over the mirror units"
            }
            dict set tracks $net $y
        }

        set edge [lindex [columns_box $mirror] 2]
        set row_columns $mirror
        foreach pair $mine {
            lassign $pair source drain
            set x [expr {$edge + $rule(gap) - $cx1}]
            set y [aside_y $units(pc) $side $centre $tracks $source VCP $drain]
            lappend row_columns [column $units(pc) 1 $x $y $side $source VCP $drain]
            set edge [expr {$x + $cx2}]
        }
        foreach col $row_columns {
            wire $col $tracks
        }
        lappend columns {*}$row_columns
        lappend row_tracks $tracks
        set y_floor [expr {[lindex [columns_box $row_columns] 3] + $rule(row_gap)}]
    }
    if {$split} {
        set slots [lmap pair $cascodes {list $units(pc) 1 $side [lindex $pair 0] VCP [lindex $pair 1]}]
        lassign [upright_row $slots 0 $y_floor] upper tracks
        foreach col $upper {
            wire $col $tracks
        }
        lappend columns {*}$upper
        lappend row_tracks $tracks
    }

    set outer [enclose pmos [columns_box $columns] $east]
    lassign [inner_x $outer] x1 x2
    foreach tracks $row_tracks {
        dict for {net y} $tracks {
            if {$net eq "VDD"} {
                rail $y $outer
            } else {
                track $net $y $x1 $x2
            }
        }
    }
    group_end $cell $outer
}

# NMOS stacks in one ring, a dummy column at each end: MN5A-D (diode) on RPT,
# MN6A-F on VSS with their gates on NG, MS1A-D and MS2A-D
proc nmos_stack_group {cell} {
    global units fold_height
    set b $units(b)
    set su $units(su)
    set slots [list [list $b 4 w VSS VSS VSS]]
    lappend slots {*}[stack $b 4 $fold_height RPT VCN VCN N5]
    lappend slots {*}[stack $units(n) 5 $fold_height VSS NG X6 N6]
    lappend slots {*}[stack $su 4 $fold_height VSS SU PG T1]
    lappend slots {*}[stack $su 4 $fold_height VSS SU VCP T2]
    lappend slots [list $su 4 e VSS VSS VSS]
    stack_group $cell nmos VSS $slots {N5 N6 T1 T2}
}

# PMOS stacks in one ring, a dummy column at each end: MP6A-D (diode) and the
# pull-up MPS1-8
proc pmos_stack_group {cell} {
    global units fold_height
    set pb $units(pb)
    set pu $units(pu)
    set slots [list [list $pb 4 w VDD VDD VDD]]
    lappend slots {*}[stack $pb 4 $fold_height VDD VCP VCP P6]
    lappend slots {*}[stack $pu 8 $fold_height VDD VCN SU S]
    lappend slots [list $pu 4 e VDD VDD VDD]
    stack_group $cell pmos VDD $slots {P6 S}
}

# Floorplan

# Left to right: R_P, the NMOS stacks, the pair under the mirror, the PMOS
# stacks. Rings of one kind share their sides, which joins VSS and VDD in the
# rings. The NWell keeps its spacing from the NMOS rings.
proc floorplan {sizes} {
    global rule
    lassign $sizes res nstack pair mirror pstack
    set w $rule(ring)
    set apart [expr {$rule(well) + $rule(well_gap)}]
    lassign $res res_w res_h
    lassign $nstack nstack_w nstack_h
    lassign $pair pair_w pair_h
    lassign $mirror mirror_w mirror_h
    lassign $pstack pstack_w pstack_h

    set places [dict create res {0 0}]
    set x [expr {$res_w - $w}]
    dict set places nstack [list $x 0]
    set x_pair [expr {$x + $nstack_w - $w}]
    dict set places pair [list $x_pair 0]
    set x_mirror [expr {$x + $nstack_w + $apart}]
    set y_mirror [expr {$pair_h + $apart}]
    dict set places mirror [list $x_mirror $y_mirror]
    set x_pstack [expr {max($x_pair + $pair_w + $apart, $x_mirror + $mirror_w - $w)}]
    dict set places pstack [list $x_pstack 0]
    if {$y_mirror > $pstack_h - 2 * $w} {
        error "the mirror ring does not meet the PMOS stack ring"
    }

    set east [expr {$x_pstack + $w - $x_mirror - $mirror_w}]
    set width [expr {$x_pstack + $pstack_w + $rule(well)}]
    set height [expr {max($res_h, $nstack_h, $y_mirror + $mirror_h + $rule(well), $pstack_h + $rule(well)) + $rule(well)}]
    list $places $east [expr {$width * $height}]
}

# Top level

proc draw {} {
    global top parts rule units fold_height
    foreach name [info globals ptat_*] {
        global $name
    }

    set units(n) [unit ptat nmos $ptat_n_w $ptat_n_l]
    set units(nc) [unit ptat nmos $ptat_nc_w $ptat_nc_l]
    set units(b) [unit ptat nmos $ptat_b_w $ptat_b_l]
    set units(su) [unit ptat nmos $ptat_su_w $ptat_su_l]
    set units(p) [unit ptat pmos $ptat_p_w $ptat_p_l]
    set units(pc) [unit ptat pmos $ptat_pc_w $ptat_pc_l]
    set units(pb) [unit ptat pmos $ptat_pb_w $ptat_pb_l]
    set units(pu) [unit ptat pmos $ptat_pu_w $ptat_pu_l]
    set units(rp) [segment ptat $ptat_r_w $ptat_r_l]

    # Stacks taller than the four-unit ones fold into two columns
    set fold_height 0
    foreach name {b su pb pu} {
        set fold_height [expr {max($fold_height, [stack_height $units($name) 4])}]
    }

    set groups(res) [resistor_group ${top}_res $units(rp) $ptat_rp_n RPT]
    set groups(nstack) [nmos_stack_group ${top}_nstack]
    set groups(pstack) [pmos_stack_group ${top}_pstack]

    # Mirror rows, and cascodes beside or over the units, giving the smallest cell
    set splits [dict create pair 0 mirror 0]
    foreach name {pair mirror} unit [list $units(nc) $units(pc)] {
        if {[unit_side $unit] eq "u"} {
            dict set splits $name {0 1}
        }
    }
    foreach split [dict get $splits pair] {
        set pairs($split) [pair_group ${top}_pair$split $split]
    }
    set best {}
    set count [expr {3 * $ptat_p_m + 1}]
    for {set rows 1} {$rows <= 5} {incr rows} {
        if {[fold_lengths $count $rows] eq ""} {
            continue
        }
        foreach mirror_split [dict get $splits mirror] {
            set trial [mirror_group ${top}_mirror$rows$mirror_split $rows $mirror_split]
            foreach pair_split [dict get $splits pair] {
                set sizes [list [group_size $groups(res)] [group_size $groups(nstack)] \
                    [group_size $pairs($pair_split)] [group_size $trial] [group_size $groups(pstack)]]
                lassign [floorplan $sizes] places east area
                if {$best eq "" || $area < [lindex $best 0]} {
                    set best [list $area $rows $mirror_split $pair_split $sizes]
                }
            }
        }
    }
    lassign $best - rows mirror_split pair_split sizes
    lassign [floorplan $sizes] places east
    set groups(pair) $pairs($pair_split)
    set groups(mirror) [mirror_group ${top}_mirror $rows $mirror_split $east]
    set where {beside over}
    puts "$top: mirror in $rows rows, cascodes [lindex $where $pair_split] the pair\
        and [lindex $where $mirror_split] the mirror units"

    set order [dict create]
    foreach name {res nstack pair mirror pstack} {
        dict set order $name $groups($name)
    }

    # the internal nets that the benches probe are labelled too
    assemble $parts $order $places {mirror pstack} res pstack {IOUT PG VCP VCN RPT SU NG N2 X6}

    # Areas for the sizing model
    set gates [expr {($ptat_k + 1 + $ptat_su_det_m + 5) * $ptat_n_w * $ptat_n_l \
        + ($ptat_nc_m + 1) * $ptat_nc_w * $ptat_nc_l \
        + (3 * $ptat_p_m + 1) * $ptat_p_w * $ptat_p_l + 3 * $ptat_pc_w * $ptat_pc_l \
        + 4 * $ptat_b_w * $ptat_b_l + 4 * $ptat_pb_w * $ptat_pb_l \
        + 8 * $ptat_pu_w * $ptat_pu_l + 8 * $ptat_su_w * $ptat_su_l}]
    set dummies [expr {2 * $ptat_n_w * $ptat_n_l + 2 * $rows * $ptat_p_w * $ptat_p_l \
        + 4 * $ptat_b_w * $ptat_b_l + 4 * $ptat_su_w * $ptat_su_l \
        + 4 * $ptat_pb_w * $ptat_pb_l + 4 * $ptat_pu_w * $ptat_pu_l}]
    set bodies [expr {$ptat_rp_n * $ptat_r_w * $ptat_r_l}]
    puts [format "%s: gates %.1f um2, dummy gates %.1f um2, resistor bodies %.1f um2" $top $gates $dummies $bodies]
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

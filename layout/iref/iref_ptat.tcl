# Layout of iref_ptat, the self-biased PTAT loop, drawn with the kit's Magic generators.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/iref/iref_ptat.tcl

set top iref_ptat
set gds_path build/gds/$top.gds

# Drawing rules of this cell, in um
array set rule {
    gap      0.30
    clear    0.50
    ring     0.60
    ring_m1  0.36
    ring_cut 0.30
    track    0.28
    pitch    0.50
    spine    0.30
    column   0.60
    channel  0.60
    well     0.50
    well_gap 1.50
    res_gap  0.48
    res_clear 0.80
}

proc um {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {type x1 y1 x2 y2} {
    set xa [um [expr {min($x1, $x2)}]]
    set xb [um [expr {max($x1, $x2)}]]
    set ya [um [expr {min($y1, $y2)}]]
    set yb [um [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $type
}

# Via1 with its Metal1 running along dir (h or v) and its Metal2 along x
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.14}] [expr {$x + 0.15}] [expr {$y + 0.14}]
}

proc m2_track {y x1 x2} {
    set half [expr {$::rule(track) / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc tag {value} {
    string map {. p} [um $value]
}

# Bounding box of some paint in the loaded cell, empty when there is none
proc extent {types} {
    select top cell
    select clear
    select area $types
    set found [select bbox]
    select clear
    lassign $found x1 y1 x2 y2
    if {$x2 - $x1 <= 0.005 && $y2 - $y1 <= 0.005} {
        return {}
    }
    return $found
}

proc union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

# Units

# One MOS unit from the kit generator: single finger, top gate contact only,
# no guard ring and no vias, so that rows, rings and tracks are ours.
proc unit {kind w l} {
    global geo
    set name ptat_${kind}_[tag $w]_[tag $l]
    if {[info exists geo($name,kind)]} {
        return $name
    }
    set device sg13_lv_$kind
    set asked [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    set params [dict merge [sg13g2::${device}_defaults] $asked]
    set params [sg13g2::${device}_check $params]
    foreach key {w l} {
        if {abs([dict get $params $key] - [dict get $asked $key]) > 1e-6} {
            error "$device refuses $key=[dict get $asked $key]"
        }
    }

    load $name -silent
    box values 0 0 0 0
    sg13g2::${device}_draw $params

    set gate [extent ${kind}fet]
    set cuts [extent [string index $kind 0]dc]
    set pad [extent pc]
    if {$gate eq "" || $cuts eq "" || $pad eq ""} {
        error "$device w=$w l=$l came out without gate or contacts"
    }
    set core {}
    foreach types [list [string index $kind 0]diff poly pc m1 ${kind}fet] {
        set core [union $core [extent $types]]
    }

    set rules $sg13g2::ruleset
    set cut [dict get $rules contact_size]
    set over [dict get $rules metal_surround]
    lassign $gate gx1 gy1 gx2 gy2
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set gy [expr {($gy1 + $gy2) / 2.0}]
    lassign $cuts cx1 cy1 cx2 cy2
    lassign $pad px1 py1 px2 py2
    lassign $core kx1 ky1 kx2 ky2

    set geo($name,kind) $kind
    set geo($name,w) $w
    set geo($name,l) $l
    set geo($name,gx) $gx
    set geo($name,gy) $gy
    set geo($name,sd) [expr {$cx2 - $gx - $cut / 2.0}]
    set geo($name,strip) [expr {$cut / 2.0 + $over}]
    set geo($name,sy1) [expr {$cy1 - $gy}]
    set geo($name,sy2) [expr {$cy2 - $gy}]
    set geo($name,pady) [expr {($py1 + $py2) / 2.0 - $gy}]
    set geo($name,padx) [expr {($px2 - $px1) / 2.0 + $over}]
    set geo($name,pad_half) [expr {($py2 - $py1) / 2.0}]
    set geo($name,core) [list [expr {$kx1 - $gx}] [expr {$ky1 - $gy}] [expr {$kx2 - $gx}] [expr {$ky2 - $gy}]]
    return $name
}

# One straight rppd segment; bar 0 keeps square end contacts (CntB.h1)
proc segment {w l} {
    global geo
    set name ptat_rppd_[tag $w]_[tag $l]
    if {[info exists geo($name,l)]} {
        return $name
    }
    set asked [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0 snake 0]
    set params [dict merge [sg13g2::rppd_defaults] $asked]
    set params [sg13g2::rppd_check $params]
    foreach key {w l} {
        if {abs([dict get $params $key] - [dict get $asked $key]) > 1e-6} {
            error "rppd refuses $key=[dict get $asked $key]"
        }
    }

    load $name -silent
    box values 0 0 0 0
    sg13g2::rppd_draw $params

    set body [extent pres]
    set ends [extent pc]
    set core [extent pres,poly,pc,m1]
    if {$body eq "" || $ends eq ""} {
        error "rppd w=$w l=$l came out without body or contacts"
    }
    lassign $body bx1 by1 bx2 by2
    lassign $ends ex1 ey1 ex2 ey2
    set cut [dict get $sg13g2::ruleset contact_size]
    set geo($name,l) $l
    set geo($name,cx) [expr {($bx1 + $bx2) / 2.0}]
    set geo($name,cy) [expr {($by1 + $by2) / 2.0}]
    set geo($name,end) [expr {$ey2 - $geo($name,cy) - $cut / 2.0}]
    set geo($name,end_half) [expr {($ex2 - $ex1) / 2.0 + [dict get $sg13g2::ruleset metal_surround]}]
    lassign $core kx1 ky1 kx2 ky2
    set geo($name,core) [list [expr {$kx1 - $geo($name,cx)}] [expr {$ky1 - $geo($name,cy)}] \
        [expr {$kx2 - $geo($name,cx)}] [expr {$ky2 - $geo($name,cy)}]]
    return $name
}

# Placement

# A device is a dict: unit, gate centre x y, flip (drain to the east), nets d g s
proc place {unit x y flip d g s} {
    global geo top
    load $top -silent
    box values 0 0 0 0
    set orient [expr {$flip ? {h} : {}}]
    getcell $unit {*}$orient child $geo($unit,gx)um $geo($unit,gy)um parent [um $x]um [um $y]um
    dict create unit $unit x $x y $y flip $flip d $d g $g s $s
}

proc core_of {unit flip} {
    lassign $::geo($unit,core) x1 y1 x2 y2
    if {$flip} {
        return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Strip centre x of a device terminal (d or s)
proc strip_x {dev which} {
    set sd $::geo([dict get $dev unit],sd)
    set west [expr {[dict get $dev flip] ? "s" : "d"}]
    if {$which eq $west} {
        return [expr {[dict get $dev x] - $sd}]
    }
    return [expr {[dict get $dev x] + $sd}]
}

proc pad_y {dev} {
    expr {[dict get $dev y] + $::geo([dict get $dev unit],pady)}
}

# Lowest and highest Via1 heights on a unit's strips, clear of the gate track
proc via_span {unit} {
    global geo rule
    set low [expr {$geo($unit,sy1) + 0.15}]
    set high [expr {min($geo($unit,sy2) - 0.15, $geo($unit,pady) - $rule(pitch))}]
    list $low $high
}

# Row of slots {unit flip d g s}, left to right from x0, gates on height y
proc row {slots x0 y} {
    global rule
    set devices {}
    set right $x0
    foreach slot $slots {
        lassign $slot unit flip d g s
        lassign [core_of $unit $flip] x1
        if {$devices eq {}} {
            set x [expr {$x0 - $x1}]
        } else {
            set x [expr {$right + $rule(gap) - $x1}]
        }
        lassign [core_of $unit $flip] x1 y1 x2 y2
        set right [expr {$x + $x2}]
        lappend devices [place $unit $x $y $flip $d $g $s]
    }
    return $devices
}

proc row_box {devices} {
    set box {}
    foreach dev $devices {
        lassign [core_of [dict get $dev unit] [dict get $dev flip]] x1 y1 x2 y2
        set x [dict get $dev x]
        set y [dict get $dev y]
        set box [union $box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
    }
    return $box
}

# Wiring

# Tracks that end in the channel, as {net y x_from}
set channel_tracks {}
set stubs {}

proc track_right {net y x_from} {
    lappend ::channel_tracks [list $net $y $x_from]
}

# Via every device terminal on net onto the track at height y; returns the via x values
proc tap_track {devices net y} {
    set xs {}
    foreach dev $devices {
        foreach which {d s} {
            if {[dict get $dev $which] eq $net} {
                set x [strip_x $dev $which]
                via1 $x $y v
                lappend xs $x
            }
        }
    }
    return $xs
}

proc gate_track {devices net} {
    set xs {}
    foreach dev $devices {
        if {[dict get $dev g] eq $net} {
            set x [dict get $dev x]
            via1 $x [pad_y $dev] h
            lappend xs $x
            set y [pad_y $dev]
        }
    }
    track_right $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
}

proc signal_tracks {devices nets heights} {
    foreach net $nets y $heights {
        set xs [tap_track $devices $net $y]
        if {$xs eq {}} {
            error "no terminal of $net in its row"
        }
        track_right $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    }
}

# Metal2 rail from the ring's west side to the last terminal on net
proc rail_track {devices net y ring_x} {
    set xs [tap_track $devices $net $y]
    via1 $ring_x $y v
    m2_track $y [expr {$ring_x - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# Dummy: drain, gate and source joined in Metal1 across the top of the unit
proc tie_dummy {dev} {
    global geo
    set unit [dict get $dev unit]
    set half $geo($unit,strip)
    set west [expr {[dict get $dev x] - $geo($unit,sd) - $half}]
    set east [expr {[dict get $dev x] + $geo($unit,sd) + $half}]
    set y [dict get $dev y]
    set top [expr {$y + $geo($unit,pady) + $geo($unit,pad_half)}]
    set bottom [expr {$y + $geo($unit,sy2) - 0.3}]
    rect m1 $west $bottom $east $top
}

# Drain tied to its own gate contact (a diode with no track of its own)
proc tie_drain_gate {dev} {
    global geo
    set unit [dict get $dev unit]
    set half $geo($unit,strip)
    set x [strip_x $dev d]
    set y [dict get $dev y]
    set top [expr {$y + $geo($unit,pady) + $geo($unit,pad_half)}]
    set bottom [expr {$y + $geo($unit,sy2) - 0.2}]
    set pad_end [expr {[dict get $dev x] + ($x > [dict get $dev x] ? 1 : -1) * ($geo($unit,padx) - 0.3)}]
    rect m1 $pad_end $bottom [expr {$x + ($x > [dict get $dev x] ? $half : -$half)}] $top
}

# Source strip to the ring's west side in Metal1
proc stub_west {dev which ring_x} {
    global geo rule
    set x [strip_x $dev $which]
    set y [dict get $dev y]
    set half 0.13
    rect m1 [expr {$ring_x - $rule(ring_m1) / 2.0}] [expr {$y - $half}] $x [expr {$y + $half}]
}

# Rings

# Closed tap ring whose active has the inner edge x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    global rule
    if {$kind eq "nmos"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set w $rule(ring)
    set X1 [expr {$x1 - $w}]
    set Y1 [expr {$y1 - $w}]
    set X2 [expr {$x2 + $w}]
    set Y2 [expr {$y2 + $w}]
    rect $diff $X1 $Y1 $X2 $y1
    rect $diff $X1 $y2 $X2 $Y2
    rect $diff $X1 $y1 $x1 $y2
    rect $diff $x2 $y1 $X2 $y2

    set cx1 [expr {$x1 - $w / 2.0}]
    set cy1 [expr {$y1 - $w / 2.0}]
    set cx2 [expr {$x2 + $w / 2.0}]
    set cy2 [expr {$y2 + $w / 2.0}]
    set c 0.08
    set inset $rule(ring_cut)
    foreach cy [list $cy1 $cy2] {
        rect $cont [expr {$cx1 + $inset}] [expr {$cy - $c}] [expr {$cx2 - $inset}] [expr {$cy + $c}]
    }
    foreach cx [list $cx1 $cx2] {
        rect $cont [expr {$cx - $c}] [expr {$cy1 + $inset}] [expr {$cx + $c}] [expr {$cy2 - $inset}]
    }

    set m [expr {$rule(ring_m1) / 2.0}]
    foreach cy [list $cy1 $cy2] {
        rect m1 [expr {$cx1 - $m}] [expr {$cy - $m}] [expr {$cx2 + $m}] [expr {$cy + $m}]
    }
    foreach cx [list $cx1 $cx2] {
        rect m1 [expr {$cx - $m}] [expr {$cy1 - $m}] [expr {$cx + $m}] [expr {$cy2 + $m}]
    }
    return [list $X1 $Y1 $X2 $Y2]
}

# Band: a row group inside its own ring, stacked on the band below.
# The ring's inner box is the core of everything drawn, plus the clearance.
proc band_ring {kind core} {
    global rule band_right
    lassign $core x1 y1 x2 y2
    set c $rule(clear)
    set outer [ring $kind [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
    set band_right [expr {max($band_right, [lindex $outer 2])}]
    return $outer
}

# Gate height of a row whose core must start at y_floor
proc row_height {units y_floor} {
    set low 1e9
    foreach unit $units {
        set low [expr {min($low, [lindex $::geo($unit,core) 1])}]
    }
    expr {$y_floor - $low}
}

proc check_heights {unit heights} {
    lassign [via_span $unit] low high
    foreach y $heights {
        if {$y < $low - 1e-6 || $y > $high + 1e-6} {
            error "track at [um $y] leaves the strips of $unit ([um $low] to [um $high])"
        }
    }
}

proc spread {first count} {
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heights [expr {$first + $i * $::rule(pitch)}]
    }
    return $heights
}

proc draw {} {
    global top rule geo channel_tracks band_right
    foreach var [info globals ptat_*] {
        global $var
    }

    set n_unit [unit nmos $ptat_n_w $ptat_n_l]
    set nc_unit [unit nmos $ptat_nc_w $ptat_nc_l]
    set su_unit [unit nmos $ptat_su_w $ptat_su_l]
    set p_unit [unit pmos $ptat_p_w $ptat_p_l]
    set pc_unit [unit pmos $ptat_pc_w $ptat_pc_l]
    set pb_unit [unit pmos $ptat_pb_w $ptat_pb_l]
    set pu_unit [unit pmos $ptat_pu_w $ptat_pu_l]
    set rp_unit [segment $ptat_r_w $ptat_rp_l]
    set rx_unit [segment $ptat_r_w $ptat_rx_l]

    load $top -silent
    box values 0 0 0 0
    set band_right 0
    set w $rule(ring)
    set c $rule(clear)
    set x0 [expr {$w + $c}]
    set ring_x [expr {$w / 2.0}]

    # NMOS pair: dummies, then K units of MN2 around MN1

    set half [expr {$ptat_k / 2}]
    set slots [list [list $n_unit 0 VSS VSS VSS]]
    for {set i 0} {$i < $half} {incr i} {
        lappend slots [list $n_unit 0 N2 NG RPT]
    }
    lappend slots [list $n_unit 0 NG NG VSS]
    for {set i $half} {$i < $ptat_k} {incr i} {
        lappend slots [list $n_unit 1 N2 NG RPT]
    }
    lappend slots [list $n_unit 1 VSS VSS VSS]

    set y [row_height [list $n_unit] [expr {$w + $c}]]
    set pair [row $slots $x0 $y]
    foreach dev [list [lindex $pair 0] [lindex $pair end]] {
        tie_dummy $dev
    }
    lassign [via_span $n_unit] low
    set heights [spread [expr {$y + $low}] 4]
    check_heights $n_unit [lmap h $heights {expr {$h - $y}}]
    lassign $heights rpt_y vss_y ng_y n2_y
    signal_tracks $pair {RPT NG N2} [list $rpt_y $ng_y $n2_y]
    rail_track $pair VSS $vss_y $ring_x
    foreach dev [list [lindex $pair 0] [lindex $pair end]] {
        via1 [strip_x $dev d] $vss_y v
        via1 [strip_x $dev s] $vss_y v
    }
    gate_track [lrange $pair 1 end-1] NG
    set outer [band_ring nmos [row_box $pair]]
    set nmos_bottom [lindex $outer 1]
    set y_floor [expr {[lindex $outer 3] + $c}]

    # Start-up detector and loop copy: MS1, then MND units around MN6B

    set half [expr {$ptat_su_det_m / 2}]
    set slots [list [list $n_unit 0 VSS VSS VSS]]
    for {set i 0} {$i < $half} {incr i} {
        lappend slots [list $n_unit 0 SU NG VSS]
    }
    lappend slots [list $n_unit 0 X6 NG VSS]
    for {set i $half} {$i < $ptat_su_det_m} {incr i} {
        lappend slots [list $n_unit 1 SU NG VSS]
    }
    lappend slots [list $n_unit 1 VSS VSS VSS]

    # MS1 gate contact sits on the SU track, its drain drops to a PG track below.
    lassign [via_span $n_unit] low
    set y [row_height [list $n_unit] $y_floor]
    set su_y [expr {$y + $low}]
    set pg_y [expr {$su_y - 2 * $rule(pitch)}]
    set ms_y [expr {$su_y - $geo($su_unit,pady)}]
    set ms_low [expr {min($ms_y + [lindex $geo($su_unit,core) 1], $pg_y - 0.15)}]
    if {$ms_low < $y_floor} {
        set lift [expr {$y_floor - $ms_low}]
        set y [expr {$y + $lift}]
        set su_y [expr {$su_y + $lift}]
        set pg_y [expr {$pg_y + $lift}]
        set ms_y [expr {$ms_y + $lift}]
    }
    set ms1 [place $su_unit [expr {$x0 - [lindex [core_of $su_unit 1] 0]}] $ms_y 1 PG SU VSS]
    lassign [row_box [list $ms1]] - - ms_right
    set detector [row $slots [expr {$ms_right + 2 * $rule(gap)}] $y]
    foreach dev [list [lindex $detector 0] [lindex $detector end]] {
        tie_dummy $dev
    }
    set vss_y [expr {$su_y + $rule(pitch)}]
    set x6_y [expr {$su_y + 2 * $rule(pitch)}]
    check_heights $n_unit [list [expr {$su_y - $y}] [expr {$x6_y - $y}]]

    set xs [tap_track $detector SU $su_y]
    set ms_gate [expr {[dict get $ms1 x]}]
    via1 $ms_gate $su_y h
    track_right SU $su_y [expr {$ms_gate - 0.15}]
    signal_tracks $detector {X6} [list $x6_y]
    rail_track $detector VSS $vss_y $ring_x
    foreach dev [list [lindex $detector 0] [lindex $detector end]] {
        via1 [strip_x $dev d] $vss_y v
        via1 [strip_x $dev s] $vss_y v
    }
    gate_track [lrange $detector 1 end-1] NG

    set drain_x [strip_x $ms1 d]
    set strip $geo($su_unit,strip)
    rect m1 [expr {$drain_x - $strip}] [expr {$pg_y - 0.15}] [expr {$drain_x + $strip}] [expr {$ms_y + $geo($su_unit,sy2)}]
    via1 $drain_x $pg_y v
    track_right PG $pg_y [expr {$drain_x - 0.15}]
    stub_west $ms1 s $ring_x

    set core [row_box [concat [list $ms1] $detector]]
    set core [union $core [list $x0 [expr {$pg_y - 0.15}] $x0 [expr {$pg_y + 0.15}]]]
    set outer [band_ring nmos [list [lindex $core 0] [expr {$y_floor - $c}] [lindex $core 2] [lindex $core 3]]]
    set y_floor [expr {[lindex $outer 3] + $c}]

    # NMOS cascodes: MN2C units around MN5 and MN6

    set half [expr {$ptat_nc_m / 2}]
    set slots {}
    for {set i 0} {$i < $half} {incr i} {
        lappend slots [list $nc_unit 0 PG VCN N2]
    }
    lappend slots [list $nc_unit 0 VCN VCN X5]
    lappend slots [list $nc_unit 1 VCP VCN X6]
    for {set i $half} {$i < $ptat_nc_m} {incr i} {
        lappend slots [list $nc_unit 1 PG VCN N2]
    }
    set y [row_height [list $nc_unit] $y_floor]
    set cascodes [row $slots $x0 $y]
    lassign [via_span $nc_unit] low high
    set nets {N2 PG VCN X5 VCP X6}
    set first [expr {$y + ($low + $high) / 2.0 - ([llength $nets] - 1) * $rule(pitch) / 2.0}]
    set heights [spread $first [llength $nets]]
    check_heights $nc_unit [lmap h $heights {expr {$h - $y}}]
    signal_tracks $cascodes $nets $heights
    gate_track $cascodes VCN
    set outer [band_ring nmos [row_box $cascodes]]
    set nmos_top [lindex $outer 3]

    # PMOS cascodes with the MP6 diode at the west end

    set well_bottom [expr {$nmos_top + $rule(well_gap)}]
    set y_floor [expr {$well_bottom + $rule(well) + $w + $c}]
    set slots [list \
        [list $pc_unit 0 NG VCP P3] \
        [list $pc_unit 0 VCN VCP P5] \
        [list $pc_unit 0 IOUT VCP P7]]
    set y [row_height [list $pc_unit] $y_floor]
    set gate_y [expr {$y + $geo($pc_unit,pady)}]
    set mp6_y [expr {$gate_y - $geo($pb_unit,pady)}]
    set mp6 [place $pb_unit [expr {$x0 - [lindex [core_of $pb_unit 1] 0]}] $mp6_y 1 VCP VCP VDD]
    lassign [row_box [list $mp6]] - - mp6_right
    set pcasc [row $slots [expr {$mp6_right + 2 * $rule(gap)}] $y]
    lassign [via_span $pc_unit] low high
    set nets {P3 P5 P7 NG VCN IOUT}
    set first [expr {$y + ($low + $high) / 2.0 - ([llength $nets] - 1) * $rule(pitch) / 2.0}]
    set heights [spread $first [llength $nets]]
    check_heights $pc_unit [lmap h $heights {expr {$h - $y}}]
    signal_tracks $pcasc $nets $heights
    tie_drain_gate $mp6
    stub_west $mp6 s $ring_x
    gate_track [concat [list $mp6] $pcasc] VCP
    set core [row_box [concat [list $mp6] $pcasc]]
    set outer [band_ring pmos $core]
    set pmos_bottom [lindex $outer 1]
    set y_floor [expr {[lindex $outer 3] + $c}]

    # PMOS mirror: MP3, MP4, MP5, MP7 interleaved, dummies at both ends

    set order {}
    for {set i 0} {$i < $ptat_p_m} {incr i} {
        if {$i % 2 == 0} {
            lappend order P3 PG P5 P7
        } else {
            lappend order P7 P5 PG P3
        }
    }
    set slots [list [list $p_unit 0 VDD VDD VDD]]
    set middle [expr {[llength $order] / 2}]
    foreach net $order i [lsort -integer [lrange [lsearch -all $order *] 0 end]] {
        lappend slots [list $p_unit [expr {$i >= $middle}] $net PG VDD]
    }
    lappend slots [list $p_unit 1 VDD VDD VDD]
    set y [row_height [list $p_unit] $y_floor]
    set mirror [row $slots $x0 $y]
    foreach dev [list [lindex $mirror 0] [lindex $mirror end]] {
        tie_dummy $dev
    }
    lassign [via_span $p_unit] low
    set heights [spread [expr {$y + $low}] 5]
    check_heights $p_unit [lmap h $heights {expr {$h - $y}}]
    lassign $heights vdd_y pg_y p3_y p5_y p7_y
    signal_tracks [lrange $mirror 1 end-1] {PG P3 P5 P7} [list $pg_y $p3_y $p5_y $p7_y]
    rail_track $mirror VDD $vdd_y $ring_x
    foreach dev [list [lindex $mirror 0] [lindex $mirror end]] {
        via1 [strip_x $dev d] $vdd_y v
        via1 [strip_x $dev s] $vdd_y v
    }
    gate_track [lrange $mirror 1 end-1] PG
    set outer [band_ring pmos [row_box $mirror]]
    set y_floor [expr {[lindex $outer 3] + $c}]

    # Start-up pull-up: MPS1..n in series, snaking over two rows

    if {$ptat_pu_n < 2} {
        error "ptat_pu_n must be at least 2"
    }
    set lower [expr {($ptat_pu_n + 1) / 2}]
    set upper [expr {$ptat_pu_n - $lower}]
    set names {VDD}
    for {set i 1} {$i < $ptat_pu_n} {incr i} {
        lappend names S$i
    }
    lappend names SU

    set ya [row_height [list $pu_unit] $y_floor]
    set slots {}
    for {set i 0} {$i < $lower} {incr i} {
        lappend slots [list $pu_unit 1 [lindex $names [expr {$i + 1}]] VCN [lindex $names $i]]
    }
    set row_a [row $slots $x0 $ya]
    set ga [pad_y [lindex $row_a 0]]
    set su_y [expr {$ga + $rule(pitch)}]
    set yb [expr {$su_y + $rule(pitch) + 0.1}]
    set row_b {}
    for {set i 0} {$i < $upper} {incr i} {
        set twin [lindex $row_a end-$i]
        set k [expr {$lower + $i}]
        lappend row_b [place $pu_unit [dict get $twin x] $yb 0 [lindex $names [expr {$k + 1}]] VCN [lindex $names $k]]
    }

    set strip $geo($pu_unit,strip)
    set sy1 $geo($pu_unit,sy1)
    set sy2 $geo($pu_unit,sy2)
    foreach chain [list $row_a [lreverse $row_b]] yc [list $ya $yb] {
        for {set i 1} {$i < [llength $chain]} {incr i} {
            set west [lindex $chain [expr {$i - 1}]]
            set east [lindex $chain $i]
            set xa [expr {[lindex [list [strip_x $west d] [strip_x $west s]] [dict get $west flip] ? 0 : 1]}]
            set xa [expr {max([strip_x $west d], [strip_x $west s])}]
            set xb [expr {min([strip_x $east d], [strip_x $east s])}]
            rect m1 [expr {$xa - $strip}] [expr {$yc + $sy1}] [expr {$xb + $strip}] [expr {$yc + $sy2}]
        }
    }
    set turn_x [strip_x [lindex $row_a end] d]
    rect m1 [expr {$turn_x + 0.05}] [expr {$ya + $sy1}] [expr {$turn_x + $strip + 0.18}] [expr {$yb + $sy2}]
    stub_west [lindex $row_a 0] s $ring_x

    set last [lindex $row_b end]
    set drain_x [strip_x $last d]
    rect m1 [expr {$drain_x - $strip}] [expr {$su_y - 0.15}] [expr {$drain_x + $strip}] [expr {$yb + $sy2}]
    via1 $drain_x $su_y v
    track_right SU $su_y [expr {$drain_x - 0.15}]
    gate_track $row_a VCN
    gate_track $row_b VCN

    set core [union [row_box $row_a] [row_box $row_b]]
    set core [union $core [list $turn_x $ya [expr {$turn_x + $strip + 0.18}] $yb]]
    set outer [band_ring pmos $core]
    set pmos_top [lindex $outer 3]

    rect nwell [expr {-$rule(well)}] [expr {$pmos_bottom - $rule(well)}] \
        [expr {$band_right + $rule(well)}] [expr {$pmos_top + $rule(well)}]

    # Channel: one Metal1 spine per net, columns packed by height

    set x_channel [expr {$band_right + $rule(channel) + $rule(spine) / 2.0}]
    set points [dict create]
    foreach t $channel_tracks {
        lassign $t net y
        dict lappend points $net $y
    }

    # Resistors: R_P then R_X, straight segments in series, joined in Metal1

    set pitch [expr {$ptat_r_w + $rule(res_gap)}]
    set count [dict size $points]
    set res_x0 [expr {$x_channel + $count * $rule(column) + $rule(channel)}]
    set rp_end $geo($rp_unit,end)
    set rx_end $geo($rx_unit,end)
    set bottom_y $rpt_y
    set chains [list [list $rp_unit $ptat_rp_n bottom RPT] [list $rx_unit $ptat_rx_n top X5]]
    set segments {}
    set index 0
    foreach chain $chains {
        lassign $chain unit n start
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$res_x0 + $w + $rule(res_clear) + $ptat_r_w / 2.0 + $index * $pitch}]
            set yc [expr {$bottom_y + $geo($unit,end)}]
            lappend segments [list $unit $x $yc]
            incr index
        }
    }
    set core {}
    foreach s $segments {
        lassign $s unit x yc
        lassign $geo($unit,core) x1 y1 x2 y2
        set core [union $core [list [expr {$x + $x1}] [expr {$yc + $y1}] [expr {$x + $x2}] [expr {$yc + $y2}]]]
        box values 0 0 0 0
        getcell $unit child $geo($unit,cx)um $geo($unit,cy)um parent [um $x]um [um $yc]um
    }
    lassign $core rx1 ry1 rx2 ry2
    set rc $rule(res_clear)
    set res_outer [ring nmos [expr {$rx1 - $rc}] [expr {$ry1 - $rc}] [expr {$rx2 + $rc}] [expr {$ry2 + $rc}]]
    lassign $res_outer - res_bottom - res_top

    set index 0
    set ends {}
    foreach chain $chains {
        lassign $chain unit n start net
        set half_m1 $geo($unit,end_half)
        set end $geo($unit,end)
        set side $start
        set first_seg [lindex $segments $index]
        lassign $first_seg - x yc
        set y_end [expr {$side eq "top" ? $yc + $end : $yc - $end}]
        lappend ends [list $net $x $y_end]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $segments [expr {$index + $i}]] - x yc
            set far [expr {$side eq "top" ? "bottom" : "top"}]
            set y_far [expr {$far eq "top" ? $yc + $end : $yc - $end}]
            if {$i < $n - 1} {
                lassign [lindex $segments [expr {$index + $i + 1}]] - x_next
                rect m1 [expr {$x - $half_m1}] [expr {$y_far - 0.15}] [expr {$x_next + $half_m1}] [expr {$y_far + 0.15}]
            } else {
                set y_ring [expr {$far eq "top" ? $res_top - $w / 2.0 : $res_bottom + $w / 2.0}]
                rect m1 [expr {$x - 0.15}] $y_far [expr {$x + 0.15}] $y_ring
            }
            set side $far
        }
        incr index $n
    }

    # R_P's top end meets the RPT track of the pair directly
    lassign [lindex $ends 0] - rp_x rp_y
    via1 $rp_x $rp_y v
    lassign [lindex $ends 1] - x5_x x5_y
    via1 $x5_x $x5_y v
    dict lappend points X5 $x5_y

    # VSS: the pair's ring and the resistor ring joined along the bottom
    set strap_y [expr {min($nmos_bottom, $res_bottom)}]
    rect m1 [expr {$band_right - $w}] $strap_y [expr {$res_outer_x1 = [lindex $res_outer 0]} + $w] [expr {$strap_y + $rule(ring_m1)}]
}

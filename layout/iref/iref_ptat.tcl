# Magic generator for the layout of iref_ptat; run it from the repository root.

set top iref_ptat
set parts ${top}_parts
set gds_path build/gds/$top.gds
set here [file dirname [info script]]

# Rules of this layout, in um
array set rule {
    gap       0.25
    clear     0.40
    ring      0.50
    ring_m1   0.36
    ring_cut  0.30
    track     0.28
    pitch     0.50
    spine     0.30
    column    0.60
    channel   0.60
    well      0.50
    well_gap  1.50
    res_gap   0.20
    res_split 0.45
    row_gap   0.60
    res_clear 0.60
}

# Geometry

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

# Via1 whose Metal1 runs along dir (h or v); its Metal2 always runs along x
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

proc pin {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
}

proc tag {value} {
    string map {. p} [um $value]
}

# Bounding box of some paint in the loaded cell, empty when there is none
proc extent {types} {
    select top cell
    select clear
    select area $types
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {$x2 - $x1 <= 0.005 && $y2 - $y1 <= 0.005} {
        return {}
    }
    list $x1 $y1 $x2 $y2
}

proc union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc shifted {box x y} {
    lassign $box x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Kit parameters: refuse any that the kit's check would change
proc checked {device asked} {
    set params [dict merge [sg13g2::${device}_defaults] $asked]
    set params [sg13g2::${device}_check $params]
    foreach key {w l} {
        if {abs([magic::spice2float [dict get $params $key]] - [dict get $asked $key]) > 1e-6} {
            error "$device does not take $key=[dict get $asked $key]"
        }
    }
    return $params
}

# Units

# One MOS unit from the kit generator: a single finger with its gate contact on
# top only, and no guard ring or vias, so that rings and wiring are this cell's.
proc unit {kind w l} {
    global geo
    set name ptat_${kind}_[tag $w]_[tag $l]
    if {[info exists geo($name,kind)]} {
        return $name
    }
    set device sg13_lv_$kind
    set params [checked $device [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]]
    load $name -silent
    box values 0 0 0 0
    sg13g2::${device}_draw $params

    set d [string index $kind 0]
    set gate [extent ${d}fet]
    set cuts [extent ${d}dc]
    set pad [extent pc]
    if {$gate eq "" || $cuts eq "" || $pad eq ""} {
        error "$device w=$w l=$l came out without a gate or contacts"
    }
    set core [extent ${d}diff,${d}dc,${d}fet,poly,pc,m1]

    set cut [dict get $sg13g2::ruleset contact_size]
    set over [dict get $sg13g2::ruleset metal_surround]
    lassign $gate gx1 gy1 gx2 gy2
    lassign $cuts cx1 cy1 cx2 cy2
    lassign $pad px1 py1 px2 py2
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set gy [expr {($gy1 + $gy2) / 2.0}]

    set geo($name,kind) $kind
    set geo($name,gx) $gx
    set geo($name,gy) $gy
    set geo($name,sd) [expr {$cx2 - $gx - $cut / 2.0}]
    set geo($name,strip) [expr {$cut / 2.0 + $over}]
    set geo($name,sy1) [expr {$cy1 - $gy}]
    set geo($name,sy2) [expr {$cy2 - $gy}]
    set geo($name,pady) [expr {($py1 + $py2) / 2.0 - $gy}]
    set geo($name,padx) [expr {($px2 - $px1) / 2.0 + $over}]
    set geo($name,pad_half) [expr {($py2 - $py1) / 2.0}]
    set geo($name,core) [shifted $core [expr {-$gx}] [expr {-$gy}]]
    return $name
}

# One straight rppd segment; bar 0 keeps its end contacts square (CntB.h1)
proc segment {w l} {
    global geo
    set name ptat_rppd_[tag $w]_[tag $l]
    if {[info exists geo($name,end)]} {
        return $name
    }
    set params [checked rppd [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0 snake 0]]
    load $name -silent
    box values 0 0 0 0
    sg13g2::rppd_draw $params

    set body [extent pres]
    set ends [extent pc]
    if {$body eq "" || $ends eq ""} {
        error "rppd w=$w l=$l came out without a body or contacts"
    }
    lassign $body bx1 by1 bx2 by2
    lassign $ends ex1 ey1 ex2 ey2
    set cut [dict get $sg13g2::ruleset contact_size]
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    set geo($name,cx) $cx
    set geo($name,cy) $cy
    set geo($name,end) [expr {$ey2 - $cy - $cut / 2.0}]
    set geo($name,end_half) [expr {($ex2 - $ex1) / 2.0 + [dict get $sg13g2::ruleset metal_surround]}]
    set geo($name,core) [shifted [extent pres,poly,pc,m1] [expr {-$cx}] [expr {-$cy}]]
    return $name
}

# Devices

# A placed device: its unit, gate centre x y, flip (drain to the east) and nets d g s
proc place {unit x y flip d g s} {
    global geo
    box values 0 0 0 0
    set orient [expr {$flip ? "h" : ""}]
    getcell $unit {*}$orient child $geo($unit,gx)um $geo($unit,gy)um parent [um $x]um [um $y]um
    dict create unit $unit x $x y $y flip $flip d $d g $g s $s
}

proc core_of {unit flip} {
    lassign $::geo($unit,core) x1 y1 x2 y2
    if {$flip} {
        return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    list $x1 $y1 $x2 $y2
}

proc dev_box {devices} {
    set box {}
    foreach dev $devices {
        set core [core_of [dict get $dev unit] [dict get $dev flip]]
        set box [union $box [shifted $core [dict get $dev x] [dict get $dev y]]]
    }
    return $box
}

# Strip centre of terminal d or s
proc strip_x {dev which} {
    set sd $::geo([dict get $dev unit],sd)
    set west [expr {[dict get $dev flip] ? "s" : "d"}]
    if {$which eq $west} {
        return [expr {[dict get $dev x] - $sd}]
    }
    expr {[dict get $dev x] + $sd}
}

proc pad_y {dev} {
    expr {[dict get $dev y] + $::geo([dict get $dev unit],pady)}
}

# Gate height that puts the lowest core edge of a unit on y_floor
proc gate_height {unit y_floor} {
    expr {$y_floor - [lindex $::geo($unit,core) 1]}
}

# Slots {unit flip d g s} in a row from x_start, gates at height y
proc row {slots x_start y} {
    global rule
    set devices {}
    set edge [expr {$x_start - $rule(gap)}]
    foreach slot $slots {
        lassign $slot unit flip d g s
        lassign [core_of $unit $flip] x1 - x2
        set x [expr {$edge + $rule(gap) - $x1}]
        set edge [expr {$x + $x2}]
        lappend devices [place $unit $x $y $flip $d $g $s]
    }
    return $devices
}

# Wiring

# Metal2 tracks that run east into the channel, as {net y x_from}
set channel_tracks {}

# Heights of tracks over a row, in the part of the strips a via can use,
# packed to its low or high end or centred (mid)
proc track_heights {unit y count {align mid}} {
    global geo rule
    set low [expr {$geo($unit,sy1) + 0.15}]
    set high [expr {min($geo($unit,sy2) - 0.15, $geo($unit,pady) - $rule(pitch))}]
    set span [expr {($count - 1) * $rule(pitch)}]
    if {$span > $high - $low + 1e-6} {
        error "$count tracks do not fit over $unit"
    }
    set first [dict get [dict create low $low high [expr {$high - $span}] \
        mid [expr {($low + $high - $span) / 2.0}]] $align]
    set first [expr {$y + $first}]
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heights [expr {$first + $i * $rule(pitch)}]
    }
    return $heights
}

# Via each terminal on net onto height y; returns the via positions
proc tap {devices net y} {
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
    if {$xs eq {}} {
        error "no terminal on $net in its row"
    }
    return $xs
}

proc signal_track {devices net y} {
    set xs [tap $devices $net $y]
    lappend ::channel_tracks [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]]
}

proc gate_track {devices net} {
    set xs {}
    foreach dev $devices {
        if {[dict get $dev g] eq $net} {
            set x [dict get $dev x]
            set y [pad_y $dev]
            via1 $x $y h
            lappend xs $x
        }
    }
    lappend ::channel_tracks [list $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]]
}

# Supply rail in Metal2 from the ring's west side to the last terminal on net
proc rail_track {devices net y {ring_x {}}} {
    if {$ring_x eq ""} {
        set ring_x [expr {$::rule(ring) / 2.0}]
    }
    set xs [tap $devices $net $y]
    via1 $ring_x $y v
    m2_track $y [expr {$ring_x - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# Dummy: drain, gate contact and source joined in Metal1 across the unit's top
proc tie_dummy {dev} {
    global geo
    set unit [dict get $dev unit]
    set x [dict get $dev x]
    set y [dict get $dev y]
    set reach [expr {$geo($unit,sd) + $geo($unit,strip)}]
    rect m1 [expr {$x - $reach}] [expr {$y + $geo($unit,sy2) - 0.3}] \
        [expr {$x + $reach}] [expr {$y + $geo($unit,pady) + $geo($unit,pad_half)}]
}

# Row whose first and last slots are dummies, each tied off
proc dummied_row {slots x_start y} {
    set devices [row $slots $x_start $y]
    foreach dev [list [lindex $devices 0] [lindex $devices end]] {
        tie_dummy $dev
    }
    return $devices
}

# Diode: drain strip joined to the near end of its own gate contact
proc tie_drain_gate {dev} {
    global geo
    set unit [dict get $dev unit]
    set x [dict get $dev x]
    set y [dict get $dev y]
    set drain [strip_x $dev d]
    set side [expr {$drain > $x ? 1 : -1}]
    rect m1 [expr {$x + $side * ($geo($unit,padx) - 0.3)}] [expr {$y + $geo($unit,sy2) - 0.2}] \
        [expr {$drain + $side * $geo($unit,strip)}] [expr {$y + $geo($unit,pady) + $geo($unit,pad_half)}]
}

# Series devices in a row: each east strip joined to the next west strip
proc chain_links {devices} {
    global geo
    foreach west [lrange $devices 0 end-1] east [lrange $devices 1 end] {
        set unit [dict get $west unit]
        set half $geo($unit,strip)
        set y [dict get $west y]
        set xa [expr {max([strip_x $west d], [strip_x $west s])}]
        set xb [expr {min([strip_x $east d], [strip_x $east s])}]
        rect m1 [expr {$xa - $half}] [expr {$y + $geo($unit,sy1)}] [expr {$xb + $half}] [expr {$y + $geo($unit,sy2)}]
    }
}

# Terminal strip joined to the ring's west side in Metal1
proc stub_west {dev which} {
    set ring_x [expr {$::rule(ring) / 2.0}]
    set y [dict get $dev y]
    rect m1 [expr {$ring_x - $::rule(ring_m1) / 2.0}] [expr {$y - 0.13}] [strip_x $dev $which] [expr {$y + 0.13}]
}

# Rings

# Closed tap ring whose active has the inner edge x1 y1 x2 y2; returns its outer edge
proc ring {kind x1 y1 x2 y2} {
    global rule
    if {$kind eq "nmos"} {
        lassign {psd psc} diff cont
    } else {
        lassign {nsd nsc} diff cont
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

    # Contacts stop short of the corners, where the sides' cuts would crowd.
    set cx1 [expr {$x1 - $w / 2.0}]
    set cy1 [expr {$y1 - $w / 2.0}]
    set cx2 [expr {$x2 + $w / 2.0}]
    set cy2 [expr {$y2 + $w / 2.0}]
    set c [expr {[dict get $sg13g2::ruleset contact_size] / 2.0}]
    set m [expr {$rule(ring_m1) / 2.0}]
    set inset $rule(ring_cut)
    foreach cy [list $cy1 $cy2] {
        rect $cont [expr {$cx1 + $inset}] [expr {$cy - $c}] [expr {$cx2 - $inset}] [expr {$cy + $c}]
        rect m1 [expr {$cx1 - $m}] [expr {$cy - $m}] [expr {$cx2 + $m}] [expr {$cy + $m}]
    }
    foreach cx [list $cx1 $cx2] {
        rect $cont [expr {$cx - $c}] [expr {$cy1 + $inset}] [expr {$cx + $c}] [expr {$cy2 - $inset}]
        rect m1 [expr {$cx - $m}] [expr {$cy1 - $m}] [expr {$cx + $m}] [expr {$cy2 + $m}]
    }
    list $X1 $Y1 $X2 $Y2
}

# Ring around one band. Its bottom side is the top side of the band below,
# so the rings of a stack form one ladder.
proc band {kind core y_floor} {
    global rule band_right
    lassign $core x1 y1 x2 y2
    if {$y1 < $y_floor - 1e-6} {
        error "band core at [um $y1] is below its floor [um $y_floor]"
    }
    set c $rule(clear)
    set outer [ring $kind [expr {$x1 - $c}] [expr {$y_floor - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
    set band_right [expr {max($band_right, [lindex $outer 2])}]
    return $outer
}

# Slots of a row: one centre device between two groups of units, with a dummy
# at each end when dummy nets are given; units east of the centre are mirrored
proc centred {unit count outer centre {dummy {}}} {
    set half [expr {$count / 2}]
    set slots {}
    if {$dummy ne ""} {
        lappend slots [list $unit 0 $dummy $dummy $dummy]
    }
    for {set i 0} {$i < $half} {incr i} {
        lappend slots [list $unit 0 {*}$outer]
    }
    lappend slots [list $unit 0 {*}$centre]
    for {set i $half} {$i < $count} {incr i} {
        lappend slots [list $unit 1 {*}$outer]
    }
    if {$dummy ne ""} {
        lappend slots [list $unit 1 $dummy $dummy $dummy]
    }
    return $slots
}

# Bands

proc west_edge {} {
    expr {$::rule(ring) + $::rule(clear)}
}

# PTAT pair: MN1 in the middle of the MN2 units, a dummy at each end.
# RPT takes the lowest track so that R_P's first end can sit level with it.
proc pair_band {y_floor} {
    global units ptat_k rpt_y
    set unit $units(n)
    set y [gate_height $unit $y_floor]
    set pair [dummied_row [centred $unit $ptat_k {N2 NG RPT} {NG NG VSS} VSS] [west_edge] $y]
    lassign [track_heights $unit $y 4 low] rpt_y vss_y ng_y n2_y
    signal_track $pair RPT $rpt_y
    signal_track $pair NG $ng_y
    signal_track $pair N2 $n2_y
    rail_track $pair VSS $vss_y
    gate_track [lrange $pair 1 end-1] NG
    band nmos [dev_box $pair] $y_floor
}

# Start-up injectors, one row per stack: MS1B and MS1 into PG, MS2B and MS2 into VCP
proc injector_band {y_floor} {
    global units geo rule
    set unit $units(su)
    lassign $geo($unit,core) - y1 - y2
    set y [gate_height $unit $y_floor]
    set devices {}
    set gate_y {}
    foreach {middle out} {T1 PG T2 VCP} {
        set stack [row [list [list $unit 1 $middle SU VSS] [list $unit 1 $out SU $middle]] [west_edge] $y]
        chain_links $stack
        stub_west [lindex $stack 0] s
        set out_y [track_heights $unit $y 1]
        if {$gate_y ne "" && $out_y < $gate_y + $rule(pitch) - 1e-6} {
            error "injector rows too close for their tracks"
        }
        signal_track $stack $out $out_y
        gate_track $stack SU
        set gate_y [pad_y [lindex $stack 0]]
        lappend devices {*}$stack
        set y [expr {$y + $y2 - $y1 + $rule(row_gap)}]
    }
    band nmos [dev_box $devices] $y_floor
}

# NMOS cascodes: MN2C units around MN5 and MN6. Their tracks run high, over
# the loop copy band to the east and clear of its gate track at height above.
proc cascode_n_band {y_floor above} {
    global units rule ptat_nc_m
    set unit $units(nc)
    set y [gate_height $unit $y_floor]
    set slots [centred $unit $ptat_nc_m {PG VCN N2} {VCN VCN X5}]
    set slots [linsert $slots [expr {$ptat_nc_m / 2 + 1}] [list $unit 1 VCP VCN X6]]
    set cascodes [row $slots [west_edge] $y]
    set nets {N2 PG VCN X5 VCP X6}
    set heights [track_heights $unit $y [llength $nets] high]
    if {[lindex $heights 0] < $above + $rule(pitch) - 1e-6} {
        error "NMOS cascode tracks run into the loop copy band"
    }
    foreach net $nets height $heights {
        signal_track $cascodes $net $height
    }
    gate_track $cascodes VCN
    band nmos [dev_box $cascodes] $y_floor
}

# Loop copy MN6B among the start-up detector units MND, a dummy at each end
proc copy_band {x_start y_floor ring_x} {
    global units ptat_su_det_m
    set unit $units(n)
    set y [gate_height $unit $y_floor]
    set copy [dummied_row [centred $unit $ptat_su_det_m {SU NG VSS} {X6 NG VSS} VSS] $x_start $y]
    lassign [track_heights $unit $y 3] vss_y su_y x6_y
    rail_track $copy VSS $vss_y $ring_x
    signal_track $copy SU $su_y
    signal_track $copy X6 $x6_y
    gate_track [lrange $copy 1 end-1] NG
    band nmos [dev_box $copy] $y_floor
}

# PMOS cascodes, with the MP6 diode to the west on their gate track
proc cascode_p_band {y_floor} {
    global units geo rule
    set unit $units(pc)
    set diode $units(pb)
    set y [gate_height $unit $y_floor]
    set gate_y [expr {$y + $geo($unit,pady)}]
    set x [expr {[west_edge] - [lindex [core_of $diode 1] 0]}]
    set mp6 [place $diode $x [expr {$gate_y - $geo($diode,pady)}] 1 VCP VCP VDD]
    set x_start [expr {[lindex [dev_box [list $mp6]] 2] + 2 * $rule(gap)}]
    set slots [list [list $unit 0 NG VCP P3] [list $unit 0 VCN VCP P5] [list $unit 0 IOUT VCP P7]]
    set cascodes [row $slots $x_start $y]
    set nets {P3 P5 P7 NG VCN IOUT}
    foreach net $nets height [track_heights $unit $y [llength $nets]] {
        signal_track $cascodes $net $height
    }
    tie_drain_gate $mp6
    stub_west $mp6 s
    gate_track [concat [list $mp6] $cascodes] VCP
    band pmos [dev_box [concat [list $mp6] $cascodes]] $y_floor
}

# PMOS mirror: MP3, MP4, MP5 and MP7 interleaved about the centre, a dummy at each end
proc mirror_band {y_floor} {
    global units ptat_p_m
    set unit $units(p)
    set order {}
    for {set i 0} {$i < $ptat_p_m} {incr i} {
        if {$i % 2 == 0} {
            lappend order P3 PG P5 P7
        } else {
            lappend order P7 P5 PG P3
        }
    }
    set middle [expr {[llength $order] / 2.0}]
    set slots [list [list $unit 0 VDD VDD VDD]]
    set i 0
    foreach net $order {
        lappend slots [list $unit [expr {$i >= $middle}] $net PG VDD]
        incr i
    }
    lappend slots [list $unit 1 VDD VDD VDD]
    set y [gate_height $unit $y_floor]
    set mirror [dummied_row $slots [west_edge] $y]
    set heights [track_heights $unit $y 5]
    rail_track $mirror VDD [lindex $heights 0]
    foreach net {PG P3 P5 P7} height [lrange $heights 1 end] {
        signal_track $mirror $net $height
    }
    gate_track [lrange $mirror 1 end-1] PG
    band pmos [dev_box $mirror] $y_floor
}

# Start-up pull-up: MPS1 to MPSn in series, east along the lower row and back
# west along the upper one, where SU leaves the last drain.
proc pullup_band {y_floor} {
    global units geo rule ptat_pu_n
    set unit $units(pu)
    if {$ptat_pu_n < 2} {
        error "ptat_pu_n must be at least 2"
    }
    set lower [expr {($ptat_pu_n + 1) / 2}]
    set nodes {VDD}
    for {set i 1} {$i < $ptat_pu_n} {incr i} {
        lappend nodes S$i
    }
    lappend nodes SU

    lassign $geo($unit,core) - y1 - y2
    set ya [gate_height $unit $y_floor]
    set yb [expr {$ya + $y2 - $y1 + $rule(row_gap)}]
    set slots {}
    for {set i 0} {$i < $lower} {incr i} {
        lappend slots [list $unit 1 [lindex $nodes [expr {$i + 1}]] VCN [lindex $nodes $i]]
    }
    set row_a [row $slots [west_edge] $ya]
    set row_b {}
    for {set i $lower} {$i < $ptat_pu_n} {incr i} {
        set twin [lindex $row_a [expr {2 * $lower - 1 - $i}]]
        lappend row_b [place $unit [dict get $twin x] $yb 0 [lindex $nodes [expr {$i + 1}]] VCN [lindex $nodes $i]]
    }
    chain_links $row_a
    chain_links [lreverse $row_b]
    stub_west [lindex $row_a 0] s

    # The turn stands off the strips to stay clear of the lower gate contact.
    set strip $geo($unit,strip)
    set turn_x [strip_x [lindex $row_a end] d]
    set turn [list [expr {$turn_x + 0.05}] [expr {$ya + $geo($unit,sy1)}] \
        [expr {$turn_x + $strip + [dict get $sg13g2::ruleset metal_spacing]}] [expr {$yb + $geo($unit,sy2)}]]
    rect m1 {*}$turn

    set su_y [track_heights $unit $yb 1]
    if {$su_y < [pad_y [lindex $row_a 0]] + $rule(pitch) - 1e-6} {
        error "pull-up rows too close for the SU track"
    }
    signal_track $row_b SU $su_y
    gate_track $row_a VCN
    gate_track $row_b VCN
    band pmos [union [dev_box [concat $row_a $row_b]] $turn] $y_floor
}

# Resistors

# R_P then R_X as straight segments, bottoms level with the RPT track.
# R_P starts at its bottom end (RPT), R_X at its top end (X5); each chain
# ends on the resistor ring (VSS).
proc resistor_block {x_west} {
    global units geo rule rpt_y ptat_r_w ptat_rp_n ptat_rx_n
    set w $rule(ring)
    set rc $rule(res_clear)
    set step [expr {$ptat_r_w + $rule(res_gap)}]
    set x [expr {$x_west + $w + $rc - [lindex $geo($units(rp),core) 0]}]
    set placed {}
    set core {}
    # The chains may differ in length, so one chain's SalBlock must clear the
    # other's end contacts.
    foreach unit [list $units(rp) $units(rx)] count [list $ptat_rp_n $ptat_rx_n] {
        if {$placed ne {}} {
            set x [expr {$x + $rule(res_split) - $rule(res_gap)}]
        }
        for {set i 0} {$i < $count} {incr i} {
            set yc [expr {$rpt_y + $geo($unit,end)}]
            box values 0 0 0 0
            getcell $unit child $geo($unit,cx)um $geo($unit,cy)um parent [um $x]um [um $yc]um
            set core [union $core [shifted $geo($unit,core) $x $yc]]
            lappend placed [list $unit $x $yc]
            set x [expr {$x + $step}]
        }
    }
    lassign $core x1 y1 x2 y2
    set outer [ring nmos [expr {$x1 - $rc}] [expr {$y1 - $rc}] [expr {$x2 + $rc}] [expr {$y2 + $rc}]]
    lassign $outer - bottom - top

    set first 0
    set ends {}
    foreach count [list $ptat_rp_n $ptat_rx_n] start {bottom top} {
        set side $start
        lassign [lindex $placed $first] unit x yc
        set sign [expr {$side eq "top" ? 1 : -1}]
        lappend ends [list $x [expr {$yc + $sign * $geo($unit,end)}]]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $placed [expr {$first + $i}]] unit x yc
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            set sign [expr {$side eq "top" ? 1 : -1}]
            set y_end [expr {$yc + $sign * $geo($unit,end)}]
            if {$i < $count - 1} {
                set x_next [lindex [lindex $placed [expr {$first + $i + 1}]] 1]
                set half $geo($unit,end_half)
                rect m1 [expr {$x - $half}] [expr {$y_end - 0.15}] [expr {$x_next + $half}] [expr {$y_end + 0.15}]
            } else {
                set y_ring [expr {$side eq "top" ? $top - $w / 2.0 : $bottom + $w / 2.0}]
                rect m1 [expr {$x - 0.15}] $y_end [expr {$x + 0.15}] $y_ring
            }
        }
        incr first $count
    }
    list $outer {*}$ends
}

# Top level

proc draw {} {
    global parts rule geo units channel_tracks band_right rpt_y
    foreach name [info globals ptat_*] {
        global $name
    }

    set units(n) [unit nmos $ptat_n_w $ptat_n_l]
    set units(nc) [unit nmos $ptat_nc_w $ptat_nc_l]
    set units(su) [unit nmos $ptat_su_w $ptat_su_l]
    set units(p) [unit pmos $ptat_p_w $ptat_p_l]
    set units(pc) [unit pmos $ptat_pc_w $ptat_pc_l]
    set units(pb) [unit pmos $ptat_pb_w $ptat_pb_l]
    set units(pu) [unit pmos $ptat_pu_w $ptat_pu_l]
    set units(rp) [segment $ptat_r_w $ptat_rp_l]
    set units(rx) [segment $ptat_r_w $ptat_rx_l]

    load $parts -silent
    box values 0 0 0 0
    set band_right 0
    set w $rule(ring)
    set c $rule(clear)
    set pitch $rule(pitch)

    # NMOS ladder: pair, injectors, then cascodes beside the loop copy
    lassign [pair_band [west_edge]] - nmos_bottom pair_right top
    lassign [injector_band [expr {$top + $c}]] - - - top
    set y_floor [expr {$top + $c}]
    set copy_gate [expr {[gate_height $units(n) $y_floor] + $geo($units(n),pady)}]
    lassign [cascode_n_band $y_floor $copy_gate] - - cascode_right nmos_top
    lassign [copy_band [expr {$cascode_right + $c}] $y_floor [expr {$cascode_right - $w / 2.0}]] - - - top
    set nmos_top [expr {max($nmos_top, $top)}]

    # PMOS ladder in one NWell
    set well_bottom [expr {$nmos_top + $rule(well_gap)}]
    lassign [cascode_p_band [expr {$well_bottom + $rule(well) + $w + $c}]] - pmos_bottom - top
    lassign [mirror_band [expr {$top + $c}]] - - - top
    lassign [pullup_band [expr {$top + $c}]] - - - pmos_top
    rect nwell [expr {-$rule(well)}] $well_bottom [expr {$band_right + $rule(well)}] [expr {$pmos_top + $rule(well)}]

    # Channel: a Metal1 spine for each net with several tracks, packed into
    # columns. R_X's first end joins the X5 spine from the east.
    set x5_y [expr {$rpt_y + 2 * $geo($units(rx),end)}]
    set points [dict create]
    foreach entry $channel_tracks {
        lassign $entry net y
        dict lappend points $net $y
    }
    dict lappend points X5 $x5_y
    set spans {}
    dict for {net heights} $points {
        if {[llength $heights] > 1} {
            lappend spans [list $net [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
        }
    }
    set column_ends {}
    set column_of [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set k 0
        while {$k < [llength $column_ends] && [lindex $column_ends $k] + $rule(column) > $low} {
            incr k
        }
        if {$k == [llength $column_ends]} {
            lappend column_ends $high
        } else {
            lset column_ends $k $high
        }
        dict set column_of $net $k
    }
    set x_channel [expr {$band_right + $rule(channel) + $rule(spine) / 2.0}]
    set spine_x [dict create]
    set half [expr {$rule(spine) / 2.0}]
    foreach span $spans {
        lassign $span net low high
        set x [expr {$x_channel + [dict get $column_of $net] * $rule(column)}]
        dict set spine_x $net $x
        rect m1 [expr {$x - $half}] [expr {$low - 0.15}] [expr {$x + $half}] [expr {$high + 0.15}]
        foreach y [dict get $points $net] {
            via1 $x $y v
        }
    }
    set x_last [expr {$x_channel + ([llength $column_ends] - 1) * $rule(column) + $half}]

    lassign [resistor_block [expr {$x_last + $rule(channel)}]] res_outer rp_end x5_end
    lassign $res_outer res_left res_bottom
    lassign $rp_end rp_x
    lassign $x5_end x5_x
    via1 $rp_x $rpt_y v
    via1 $x5_x $x5_y v
    foreach entry $channel_tracks {
        lassign $entry net y
        if {abs($y - $x5_y) < $pitch - 1e-6} {
            error "the X5 track from R_X meets the $net track"
        }
    }
    m2_track $x5_y [expr {[dict get $spine_x X5] - 0.15}] [expr {$x5_x + 0.15}]

    # Tracks into the channel; RPT runs on to R_P and IOUT ends in the channel
    foreach entry $channel_tracks {
        lassign $entry net y x_from
        if {[dict exists $spine_x $net]} {
            set x_to [expr {[dict get $spine_x $net] + 0.15}]
        } elseif {$net eq "RPT"} {
            set x_to [expr {$rp_x + 0.15}]
        } else {
            set x_to [expr {$band_right + $rule(channel)}]
        }
        m2_track $y $x_from $x_to
    }

    # VSS: the pair's ring joined to the resistor ring under the channel
    set m [expr {$rule(ring_m1) / 2.0}]
    set strap_y [expr {$nmos_bottom + $w / 2.0}]
    set res_x [expr {$res_left + $w / 2.0}]
    rect m1 [expr {$pair_right - $w / 2.0}] [expr {$strap_y - $m}] $res_x [expr {$strap_y + $m}]
    rect m1 [expr {$res_x - $m}] [expr {$strap_y - $m}] [expr {$res_x + $m}] [expr {$res_bottom + $w / 2.0}]

    # Pins
    pin VSS m1 [expr {$w / 2.0}] $strap_y
    pin VDD m1 [expr {$w / 2.0}] [expr {$pmos_bottom + $w / 2.0}]
    foreach entry $channel_tracks {
        lassign $entry net y
        if {$net in {RPT IOUT}} {
            pin $net m2 [expr {$band_right + $rule(channel) / 2.0}] $y
        }
    }
    # Spine labels sit just under the lowest via: Magic moves a label that
    # lands on a via onto via1.
    foreach net {PG VCN VCP} {
        set low [tcl::mathfunc::min {*}[dict get $points $net]]
        pin $net m1 [dict get $spine_x $net] [expr {$low - 0.125}]
    }
}

# One flat cell goes out, so the GDS holds iref_ptat alone and no unit cells.
proc write {} {
    global top parts gds_path
    load $parts -silent
    select top cell
    flatten $top
    load $top -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$top: [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
    file mkdir [file dirname $gds_path]
    gds write $gds_path

    # Magic leaves EXTBlock out of rppd; the helper adds it.
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    } else {
        set python python3
    }
    puts [exec -ignorestderr $python [file join $::here extblock.py] $gds_path]
}

if {[catch {
    source design/iref/sizing.tcl
    draw
    write
} message]} {
    puts stderr "iref_ptat: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

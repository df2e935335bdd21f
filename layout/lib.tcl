# Layout library for the Magic cell generators; each generator sources it.

set layout_dir [file dirname [file normalize [info script]]]

# Layout rules, in um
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

# One MOS unit from the kit generator, named after prefix: a single finger with
# its gate contact on top only, and no guard ring or vias, so that rings and
# wiring are the generator's.
proc unit {prefix kind w l} {
    global geo
    set name ${prefix}_${kind}_[tag $w]_[tag $l]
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
proc segment {prefix w l} {
    global geo
    set name ${prefix}_rppd_[tag $w]_[tag $l]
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

# Inner edge of the west ring side, where the rows start
proc west_edge {} {
    expr {$::rule(ring) + $::rule(clear)}
}


# Channel

# Metal1 spines from x_west on, one for each net with several tracks, packed
# into columns. Extra {net y} points join a spine from the east. Returns the
# spine x of each net, the track heights of each net and the channel's east edge.
proc channel_spines {x_west {extra {}}} {
    global rule channel_tracks
    set points [dict create]
    foreach entry $channel_tracks {
        lassign $entry net y
        dict lappend points $net $y
    }
    foreach point $extra {
        dict lappend points {*}$point
    }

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

    set x_channel [expr {$x_west + $rule(spine) / 2.0}]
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
    set east [expr {$x_channel + ([llength $column_ends] - 1) * $rule(column) + $half}]
    list $spine_x $points $east
}

# Tracks east into the channel: onto the net's spine, else to the x that ends
# gives for the net, else to x_end
proc channel_wires {spine_x x_end {ends {}}} {
    foreach entry $::channel_tracks {
        lassign $entry net y x_from
        if {[dict exists $spine_x $net]} {
            set x_to [expr {[dict get $spine_x $net] + 0.15}]
        } elseif {[dict exists $ends $net]} {
            set x_to [dict get $ends $net]
        } else {
            set x_to $x_end
        }
        m2_track $y $x_from $x_to
    }
}

# Output

# The parts cell is flattened into top, so the GDS holds top alone and no unit cells.
proc write_gds {top parts path} {
    load $parts -silent
    select top cell
    flatten $top
    load $top -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$top: [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um, [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
    file mkdir [file dirname $path]
    gds write $path

    # Magic leaves EXTBlock out of rppd; the helper adds it.
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    } else {
        set python python3
    }
    puts [exec -ignorestderr $python [file join $::layout_dir extblock.py] $path]
}

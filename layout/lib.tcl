# Layout library for the Magic cell generators; each generator sources it.

set layout_dir [file dirname [file normalize [info script]]]

# Layout rules, in um
array set rule {
    gap       0.25
    clear     0.40
    ring      0.50
    ring_m1   0.36
    ring_cut  0.30
    wire      0.28
    leg       0.21
    pitch     0.50
    stub      0.60
    res_gap   0.20
    res_clear 0.60
    well      0.30
    well_gap  0.40
}

# PMOS rows stand far enough apart that their pSD does not merge across the
# gap and enclose the slots between units (pSD.l).
set rule(row_gap) 0.80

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

# Via from metal level to the next. Metal1 runs along dir (h or v), Metal3
# along y and the others along x.
proc via {level x y {dir v}} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach metal [list $level [expr {$level + 1}]] {
        switch $metal {
            1 {lassign [expr {$dir eq "v" ? {0.105 0.15} : {0.15 0.105}}] hx hy}
            3 {lassign {0.14 0.15} hx hy}
            default {lassign {0.15 0.14} hx hy}
        }
        rect m$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    if {$level <= 2} {
        lappend ::spots [list $x $y]
    }
}

# Labels are kept until write_gds places them in the flattened top cell,
# because Magic moves a label off its layer when its own cell has no paint there.
set pins {}

proc pin {name layer x y} {
    lappend ::pins [list $name $layer $x $y]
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

proc grown {box d} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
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
    set geo($name,w) $w
    set geo($name,cx) $cx
    set geo($name,cy) $cy
    set geo($name,end) [expr {$ey2 - $cy - $cut / 2.0}]
    set geo($name,end_half) [expr {($ex2 - $ex1) / 2.0 + [dict get $sg13g2::ruleset metal_surround]}]
    set geo($name,core) [shifted [extent pres,poly,pc,m1] [expr {-$cx}] [expr {-$cy}]]
    return $name
}

# Columns

# Column of count units in series, turned so that the channel runs along y.
# Each unit shares its upper strip with the next unit's lower one, and the gate
# contacts on side e or w are joined into one bar. A single device is a column
# of one, and y is the gate centre of its lowest unit. A single unit on side u
# stands upright as the kit draws it, gate contact on top, with the top net on
# its west strip and the bottom net on its east one.
proc column {unit count x y side top gate bottom} {
    global geo
    set x [um $x]
    set y [um $y]
    set orient [dict get {e 90 w 270 u 0} $side]
    if {$side eq "u" && $count > 1} {
        error "an upright column holds one unit"
    }
    set step [expr {2 * $geo($unit,sd)}]
    for {set i 0} {$i < $count} {incr i} {
        box values 0 0 0 0
        getcell $unit $orient child $geo($unit,gx)um $geo($unit,gy)um \
            parent ${x}um [um [expr {$y + $i * $step}]]um
    }
    set col [dict create unit $unit count $count x $x y $y side $side top $top gate $gate bottom $bottom]
    if {$count > 1} {
        lassign [bar_span $col] y1 y2
        lassign [pad_x_span $col] x1 x2
        rect m1 $x1 $y1 $x2 $y2
    }
    return $col
}

# Core of a unit about its gate centre
proc unit_core {unit side} {
    lassign $::geo($unit,core) x1 y1 x2 y2
    switch $side {
        e {return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
        w {return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
        u {return $::geo($unit,core)}
    }
}

# Side for a single unit, upright when it is wider than long
proc unit_side {unit} {
    expr {$::geo($unit,w) > $::geo($unit,l) ? "u" : "e"}
}

proc column_box {col} {
    set unit [dict get $col unit]
    set core [unit_core $unit [dict get $col side]]
    set rise [expr {2 * $::geo($unit,sd) * ([dict get $col count] - 1)}]
    lassign [shifted $core [dict get $col x] [dict get $col y]] x1 y1 x2 y2
    list $x1 $y1 $x2 [expr {$y2 + $rise}]
}

proc columns_box {columns} {
    set box {}
    foreach col $columns {
        set box [union $box [column_box $col]]
    }
    return $box
}

proc column_width {unit} {
    lassign [unit_core $unit e] x1 - x2
    expr {$x2 - $x1}
}

# Centre y of the strip at the top or bottom end
proc strip_y {col end} {
    set unit [dict get $col unit]
    set sd $::geo($unit,sd)
    if {$end eq "bottom"} {
        return [expr {[dict get $col y] - $sd}]
    }
    expr {[dict get $col y] + $sd * (2 * [dict get $col count] - 1)}
}

# Metal x span of the strips, and their centre
proc strip_span {col} {
    set unit [dict get $col unit]
    set x [dict get $col x]
    set a $::geo($unit,sy1)
    set b $::geo($unit,sy2)
    if {[dict get $col side] eq "e"} {
        return [list [expr {$x + $a}] [expr {$x + $b}]]
    }
    list [expr {$x - $b}] [expr {$x - $a}]
}

proc strip_x {col} {
    lassign [strip_span $col] x1 x2
    expr {($x1 + $x2) / 2.0}
}

# Metal x span of the gate contacts, and their centre
proc pad_x_span {col} {
    set unit [dict get $col unit]
    set sign [expr {[dict get $col side] eq "e" ? 1 : -1}]
    set x [expr {[dict get $col x] + $sign * $::geo($unit,pady)}]
    set half $::geo($unit,pad_half)
    list [expr {$x - $half}] [expr {$x + $half}]
}

proc pad_x {col} {
    lassign [pad_x_span $col] x1 x2
    expr {($x1 + $x2) / 2.0}
}

proc bar_span {col} {
    set unit [dict get $col unit]
    set padx $::geo($unit,padx)
    set y [dict get $col y]
    set rise [expr {2 * $::geo($unit,sd) * ([dict get $col count] - 1)}]
    list [expr {$y - $padx}] [expr {$y + $rise + $padx}]
}

# Slots {unit count side top gate bottom} in a row from x_start, the cores
# standing on y_floor
proc row {slots x_start y_floor} {
    global rule
    set columns {}
    set edge [expr {$x_start - $rule(gap)}]
    foreach slot $slots {
        lassign $slot unit count side top gate bottom
        lassign [unit_core $unit $side] x1 y1 x2
        set x [expr {$edge + $rule(gap) - $x1}]
        set col [column $unit $count $x [expr {$y_floor - $y1}] $side $top $gate $bottom]
        lappend columns $col
        set edge [lindex [column_box $col] 2]
    }
    return $columns
}

# Wiring

# Metal1 leg at the strip centre from the strip at end to height y
proc leg {col end y} {
    set x [strip_x $col]
    set half [expr {$::rule(leg) / 2.0}]
    set strip [strip_y $col $end]
    set reach [expr {$y > $strip ? 0.15 : -0.15}]
    rect m1 [expr {$x - $half}] $strip [expr {$x + $half}] [expr {$y + $reach}]
}

# Terminals of a column onto Metal2 tracks or onto a ring side, both given as
# net to height. Nets in local are left to the caller. A dummy (all nets one)
# is tied by one sheet of Metal1, and the end of a stack on its own gate net
# is tied to the bar.
proc wire {col tracks {rails {}} {local {}}} {
    global geo
    if {[dict get $col side] eq "u"} {
        wire_upright $col $tracks $rails
        return
    }
    set unit [dict get $col unit]
    set count [dict get $col count]
    set gate [dict get $col gate]
    set x [strip_x $col]
    lassign [bar_span $col] bar_y1 bar_y2
    lassign [pad_x_span $col] pad_x1 pad_x2
    lassign [strip_span $col] strip_x1 strip_x2
    set half $geo($unit,strip)

    if {[dict get $col top] eq $gate && [dict get $col bottom] eq $gate} {
        set y1 [expr {[strip_y $col bottom] - $half}]
        set y2 [expr {[strip_y $col top] + $half}]
        rect m1 [expr {min($strip_x1, $pad_x1)}] $y1 [expr {max($strip_x2, $pad_x2)}] $y2
        if {[dict exists $tracks $gate]} {
            set y [dict get $tracks $gate]
            if {$y < $y1 + 0.15 || $y > $y2 - 0.15} {
                leg $col [expr {$y > $y2 ? "top" : "bottom"}] $y
            }
            via 1 $x $y
        } elseif {[dict exists $rails $gate]} {
            set y [dict get $rails $gate]
            leg $col [expr {$y > $y2 ? "top" : "bottom"}] $y
        } else {
            error "dummy on $gate has no track or rail"
        }
        return
    }

    # Gate via, the bar drawn longer to a track beyond it
    if {[dict exists $tracks $gate]} {
        set y [dict get $tracks $gate]
        if {$y < $bar_y1 + 0.15 || $y > $bar_y2 - 0.15} {
            rect m1 $pad_x1 [expr {min($y - 0.15, $bar_y1)}] $pad_x2 [expr {max($y + 0.15, $bar_y2)}]
        }
        via 1 [pad_x $col] $y
    } elseif {$gate ni $local} {
        error "gate net $gate has no track"
    }

    set reach [dict create top [expr {[strip_y $col top] - $half}] bottom [expr {[strip_y $col bottom] + $half}]]
    foreach end {top bottom} {
        set net [dict get $col $end]
        set strip [strip_y $col $end]
        if {$count > 1 && $net eq $gate} {
            set y1 [expr {$strip - $half}]
            set y2 [expr {$strip + $half}]
            rect m1 [expr {min($strip_x1, $pad_x1)}] $y1 [expr {max($strip_x2, $pad_x2)}] $y2
            rect m1 $pad_x1 [expr {min($y1, $bar_y1)}] $pad_x2 [expr {max($y2, $bar_y2)}]
            continue
        }
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            leg $col $end $y
            via 1 $x $y
        } elseif {[dict exists $rails $net]} {
            set y [dict get $rails $net]
            leg $col $end $y
        } elseif {$net in $local} {
            continue
        } else {
            error "net $net has no track or rail"
        }
        set inward [expr {$end eq "top" ? $y < $strip : $y > $strip}]
        if {$inward && $count > 1} {
            error "$net track at [um $y] runs over the stack of $unit"
        }
        if {$end eq "top"} {
            dict set reach top [expr {min($y - 0.15, $strip - $half)}]
        } else {
            dict set reach bottom [expr {max($y + 0.15, $strip + $half)}]
        }
    }
    if {[dict get $reach top] - [dict get $reach bottom] < 0.18 - 1e-6} {
        error "the legs of $unit at x [um $x] meet"
    }
}

# Terminals of an upright unit. A strip takes a track within its reach or
# below it, drawn longer down, and the gate contact takes one at any height
# through a leg.
proc wire_upright {col tracks rails} {
    global geo
    set unit [dict get $col unit]
    set x [dict get $col x]
    set y [dict get $col y]
    set half $geo($unit,strip)
    set low [expr {$y + $geo($unit,sy1)}]
    set high [expr {$y + $geo($unit,sy2)}]
    foreach end {top bottom} sign {-1 1} {
        set net [dict get $col $end]
        set strip [expr {$x + $sign * $geo($unit,sd)}]
        if {[dict exists $tracks $net]} {
            set y_track [dict get $tracks $net]
        } elseif {[dict exists $rails $net]} {
            set y_track [dict get $rails $net]
        } else {
            error "net $net has no track or rail"
        }
        if {$y_track > $high - 0.15 + 1e-6} {
            error "$net track at [um $y_track] lies above the strips of $unit"
        }
        if {$y_track < $low + 0.15} {
            rect m1 [expr {$strip - $half}] [expr {$y_track - 0.15}] [expr {$strip + $half}] $low
        }
        if {[dict exists $tracks $net]} {
            via 1 $strip $y_track
        }
    }

    set gate [dict get $col gate]
    if {![dict exists $tracks $gate]} {
        error "gate net $gate has no track"
    }
    set y_track [dict get $tracks $gate]
    set pad [expr {$y + $geo($unit,pady)}]
    if {abs($y_track - $pad) < 1e-6} {
        via 1 $x $y_track h
    } else {
        set leg [expr {$::rule(leg) / 2.0}]
        rect m1 [expr {$x - $leg}] $pad [expr {$x + $leg}] [expr {$y_track + ($y_track > $pad ? 0.15 : -0.15)}]
        via 1 $x $y_track
    }
}

# Gate centre height for a single unit beside a row whose tracks centre on y.
# A turned unit centres on its gate track. An upright one centres its strips
# on y, raised when a strip's track lies above their reach.
proc aside_y {unit side y tracks top gate bottom} {
    global geo
    if {$side ne "u"} {
        return [dict get $tracks $gate]
    }
    set y [expr {$y - ($geo($unit,sy1) + $geo($unit,sy2)) / 2.0}]
    set need [expr {max([dict get $tracks $top], [dict get $tracks $bottom])}]
    set reach [expr {$y + $geo($unit,sy2) - 0.15}]
    expr {$y + max(0.0, $need - $reach)}
}

# Row of upright units with tracks across their strips, the gate nets highest,
# nearest the gate contacts; returns the columns and the tracks
proc upright_row {slots x_start y_floor} {
    set columns [row $slots $x_start $y_floor]
    set names {}
    foreach col $columns {
        foreach end {top bottom} {
            if {[dict get $col $end] ni $names} {
                lappend names [dict get $col $end]
            }
        }
    }
    foreach col $columns {
        if {[dict get $col gate] ni $names} {
            lappend names [dict get $col gate]
        }
    }
    set col [lindex $columns 0]
    set unit [dict get $col unit]
    set centre [expr {[dict get $col y] + ($::geo($unit,sy1) + $::geo($unit,sy2)) / 2.0}]
    set tracks [dict create]
    foreach net $names y [track_heights $centre [llength $names]] {
        dict set tracks $net $y
    }
    list $columns $tracks
}

# Metal1 joining the end strips of two neighbouring columns. The lower strip
# rises on a leg when the ends are not level. No gate bar may lie between.
proc link {west east end} {
    if {[dict get $west side] ne "w" || [dict get $east side] ne "e"} {
        error "a gate bar lies between the columns to be linked"
    }
    set half $::geo([dict get $west unit],strip)
    set ya [strip_y $west $end]
    set yb [strip_y $east $end]
    set y [expr {$end eq "top" ? max($ya, $yb) : min($ya, $yb)}]
    foreach col [list $west $east] strip [list $ya $yb] {
        if {abs($strip - $y) > 1e-6} {
            leg $col $end [expr {$y + ($y > $strip ? -0.15 : 0.15)}]
        }
    }
    rect m1 [lindex [strip_span $west] 0] [expr {$y - $half}] [lindex [strip_span $east] 1] [expr {$y + $half}]
}

# Links between neighbouring columns whose ends share a local net
proc link_local {columns local} {
    foreach west [lrange $columns 0 end-1] east [lrange $columns 1 end] {
        foreach end {top bottom} {
            if {[dict get $west $end] in $local && [dict get $west $end] eq [dict get $east $end]} {
                link $west $east $end
            }
        }
    }
}

# Stacks

# Slots for a stack of count units from net first, at its lower end, to net
# last. A stack taller than height folds into two columns joined at the top
# by the local net inner, and last then leaves at the lower end too.
proc stack {unit count height first gate last inner} {
    set step [expr {2 * $::geo($unit,sd)}]
    lassign [unit_core $unit e] - y1 - y2
    set fits [expr {int(floor(($height - ($y2 - $y1)) / $step + 1e-6)) + 1}]
    if {$count <= $fits} {
        return [list [list $unit $count w $last $gate $first]]
    }
    set west [expr {($count + 1) / 2}]
    if {$west > $fits} {
        error "a stack of $count $unit does not fold into two columns of [um $height] um"
    }
    list [list $unit $west w $inner $gate $first] [list $unit [expr {$count - $west}] e $inner $gate $last]
}

# Height of a column of count units
proc stack_height {unit count} {
    lassign [unit_core $unit e] - y1 - y2
    expr {$y2 - $y1 + 2 * $::geo($unit,sd) * ($count - 1)}
}

# Tracks for a row of stacks: nets at the upper ends above the highest
# column, nets at the lower ends below, and gate nets across the middle of
# the shortest column. Supplies, local nets, dummies and ends tied to their
# own gate need none.
proc stack_tracks {columns skip} {
    set above {}
    set below {}
    set gates {}
    foreach col $columns {
        set gate [dict get $col gate]
        if {[dict get $col top] eq $gate && [dict get $col bottom] eq $gate} {
            continue
        }
        if {$gate ni $skip && $gate ni $gates} {
            lappend gates $gate
        }
        foreach end {top bottom} {
            set net [dict get $col $end]
            if {$net in $skip || $net eq $gate} {
                continue
            }
            set list [expr {$end eq "top" ? "above" : "below"}]
            if {$net ni [set $list]} {
                lappend $list $net
            }
        }
    }

    set pitch $::rule(pitch)
    set bottom [strip_y [lindex $columns 0] bottom]
    set tops [lmap col $columns {strip_y $col top}]
    set top [tcl::mathfunc::max {*}$tops]
    set middle [expr {($bottom + [tcl::mathfunc::min {*}$tops]) / 2.0}]
    set tracks [dict create]
    set k 0
    foreach net $below {
        dict set tracks $net [expr {$bottom - [incr k] * $pitch}]
    }
    set k 0
    foreach net $above {
        dict set tracks $net [expr {$top + [incr k] * $pitch}]
    }
    foreach net $gates y [track_heights $middle [llength $gates]] {
        if {[dict exists $tracks $net]} {
            error "$net is both a gate and an end of the stacks"
        }
        dict set tracks $net $y
    }
    return $tracks
}

# Box that the vias on a set of tracks take over a row
proc track_band {columns tracks} {
    lassign [columns_box $columns] x1 - x2
    set heights [dict values $tracks]
    list $x1 [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] $x2 [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
}

# Heights of count tracks at the pitch, centred on y
proc track_heights {y count} {
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend heights [expr {$y + ($i - ($count - 1) / 2.0) * $::rule(pitch)}]
    }
    return $heights
}

# Metal2 track, kept in taps for the router
proc track {net y x1 x2} {
    set half [expr {$::rule(wire) / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend ::taps [list $net $y $x1 $x2]
}

# Supply track in Metal2 between the west and east sides of a ring
proc rail {y outer} {
    lassign $outer x1 - x2
    set w [expr {$::rule(ring) / 2.0}]
    via 1 [expr {$x1 + $w}] $y
    via 1 [expr {$x2 - $w}] $y
    set half [expr {$::rule(wire) / 2.0}]
    rect m2 [expr {$x1 + $w - 0.15}] [expr {$y - $half}] [expr {$x2 - $w + 0.15}] [expr {$y + $half}]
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

# Ring around a box of contents, drawn wider by east and taller by north to
# meet a neighbour; returns its outer edge
proc enclose {kind box {east 0} {north 0}} {
    lassign [grown $box $::rule(clear)] x1 y1 x2 y2
    ring $kind $x1 $y1 [expr {$x2 + $east}] [expr {$y2 + $north}]
}

# Centre of the Metal1 on a ring side
proc side_y {outer end} {
    set w [expr {$::rule(ring) / 2.0}]
    expr {$end eq "top" ? [lindex $outer 3] - $w : [lindex $outer 1] + $w}
}

# Span for tracks across a ring. They stop 0.15 um inside it to clear the rail
# vias of a neighbour that shares the side.
proc inner_x {outer} {
    lassign $outer x1 - x2
    set inset [expr {$::rule(ring) + 0.15}]
    list [expr {$x1 + $inset}] [expr {$x2 - $inset}]
}

# Orders

# Common-centroid order, with the units of each name in pairs about the middle
# and the names alternating direction each round. A name with an odd count
# leaves one unit in the middle.
proc centroid_order {counts} {
    set names [dict keys $counts]
    set half {}
    for {set round 0} {1} {incr round} {
        set pass [expr {$round % 2 ? [lreverse $names] : $names}]
        set added 0
        foreach name $pass {
            if {[dict get $counts $name] >= 2 * ($round + 1)} {
                lappend half $name
                set added 1
            }
        }
        if {!$added} {
            break
        }
    }
    set middle {}
    dict for {name count} $counts {
        if {$count % 2} {
            lappend middle $name
        }
    }
    concat $half $middle [lreverse $half]
}

# Row lengths for folding count units into rows. Rows that mirror each other
# about the middle row get equal lengths, so a centroid order filled in row by
# row keeps its centre. Empty when the count does not allow it.
proc fold_lengths {count rows} {
    set base [expr {$count / $rows}]
    set extra [expr {$count % $rows}]
    if {$base == 0 || ($extra % 2 && $rows % 2 == 0)} {
        return {}
    }
    set lengths [lrepeat $rows $base]
    if {$extra % 2} {
        lset lengths [expr {$rows / 2}] [expr {$base + 1}]
        incr extra -1
    }
    for {set k 0} {$k < $extra / 2} {incr k} {
        lset lengths $k [expr {$base + 1}]
        lset lengths end-$k [expr {$base + 1}]
    }
    return $lengths
}

# Resistors

# Chain of count segments from x_west, lower ends at y_end, joined at
# alternate ends; returns the body box and the first and last ends as {x y}
proc resistor_chain {unit count x_west y_end} {
    global geo rule
    set w $geo($unit,w)
    set step [expr {$w + $rule(res_gap)}]
    set x [expr {$x_west - [lindex $geo($unit,core) 0]}]
    set yc [expr {$y_end + $geo($unit,end)}]
    set box {}
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        box values 0 0 0 0
        getcell $unit child $geo($unit,cx)um $geo($unit,cy)um parent [um $x]um [um $yc]um
        set box [union $box [shifted $geo($unit,core) $x $yc]]
        lappend xs $x
        set x [expr {$x + $step}]
    }

    set half $geo($unit,end_half)
    set low [expr {$yc - $geo($unit,end)}]
    set high [expr {$yc + $geo($unit,end)}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [expr {$i % 2 ? $low : $high}]
        rect m1 [expr {[lindex $xs $i] - $half}] [expr {$y - 0.15}] [expr {[lindex $xs [expr {$i + 1}]] + $half}] [expr {$y + 0.15}]
    }
    set last [expr {$count % 2 ? $high : $low}]
    list $box [list [lindex $xs 0] $low] [list [lindex $xs end] $last]
}

# Groups

# A group is drawn in its own cell inside its own ring. Its taps and via
# spots are kept with its outer box and move with it.
proc group_begin {cell} {
    load $cell -silent
    box values 0 0 0 0
    set ::taps {}
    set ::spots {}
}

proc group_end {cell outer} {
    dict create cell $cell outer $outer taps $::taps spots $::spots
}

proc group_size {group} {
    lassign [dict get $group outer] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Group placed with its ring's lower left corner at x y; returns the outer box
proc group_place {group x y} {
    global all_taps all_spots
    lassign [dict get $group outer] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values 0 0 0 0
    getcell [dict get $group cell] child [um $x1]um [um $y1]um parent [um $x]um [um $y]um
    foreach tap [dict get $group taps] {
        lassign $tap net ty tx1 tx2
        lappend all_taps [list $net [expr {$ty + $dy}] [expr {$tx1 + $dx}] [expr {$tx2 + $dx}]]
    }
    foreach spot [dict get $group spots] {
        lassign $spot sx sy
        lappend all_spots [list [expr {$sx + $dx}] [expr {$sy + $dy}]]
    }
    shifted [dict get $group outer] $dx $dy
}

# Row of stacks with their tracks in one ring, the supply dropping to the
# ring, which is drawn taller by north to meet a neighbour
proc stack_group {cell kind supply slots local {north 0}} {
    group_begin $cell
    set columns [row $slots 0 0]
    link_local $columns $local
    set tracks [stack_tracks $columns [concat $supply $local]]
    set outer [enclose $kind [union [columns_box $columns] [track_band $columns $tracks]] 0 $north]
    set rails [dict create $supply [side_y $outer bottom]]
    foreach col $columns {
        wire $col $tracks $rails $local
    }
    lassign [inner_x $outer] x1 x2
    dict for {net y} $tracks {
        track $net $y $x1 $x2
    }
    group_end $cell $outer
}

# Resistor of count straight segments in a p+ ring, from net at the first
# lower end to the ring (VSS) at the last
proc resistor_group {cell unit count net} {
    global rule
    group_begin $cell
    lassign [resistor_chain $unit $count 0 0] body first last
    set outer [enclose nmos [grown $body [expr {$rule(res_clear) - $rule(clear)}]]]

    lassign $first x y
    via 1 $x $y
    lassign [inner_x $outer] x1 x2
    track $net $y $x1 $x2

    lassign $last x y
    set end [expr {$y > [lindex $first 1] ? "top" : "bottom"}]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [side_y $outer $end]
    group_end $cell $outer
}

# Cell

# Groups placed in the parts cell in the order given, the n-well around each PMOS group, the
# router over every tap, VSS and VDD labelled on the lower corners of the rings of vss and vdd,
# and each of nets on its first tap; returns the outer box of every group
proc assemble {parts groups places pmos vss vdd nets} {
    global rule all_taps all_spots
    load $parts -silent
    set all_taps {}
    set all_spots {}
    set outer [dict create]
    dict for {name group} $groups {
        dict set outer $name [group_place $group {*}[dict get $places $name]]
    }
    foreach name $pmos {
        rect nwell {*}[grown [dict get $outer $name] $rule(well)]
    }

    set ::spots {}
    route $all_taps
    lappend all_spots {*}$::spots

    set w [expr {$rule(ring) / 2.0}]
    lassign [dict get $outer $vss] x1 y1
    pin VSS m1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    lassign [dict get $outer $vdd] - y1 x2
    pin VDD m1 [expr {$x2 - $w}] [expr {$y1 + $w}]
    foreach net $nets {
        label_tap $net $all_taps $all_spots
    }
    return $outer
}

# Router

# Nets with several taps: a Metal3 spine from each tap to one Metal4 line for
# the net. A line sits near the middle of its taps and a spine near the middle
# of its net, each clear of the others. Spines of one net share an x or keep
# the pitch, and short pieces are drawn stub long for the area rules.
proc route {taps} {
    global rule
    set pitch $rule(pitch)
    set half [expr {$rule(wire) / 2.0}]
    set by_net [dict create]
    foreach tap $taps {
        dict lappend by_net [lindex $tap 0] [lrange $tap 1 end]
    }

    set wanted {}
    dict for {net list} $by_net {
        if {[llength $list] < 2} {
            continue
        }
        set ys [lmap tap $list {lindex $tap 0}]
        set x1s [lmap tap $list {lindex $tap 1}]
        set x2s [lmap tap $list {lindex $tap 2}]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        lappend wanted [list $net $y [tcl::mathfunc::min {*}$x1s] [tcl::mathfunc::max {*}$x2s]]
    }

    # Lines
    set lines {}
    set line_y [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net want x1 x2
        for {set k 0} {1} {incr k} {
            set y [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch}]
            set free 1
            foreach line $lines {
                lassign $line - ly lx1 lx2
                if {$lx1 < $x2 + $pitch && $x1 < $lx2 + $pitch && abs($ly - $y) < $pitch - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        set y [um $y]
        lappend lines [list $net $y $x1 $x2]
        dict set line_y $net $y
    }

    # Spines
    set spines {}
    dict for {net y_line} $line_y {
        set list [dict get $by_net $net]
        set sum 0.0
        foreach tap $list {
            set sum [expr {$sum + [lindex $tap 1] + [lindex $tap 2]}]
        }
        set centre [expr {$sum / (2.0 * [llength $list])}]
        set xs {}
        foreach tap $list {
            lassign $tap y x1 x2
            set low [expr {min($y, $y_line) - 0.15}]
            set high [expr {max($y, $y_line) + 0.15}]
            if {$high - $low < $rule(stub)} {
                set low [expr {($low + $high - $rule(stub)) / 2.0}]
                set high [expr {$low + $rule(stub)}]
            }
            set candidates {}
            for {set x [expr {$x1 + 0.2}]} {$x <= $x2 - 0.2} {set x [expr {$x + 0.05}]} {
                lappend candidates [list $x [expr {abs($x - $centre)}]]
            }
            set found {}
            foreach candidate [lsort -real -index 1 $candidates] {
                set x [lindex $candidate 0]
                set free 1
                foreach spine $spines {
                    lassign $spine other sx slow shigh
                    set dx [expr {abs($sx - $x)}]
                    if {$dx < $pitch - 1e-6 && ($other ne $net || $dx > 1e-6) \
                            && $slow < $high + 0.21 && $low < $shigh + 0.21} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found [um $x]
                    break
                }
            }
            if {$found eq ""} {
                error "no room for a spine of $net at height [um $y]"
            }
            lappend spines [list $net $found $low $high]
            via 2 $found $y
            rect m3 [expr {$found - $half}] $low [expr {$found + $half}] $high
            via 3 $found $y_line
            lappend xs $found
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < $rule(stub)} {
            set x1 [expr {($x1 + $x2 - $rule(stub)) / 2.0}]
            set x2 [expr {$x1 + $rule(stub)}]
        }
        rect m4 $x1 [expr {$y_line - $half}] $x2 [expr {$y_line + $half}]
    }
}

# Label on a net's first tap, clear of every via onto Metal2, because Magic
# moves a label that lands on a via onto the via
proc label_tap {net taps spots} {
    foreach tap $taps {
        lassign $tap name y x1 x2
        if {$name ne $net} {
            continue
        }
        for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.05}]} {
            set clear 1
            foreach spot $spots {
                lassign $spot sx sy
                if {abs($sx - $x) < 0.3 && abs($sy - $y) < 0.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                pin $net m2 $x $y
                return
            }
        }
    }
    error "no clear place for the $net label"
}

# Output

# The parts cell is flattened into top, so the GDS holds top alone and no unit cells.
proc write_gds {top parts path} {
    load $parts -silent
    select top cell
    flatten $top
    load $top -silent
    foreach entry $::pins {
        lassign $entry name layer x y
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        label $name c $layer
    }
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

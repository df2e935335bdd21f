# Magic generator for the layout of iref_ptat; run it from the repository root.

set top iref_ptat
set parts ${top}_parts
set gds_path build/gds/$top.gds
set here [file dirname [info script]]

# Bands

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

    set units(n) [unit ptat nmos $ptat_n_w $ptat_n_l]
    set units(nc) [unit ptat nmos $ptat_nc_w $ptat_nc_l]
    set units(su) [unit ptat nmos $ptat_su_w $ptat_su_l]
    set units(p) [unit ptat pmos $ptat_p_w $ptat_p_l]
    set units(pc) [unit ptat pmos $ptat_pc_w $ptat_pc_l]
    set units(pb) [unit ptat pmos $ptat_pb_w $ptat_pb_l]
    set units(pu) [unit ptat pmos $ptat_pu_w $ptat_pu_l]
    set units(rp) [segment ptat $ptat_r_w $ptat_rp_l]
    set units(rx) [segment ptat $ptat_r_w $ptat_rx_l]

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

    # Channel: a Metal1 spine for each net with several tracks. R_X's first end
    # joins the X5 spine from the east.
    set x5_y [expr {$rpt_y + 2 * $geo($units(rx),end)}]
    lassign [channel_spines [expr {$band_right + $rule(channel)}] [list [list X5 $x5_y]]] spine_x points x_last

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
    channel_wires $spine_x [expr {$band_right + $rule(channel)}] [dict create RPT [expr {$rp_x + 0.15}]]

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

# ketsi size: the PTAT loop of iref (iref_ptat)

namespace eval ::ketsi::size::ptat {
    namespace path ::ketsi::size

    # limits of the cell: hard constraints, then the margin target that ranks the candidates
    variable limits {
        margin      0.050
        core        1.0e-6
        core_vdd    1.2
        bias_share  0.25
        leak_share  0.02
        loop_low    150e-9
        loop_high   300e-9
        area        4500.0
        line        1.0
        line_low    0.9
        line_high   1.32
    }

    # fixed counts of the drawn stacks
    variable stacks {bias 4 vcp 5 pullup 8 injector 4}
    variable resistor rppd

    # Search space: each variable with its values in ascending order. The pair and mirror
    # units are at least 5 um long, because the layout generator runs up to nine tracks over
    # them, and a 2 um mirror unit leaves room for fewer than four.
    variable space {
        ptat_n_w      {0.5 1 2}
        ptat_n_l      {5 10}
        ptat_k        {4 8}
        ptat_p_w      {1 2 4}
        ptat_p_l      {5 10}
        ptat_p_m      {4 5 6 8}
        ptat_rp_n     {6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 22 24 26 28 30}
        ptat_nc_w     {4 8 16}
        ptat_nc_l     {1 2 5}
        ptat_nc_m     {2 4}
        ptat_b_w      {0.5 1}
        ptat_b_l      {4 6 8 10 14 20}
        ptat_pb_w     {0.5 0.75 1 1.5 2}
        ptat_pb_l     {4 6 8 10 14 20}
        ptat_pc_w     {4 6 10 15 20}
        ptat_pc_l     {1 2}
        ptat_su_l     {5 10}
        ptat_su_det_m {1 2}
    }
    # variables stepped together where no single step helps: the shape of each device, the
    # mirror count against its unit, and R_P against K and M, which together set the loop
    # current
    variable pairs {
        {ptat_n_w ptat_n_l} {ptat_p_w ptat_p_l} {ptat_p_w ptat_p_m} {ptat_nc_w ptat_nc_l}
        {ptat_nc_w ptat_nc_m} {ptat_b_w ptat_b_l} {ptat_pb_w ptat_pb_l} {ptat_pc_w ptat_pc_l}
        {ptat_rp_n ptat_k} {ptat_rp_n ptat_p_m} {ptat_rp_n ptat_n_w}
    }
    variable fixed {
        ptat_r_w 0.5 ptat_r_l 50
        ptat_pu_w 0.5 ptat_pu_l 10
        ptat_su_w 0.5
    }

    # corners in the order that cuts a losing candidate soonest: the 0.9 V corners hold the
    # least margins
    variable order {ff_hot_lv_rwcs ss_cold_rbcs fs_cold_lv sf_cold_lv ss_cold ff_hot tt sf_hot fs_hot}

    # groups of the sizing file: comment, then variables
    variable layout {
        {"PTAT pair: MN1 (one unit, diode) against MN2 (K units), unit W/L"} {ptat_k ptat_n_w ptat_n_l}
        {"NMOS cascode MN2C"} {ptat_nc_w ptat_nc_l ptat_nc_m}
        {"PMOS mirror MP3, MP4, MP7: each ptat_p_m units; MP5 is one unit"} {ptat_p_w ptat_p_l ptat_p_m}
        {"PMOS cascodes MP3C, MP5C, MP7C"} {ptat_pc_w ptat_pc_l}
        {"cascode gate bias: MN5 stack of four (diode) on RPT, MP6 stack of four (diode)" "fed by MN6C on MN6, a stack of five pair units"} {ptat_b_w ptat_b_l ptat_pb_w ptat_pb_l}
        {"R_P: straight rppd segments in series"} {ptat_r_w ptat_r_l ptat_rp_n}
        {"start-up: MPS1 to MPS8 pull-up stack, MND detector (ptat_su_det_m pair units)," "MS1 and MS2 injector stacks of four"} {ptat_pu_w ptat_pu_l ptat_su_det_m ptat_su_w ptat_su_l}
    }

    # the saturated devices whose V_DS margin is held, with their unit and terminals
    variable saturated {MN1 MN2 MN2C MN5 MN6 MN6C MP3 MP3C MP4 MP5 MP5C MP6 MP7 MP7C}

    # the output copy into VDD/2, whose line the cell holds
    variable output i7

    variable state
}

# Devices

# Devices of the cell from the sizing: type, unit W and L, and count (parallel units, or a
# negative count for a stack)
proc ::ketsi::size::ptat::Devices {sizing} {
    variable stacks
    set nmos $::ketsi::size::nmos
    set pmos $::ketsi::size::pmos
    dict with sizing {}
    dict create \
        mn1  [list $nmos $ptat_n_w $ptat_n_l 1] \
        mn2  [list $nmos $ptat_n_w $ptat_n_l $ptat_k] \
        mnd  [list $nmos $ptat_n_w $ptat_n_l $ptat_su_det_m] \
        mn2c [list $nmos $ptat_nc_w $ptat_nc_l $ptat_nc_m] \
        mp   [list $pmos $ptat_p_w $ptat_p_l $ptat_p_m] \
        mp5  [list $pmos $ptat_p_w $ptat_p_l 1] \
        mpc  [list $pmos $ptat_pc_w $ptat_pc_l 1] \
        mb   [list $nmos $ptat_b_w $ptat_b_l -[dict get $stacks bias]] \
        m6   [list $nmos $ptat_n_w $ptat_n_l -[dict get $stacks vcp]] \
        m6c  [list $nmos $ptat_nc_w $ptat_nc_l 1] \
        mp6  [list $pmos $ptat_pb_w $ptat_pb_l -[dict get $stacks bias]] \
        mpu  [list $pmos $ptat_pu_w $ptat_pu_l -[dict get $stacks pullup]] \
        ms   [list $nmos $ptat_su_w $ptat_su_l -[dict get $stacks injector]]
}

proc ::ketsi::size::ptat::I {context devices name vg vd vs} {
    lassign [dict get $devices $name] device w l count
    Current $context $device $w $l $count $vg $vd $vs
}

# Ratio of two device currents that share the node @, for a node solve
proc ::ketsi::size::ptat::Ratio {context devices first g1 d1 s1 second g2 d2 s2} {
    set a [I $context $devices $first $g1 $d1 $s1]
    set b [I $context $devices $second $g2 $d2 $s2]
    expr {max($a, 1e-30) / max($b, 1e-30)}
}

# Context of one corner with the devices and R_P
proc ::ketsi::size::ptat::Setup {model sizing corner supply {temp {}}} {
    variable resistor
    set context [context $model $corner $supply $temp]
    set segment [::ketsi::resistor::evaluate $model $resistor [dict get $context res] \
        -w [dict get $sizing ptat_r_w] -l [dict get $sizing ptat_r_l] -temp [dict get $context temp]]
    set rp [expr {[dict get $sizing ptat_rp_n] * [dict get $segment r]}]
    foreach device [list $::ketsi::size::nmos $::ketsi::size::pmos] {
        try {
            ::ketsi::params::gate $model $device [dict get $context mos]
        } trap KETSI message {
            ::ketsi::fail "size iref: the PTAT loop counts the gate current on its bias nodes, and $message"
        }
    }
    list $context [Devices $sizing] $rp [dict get $context vdd]
}

# Operating point

# Operating point of the running loop at one corner, at its own supply and temperature or at
# the given ones. The loop current I (MN2, MP4) is found
# where MN2 carries what the mirror feeds it; every other node follows from I by solving one
# device at a time, with the bias and MN1 branch currents and the gate currents carried from
# the previous step. A seed, the point of a neighbouring sizing at the same corner and
# supply, gives the first guesses.
proc ::ketsi::size::ptat::operate {model sizing corner {supply {}} {seed {}} {temp {}}} {
    variable state
    lassign [Setup $model $sizing $corner $supply $temp] context devices rp vdd
    set share [expr {1.0 / [dict get $sizing ptat_p_m]}]
    set nodes {PG VCN VCP P5 NG P3 N2 X6}
    if {$seed ne "" && [dict get $seed running]} {
        set current [dict get $seed loop]
        set state [dict create i5 [expr {[dict get $seed i5] / $current}] i6 [expr {[dict get $seed i6] / $current}] \
            i1 [expr {[dict get $seed i1] / $current}] gates [dict get $seed gates]]
        foreach node [concat $nodes RPT] {
            dict set state $node [dict get $seed $node]
        }
        set guess $current
    } else {
        set state [dict create i5 $share i6 $share i1 1.0 gates [dict create vcn 0.0 vcn_cascode 0.0 \
            vcn_pullup 0.0 vcp 0.0 ng 0.0 pg 0.0 pg_injector 0.0 vcp_injector 0.0]]
        foreach node $nodes {
            dict set state $node {}
        }
        # first guess n phi_t ln(K) / R_P, with the bias branches in R_P
        set phit [::ketsi::model::thermal_voltage [dict get $context temp]]
        set guess [expr {1.3 * $phit * log([dict get $sizing ptat_k]) / ($rp * (1.0 + 2.0 * $share))}]
    }

    # The branch currents inside a step lag the loop current, so the loop is solved again from
    # the settled branches until MN2 carries the loop current. The gate currents are taken
    # from the seed's nodes at this corner and supply, then once a pass from the settled
    # nodes, and a pass that moves one of them by more than 1e-4 of its branch counts as
    # unsettled. The line figure is a difference of three solves, and a bound of 1e-3 let a
    # point solved again from itself move by 3e-4.
    set loop [list ::ketsi::size::ptat::Loop $context $devices $rp $vdd @ log]
    set x [expr {log($guess)}]
    Gates $context $devices $vdd $guess
    for {set pass 0} {$pass < 4} {incr pass} {
        set x [Solve $loop [expr {log(5e-9)}] [expr {log(5e-6)}] 1.0 $x]
        set current [expr {exp($x)}]
        set ::ketsi::size::clamped 0
        for {set k 0} {$k < 3} {incr k} {
            set ratio [Loop $context $devices $rp $vdd $current]
        }
        set moved [Gates $context $devices $vdd $current]
        if {abs(log($ratio)) <= 1e-3 && $moved <= 1e-4} {
            break
        }
    }

    # a node left at the end of its range means that no device there carries its current
    if {abs(log($ratio)) > 1e-3 || $::ketsi::size::clamped} {
        return [dict create running 0 corner $corner vdd $vdd]
    }
    Finish $context $devices $rp $vdd $current $corner
}

# One step of the loop at current I: returns I(MN2) / I. The diode of each node carries its
# branch less what the other gates on the node draw: MP4 the loop current, MN1 the MN1 branch,
# the MN5 stack the VCN branch, which R_P carries with the loop, and the MP6 stack the VCP
# branch.
proc ::ketsi::size::ptat::Loop {context devices rp vdd current {scale linear}} {
    variable state
    if {$scale eq "log"} {
        set current [expr {exp($current)}]
    }
    set fail 1e-9
    dict with state {}
    set i5 [expr {$i5 * $current}]
    set i6 [expr {$i6 * $current}]
    set i1 [expr {$i1 * $current}]
    set mp4 [expr {$current + [dict get $gates pg] + [dict get $gates pg_injector]}]
    set mn1 [expr {$i1 - [dict get $gates ng]}]
    set mn5 [expr {$i5 - [dict get $gates vcn]}]
    set mp6 [expr {$i6 + [dict get $gates vcp] + [dict get $gates vcp_injector]}]
    if {min($mp4, $mn1, $mn5, $mp6) <= 0.0} {
        return $fail
    }
    set low_p [expr {$vdd - 0.6}]
    set I [list ::ketsi::size::ptat::I $context $devices]
    set Ratio [list ::ketsi::size::ptat::Ratio $context $devices]
    try {
        set PG [Solve [list {*}$I mp @ @ $vdd] 0.0 $vdd $mp4 $PG]
        set NG [Solve [list {*}$I mn1 @ @ 0.0] 0.0 $vdd $mn1 $NG]
        set rpt [expr {($current + $mn5) * $rp}]
        if {$rpt >= $PG} {
            return $fail
        }
        set VCN [Solve [list {*}$I mb @ @ $rpt] $rpt $vdd $mn5 $VCN]
        set VCP [Solve [list {*}$I mp6 @ @ $vdd] 0.0 $vdd $mp6 $VCP]
        set X6 [Solve [list {*}$Ratio m6c $VCN $VCP @ m6 $NG @ 0.0] 0.0 [expr {min($VCP, 0.6)}] 1.0 $X6]
        set i6 [I $context $devices m6 $NG $X6 0.0]
        set P5 [Solve [list {*}$I mpc $VCP $VCN @] [expr {max($VCN, $low_p)}] $vdd $i5 $P5]
        set i5 [I $context $devices mp5 $PG $P5 $vdd]
        set P3 [Solve [list {*}$I mpc $VCP $NG @] [expr {max($NG, $low_p)}] $vdd $i1 $P3]
        set i1 [I $context $devices mp $PG $P3 $vdd]
        set N2 [Solve [list {*}$I mn2c $VCN $PG @] $rpt [expr {min($PG, 0.6)}] $current $N2]
        set mn2 [I $context $devices mn2 $NG $N2 $rpt]
    } trap KETSI {} {
        return $fail
    }
    set state [dict create i5 [expr {$i5 / $current}] i6 [expr {$i6 / $current}] i1 [expr {$i1 / $current}] \
        gates $gates PG $PG VCN $VCN VCP $VCP P5 $P5 NG $NG P3 $P3 N2 $N2 X6 $X6 RPT $rpt]
    expr {$mn2 / $current}
}

# Gate currents

# The gate currents at the nodes of the state, stored in it. Returns the largest change of one
# of them, relative to its node's branch.
proc ::ketsi::size::ptat::Gates {context devices vdd current} {
    variable state
    if {![dict exists $state RPT]} {
        return 0.0
    }
    set loads [GateLoad $context $devices $state $vdd]
    set moved 0.0
    foreach {node branch} [list vcn [dict get $state i5] vcp [dict get $state i6] ng [dict get $state i1] pg 1.0 \
            pg_injector 1.0 vcp_injector [dict get $state i6]] {
        set change [expr {[dict get $loads $node] - [dict get $state gates $node]}]
        set moved [expr {max($moved, abs($change) / max($branch * $current, 1e-15))}]
    }
    dict set state gates $loads
    return $moved
}

# Current that the gates on each node draw from it, from the nodes given: VCN (the NMOS
# cascodes and the start-up pull-ups apart), VCP, NG and PG. A PMOS gate drives current into
# its node, so it counts negative. The diode of each node (the MN5 and MP6 stacks, MN1, MP4)
# is left out, because its own gate current stays inside it, between the two ends of its
# channel. Every MN6 unit is taken at the bottom unit's gate voltage with no V_DS, MND with
# its drain on VSS, where the detector holds SU, and MP7 and MP7C at P3, which lies within a
# few mV of P7 because both copies share PG and VCP.
proc ::ketsi::size::ptat::GateLoad {context devices nodes vdd} {
    dict with nodes {}
    set G [list ::ketsi::size::ptat::GateOf $context $devices]

    set cascode [expr {[{*}$G mn2c $VCN $PG $N2] + [{*}$G m6c $VCN $VCP $X6]}]
    set pullup [PullupGate $context $devices $VCN $vdd]

    set vcp [expr {[{*}$G mpc $VCP $NG $P3] + [{*}$G mpc $VCP $VCN $P5] + [{*}$G mpc $VCP [expr {$vdd / 2.0}] $P3]}]

    set ng [expr {[{*}$G mn2 $NG $N2 $RPT] + [{*}$G m6 $NG 0.0 0.0] + [{*}$G mnd $NG 0.0 0.0]}]

    set pg [expr {2.0 * [{*}$G mp $PG $P3 $vdd] + [{*}$G mp5 $PG $P5 $vdd]}]

    # The injectors MS1 and MS2 leak from PG and VCP with SU where the pull-up meets the
    # detector. Their leakage rises with VDD at the hot corners and offsets most of the fall
    # that the pull-up gates put on VCN, so the line figure needs both.
    set SU [Solve [list ::ketsi::size::ptat::Ratio $context $devices mpu $VCN @ $vdd mnd $NG @ 0.0] 0.0 $vdd 1.0]
    set pg_injector [I $context $devices ms $SU $PG 0.0]
    set vcp_injector [I $context $devices ms $SU $VCP 0.0]

    dict create vcn [expr {$cascode + $pullup}] vcn_cascode $cascode vcn_pullup $pullup vcp $vcp ng $ng pg $pg \
        pg_injector $pg_injector vcp_injector $vcp_injector
}

# Gate current of every unit of a device group, each at the given terminals
proc ::ketsi::size::ptat::GateOf {context devices name vg vd vs} {
    lassign [dict get $devices $name] device w l count
    ::ketsi::size::GateAny $context $device $w $l [expr {abs($count)}] $vg $vd $vs
}

# Gate current of the pull-up stack MPS1 to MPS8, gates on VCN. The detector holds SU near VSS
# while the loop runs, so the stack is one long channel in saturation, whose potential falls
# from VDD as V_P (1 - sqrt(1 - x)) along it, as the CTAT sizer takes its own pull-up stack.
# The pinch-off voltage is kept for each VCN to the mV.
proc ::ketsi::size::ptat::PullupGate {context devices vcn vdd} {
    variable pinches
    lassign [dict get $devices mpu] device w l count
    set units [expr {abs($count)}]
    set gate [expr {round($vcn * 1e3) / 1000.0}]
    set key [list [dict get $context key] $w $l $gate]
    if {![info exists pinches($key)]} {
        if {[array size pinches] > 20000} {
            array unset pinches
        }
        set point [Point $context $device $w $l $gate [expr {$vdd - 0.1}] $vdd]
        set pinches($key) [expr {max([dict get $point vp], 0.0)}]
    }
    set nodes {}
    for {set k 0} {$k < $units} {incr k} {
        lappend nodes [expr {$vdd - $pinches($key) * (1.0 - sqrt(1.0 - $k / double($units)))}]
    }
    lappend nodes 0.0
    set sum 0.0
    foreach source [lrange $nodes 0 end-1] drain [lrange $nodes 1 end] {
        set sum [expr {$sum + [::ketsi::size::GateAny $context $device $w $l 1 $gate $drain $source]}]
    }
    return $sum
}

# Everything that the constraints and the prediction table need, once the loop has settled
proc ::ketsi::size::ptat::Finish {context devices rp vdd current corner} {
    variable state
    dict with state {}
    set i5 [expr {$i5 * $current}]
    set i6 [expr {$i6 * $current}]
    set i1 [expr {$i1 * $current}]
    set half [expr {$vdd / 2.0}]
    set low_p [expr {$vdd - 0.6}]

    # output copy into VDD/2
    set P7 [Solve [list ::ketsi::size::ptat::Ratio $context $devices mp $PG @ $vdd mpc $VCP $half @] \
        [expr {max($half, $low_p)}] $vdd 1.0]
    set i7 [I $context $devices mp $PG $P7 $vdd]

    # start-up: SU where the pull-up meets the detector, then the injectors' current
    set SU [Solve [list ::ketsi::size::ptat::Ratio $context $devices mpu $VCN @ $vdd mnd $NG @ 0.0] 0.0 $vdd 1.0]
    set pullup [I $context $devices mpu $VCN $SU $vdd]
    set leak [expr {[I $context $devices ms $SU $PG 0.0] + [I $context $devices ms $SU $VCP 0.0]}]

    # dead state: VCN and NG at VSS, the pull-up against the detector's leakage
    set dead [Solve [list ::ketsi::size::ptat::Ratio $context $devices mpu 0.0 @ $vdd mnd 0.0 @ 0.0] 0.0 $vdd 1.0]

    # drain-source margins above 4 phi_t, as the dc bench takes them, and above the saturation
    # edge of eq. 1.1, phi_t (sqrt(1 + i_f) + 3), which is larger in moderate inversion
    set phit [::ketsi::model::thermal_voltage [dict get $context temp]]
    set margins [dict create]
    set edges [dict create]
    foreach {name unit vg vd vs} [list \
            MN1 mn1 $NG $NG 0.0 \
            MN2 mn2 $NG $N2 $RPT \
            MN2C mn2c $VCN $PG $N2 \
            MN5 mb $VCN $VCN $RPT \
            MN6 m6 $NG $X6 0.0 \
            MN6C m6c $VCN $VCP $X6 \
            MP3 mp $PG $P3 $vdd \
            MP3C mpc $VCP $NG $P3 \
            MP4 mp $PG $PG $vdd \
            MP5 mp5 $PG $P5 $vdd \
            MP5C mpc $VCP $VCN $P5 \
            MP6 mp6 $VCP $VCP $vdd \
            MP7 mp $PG $P7 $vdd \
            MP7C mpc $VCP $half $P7] {
        lassign [dict get $devices $unit] device w l
        set point [Point $context $device $w $l $vg $vd $vs]
        set vds [expr {abs($vd - $vs)}]
        dict set margins $name [expr {$vds - 4.0 * $phit}]
        dict set edges $name [expr {$vds - [edge $point]}]
    }

    # core current as the devices on VDD carry it: MP4 and MP6 with what the injectors draw
    # from their nodes and less what the PMOS gates there supply, and the pull-up stack with
    # the current of its own gates
    set core [expr {$current + [dict get $gates pg] + [dict get $gates pg_injector] + $i1 + $i5 + $i6
        + [dict get $gates vcp] + [dict get $gates vcp_injector] + $pullup - [dict get $gates vcn_pullup]}]
    dict create running 1 corner $corner vdd $vdd temp [dict get $context temp] phit $phit \
        loop $current i1 $i1 i5 $i5 i6 $i6 i7 $i7 pullup $pullup leak $leak core $core gates $gates \
        PG $PG VCN $VCN VCP $VCP P5 $P5 NG $NG P3 $P3 N2 $N2 X6 $X6 RPT $RPT P7 $P7 SU $SU dead_su $dead rp $rp \
        margins $margins edges $edges
}

# Area

# The drawn cell is about a fixed part (the rings, their shared sides and the channel) plus a
# multiple of the gate area, dummies counted, and the resistor body area. The two numbers were
# fitted to four cells drawn by layout/iref/iref_ptat.tcl across the grid (1918 to 5405 um2),
# which they meet within 3.4 %.
namespace eval ::ketsi::size::ptat {
    variable footprint {fixed 1200.0 scale 1.75}
}

proc ::ketsi::size::ptat::area {sizing} {
    variable footprint
    lassign [gate_area $sizing] gates resistors
    expr {[dict get $footprint fixed] + [dict get $footprint scale] * ($gates + $resistors)}
}

# Gate area of every device with two dummies a group, and resistor body area
proc ::ketsi::size::ptat::gate_area {sizing} {
    variable stacks
    dict with sizing {}
    set gates [expr {$ptat_n_w * $ptat_n_l * (1 + $ptat_k + $ptat_su_det_m + [dict get $stacks vcp] + 2)
        + $ptat_nc_w * $ptat_nc_l * ($ptat_nc_m + 1 + 2)
        + $ptat_b_w * $ptat_b_l * ([dict get $stacks bias] + 2)
        + $ptat_su_w * $ptat_su_l * (2 * [dict get $stacks injector] + 2)
        + $ptat_p_w * $ptat_p_l * (3 * $ptat_p_m + 1 + 2)
        + $ptat_pc_w * $ptat_pc_l * (3 + 2)
        + $ptat_pb_w * $ptat_pb_l * ([dict get $stacks bias] + 2)
        + $ptat_pu_w * $ptat_pu_l * ([dict get $stacks pullup] + 2)}]
    list $gates [expr {$ptat_rp_n * $ptat_r_w * $ptat_r_l}]
}

# Constraints

# Hard shortfalls of one operating point at its own supply, each {constraint device corner
# figure limit}; the loop current window holds at tt alone
proc ::ketsi::size::ptat::Shortfalls {point corner} {
    variable limits
    dict with limits {}
    if {![dict get $point running]} {
        return [list [list running "" $corner 0 1]]
    }
    set found {}
    set loop_current [dict get $point loop]
    if {$corner eq "tt"} {
        if {$loop_current < $loop_low} {
            lappend found [list loop_low "" $corner $loop_current $loop_low]
        }
        if {$loop_current > $loop_high} {
            lappend found [list loop_high "" $corner $loop_current $loop_high]
        }
    }
    foreach branch {i5 i6} name {vcn_share vcp_share} {
        set share [expr {[dict get $point $branch] / $loop_current}]
        if {$share > $bias_share} {
            lappend found [list $name "" $corner $share $bias_share]
        }
    }
    set share [expr {[dict get $point leak] / $loop_current}]
    if {$share > $leak_share} {
        lappend found [list leak_share "" $corner $share $leak_share]
    }
    set half [expr {[dict get $point vdd] / 2.0}]
    if {[dict get $point dead_su] < $half} {
        lappend found [list startup_dead "" $corner [dict get $point dead_su] $half]
    }
    return $found
}

# Shortfall relative to its limit, the measure that the ranking sums
proc ::ketsi::size::ptat::excess {shortfall} {
    lassign $shortfall constraint device corner figure limit
    switch -- $constraint {
        running {return 1.0}
        loop_low - startup_dead {return [expr {($limit - $figure) / $limit}]}
        margin {return 0.0}
        default {return [expr {($figure - $limit) / $limit}]}
    }
}

proc ::ketsi::size::ptat::judge {model sizing {bound {}} {seeds {}} {load {}}} {
    judge_cell ptat $model $sizing $bound $seeds $load
}

proc ::ketsi::size::ptat::Loaded {point sizing load} {
    return $point
}

proc ::ketsi::size::ptat::hard {result} {
    hard_shortfalls ptat $result
}

# Search

# Start from the design equations: the loop current at tt sets R_P through
# I_P = n phi_t ln(K) / ((1 + 1/M) R_P), aimed where the core current at ff_hot keeps some
# room, and the pair unit is the least gate area that holds MN1's margin at ff_hot, where its
# V_GS is least. Every other variable of the space starts in the middle of its values.
proc ::ketsi::size::ptat::start {model space fixed} {
    variable limits
    variable resistor
    set sizing $fixed
    dict for {name values} $space {
        dict set sizing $name [lindex $values [expr {[llength $values] / 2}]]
    }

    # the loop current that fills about 85 % of the core budget at ff, 125 C: four branches
    # of about I_P each, and the loop about 1.8 times its tt value there
    set m [dict get $sizing ptat_p_m]
    set target [expr {min(0.85 * [dict get $limits core] / (2.0 + 1.0 / $m + 0.2) / 1.8, [dict get $limits loop_high])}]
    set target [expr {max($target, 1.1 * [dict get $limits loop_low])}]

    # pair unit: MN1 at the ff_hot loop current, least gate area with V_GS above 4 phi_t + margin
    if {[dict exists $space ptat_n_w] && [dict exists $space ptat_n_l]} {
        set hot [context $model ff_hot]
        set phit [::ketsi::model::thermal_voltage [dict get $hot temp]]
        set need [expr {4.0 * $phit + [dict get $limits margin]}]
        set chosen {}
        foreach w [dict get $space ptat_n_w] {
            foreach l [dict get $space ptat_n_l] {
                set vgs [Solve [list ::ketsi::size::Current $hot $::ketsi::size::nmos $w $l 1 @ @ 0.0] \
                    0.0 [dict get $hot vdd] [expr {1.8 * $target}]]
                set gate [expr {$w * $l}]
                if {$vgs >= $need && ($chosen eq "" || $gate < [lindex $chosen 2])} {
                    set chosen [list $w $l $gate]
                }
            }
        }
        if {$chosen ne ""} {
            dict set sizing ptat_n_w [lindex $chosen 0]
            dict set sizing ptat_n_l [lindex $chosen 1]
        }
    }

    # R_P at tt from the first-order loop equation
    if {[dict exists $space ptat_rp_n]} {
        set typical [context $model tt]
        set phit [::ketsi::model::thermal_voltage [dict get $typical temp]]
        set segment [::ketsi::resistor::evaluate $model $resistor res_typ -w [dict get $sizing ptat_r_w] \
            -l [dict get $sizing ptat_r_l] -temp [dict get $typical temp]]
        set rp [expr {1.3 * $phit * log([dict get $sizing ptat_k]) / ((1.0 + 1.0 / $m) * $target)}]
        dict set sizing ptat_rp_n [expr {max(1, round($rp / [dict get $segment r]))}]

        # The slope factor and the bias branches are only guessed above, so R_P is scaled once
        # more by the core current that the model gives at ff, 125 C and 1.2 V, where the loop
        # current scales nearly as 1/R_P.
        set sizing [sizing_of $space $sizing [nearest $space $sizing]]
        set hot [operate $model $sizing ff_hot [dict get $limits core_vdd]]
        if {[dict get $hot running]} {
            set scale [expr {[dict get $hot core] / (0.85 * [dict get $limits core])}]
            dict set sizing ptat_rp_n [expr {[dict get $sizing ptat_rp_n] * $scale}]
        }
    }
    return $sizing
}

proc ::ketsi::size::ptat::search {model {how local} {space {}} {fixed {}} {begin {}}} {
    search_cell ptat $model $how $space $fixed $begin {}
}

proc ::ketsi::size::ptat::given {sizing} {
    variable space
    variable fixed
    given_values $sizing [concat [dict keys $space] [dict keys $fixed]]
}

# Reports

# A shortfall in words
proc ::ketsi::size::ptat::describe {shortfall} {
    lassign $shortfall constraint device corner figure limit
    switch -- $constraint {
        margin {return [format "V_DS margin of %s above 4 phi_t at %s, %.1f mV against %.0f mV" $device $corner [expr {$figure * 1e3}] [expr {$limit * 1e3}]]}
        line {return [format "line of the output at %s, %.3f %%/V against %.2f %%/V" $corner $figure $limit]}
        core {return [format "core current at 1.2 V at %s, %.1f nA against %.0f nA" $corner [expr {$figure * 1e9}] [expr {$limit * 1e9}]]}
        loop_low - loop_high {return [format "loop current at %s, %.1f nA against %.0f nA" $corner [expr {$figure * 1e9}] [expr {$limit * 1e9}]]}
        vcn_share - vcp_share {return [format "%s branch at %s, %.3f of the loop against %.2f" [string toupper [string range $constraint 0 2]] $corner $figure $limit]}
        leak_share {return [format "start-up off current at %s, %.2f %% of the loop against %.0f %%" $corner [expr {$figure * 100}] [expr {$limit * 100}]]}
        area {return [format "area %.0f um2 against %.0f um2" $figure $limit]}
        startup_dead {return [format "start-up node SU in the dead state at %s, %.3f V against %.3f V" $corner $figure $limit]}
        running {return "no running operating point at $corner"}
    }
    ::ketsi::fail "unknown constraint '$constraint'"
}

proc ::ketsi::size::ptat::rows {result} {
    shortfall_rows ptat $result
}

# Figures of a judged sizing per corner, for the table and the comparison with the benches
proc ::ketsi::size::ptat::figures {result} {
    set table [dict create]
    dict for {corner point} [dict get $result points] {
        if {![dict get $point running]} continue
        set loop_current [dict get $point loop]
        set gates [dict get $point gates]
        set own [dict create \
            v_rpt_mv [expr {[dict get $point RPT] * 1e3}] \
            v_ng_mv [expr {[dict get $point NG] * 1e3}] \
            v_pg_mv [expr {[dict get $point PG] * 1e3}] \
            v_vcn_mv [expr {[dict get $point VCN] * 1e3}] \
            v_vcp_mv [expr {[dict get $point VCP] * 1e3}] \
            v_n2_mv [expr {[dict get $point N2] * 1e3}] \
            v_x6_mv [expr {[dict get $point X6] * 1e3}] \
            vcn_share [expr {[dict get $point i5] / $loop_current}] \
            vcp_share [expr {[dict get $point i6] / $loop_current}] \
            startup_pct [expr {100.0 * [dict get $point leak] / $loop_current}] \
            gate_vcn_na [expr {[dict get $gates vcn] * 1e9}] \
            gate_vcn_cascode_na [expr {[dict get $gates vcn_cascode] * 1e9}] \
            gate_vcn_pullup_na [expr {[dict get $gates vcn_pullup] * 1e9}] \
            gate_vcn_pct [expr {100.0 * [dict get $gates vcn] / [dict get $point i5]}] \
            gate_vcp_na [expr {[dict get $gates vcp] * 1e9}] \
            gate_vcp_pct [expr {100.0 * [dict get $gates vcp] / [dict get $point i6]}] \
            gate_ng_na [expr {[dict get $gates ng] * 1e9}] \
            gate_ng_pct [expr {100.0 * [dict get $gates ng] / [dict get $point i1]}] \
            gate_pg_na [expr {[dict get $gates pg] * 1e9}] \
            gate_pg_pct [expr {100.0 * [dict get $gates pg] / $loop_current}]]
        dict set table $corner [dict merge [loop_figures $result $corner $point i7] $own [margin_figures $point]]
    }
    return $table
}

proc ::ketsi::size::ptat::figures_text {result} {
    figure_lines [figures $result] {vcn_share vcp_share startup_pct edge_min_mv line_pct_per_v}
}

proc ::ketsi::size::ptat::table {result} {
    variable saturated
    set table [figures $result]
    set rows {
        loop_na        "loop current (nA)"
        i_out_na       "output at VDD/2 (nA)"
        core_1v2_na    "core current at 1.2 V (nA)"
        line_pct_per_v "line, 0.9 V to 1.32 V (%/V)"
        v_rpt_mv       "V(RPT) (mV)"
        v_vcn_mv       "V(VCN) (mV)"
        v_vcp_mv       "V(VCP) (mV)"
        vcn_share      "VCN branch / loop"
        vcp_share      "VCP branch / loop"
        startup_pct    "start-up current (% of loop)"
        gate_vcn_na    "gate current on VCN (nA)"
        gate_vcn_cascode_na "  of it MN2C and MN6C (nA)"
        gate_vcn_pullup_na  "  of it MPS1 to MPS8 (nA)"
        gate_vcn_pct   "  share of VCN branch (%)"
        gate_vcp_na    "gate current on VCP (nA)"
        gate_vcp_pct   "  share of VCP branch (%)"
        gate_ng_na     "gate current on NG (nA)"
        gate_ng_pct    "  share of MN1 branch (%)"
        gate_pg_na     "gate current on PG (nA)"
        gate_pg_pct    "  share of the loop (%)"
        margin_min_mv  "least V_DS - 4 phi_t (mV)"
        edge_min_mv    "least V_DS - V_DSsat (mV)"
    }
    foreach device $saturated {
        lappend rows margin_[string tolower $device]_mv "margin $device (mV)"
    }
    set lines [corner_table $table $rows]
    lassign [dict get $result score] shortfall margins area
    lappend lines [format "%-30s%15.0f" "area (um2)" [dict get $result area]]
    lappend lines [score_line $shortfall $margins $area [dict get $::ketsi::size::ptat::limits margin]]

    lappend lines {*}[worst_lines $table $saturated {core_1v2_na "core current at 1.2 V"
        line_pct_per_v "line sensitivity" vcn_share "VCN share" vcp_share "VCP share"
        startup_pct "start-up current"}]
    join $lines \n
}

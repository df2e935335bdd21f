# ketsi size: the PTAT loop of iref sized with the fitted model

namespace eval ::ketsi::size {
    # corner: MOS library corner, resistor corner, supply, temperature
    variable corners {
        tt             {mos mos_tt res res_typ vdd 1.2  temp 27}
        ss_cold        {mos mos_ss res res_wcs vdd 0.9  temp -40}
        ff_hot         {mos mos_ff res res_bcs vdd 1.32 temp 125}
        ss_cold_rbcs   {mos mos_ss res res_bcs vdd 0.9  temp -40}
        ff_hot_lv_rwcs {mos mos_ff res res_wcs vdd 0.9  temp 125}
        sf_cold_lv     {mos mos_sf res res_typ vdd 0.9  temp -40}
        fs_cold_lv     {mos mos_fs res res_typ vdd 0.9  temp -40}
        sf_hot         {mos mos_sf res res_typ vdd 1.32 temp 125}
        fs_hot         {mos mos_fs res res_typ vdd 1.32 temp 125}
    }
    variable locked {tt ss_cold ff_hot}

    # limits of the PTAT cell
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

    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos
    variable resistor rppd
}

# Device currents

# Current of m parallel devices, or of a stack of s series devices with a common gate (a
# negative count), positive in the conducting sense. A stack is taken as one device of s times
# the length: one device's current at the stack's terminals divided by s. Barrier lowering
# then sees the whole stack's V_DS, several times what its top device sees. The stacks here
# are diodes, sit under a cascode or are switched off, so that error stays at a few mV on
# VCN and VCP; an uncascoded stack whose drain follows VDD would need its nodes solved.
proc ::ketsi::size::Current {context device w l count vg vd vs} {
    set id [dict get [Point $context $device $w $l $count $vg $vd $vs] id]
    if {$device eq $::ketsi::size::pmos} {
        set id [expr {-$id}]
    }
    if {$count < 0} {
        return [expr {$id / -$count}]
    }
    expr {$id * $count}
}

# Operating point of one unit of a device group, its bulk on its rail
proc ::ketsi::size::Point {context device w l count vg vd vs} {
    dict with context {}
    ::ketsi::model::evaluate $model $device $mos -w $w -l $l -temp $temp \
        -vg $vg -vd $vd -vs $vs -vb [expr {$device eq $::ketsi::size::pmos ? $vdd : 0.0}]
}

# Runs a command with every @ word replaced by x
proc ::ketsi::size::At {command x} {
    {*}[lmap word $command {expr {$word eq "@" ? $x : $word}}]
}

# The x in [low, high] at which a monotonic command (with @ for x) reaches target, by regula
# falsi (Illinois) on ln(value / target). Where the target lies outside the bracket, the node
# sits at the nearer end, as a node driven to its rail does.
proc ::ketsi::size::Solve {command low high target {guess {}}} {
    set tiny 1e-30
    if {$guess ne "" && $guess > $low && $guess < $high} {
        foreach step {0.01 0.05 0.2} {
            set a [expr {max($low, $guess - $step)}]
            set b [expr {min($high, $guess + $step)}]
            set fa [expr {log(max([At $command $a], $tiny) / $target)}]
            set fb [expr {log(max([At $command $b], $tiny) / $target)}]
            if {$fa * $fb <= 0} {
                break
            }
        }
    }
    if {![info exists fa] || $fa * $fb > 0} {
        set a $low
        set b $high
        set fa [expr {log(max([At $command $a], $tiny) / $target)}]
        set fb [expr {log(max([At $command $b], $tiny) / $target)}]
        if {$fa * $fb > 0} {
            incr ::ketsi::size::clamped
            return [expr {abs($fa) < abs($fb) ? $a : $b}]
        }
    }
    for {set k 0} {$k < 60} {incr k} {
        if {abs($b - $a) < 1e-6} {
            break
        }
        set x [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
        set fx [expr {log(max([At $command $x], $tiny) / $target)}]
        if {abs($fx) < 1e-6} {
            return $x
        }
        if {$fx * $fb < 0} {
            set a $b
            set fa $fb
            set b $x
            set fb $fx
        } else {
            set b $x
            set fb $fx
            set fa [expr {$fa / 2.0}]
        }
    }
    expr {abs($fa) < abs($fb) ? $a : $b}
}

# Devices of the PTAT cell from the sizing: type, unit W and L, and count (parallel units,
# or a negative count for a stack)
proc ::ketsi::size::Devices {sizing} {
    variable nmos
    variable pmos
    variable stacks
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

proc ::ketsi::size::I {context devices name vg vd vs} {
    lassign [dict get $devices $name] device w l count
    Current $context $device $w $l $count $vg $vd $vs
}

# Simulation context of one corner: the model, corner, supply and temperature, the devices
# and R_P
proc ::ketsi::size::Setup {model sizing corner supply} {
    variable corners
    variable resistor
    if {![dict exists $corners $corner]} {
        ::ketsi::fail "unknown corner '$corner' (corners: [join [dict keys $corners] {, }])"
    }
    set spec [dict get $corners $corner]
    set vdd [expr {$supply eq "" ? [dict get $spec vdd] : $supply}]
    set temp [dict get $spec temp]
    set context [dict create model $model mos [dict get $spec mos] temp $temp vdd $vdd]
    set segment [::ketsi::resistor::evaluate $model $resistor [dict get $spec res] \
        -w [dict get $sizing ptat_r_w] -l [dict get $sizing ptat_r_l] -temp $temp]
    set rp [expr {[dict get $sizing ptat_rp_n] * [dict get $segment r]}]
    list $context [Devices $sizing] $rp $vdd
}

# Operating point of the running loop at one corner. The loop current I (MN2, MP4) is found
# where MN2 carries what the mirror feeds it; every other node follows from I by solving one
# device at a time, with the bias and MN1 branch currents carried from the previous step.
proc ::ketsi::size::operate {model sizing corner {supply {}}} {
    variable state
    lassign [Setup $model $sizing $corner $supply] context devices rp vdd
    set share [expr {1.0 / [dict get $sizing ptat_p_m]}]
    set state [dict create i5 $share i6 $share i1 1.0 PG {} VCN {} VCP {} P5 {} NG {} P3 {} N2 {} X6 {}]

    # first guess n phi_t ln(K) / R_P, with the bias branches in R_P
    set phit [::ketsi::model::thermal_voltage [dict get $context temp]]
    set guess [expr {1.3 * $phit * log([dict get $sizing ptat_k]) / ($rp * (1.0 + 2.0 * $share))}]
    # The branch currents inside a step lag the loop current, so the loop is solved again from
    # the settled branches until MN2 carries the loop current.
    set loop [list ::ketsi::size::Loop $context $devices $rp $vdd @ log]
    set x [expr {log($guess)}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set x [Solve $loop [expr {log(5e-9)}] [expr {log(5e-6)}] 1.0 $x]
        set current [expr {exp($x)}]
        variable clamped 0
        for {set k 0} {$k < 3} {incr k} {
            set ratio [Loop $context $devices $rp $vdd $current]
        }
        if {abs(log($ratio)) <= 1e-3} {
            break
        }
    }

    # a node left at the end of its range means that no device there carries its current
    if {abs(log($ratio)) > 1e-3 || $clamped} {
        return [dict create running 0 corner $corner vdd $vdd]
    }
    Finish $context $devices $rp $vdd $current $corner
}

# The same corner with other bias, cascode or start-up sizes, the loop current held: the
# nodes are solved again from the point's own, which is close enough to rank the options.
# The chosen sizing is always checked again from scratch.
proc ::ketsi::size::retune {model sizing point} {
    variable state
    lassign [Setup $model $sizing [dict get $point corner] [dict get $point vdd]] context devices rp vdd
    set current [dict get $point loop]
    set state [dict create i5 [expr {[dict get $point i5] / $current}] i6 [expr {[dict get $point i6] / $current}] \
        i1 [expr {[dict get $point i1] / $current}]]
    foreach node {PG VCN VCP P5 NG P3 N2 X6} {
        dict set state $node [dict get $point $node]
    }
    for {set k 0} {$k < 2} {incr k} {
        Loop $context $devices $rp $vdd $current
    }
    Finish $context $devices $rp $vdd $current [dict get $point corner]
}

# One step of the loop at current I: returns I(MN2) / I
proc ::ketsi::size::Loop {context devices rp vdd current {scale linear}} {
    variable state
    if {$scale eq "log"} {
        set current [expr {exp($current)}]
    }
    set fail 1e-9
    dict with state {}
    set i5 [expr {$i5 * $current}]
    set i6 [expr {$i6 * $current}]
    set i1 [expr {$i1 * $current}]
    set low_p [expr {$vdd - 0.6}]
    try {
        set PG [Solve [list ::ketsi::size::I $context $devices mp @ @ $vdd] 0.0 $vdd $current $PG]
        set NG [Solve [list ::ketsi::size::I $context $devices mn1 @ @ 0.0] 0.0 $vdd $i1 $NG]
        set rpt [expr {($current + $i5) * $rp}]
        if {$rpt >= $PG} {
            return $fail
        }
        set VCN [Solve [list ::ketsi::size::I $context $devices mb @ @ $rpt] $rpt $vdd $i5 $VCN]
        set VCP [Solve [list ::ketsi::size::I $context $devices mp6 @ @ $vdd] 0.0 $vdd $i6 $VCP]
        set X6 [Solve [list ::ketsi::size::Ratio $context $devices m6c $VCN $VCP @ m6 $NG @ 0.0] 0.0 [expr {min($VCP, 0.6)}] 1.0 $X6]
        set i6 [I $context $devices m6 $NG $X6 0.0]
        set P5 [Solve [list ::ketsi::size::I $context $devices mpc $VCP $VCN @] [expr {max($VCN, $low_p)}] $vdd $i5 $P5]
        set i5 [I $context $devices mp5 $PG $P5 $vdd]
        set P3 [Solve [list ::ketsi::size::I $context $devices mpc $VCP $NG @] [expr {max($NG, $low_p)}] $vdd $i1 $P3]
        set i1 [I $context $devices mp $PG $P3 $vdd]
        set N2 [Solve [list ::ketsi::size::I $context $devices mn2c $VCN $PG @] $rpt [expr {min($PG, 0.6)}] $current $N2]
        set mn2 [I $context $devices mn2 $NG $N2 $rpt]
    } trap KETSI {} {
        return $fail
    }
    set state [dict create i5 [expr {$i5 / $current}] i6 [expr {$i6 / $current}] i1 [expr {$i1 / $current}] \
        PG $PG VCN $VCN VCP $VCP P5 $P5 NG $NG P3 $P3 N2 $N2 X6 $X6 RPT $rpt]
    expr {$mn2 / $current}
}

# Saturation edge phi_t (sqrt(1 + i_f) + 3), which is 4 phi_t in weak inversion and grows with
# the pinch-off voltage above it, as the thesis (section 1.3) asks of a saturated device
proc ::ketsi::size::Edge {point} {
    expr {[dict get $point phit] * (sqrt(1.0 + [dict get $point if]) + 3.0)}
}

# Everything that the constraints and the prediction table need, once the loop has settled
proc ::ketsi::size::Finish {context devices rp vdd current corner} {
    variable state
    dict with state {}
    set i5 [expr {$i5 * $current}]
    set i6 [expr {$i6 * $current}]
    set i1 [expr {$i1 * $current}]
    set half [expr {$vdd / 2.0}]
    set low_p [expr {$vdd - 0.6}]

    # output copy into VDD/2
    set P7 [Solve [list ::ketsi::size::Ratio $context $devices mp $PG @ $vdd mpc $VCP $half @] \
        [expr {max($half, $low_p)}] $vdd 1.0]
    if {$P7 eq ""} {
        return [dict create running 0 corner $corner vdd $vdd why "the output cascode MP7C has no operating point"]
    }
    set i7 [I $context $devices mp $PG $P7 $vdd]

    # start-up: SU where the pull-up meets the detector, then the injectors' current
    set SU [Solve [list ::ketsi::size::Ratio $context $devices mpu $VCN @ $vdd mnd $NG @ 0.0] 0.0 $vdd 1.0]
    if {$SU eq ""} {
        set SU [expr {[I $context $devices mpu $VCN 0.0 $vdd] > [I $context $devices mnd $NG 0.0 0.0] ? $vdd : 0.0}]
    }
    set pullup [I $context $devices mpu $VCN $SU $vdd]
    set leak [expr {[I $context $devices ms $SU $PG 0.0] + [I $context $devices ms $SU $VCP 0.0]}]

    # dead state: VCN and NG at VSS, the pull-up against the detector's leakage
    set dead [Solve [list ::ketsi::size::Ratio $context $devices mpu 0.0 @ $vdd mnd 0.0 @ 0.0] 0.0 $vdd 1.0]
    if {$dead eq ""} {
        set dead [expr {[I $context $devices mpu 0.0 0.0 $vdd] > [I $context $devices mnd 0.0 0.0 0.0] ? $vdd : 0.0}]
    }

    # Drain-source margins above 4 phi_t, as the plan and the dc bench take them, and above the
    # saturation edge of eq. 1.1, phi_t (sqrt(1 + i_f) + 3), which is larger in moderate inversion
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
        lassign [dict get $devices $unit] device w l count
        set point [Point $context $device $w $l $count $vg $vd $vs]
        set vds [expr {abs($vd - $vs)}]
        dict set margins $name [expr {$vds - 4.0 * $phit}]
        dict set edges $name [expr {$vds - [Edge $point]}]
    }

    set core [expr {$current + $i1 + $i5 + $i6 + $pullup + $leak}]
    dict create running 1 corner $corner vdd $vdd temp [dict get $context temp] phit $phit \
        loop $current i1 $i1 i5 $i5 i6 $i6 i7 $i7 pullup $pullup leak $leak core $core \
        PG $PG VCN $VCN VCP $VCP P5 $P5 NG $NG P3 $P3 N2 $N2 X6 $X6 RPT $RPT P7 $P7 SU $SU dead_su $dead rp $rp \
        margins $margins edges $edges
}

# Ratio of two device currents that share the node @, for a node solve
proc ::ketsi::size::Ratio {context devices first g1 d1 s1 second g2 d2 s2} {
    set a [I $context $devices $first $g1 $d1 $s1]
    set b [I $context $devices $second $g2 $d2 $s2]
    expr {max($a, 1e-30) / max($b, 1e-30)}
}

# Area

# The drawn cell is about a fixed part (the rings, their shared sides and the channel) plus a
# multiple of the gate area, dummies counted, and the resistor body area. The two numbers were
# fitted to four cells drawn by layout/iref/iref_ptat.tcl across the grid (1918 to 5405 um2),
# which they meet within 3.4 %.
namespace eval ::ketsi::size {
    variable footprint {fixed 1200.0 scale 1.75}
}

proc ::ketsi::size::area {sizing} {
    variable footprint
    lassign [gate_area $sizing] gates resistors
    expr {[dict get $footprint fixed] + [dict get $footprint scale] * ($gates + $resistors)}
}

# Gate area of every device with two dummies a group, and resistor body area
proc ::ketsi::size::gate_area {sizing} {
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

# Every constraint at every corner, in the order that fails cheapest. Returns a dict with the
# operating points and, where a constraint fails, its name, corner, figure and limit. Each
# corner is also run at 1.2 V for the core current, and at both ends of the supply range for
# the line figure of the output, (I_max - I_min) / I(1.2 V) / 0.42 V, as the supply bench has it.
proc ::ketsi::size::check {model sizing {order {ff_hot tt ss_cold ff_hot_lv_rwcs ss_cold_rbcs sf_cold_lv fs_cold_lv sf_hot fs_hot}}} {
    variable limits
    dict with limits {}
    set result [dict create points {} core {} line {} area [area $sizing] failed {}]
    if {[dict get $result area] > $area} {
        dict set result failed [list area all [dict get $result area] $area]
        return $result
    }
    foreach corner $order {
        set point [operate $model $sizing $corner]
        dict set result points $corner $point
        set supplies [dict create [dict get $point vdd] $point]
        set figures [dict create core Inf line Inf]
        if {[dict get $point running]} {
            foreach supply [list $core_vdd $line_low $line_high] {
                if {![dict exists $supplies $supply]} {
                    dict set supplies $supply [operate $model $sizing $corner $supply]
                }
            }
            set outputs [dict map {supply at} $supplies {
                expr {[dict get $at running] ? [dict get $at i7] : Inf}
            }]
            if {Inf ni [dict values $outputs]} {
                set nominal [dict get $outputs $core_vdd]
                set values [dict values $outputs]
                dict set figures line [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])
                    / $nominal / ($line_high - $line_low)}]
                dict set figures core [dict get $supplies $core_vdd core]
            }
        }
        set why [Judge $point $corner [dict get $figures core] [dict get $figures line]]
        if {$why ne ""} {
            dict set result failed $why
            return $result
        }
        dict set result core $corner [dict get $figures core]
        dict set result line $corner [dict get $figures line]
    }
    return $result
}

# The first constraint that one operating point breaks, as {name corner figure limit}; the
# core current is the one at 1.2 V, the line figure that of the output over the supply range
proc ::ketsi::size::Judge {point corner {core_current 0.0} {line_figure 0.0}} {
    variable limits
    dict with limits {}
    if {![dict get $point running] || $core_current == Inf || $line_figure == Inf} {
        return [list running $corner 0 1]
    }
    if {$core_current > $core} {
        return [list core $corner $core_current $core]
    }
    if {$line_figure > $line} {
        return [list line $corner $line_figure $line]
    }
    set loop_current [dict get $point loop]
    if {$corner eq "tt"} {
        if {$loop_current < $loop_low} {
            return [list loop_low $corner $loop_current $loop_low]
        }
        if {$loop_current > $loop_high} {
            return [list loop_high $corner $loop_current $loop_high]
        }
    }
    dict for {device value} [dict get $point margins] {
        if {$value < $margin} {
            return [list margin:$device $corner $value $margin]
        }
    }
    foreach branch {i5 i6} name {vcn_share vcp_share} {
        set share [expr {[dict get $point $branch] / $loop_current}]
        if {$share > $bias_share} {
            return [list $name $corner $share $bias_share]
        }
    }
    set share [expr {[dict get $point leak] / $loop_current}]
    if {$share > $leak_share} {
        return [list leak_share $corner $share $leak_share]
    }
    set half [expr {[dict get $point vdd] / 2.0}]
    if {[dict get $point dead_su] < $half} {
        return [list startup_dead $corner [dict get $point dead_su] $half]
    }
    return {}
}

# Search

namespace eval ::ketsi::size {
    # the loop: pair unit, K, PMOS mirror unit and count, R_P segments
    variable grid {
        pair    {{0.5 5} {0.5 10} {1 5} {1 10} {2 5} {2 10}}
        k       {4 8}
        mirror  {{1 5} {1 10} {2 5} {2 10} {4 10}}
        count   {5 6 8}
        rp_n    {6 30}
    }

    # options tried on each loop, in three groups: the VCN stack and MN2C, the VCP stack and
    # the PMOS cascodes, the start-up
    variable options {
        vcn {
            b {{0.5 4} {0.5 6} {0.5 8} {0.5 10} {1 4}}
            nc {{8 1 2} {8 2 2} {8 2 4} {8 5 2} {8 5 4}}
        }
        vcp {
            pb {{0.5 4} {0.5 6} {0.5 8} {0.5 10} {1 4} {2 4}}
            pc {{4 1} {10 1} {10 2}}
        }
        startup {
            ptat_su_l {5 10}
            ptat_su_det_m {1 2}
        }
    }
    variable reference {
        ptat_b_w 0.5 ptat_b_l 8 ptat_nc_w 8 ptat_nc_l 2 ptat_nc_m 2
        ptat_pb_w 0.5 ptat_pb_l 8 ptat_pc_w 10 ptat_pc_l 1
        ptat_su_l 10 ptat_su_det_m 1
    }
    variable fixed {
        ptat_r_w 0.5 ptat_r_l 50
        ptat_pu_w 0.5 ptat_pu_l 10
        ptat_su_w 0.5
    }

    # margins that each group moves
    variable judged {
        vcn {MN2 MN2C MN5 MN6 MN6C MP5C}
        vcp {MN6C MP3 MP3C MP5 MP5C MP6 MP7 MP7C}
    }
    variable order {ff_hot tt ss_cold ff_hot_lv_rwcs ss_cold_rbcs sf_cold_lv fs_cold_lv sf_hot fs_hot}
}

# Choices of one option group as sizing dicts, in order of area
proc ::ketsi::size::Choices {group base} {
    variable options
    set spec [dict get $options $group]
    set list [list {}]
    dict for {name values} $spec {
        set next {}
        foreach partial $list {
            foreach value $values {
                switch -- $name {
                    nc {lassign $value w l m; set add [dict create ptat_nc_w $w ptat_nc_l $l ptat_nc_m $m]}
                    pc {lassign $value w l; set add [dict create ptat_pc_w $w ptat_pc_l $l]}
                    b {lassign $value w l; set add [dict create ptat_b_w $w ptat_b_l $l]}
                    pb {lassign $value w l; set add [dict create ptat_pb_w $w ptat_pb_l $l]}
                    default {set add [dict create $name $value]}
                }
                lappend next [dict merge $partial $add]
            }
        }
        set list $next
    }
    set ranked [lmap choice $list {list [area [dict merge $base $choice]] $choice}]
    lmap entry [lsort -real -index 0 $ranked] {lindex $entry 1}
}

# R_P segments that can hold the loop current and the core current, from two operating points
# at a reference length: the loop current scales nearly as 1/R_P, so the range is widened by
# one segment at each end and the checks decide.
proc ::ketsi::size::Segments {model loop} {
    variable grid
    variable limits
    dict with limits {}
    lassign [dict get $grid rp_n] first last
    set reference [expr {($first + $last) / 2}]
    set sizing [dict replace $loop ptat_rp_n $reference]
    set typical [operate $model $sizing tt]
    set hot [operate $model $sizing ff_hot $core_vdd]
    if {![dict get $typical running] || ![dict get $hot running]} {
        return {}
    }
    set current [dict get $typical loop]
    set branches [expr {[dict get $hot core] - [dict get $hot pullup] - [dict get $hot leak]}]
    set low [expr {int(ceil($reference * max($current / $loop_high, $branches / $core))) - 1}]
    set high [expr {int(floor($reference * $current / $loop_low)) + 1}]
    set list {}
    for {set n [expr {max($low, $first)}]} {$n <= min($high, $last)} {incr n} {
        lappend list $n
    }
    return $list
}

# Loops of the grid with the reference options, in order of area
proc ::ketsi::size::Loops {model} {
    variable grid
    variable fixed
    variable reference
    set list {}
    foreach pair [dict get $grid pair] {
        foreach k [dict get $grid k] {
            foreach mirror [dict get $grid mirror] {
                foreach count [dict get $grid count] {
                    set loop [dict merge $fixed $reference [dict create \
                        ptat_n_w [lindex $pair 0] ptat_n_l [lindex $pair 1] ptat_k $k \
                        ptat_p_w [lindex $mirror 0] ptat_p_l [lindex $mirror 1] ptat_p_m $count]]
                    foreach n [Segments $model $loop] {
                        set sizing [dict replace $loop ptat_rp_n $n]
                        lappend list [list [area $sizing] $sizing]
                    }
                }
            }
        }
    }
    lmap entry [lsort -real -index 0 $list] {lindex $entry 1}
}

# Operating points of a loop with the reference options at every corner, and at 1.2 V, or
# the constraint that no option can mend: no running point, the loop current at tt, MN1's
# margin, the bias shares, or the core current of the four branches.
proc ::ketsi::size::Survey {model sizing} {
    variable order
    variable limits
    variable corners
    dict with limits {}
    set points {}
    set cores {}
    foreach corner $order {
        set point [operate $model $sizing $corner]
        set why [Judge $point $corner]
        if {$why ne "" && [lindex $why 0] ni {margin:MN1 loop_low loop_high running vcn_share vcp_share}} {
            set why {}
        }
        if {$why eq ""} {
            set at $point
            if {[dict get $corners $corner vdd] != $core_vdd} {
                set at [operate $model $sizing $corner $core_vdd]
            }
            if {![dict get $at running]} {
                set why [list running $corner 0 1]
            } else {
                set branches [expr {[dict get $at core] - [dict get $at pullup] - [dict get $at leak]}]
                if {$branches > $core} {
                    set why [list core $corner $branches $core]
                }
            }
        }
        if {$why ne ""} {
            return [list {} {} $why]
        }
        dict set points $corner $point
        dict set cores $corner $at
    }
    list $points $cores {}
}

# Choices of the bias and cascode options, in order of area, whose retuned points keep every
# margin that they move, at most a few. The 0.9 V corners are looked at first, because they
# fail most.
proc ::ketsi::size::Choose {model sizing points {most 4}} {
    variable judged
    variable limits
    set devices [lsort -unique [concat {*}[dict values $judged]]]
    set corners [lsort -command {apply {{a b} {
        expr {[string match *lv* $a] || [string match ss_cold* $a] ? -1 : 1}}}} [dict keys $points]]
    set choices {}
    foreach vcn [Choices vcn $sizing] {
        foreach vcp [Choices vcp $sizing] {
            set trial [dict merge $sizing $vcn $vcp]
            lappend choices [list [area $trial] $trial]
        }
    }
    set found {}
    foreach entry [lsort -real -index 0 $choices] {
        set trial [lindex $entry 1]
        set good 1
        foreach corner $corners {
            set tuned [retune $model $trial [dict get $points $corner]]
            foreach device $devices {
                if {[dict get $tuned margins $device] < [dict get $limits margin]} {
                    set good 0
                    break
                }
            }
            if {!$good} break
        }
        if {$good} {
            lappend found $trial
            if {[llength $found] >= $most} {
                break
            }
        }
    }
    return $found
}

# First start-up choice whose retuned points hold the off current, the dead-state pull-up and
# the core current at 1.2 V
proc ::ketsi::size::Start {model sizing points cores} {
    variable limits
    dict with limits {}
    foreach choice [Choices startup $sizing] {
        set trial [dict merge $sizing $choice]
        set good 1
        dict for {corner point} $points {
            set tuned [retune $model $trial $point]
            if {[dict get $tuned leak] > $leak_share * [dict get $tuned loop]
                    || [dict get $tuned dead_su] < [dict get $tuned vdd] / 2.0
                    || [dict get [retune $model $trial [dict get $cores $corner]] core] > $core} {
                set good 0
                break
            }
        }
        if {$good} {
            return $trial
        }
    }
    return {}
}

# Least-area sizing that holds every constraint. Loops are taken in order of area. For each,
# the bias and cascode options that keep the margins with the loop current held are found in
# order of area, the start-up options are chosen on the same points, and the first four such
# sizings are checked whole, with the line figure. The first that holds is taken.
proc ::ketsi::size::search {model {progress {}}} {
    set nearest {}
    set tried 0
    set loops [Loops $model]
    foreach loop $loops {
        incr tried
        lassign [Survey $model $loop] points cores why
        if {$why eq ""} {
            set choices [Choose $model $loop $points]
            if {![llength $choices]} {
                set why {options bias}
            }
            foreach sizing $choices {
                set sizing [Start $model $sizing $points $cores]
                if {$sizing eq ""} {
                    set why {options startup}
                    continue
                }
                set result [check $model $sizing]
                set why [dict get $result failed]
                if {$why eq ""} {
                    return [list $sizing $result $tried [llength $loops]]
                }
            }
        }
        if {$progress ne ""} {
            {*}$progress $tried [area $loop] $why
        }
        if {$nearest eq ""} {
            set nearest [list $loop $why]
        }
    }
    list {} $nearest $tried [llength $loops]
}

# Sizing file

namespace eval ::ketsi::size {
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
}

# Variables of a sizing file, read by a safe interpreter that knows only 'set'
proc ::ketsi::size::read_sizing {path} {
    if {![file isfile $path]} {
        ::ketsi::fail "no sizing file $path"
    }
    set child [interp create -safe]
    try {
        foreach command [$child eval {info commands}] {
            if {$command ne "set"} {
                $child hide $command
            }
        }
        if {[catch {$child eval [::ketsi::read_text $path]} message]} {
            ::ketsi::fail "sizing file $path: $message"
        }
        set values [dict create]
        foreach name [lsort [$child invokehidden info globals]] {
            if {$name in {tcl_platform tcl_version tcl_patchLevel tcl_interactive}} continue
            dict set values $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $values
}

# Text of the sizing file: the PTAT loop as sized, then every other variable of the old file
proc ::ketsi::size::write_sizing {sizing command kept} {
    variable layout
    set lines [list "# written by $command" "# Lengths and widths in um, resistor lengths per segment in um." ""]
    foreach {comment names} $layout {
        foreach line $comment {
            lappend lines "# $line"
        }
        foreach name $names {
            lappend lines [format "set %-14s %s" $name [dict get $sizing $name]]
        }
        lappend lines ""
    }
    set others [dict filter $kept script {name value} {expr {![string match ptat_* $name]}}]
    if {[dict size $others]} {
        lappend lines "# kept from the previous file"
        dict for {name value} $others {
            lappend lines [format "set %-14s %s" $name [list $value]]
        }
        lappend lines ""
    }
    join $lines \n
}

# Prediction table

# Figures of a checked sizing per corner, for the table and the comparison with the benches
proc ::ketsi::size::figures {result} {
    set table [dict create]
    dict for {corner point} [dict get $result points] {
        set loop_current [dict get $point loop]
        set edges [dict values [dict get $point edges]]
        set row [dict create \
            loop_na [expr {$loop_current * 1e9}] \
            out_na [expr {[dict get $point i7] * 1e9}] \
            core_na [expr {[dict get $result core $corner] * 1e9}] \
            line_pct_per_v [dict get $result line $corner] \
            v_rpt_mv [expr {[dict get $point RPT] * 1e3}] \
            vcn_share [expr {[dict get $point i5] / $loop_current}] \
            vcp_share [expr {[dict get $point i6] / $loop_current}] \
            startup_pct [expr {100.0 * [dict get $point leak] / $loop_current}] \
            margin_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[dict values [dict get $point margins]]]}] \
            edge_min_mv [expr {1e3 * [tcl::mathfunc::min {*}$edges]}]]
        dict for {device value} [dict get $point margins] {
            dict set row margin_$device [expr {$value * 1e3}]
        }
        dict set table $corner $row
    }
    return $table
}

proc ::ketsi::size::table {result} {
    variable corners
    set table [figures $result]
    set order [dict keys $corners]
    set rows {
        loop_na       "loop current (nA)"
        out_na        "output at VDD/2 (nA)"
        core_na       "core current at 1.2 V (nA)"
        line_pct_per_v "line, 0.9 V to 1.32 V (%/V)"
        v_rpt_mv      "V(RPT) (mV)"
        vcn_share     "VCN branch / loop"
        vcp_share     "VCP branch / loop"
        startup_pct   "start-up current (% of loop)"
        margin_min_mv "least V_DS - 4 phi_t (mV)"
        edge_min_mv   "least V_DS - V_DSsat (mV)"
    }
    foreach device [dict keys [dict get [lindex [dict values [dict get $result points]] 0] margins]] {
        lappend rows margin_$device "margin $device (mV)"
    }
    set lines [list [format "%-30s" figure][join [lmap corner $order {format %15s $corner}] ""]]
    foreach {key label} $rows {
        set line [format "%-30s" $label]
        foreach corner $order {
            append line [format %15.4g [dict get $table $corner $key]]
        }
        lappend lines $line
    }
    lappend lines [format "%-30s%15.0f" "area (um2)" [dict get $result area]]

    # each figure at its own worst corner
    set least {}
    dict for {corner row} $table {
        dict for {key value} $row {
            if {[string match margin_M* $key]} {
                dict set least "[string range $key 7 end] at $corner" $value
            }
        }
    }
    lassign [worst $least min] where value
    lappend lines "least margin: [format %.1f $value] mV ($where)"
    foreach {key label} {core_na "highest core current" line_pct_per_v "highest line sensitivity" vcn_share "highest VCN share" vcp_share "highest VCP share" startup_pct "highest start-up current"} {
        lassign [worst [dict map {corner row} $table {dict get $row $key}] max] corner value
        lappend lines "$label: [format %.4g $value] at $corner"
    }
    join $lines \n
}

# The key of a dict whose value is least (min) or greatest (max); the first such key on a tie
proc ::ketsi::size::worst {values sense} {
    if {$sense ni {min max}} {
        ::ketsi::fail "worst takes min or max, not '$sense'"
    }
    if {[dict size $values] == 0} {
        ::ketsi::fail "worst of no values"
    }
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            ::ketsi::fail "worst: $key is not a number ('$value')"
        }
        if {$best eq "" || ($sense eq "min" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# Command line

proc ::ketsi::size::command {args} {
    set arguments [lassign $args block]
    if {$block ne "iref"} {
        ::ketsi::fail "size knows only 'iref', not '$block'"
    }
    set options [::ketsi::options "size iref" {--model model/sg13g2.tcl --out design/iref/sizing.tcl --keep {} --check {}} $arguments]
    set model_path [dict get $options --model]
    set out [dict get $options --out]
    set model [::ketsi::params::load $model_path]
    if {[dict get $model kit] ne "ihp-sg13g2"} {
        ::ketsi::fail "model file $model_path is for [dict get $model kit]; iref is sized for ihp-sg13g2"
    }

    # the variables of the other cells come from --keep, or else from the file being replaced
    set keep [dict get $options --keep]
    if {$keep eq "" && [file exists $out]} {
        set keep $out
    }
    set kept [expr {$keep eq "" ? {} : [read_sizing $keep]}]

    # a given sizing is checked and its table printed, nothing is written
    if {[dict get $options --check] ne ""} {
        set sizing [read_sizing [dict get $options --check]]
        set result [check $model $sizing]
        puts [table_or_failure $result]
        if {[dict get $result failed] ne ""} {
            ::ketsi::fail "[dict get $options --check]: [describe [dict get $result failed]]"
        }
        return
    }

    lassign [search $model [list ::ketsi::size::Progress]] sizing result tried total
    if {$sizing eq ""} {
        lassign $result nearest why
        ::ketsi::fail "no sizing of the PTAT loop holds every constraint ($tried of $total loops tried); the least-area loop fails on [describe $why]; nothing written"
    }
    puts [table $result]
    set command "ketsi size iref --model $model_path"
    ::ketsi::write_text $out [write_sizing $sizing $command $kept]\n
    puts "size: wrote $out ($tried of $total loops tried)"
}

proc ::ketsi::size::Progress {tried area why} {
    if {$tried % 50 == 0} {
        puts stderr "size: $tried loops tried, at [format %.0f $area] um2"
    }
}

# A failed constraint in words
proc ::ketsi::size::describe {why} {
    lassign $why name corner figure limit
    switch -glob -- $name {
        margin:* {return "the V_DS margin of [string range $name 7 end] at $corner, [format %.1f [expr {$figure * 1e3}]] mV against [format %.0f [expr {$limit * 1e3}]] mV"}
        line {return "the line sensitivity of the output at $corner, [format %.3f $figure] %/V against [format %.2f $limit] %/V"}
        core {return "the core current at 1.2 V at $corner, [format %.1f [expr {$figure * 1e9}]] nA against [format %.0f [expr {$limit * 1e9}]] nA"}
        loop_low - loop_high {return "the loop current at $corner, [format %.1f [expr {$figure * 1e9}]] nA against [format %.0f [expr {$limit * 1e9}]] nA"}
        vcn_share - vcp_share - leak_share {return "the $name at $corner, [format %.3f $figure] of the loop against [format %.3f $limit]"}
        area {return "the area, [format %.0f $figure] um2 against [format %.0f $limit] um2"}
        startup_dead {return "the dead-state start-up node SU at $corner, [format %.3f $figure] V against [format %.3f $limit] V"}
        running {return "the loop at $corner, which has no running operating point"}
        options {return "the options of its $corner group, none of which keeps every margin"}
        default {return "$name at $corner"}
    }
}

proc ::ketsi::size::table_or_failure {result} {
    if {[dict get $result failed] eq ""} {
        return [table $result]
    }
    return "fails on [describe [dict get $result failed]]"
}

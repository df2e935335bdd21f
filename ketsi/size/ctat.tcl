# ketsi size: the CTAT loop of iref (iref_ctat)

namespace eval ::ketsi::size::ctat {
    namespace path ::ketsi::size

    # limits of the cell: hard constraints, then the margin target that ranks the candidates
    variable limits {
        margin      0.050
        core        0.7e-6
        core_vdd    1.2
        loop_low    180e-9
        loop_high   220e-9
        gain        1.5
        phase       45.0
        latch       1.0
        leak_share  0.02
        start_time  10e-6
        return_time 20e-6
        drive_share 5.0
        rct_floor   0.050
        rct_ceiling 0.700
        area        4500.0
        gate_share  0.01
        line        1.0
        line_low    0.9
        line_high   1.32
    }

    # fixed counts of the drawn stacks
    variable stacks {cs 4 pullup 8}

    # corners at which the gate current into SD is held within gate_share of I_C; it is
    # printed at every corner
    variable gate_corners {ff_hot ff_hot_lv_rwcs}
    variable resistor rppd

    # Search space, each variable with its values in ascending order. MN1 is a stack of four
    # units, so it reaches strong inversion (low gm/I_D, which sets the capacitor) within the
    # fitted lengths. The capacitor is counted in 10/10 units.
    variable space {
        ctat_p_w      {1 2 4}
        ctat_p_l      {5 10}
        ctat_p_m      {2 3 4 5 6 8}
        ctat_pd_m     {1 2 3 4}
        ctat_cs_w     {0.5 1 2}
        ctat_cs_l     {2.5 5 10}
        ctat_s_w      {0.5 0.75 1 1.5 2 3 4}
        ctat_s_l      {2 4 6 8 10}
        ctat_rc_n     {30 32 34 36 38 40 42 44 46 48 50 52 54 56 58 60 62 64 66 68 70 72 74 76 78 80 84 88 92 96 100}
        ctat_c_m      {1 2 3 4 5 6 7 8 9 10 11 12 14 16 18 20 22 24 26 28 30 32 36 40}
        ctat_pu_l     {5 10}
        ctat_su_det_m {1 2 3 4}
        ctat_su_w     {0.5 1 2}
        ctat_su_l     {1 2 5 10}
    }
    # variables stepped together where no single step helps: the shape of each device, the
    # copies against the diode, and R_C against the sensing device, which together set I_C
    variable pairs {
        {ctat_p_w ctat_p_l} {ctat_p_m ctat_pd_m} {ctat_cs_w ctat_cs_l} {ctat_s_w ctat_s_l}
        {ctat_rc_n ctat_s_w} {ctat_rc_n ctat_s_l} {ctat_su_w ctat_su_l} {ctat_c_m ctat_cs_l}
        {ctat_c_m ctat_p_m}
    }
    variable fixed {
        ctat_r_w 0.5 ctat_r_l 50
        ctat_c_w 10 ctat_c_l 10
        ctat_pu_w 0.5
    }

    # corners in the order that cuts a losing candidate soonest: the hot corners hold the least
    # loop gain, the 0.9 V corners the least margins
    variable order {ff_hot_lv_rwcs ff_hot ss_cold fs_hot sf_hot ss_cold_rbcs sf_cold_lv fs_cold_lv tt}

    # groups of the sizing file: comment, then variables
    variable layout {
        {"CTAT PMOS: MP2, MP3 and the output MP4 each ctat_p_m units, the diode MP1 ctat_pd_m units"} {ctat_p_w ctat_p_l ctat_p_m ctat_pd_m}
        {"common-source MN1: a stack of four units"} {ctat_cs_w ctat_cs_l}
        {"sensing MNS, one device; the start-up detector MND is ctat_su_det_m of it"} {ctat_s_w ctat_s_l}
        {"R_C: straight rppd segments in series"} {ctat_r_w ctat_r_l ctat_rc_n}
        {"compensation MC on SD: NMOS capacitor units"} {ctat_c_w ctat_c_l ctat_c_m}
        {"start-up: MPU1 to MPU8 pull-up stack (gates on SD), MND detector, MI injector into SD"} {ctat_pu_w ctat_pu_l ctat_su_det_m ctat_su_w ctat_su_l}
    }

    # the saturated devices whose V_DS margin is held
    variable saturated {MP1 MN1 MP2 MNS MP3 MP4}

    # the output copy into VDD/2, whose line the cell holds
    variable output i4

    # Capacitance per area, from ngspice AC runs of the kit at tt, 27 C (1 kHz, 10/10 devices):
    # the gate of a saturated device (NMOS 8.0, PMOS 7.8 fF/um2 at |V_GS| 0.5 V, |V_DS| 0.6 V),
    # the NMOS capacitor against its V_GS, and rppd against its body (4.86 fF for 0.5/50).
    variable capacitance {
        gate     8.0e-15
        mos      {0.2 6.85e-15 0.3 9.65e-15 0.4 10.8e-15 0.5 11.4e-15 0.6 11.78e-15 0.8 12.24e-15}
        resistor 0.194e-15
    }

    # PMOS copies of the loop's gate that the summing hangs on PGC, in loop units, until the
    # summing ratio is solved: three outputs (sink feed and two sources) of about 0.6 uA each
    variable copies 9.0

    # Each node and the loop are solved to 1e-4 in ln(current), 0.01 %, which is far inside
    # the model's error and keeps a judgement near 0.15 s.
    variable tolerance 1e-4

    variable state
}

# Devices

# Devices of the cell from the sizing: type, unit W and L, and count (parallel units, or a
# negative count for a stack)
proc ::ketsi::size::ctat::Devices {sizing} {
    variable stacks
    set nmos $::ketsi::size::nmos
    set pmos $::ketsi::size::pmos
    dict with sizing {}
    dict create \
        mp1 [list $pmos $ctat_p_w $ctat_p_l $ctat_pd_m] \
        mp  [list $pmos $ctat_p_w $ctat_p_l $ctat_p_m] \
        mn1 [list $nmos $ctat_cs_w $ctat_cs_l -[dict get $stacks cs]] \
        mns [list $nmos $ctat_s_w $ctat_s_l 1] \
        mnd [list $nmos $ctat_s_w $ctat_s_l $ctat_su_det_m] \
        mpu [list $pmos $ctat_pu_w $ctat_pu_l -[dict get $stacks pullup]] \
        mi  [list $nmos $ctat_su_w $ctat_su_l 1] \
        mc  [list $nmos $ctat_c_w $ctat_c_l $ctat_c_m]
}

proc ::ketsi::size::ctat::I {context devices name vg vd vs} {
    lassign [dict get $devices $name] device w l count
    Current $context $device $w $l $count $vg $vd $vs
}

proc ::ketsi::size::ctat::Ratio {context devices first g1 d1 s1 second g2 d2 s2} {
    set a [I $context $devices $first $g1 $d1 $s1]
    set b [I $context $devices $second $g2 $d2 $s2]
    expr {max($a, 1e-30) / max($b, 1e-30)}
}

# Injector current with its source on SD. The model is fitted up to V_SB = 0.6 V; above that
# the injector is taken at V_SB = 0.6 V with its V_GS and V_DS kept, which leaves out some body
# effect and so overstates its off current.
proc ::ketsi::size::ctat::Injector {context devices su sd vdd} {
    set shift [expr {max(0.0, $sd - 0.6)}]
    I $context $devices mi [expr {$su - $shift}] [expr {$vdd - $shift}] [expr {$sd - $shift}]
}

# R_C at a context
proc ::ketsi::size::ctat::Resistance {model sizing context} {
    variable resistor
    set segment [::ketsi::resistor::evaluate $model $resistor [dict get $context res] \
        -w [dict get $sizing ctat_r_w] -l [dict get $sizing ctat_r_l] -temp [dict get $context temp]]
    expr {[dict get $sizing ctat_rc_n] * [dict get $segment r]}
}

# Operating point

# Operating point of the running loop at one corner (at its own supply and temperature, or
# at the given ones). The sensing drain SD is the loop's high-gain node, so it is the unknown:
# given SD, MN1 and the diode MP1 set PGC, MP3 and R_C set RCT, and the point is where MNS
# sinks what MP2 delivers. Every node is a smooth function of SD, while SD moves steeply with
# I_C. A seed, the point of a neighbouring sizing, gives the first guesses.
proc ::ketsi::size::ctat::operate {model sizing corner {supply {}} {seed {}} {temp {}}} {
    variable state
    variable tolerance
    set context [context $model $corner $supply $temp]
    set devices [Devices $sizing]
    set rc [Resistance $model $sizing $context]
    set vdd [dict get $context vdd]
    if {$seed ne "" && [dict get $seed running]} {
        set state [dict create PGC [dict get $seed PGC] RCT [dict get $seed RCT]]
        set guess [dict get $seed SD]
    } else {
        set state [dict create PGC {} RCT {}]
        set guess {}
    }

    # Near the dead state MNS's leakage outweighs MP2's, so the balance starts above 1, falls
    # below it where the loop gains, and crosses 1 upwards at the running point and again at a
    # latched state near VDD where one exists. The running point is the first upward crossing
    # after the balance has been below 1: next to the seed, or else found by steps of 50 mV
    # from 50 mV. The inner solves
    # clamp near the dead state, where MN1 is off; only a clamp at the solution means that no
    # device carries its current.
    set balance [list ::ketsi::size::ctat::Balance $context $devices $rc $vdd @]
    set bracket {}
    if {$guess ne ""} {
        set low [expr {max(0.1, $guess - 0.02)}]
        set high [expr {min($vdd - 0.005, $guess + 0.02)}]
        if {[At $balance $low] < 1.0 && [At $balance $high] >= 1.0} {
            set bracket [list $low $high]
        }
    }
    if {$bracket eq ""} {
        set state [dict create PGC {} RCT {}]
        set below {}
        for {set sd 0.05} {$sd < $vdd} {set sd [expr {$sd + 0.05}]} {
            if {[At $balance $sd] < 1.0} {
                set below $sd
            } elseif {$below ne ""} {
                set bracket [list $below $sd]
                break
            }
        }
    }
    if {$bracket eq ""} {
        return [dict create running 0 corner $corner vdd $vdd]
    }
    set SD [Solve $balance {*}$bracket 1.0 {} $tolerance]
    set ::ketsi::size::clamped 0
    set ratio [Balance $context $devices $rc $vdd $SD]
    if {abs(log($ratio)) > 10.0 * $tolerance || $::ketsi::size::clamped} {
        return [dict create running 0 corner $corner vdd $vdd]
    }
    set current [expr {[dict get $state RCT] / $rc}]
    Finish $model $sizing $context $devices $rc $current $SD $corner [expr {$supply ne "" || $temp ne ""}]
}

# The loop at a sensing-drain voltage SD: returns I(MNS) / I(MP2), which is 1 at the running
# point and above 1 wherever MNS pulls SD back down
proc ::ketsi::size::ctat::Balance {context devices rc vdd sd} {
    variable state
    variable tolerance
    set PGC [Solve [list ::ketsi::size::ctat::Ratio $context $devices mn1 $sd @ 0.0 mp1 @ @ $vdd] \
        0.0 $vdd 1.0 [dict get $state PGC] $tolerance]
    set RCT [Solve [list ::ketsi::size::ctat::Feed $context $devices $PGC $rc $vdd @] 0.0 $vdd 1.0 \
        [dict get $state RCT] $tolerance]
    set state [dict create PGC $PGC RCT $RCT]
    set sink [expr {[I $context $devices mns $RCT $sd 0.0] + [lindex [GateLoad $context $devices $sd $vdd] 0]}]
    expr {max($sink, 1e-30) / max([I $context $devices mp $PGC $sd $vdd], 1e-30)}
}

# Current that the gates on SD draw from it: the capacitor MC and the common-source stack
# MN1 with their sources on VSS, and the pull-up stack from VDD down to SU. Every MN1 unit is
# taken at the bottom unit's gate voltage with no V_DS. The detector holds SU near VSS while
# the loop runs, so the pull-up stack is one long channel in saturation, whose potential
# falls from VDD as V_P (1 - sqrt(1 - x)) along it; at ff_hot ngspice put the seven inner
# nodes within 14 mV of that profile. A unit whose source lies below SD (V_GS above 0,
# outside the gate law) is left out, as is MI, whose gate overlaps SD on its source side.
# Returns the sum, then MC, MN1 and the pull-ups.
proc ::ketsi::size::ctat::GateLoad {context devices sd vdd {exact 0}} {
    variable stacks
    lassign [dict get $devices mc] device w l count
    set capacitor [expr {$count * [Tabled $context [list $device $w $l] $sd $exact \
        [list ::ketsi::size::Gate $context $device $w $l 1 @ 0.0 0.0]]}]
    lassign [dict get $devices mn1] device w l
    set common [expr {[dict get $stacks cs] * [Tabled $context [list $device $w $l] $sd $exact \
        [list ::ketsi::size::Gate $context $device $w $l 1 @ 0.0 0.0]]}]
    lassign [dict get $devices mpu] device w l
    set pullup [Tabled $context [list pullup $device $w $l] $sd $exact \
        [list ::ketsi::size::ctat::Pullups $context $device $w $l @ $vdd]]
    list [expr {$capacitor + $common + $pullup}] $capacitor $common $pullup
}

proc ::ketsi::size::ctat::Pullups {context device w l sd vdd} {
    variable stacks
    set units [dict get $stacks pullup]
    set pinch [expr {max([dict get [Point $context $device $w $l $sd [expr {$vdd - 0.1}] $vdd] vp], 0.0)}]
    set nodes {}
    for {set k 0} {$k < $units} {incr k} {
        lappend nodes [expr {$vdd - $pinch * (1.0 - sqrt(1.0 - $k / double($units)))}]
    }
    lappend nodes 0.0
    set pullup 0.0
    foreach source [lrange $nodes 0 end-1] drain [lrange $nodes 1 end] {
        if {$source <= $sd} break
        set pullup [expr {$pullup + [Gate $context $device $w $l 1 $sd $drain $source]}]
    }
    return $pullup
}

# A gate current against V(SD) for the loop's solves, taken exactly on a 5 mV grid and kept
# for the context and the device, and by a straight line between, which is within 0.1 % of
# the law: the search asks for the same few devices near the same SD at every candidate.
# The running point's figures and its conductance take the law itself.
namespace eval ::ketsi::size::ctat {
    variable grid_step 0.005
    variable tabled
    array set tabled {}
}

proc ::ketsi::size::ctat::Tabled {context what sd exact command} {
    variable grid_step
    variable tabled
    if {$exact} {
        return [At $command $sd]
    }
    set index [expr {int(floor($sd / $grid_step))}]
    set values {}
    foreach k [list $index [expr {$index + 1}]] {
        set key [list [dict get $context key] $what $k]
        if {![info exists tabled($key)]} {
            if {[array size tabled] > 200000} {
                array unset tabled
            }
            set tabled($key) [At $command [expr {$k * $grid_step}]]
        }
        lappend values $tabled($key)
    }
    lassign $values low high
    set t [expr {$sd / $grid_step - $index}]
    expr {$low + $t * ($high - $low)}
}

# Everything that the constraints and the prediction table need, once the loop has settled.
# A point at another supply or temperature (light) serves only the core current, the line
# and the drift, so it leaves out the loop gain, the dead state and the latch.
proc ::ketsi::size::ctat::Finish {model sizing context devices rc current SD corner {light 0}} {
    variable state
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2.0}]
    set PGC [dict get $state PGC]
    set RCT [dict get $state RCT]
    set I [list ::ketsi::size::ctat::I $context $devices]

    set i1 [{*}$I mp1 $PGC $PGC $vdd]
    set i2 [{*}$I mp $PGC $SD $vdd]
    set i4 [{*}$I mp $PGC $half $vdd]

    # start-up: SU where the pull-up meets the detector, then the injector's current
    set SU [Solve [list ::ketsi::size::ctat::Ratio $context $devices mpu $SD @ $vdd mnd $RCT @ 0.0] 0.0 $vdd 1.0]
    set pullup [{*}$I mpu $SD $SU $vdd]
    set leak [Injector $context $devices $SU $SD $vdd]
    set core [expr {$i1 + $i2 + $current + $pullup + $leak}]
    lassign [GateLoad $context $devices $SD $vdd 1] gate gate_mc gate_cs gate_pu
    if {$light} {
        return [dict create running 1 light 1 corner $corner vdd $vdd temp [dict get $context temp] \
            loop $current i1 $i1 i2 $i2 i4 $i4 pullup $pullup leak $leak core $core \
            PGC $PGC SD $SD RCT $RCT SU $SU rc $rc]
    }

    # The start-up must stay off while the loop swings about its running point, or it pumps SD
    # and rings with the loop, so SU is taken again with the detector's gate at three
    # quarters of the running RCT.
    set trip [Solve [list ::ketsi::size::ctat::Ratio $context $devices mpu $SD @ $vdd mnd [expr {0.75 * $RCT}] @ 0.0] \
        0.0 $vdd 1.0]

    # dead state: SD and RCT at VSS; the injector then charges SD from half its running value
    set dead [Solve [list ::ketsi::size::ctat::Ratio $context $devices mpu 0.0 @ $vdd mnd 0.0 @ 0.0] 0.0 $vdd 1.0]
    set drive [Injector $context $devices $dead [expr {$SD / 2.0}] $vdd]

    # Drain-source margins above 4 phi_t, and above the saturation edge of eq. 1.1. The edge of
    # the stack MN1 is taken on one 10 um device at the stack's terminals, because the fitted
    # lengths end there; it is printed, not held.
    set phit [::ketsi::model::thermal_voltage [dict get $context temp]]
    set margins [dict create]
    set edges [dict create]
    set points [dict create]
    foreach {name unit vg vd vs} [list \
            MP1 mp1 $PGC $PGC $vdd \
            MN1 mn1 $SD $PGC 0.0 \
            MP2 mp $PGC $SD $vdd \
            MNS mns $RCT $SD 0.0 \
            MP3 mp $PGC $RCT $vdd \
            MP4 mp $PGC $half $vdd] {
        lassign [dict get $devices $unit] device w l count
        set length [expr {$count < 0 ? -$count * $l : $l}]
        set point [Point $context $device $w [expr {min($length, 10.0)}] $vg $vd $vs]
        set vds [expr {abs($vd - $vs)}]
        dict set margins $name [expr {$vds - 4.0 * $phit}]
        dict set edges $name [expr {$vds - [edge $point]}]
        dict set points $name $point
    }

    # small-signal conductances by central differences of the device currents
    set step 1e-4
    set gm1 [Derivative [list {*}$I mn1 @ $PGC 0.0] $SD $step]
    set gms [Derivative [list {*}$I mns @ $SD 0.0] $RCT $step]
    set gp1 [expr {-[Derivative [list {*}$I mp1 @ @ $vdd] $PGC $step] + [Derivative [list {*}$I mn1 $SD @ 0.0] $PGC $step]}]
    set k2 [expr {-[Derivative [list {*}$I mp @ $SD $vdd] $PGC $step]}]
    set k3 [expr {-[Derivative [list {*}$I mp @ $RCT $vdd] $PGC $step]}]
    set ggate [Derivative [list ::ketsi::size::ctat::GateSum $context $devices @ $vdd] $SD $step]
    set gsd [expr {-[Derivative [list {*}$I mp $PGC @ $vdd] $SD $step] + [Derivative [list {*}$I mns $RCT @ 0.0] $SD $step]
        + $ggate}]
    set grct [expr {1.0 / $rc - [Derivative [list {*}$I mp $PGC @ $vdd] $RCT $step]}]

    set point [dict create running 1 light 0 corner $corner vdd $vdd temp [dict get $context temp] phit $phit \
        loop $current i1 $i1 i2 $i2 i4 $i4 pullup $pullup leak $leak drive $drive core $core \
        PGC $PGC SD $SD RCT $RCT SU $SU dead_su $dead trip_su $trip rc $rc \
        gm1 $gm1 gms $gms gp1 $gp1 k2 $k2 k3 $k3 gsd $gsd grct $grct gain [expr {$gms * $rc}] \
        vgs_mv [expr {$RCT * 1e3}] margins $margins edges $edges \
        gate $gate gate_mc $gate_mc gate_cs $gate_cs gate_pu $gate_pu ggate $ggate]
    dict set point vt_shift [expr {[dict get $points MNS vt0] - [Reference $model]}]
    dict set point latch [Latch $context $devices $rc $vdd $SD]
    return $point
}

proc ::ketsi::size::ctat::GateSum {context devices sd vdd} {
    lindex [GateLoad $context $devices $sd $vdd 1] 0
}

# dI/dV of a command with @ for V, by a central difference
proc ::ketsi::size::ctat::Derivative {command x step} {
    expr {([At $command [expr {$x + $step}]] - [At $command [expr {$x - $step}]]) / (2.0 * $step)}
}

# V_T0 of the sensing device's type at tt, 27 C, the bias of the capacitor table
proc ::ketsi::size::ctat::Reference {model} {
    set typical [context $model tt]
    dict get [Point $typical $::ketsi::size::nmos 10 10 0.5 0.6 0.0] vt0
}

# Latched state: with the sensing drain SD held above its running value, MN1 takes more
# current, PGC falls, MP3 drives RCT up and MP2 pushes SD further up unless MNS, with its gate
# on RCT, sinks more than MP2 delivers. Returns the least ratio I(MNS) / I(MP2) at a quarter,
# half and three quarters of the way from the running SD to VDD; below 1 a latched state
# exists near VDD.
proc ::ketsi::size::ctat::Latch {context devices rc vdd running} {
    variable state
    set saved $state
    set least Inf
    foreach k {1 2 3} {
        set sd [expr {$running + ($vdd - $running) * $k / 4.0}]
        set least [expr {min($least, [Balance $context $devices $rc $vdd $sd])}]
    }
    set state $saved
    return $least
}

# MP3's current over R_C's current at RCT
proc ::ketsi::size::ctat::Feed {context devices pgc rc vdd rct} {
    set into [I $context $devices mp $pgc $rct $vdd]
    expr {max($into, 1e-30) / max($rct / $rc, 1e-30)}
}

# Loop gain and phase margin

# Capacitance on the three nodes of the loop at a running point: SD carries the capacitor MC,
# the pull-up gates and the drains, PGC every PMOS gate of the loop and the summing copies,
# and RCT the gates of MNS and MND and a third of R_C's own capacitance (a distributed line
# grounded at its far end).
proc ::ketsi::size::ctat::Capacitances {sizing point copies} {
    variable capacitance
    variable stacks
    dict with sizing {}
    set gate [dict get $capacitance gate]
    set pmos_unit [expr {$ctat_p_w * $ctat_p_l * $gate}]

    # the capacitor in inversion, taken at its V_GS less the sensing type's V_T0 shift from tt
    set overdrive [expr {[dict get $point SD] - [dict get $point vt_shift]}]
    set table [dict get $capacitance mos]
    set density [::ketsi::model::pchip [dict keys $table] [dict values $table] \
        [expr {min(max($overdrive, 0.2), 0.8)}]]
    set cap [expr {$ctat_c_m * $ctat_c_w * $ctat_c_l * $density}]

    set sd [expr {$cap + [dict get $stacks cs] * $ctat_cs_w * $ctat_cs_l * $gate
        + [dict get $stacks pullup] * $ctat_pu_w * $ctat_pu_l * $gate}]
    set pgc [expr {$pmos_unit * ($ctat_pd_m + 3 * $ctat_p_m + $copies * $ctat_p_m)}]
    set rct [expr {$ctat_s_w * $ctat_s_l * $gate * (1 + $ctat_su_det_m)
        + $ctat_rc_n * $ctat_r_w * $ctat_r_l * [dict get $capacitance resistor] / 3.0}]
    dict create sd $sd pgc $pgc rct $rct cap $cap
}

# Return ratio T(jw) with the loop broken at MN1's gate, from the node equations
#   PGC: Y_pgc v_pgc = -gm1 v_in
#   RCT: Y_rct v_rct = -k3 v_pgc
#   SD:  Y_sd  v_sd  = -k2 v_pgc - gms v_rct
# and T = -v_sd / v_in. Returns {re im}.
proc ::ketsi::size::ctat::Return {point caps omega} {
    dict with point {}
    set bp [expr {$omega * [dict get $caps pgc]}]
    set br [expr {$omega * [dict get $caps rct]}]
    set bs [expr {$omega * [dict get $caps sd]}]

    # v_pgc = -gm1 / (gp1 + j bp)
    set d [expr {$gp1 * $gp1 + $bp * $bp}]
    set pr [expr {-$gm1 * $gp1 / $d}]
    set pi [expr {$gm1 * $bp / $d}]

    # v_rct = -k3 v_pgc / (grct + j br)
    set d [expr {$grct * $grct + $br * $br}]
    set rr [expr {-$k3 * ($pr * $grct + $pi * $br) / $d}]
    set ri [expr {-$k3 * ($pi * $grct - $pr * $br) / $d}]

    # T = (k2 v_pgc + gms v_rct) / (gsd + j bs)
    set nr [expr {$k2 * $pr + $gms * $rr}]
    set ni [expr {$k2 * $pi + $gms * $ri}]
    set d [expr {$gsd * $gsd + $bs * $bs}]
    list [expr {($nr * $gsd + $ni * $bs) / $d}] [expr {($ni * $gsd - $nr * $bs) / $d}]
}

# Low-frequency gain, its phase, unity-gain frequency and phase margin of a running point,
# as the loop bench reads them: the phase is unwrapped from 1 Hz up a grid of 10 points a
# decade, the first fall of the gain through 1 below 1 GHz is found between two of them by
# bisection in ln f, and a gain with no such fall gives no margin. The margin counts only
# where the low-frequency gain is above 1 with a phase within 10 degrees of 0.
proc ::ketsi::size::ctat::Margin {point caps} {
    set pi [expr {acos(-1.0)}]
    set degrees [expr {180.0 / $pi}]
    lassign [Return $point $caps [expr {2.0 * $pi}]] re im
    set gain [expr {hypot($re, $im)}]
    set phase_lf [expr {atan2($im, $re) * $degrees}]
    set last [list 1.0 $gain $phase_lf $phase_lf]
    set crossing {}
    for {set k 1} {$k <= 90} {incr k} {
        set frequency [expr {pow(10.0, $k / 10.0)}]
        lassign [Return $point $caps [expr {2.0 * $pi * $frequency}]] re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * $degrees}]
        lassign $last low_frequency low_magnitude low_phase low_unwrapped
        set jump [expr {$phase - $low_phase}]
        set unwrapped [expr {$low_unwrapped + $jump - 360.0 * round($jump / 360.0)}]
        if {$low_magnitude >= 1.0 && $magnitude < 1.0} {
            set crossing [list $low_frequency $low_phase $low_unwrapped $frequency]
            break
        }
        set last [list $frequency $magnitude $phase $unwrapped]
    }
    set valid [expr {$gain > 1.0 && abs($phase_lf) <= 10.0 && $crossing ne ""}]
    if {!$valid} {
        return [dict create gain_lf $gain phase_lf $phase_lf ugf 0.0 margin 0.0 valid 0]
    }

    # bisection in ln f between the last point above 1 and the first below
    lassign $crossing low low_phase low_unwrapped high
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [Return $point $caps [expr {2.0 * $pi * $middle}]] re im
        if {hypot($re, $im) >= 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ugf [expr {sqrt($low * $high)}]
    lassign [Return $point $caps [expr {2.0 * $pi * $ugf}]] re im
    set jump [expr {atan2($im, $re) * $degrees - $low_phase}]
    set phase [expr {$low_unwrapped + $jump - 360.0 * round($jump / 360.0)}]
    dict create gain_lf $gain phase_lf $phase_lf ugf $ugf margin [expr {180.0 + $phase}] valid 1
}

# Area

# The drawn cell is estimated as the PTAT cell's fit (a fixed part for the rings and channels
# plus 1.75 times the gate and resistor body area), with the capacitor as one dense device
# (1.15 times its gate area). This is the PTAT fit carried over, not a fit of its own; it
# counts 8.8 % more than the drawn CTAT cell (doc/iref_ctat.md, Layout).
namespace eval ::ketsi::size::ctat {
    variable footprint {fixed 1200.0 scale 1.75 capacitor 1.15}
}

proc ::ketsi::size::ctat::area {sizing} {
    variable footprint
    lassign [gate_area $sizing] gates resistors capacitor
    expr {[dict get $footprint fixed] + [dict get $footprint scale] * ($gates + $resistors)
        + [dict get $footprint capacitor] * $capacitor}
}

# Gate area of every device with two dummies a group, resistor body area and capacitor area
proc ::ketsi::size::ctat::gate_area {sizing} {
    variable stacks
    dict with sizing {}
    set gates [expr {$ctat_p_w * $ctat_p_l * ($ctat_pd_m + 3 * $ctat_p_m + 2)
        + $ctat_cs_w * $ctat_cs_l * ([dict get $stacks cs] + 2)
        + $ctat_s_w * $ctat_s_l * (1 + $ctat_su_det_m + 2)
        + $ctat_pu_w * $ctat_pu_l * ([dict get $stacks pullup] + 2)
        + $ctat_su_w * $ctat_su_l * 3}]
    list $gates [expr {$ctat_rc_n * $ctat_r_w * $ctat_r_l}] [expr {$ctat_c_m * $ctat_c_w * $ctat_c_l}]
}

# Constraints

# Hard shortfalls of one operating point at its own supply, each {constraint device corner
# figure limit}; the I_C window holds at tt alone
proc ::ketsi::size::ctat::Shortfalls {point corner} {
    variable limits
    dict with limits {}
    if {![dict get $point running]} {
        return [list [list running "" $corner 0 1]]
    }
    set found {}
    set current [dict get $point loop]
    if {$corner eq "tt"} {
        if {$current < $loop_low} {
            lappend found [list loop_low "" $corner $current $loop_low]
        }
        if {$current > $loop_high} {
            lappend found [list loop_high "" $corner $current $loop_high]
        }
    }
    if {[dict get $point gain] < $gain} {
        lappend found [list gain "" $corner [dict get $point gain] $gain]
    }
    if {[dict get $point phase_margin] < $phase} {
        lappend found [list phase "" $corner [dict get $point phase_margin] $phase]
    }
    if {[dict get $point latch] <= $latch} {
        lappend found [list latch "" $corner [dict get $point latch] $latch]
    }
    set share [expr {[dict get $point leak] / $current}]
    if {$share > $leak_share} {
        lappend found [list leak_share "" $corner $share $leak_share]
    }
    set half [expr {[dict get $point vdd] / 2.0}]
    if {[dict get $point dead_su] < $half} {
        lappend found [list startup_dead "" $corner [dict get $point dead_su] $half]
    }
    if {[dict get $point trip_su] > $half} {
        lappend found [list startup_trip "" $corner [dict get $point trip_su] $half]
    }
    if {[dict get $point charge] > $start_time} {
        lappend found [list start_time "" $corner [dict get $point charge] $start_time]
    }
    if {[dict get $point return] > $return_time} {
        lappend found [list return_time "" $corner [dict get $point return] $return_time]
    }
    if {[dict get $point drive] > $drive_share * $current} {
        lappend found [list startup_drive "" $corner [expr {[dict get $point drive] / $current}] $drive_share]
    }
    variable gate_corners
    set share [expr {abs([dict get $point gate]) / $current}]
    if {$corner in $gate_corners && $share > $gate_share} {
        lappend found [list gate_share "" $corner $share $gate_share]
    }
    set rct [dict get $point RCT]
    if {$rct < 2.0 * $rct_floor} {
        lappend found [list rct_low "" $corner $rct [expr {2.0 * $rct_floor}]]
    }
    if {$rct > $rct_ceiling} {
        lappend found [list rct_high "" $corner $rct $rct_ceiling]
    }
    return $found
}

# A running point with the figures that depend on the loads of SD, PGC and RCT: the loop's
# low-frequency gain, unity-gain frequency and phase margin, the time the start-up takes to
# charge SD to its running value, the time MP2's current alone takes, and the return of a
# perturbed loop. A loop knocked about 50 % off its point comes back with the time constant
# 1 / (2 pi f_u) of its dominant pole, so it is within 2 % after ln(25) of them (schematic
# runs at ff, 125 C: 24.6 kHz and 22.7 us from R_C near VSS). The return is held to the
# 20 us of the cell's return row. Bounding it at 15 us traded the phase margin at ss_cold down
# to 38 deg. Without a bound, the model that follows V_GS at 125 C chose a sensing device of
# 1/6 um whose loop ketsi put at 36.5 us at ff_hot, and ctat_startup then settled in 28.6 us.
proc ::ketsi::size::ctat::Loaded {point sizing copies} {
    if {![dict get $point running]} {
        return $point
    }
    set caps [Capacitances $sizing $point $copies]
    set loop [Margin $point $caps]
    dict set point gain_lf [dict get $loop gain_lf]
    dict set point ugf [dict get $loop ugf]
    dict set point phase_margin [dict get $loop margin]
    dict set point cap [dict get $caps cap]
    dict set point charge [expr {[dict get $caps sd] * [dict get $point SD] / max([dict get $point drive], 1e-30)}]
    dict set point slew [expr {[dict get $caps sd] * [dict get $point SD] / [dict get $point i2]}]
    dict set point return [expr {[dict get $loop valid] ? log(25.0) / (2.0 * acos(-1.0) * [dict get $loop ugf]) : Inf}]
    return $point
}

# Shortfall relative to its limit, the measure that the ranking sums, at most 1 an item, so
# that one far-off figure such as the start-up time of a weak injector cannot outweigh every
# other constraint. A corner without a running point counts 10: it leaves every other
# constraint of the corner unjudged, and must never rank ahead of a loop that runs.
proc ::ketsi::size::ctat::excess {shortfall} {
    lassign $shortfall constraint device corner figure limit
    switch -- $constraint {
        running {return 10.0}
        loop_low - startup_dead - gain - phase - latch - rct_low {set value [expr {($limit - $figure) / $limit}]}
        margin {return 0.0}
        default {set value [expr {($figure - $limit) / $limit}]}
    }
    expr {min($value, 1.0)}
}

proc ::ketsi::size::ctat::judge {model sizing {bound {}} {seeds {}} {copies {}}} {
    if {$copies eq ""} {
        set copies $::ketsi::size::ctat::copies
    }
    judge_cell ctat $model $sizing $bound $seeds $copies
}

proc ::ketsi::size::ctat::hard {result} {
    hard_shortfalls ctat $result
}

# Search

# Start from the design equations: the sensing device near i_f of 3 at tt with the loop
# current at 0.2 uA sets R_C from its V_GS; MN1 is the longest stack of the space (least
# gm/I_D, so the least capacitor), and the capacitor starts from the phase margin at tt.
# Every other variable starts in the middle of its values.
proc ::ketsi::size::ctat::start {model space fixed} {
    variable limits
    set sizing $fixed
    dict for {name values} $space {
        dict set sizing $name [lindex $values [expr {[llength $values] / 2}]]
    }
    if {[dict exists $space ctat_cs_l]} {
        dict set sizing ctat_cs_l [lindex [dict get $space ctat_cs_l] end]
    }
    if {[dict exists $space ctat_rc_n]} {
        set typical [context $model tt]
        set target [expr {([dict get $limits loop_low] + [dict get $limits loop_high]) / 2.0}]
        set vgs [Solve [list ::ketsi::size::Current $typical $::ketsi::size::nmos [dict get $sizing ctat_s_w] \
            [dict get $sizing ctat_s_l] 1 @ 0.6 0.0] 0.0 1.2 $target]
        set segment [Resistance $model [dict replace $sizing ctat_rc_n 1] $typical]
        dict set sizing ctat_rc_n [expr {$vgs / $target / $segment}]
    }
    return $sizing
}

proc ::ketsi::size::ctat::search {model {how local} {space {}} {fixed {}} {begin {}} {copies {}}} {
    if {$copies eq ""} {
        set copies $::ketsi::size::ctat::copies
    }
    search_cell ctat $model $how $space $fixed $begin $copies
}

proc ::ketsi::size::ctat::given {sizing} {
    variable space
    variable fixed
    given_values $sizing [concat [dict keys $space] [dict keys $fixed]]
}

# Reports

proc ::ketsi::size::ctat::describe {shortfall} {
    lassign $shortfall constraint device corner figure limit
    switch -- $constraint {
        margin {return [format "V_DS margin of %s above 4 phi_t at %s, %.1f mV against %.0f mV" $device $corner [expr {$figure * 1e3}] [expr {$limit * 1e3}]]}
        line {return [format "line of the output at %s, %.3f %%/V against %.2f %%/V" $corner $figure $limit]}
        core {return [format "core current at 1.2 V at %s, %.1f nA against %.0f nA" $corner [expr {$figure * 1e9}] [expr {$limit * 1e9}]]}
        loop_low - loop_high {return [format "I_C at %s, %.1f nA against %.0f nA" $corner [expr {$figure * 1e9}] [expr {$limit * 1e9}]]}
        gain {return [format "loop gain g_m R_C at %s, %.2f against %.1f" $corner $figure $limit]}
        phase {return [format "phase margin at %s, %.1f deg against %.0f deg" $corner $figure $limit]}
        latch {return [format "latched state near VDD at %s, MNS sinks %.2f of what MP2 delivers against %.1f" $corner $figure $limit]}
        leak_share {return [format "start-up off current at %s, %.2f %% of the loop against %.0f %%" $corner [expr {$figure * 100}] [expr {$limit * 100}]]}
        startup_dead {return [format "start-up node SU in the dead state at %s, %.3f V against %.3f V" $corner $figure $limit]}
        startup_trip {return [format "start-up node SU with RCT at 3/4 of its running value at %s, %.3f V against %.3f V" $corner $figure $limit]}
        start_time {return [format "start-up charge time of SD at %s, %.1f us against %.0f us" $corner [expr {$figure * 1e6}] [expr {$limit * 1e6}]]}
        return_time {return [format "return from 50 %% off at %s, %.1f us against %.0f us" $corner [expr {$figure * 1e6}] [expr {$limit * 1e6}]]}
        startup_drive {return [format "injector current in the dead state at %s, %.1f times I_C against %.0f" $corner $figure $limit]}
        rct_low - rct_high {return [format "V(RCT) at %s, %.0f mV against %.0f mV" $corner [expr {$figure * 1e3}] [expr {$limit * 1e3}]]}
        area {return [format "area %.0f um2 against %.0f um2" $figure $limit]}
        gate_share {return [format "gate current into SD at %s, %.2f %% of I_C against %.0f %%" $corner [expr {$figure * 100}] [expr {$limit * 100}]]}
        running {return "no running operating point at $corner"}
    }
    ::ketsi::fail "unknown constraint '$constraint'"
}

proc ::ketsi::size::ctat::rows {result} {
    shortfall_rows ctat $result
}

# Figures of a judged sizing per corner, for the table and the comparison with the benches
proc ::ketsi::size::ctat::figures {result} {
    set table [dict create]
    dict for {corner point} [dict get $result points] {
        if {![dict get $point running]} continue
        set current [dict get $point loop]
        set own [dict create \
            v_rct_mv [expr {[dict get $point RCT] * 1e3}] \
            v_sd_mv [expr {[dict get $point SD] * 1e3}] \
            v_pgc_mv [expr {[dict get $point PGC] * 1e3}] \
            v_su_mv [expr {[dict get $point SU] * 1e3}] \
            gain [dict get $point gain] \
            gain_lf [dict get $point gain_lf] \
            ugf_khz [expr {[dict get $point ugf] * 1e-3}] \
            phase_margin_deg [dict get $point phase_margin] \
            latch [dict get $point latch] \
            cap_pf [expr {[dict get $point cap] * 1e12}] \
            startup_pct [expr {100.0 * [dict get $point leak] / $current}] \
            slew_us [expr {[dict get $point slew] * 1e6}] \
            drive_ratio [expr {[dict get $point drive] / $current}] \
            return_us [expr {[dict get $point return] * 1e6}] \
            gate_na [expr {[dict get $point gate] * 1e9}] \
            gate_mc_na [expr {[dict get $point gate_mc] * 1e9}] \
            gate_cs_na [expr {[dict get $point gate_cs] * 1e9}] \
            gate_pu_na [expr {[dict get $point gate_pu] * 1e9}] \
            gate_pct [expr {100.0 * abs([dict get $point gate]) / $current}] \
            gate_ns [expr {[dict get $point ggate] * 1e9}]]
        dict set table $corner [dict merge [loop_figures $result $corner $point i4] $own [margin_figures $point]]
    }
    return $table
}

proc ::ketsi::size::ctat::figures_text {result} {
    figure_lines [figures $result] {startup_pct edge_min_mv latch cap_pf slew_us drive_ratio}
}

proc ::ketsi::size::ctat::table {result} {
    variable saturated
    variable limits
    set rows {
        loop_na          "I_C (nA)"
        i_out_na         "output at VDD/2 (nA)"
        core_1v2_na      "core current at 1.2 V (nA)"
        line_pct_per_v   "line, 0.9 V to 1.32 V (%/V)"
        v_rct_mv         "V(RCT) = V_GS of MNS (mV)"
        v_sd_mv          "V(SD) (mV)"
        v_pgc_mv         "V(PGC) (mV)"
        gain             "loop gain g_m R_C"
        gain_lf          "loop gain at 1 Hz"
        gate_mc_na       "gate current, MC (nA)"
        gate_cs_na       "gate current, MN1 (nA)"
        gate_pu_na       "gate current, pull-ups (nA)"
        gate_pct         "gate current into SD (% of I_C)"
        gate_ns          "gate conductance on SD (nS)"
        ugf_khz          "unity-gain frequency (kHz)"
        phase_margin_deg "phase margin (deg)"
        latch            "I(MNS)/I(MP2) above the point"
        startup_pct      "start-up current (% of I_C)"
        slew_us          "SD charged by MP2 alone (us)"
        drive_ratio      "injector, dead state / I_C"
        return_us        "return from 50 % off (us)"
        margin_min_mv    "least V_DS - 4 phi_t (mV)"
        edge_min_mv      "least V_DS - V_DSsat (mV)"
    }
    foreach device $saturated {
        lappend rows margin_[string tolower $device]_mv "margin $device (mV)"
    }
    set lines [corner_table [figures $result] $rows]
    lassign [dict get $result score] shortfall margins area
    lappend lines [format "%-30s%15.0f" "area (um2)" [dict get $result area]]
    lappend lines [format "%-30s%15.0f" "summing copies on PGC (units)" [expr {[dict get $result load] * [dict get $result sizing ctat_p_m]}]]
    lappend lines [score_line $shortfall $margins $area [dict get $limits margin]]
    lappend lines {*}[worst_lines [figures $result] $saturated {core_1v2_na "core current at 1.2 V"
        line_pct_per_v "line sensitivity" startup_pct "start-up current"} {gain "loop gain"
        phase_margin_deg "phase margin" latch "latch ratio"}]
    join $lines \n
}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sg13_lv_pmos gate current against V_GS and V_DS, source and bulk on VSS, gate and drain below it} 0 -880 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vg value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=G}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 -600 0 0 {name=Vd value=0}
C {devices/lab_pin.sym} 300 -630 1 0 {name=l5 sig_type=std_logic lab=D}
C {devices/gnd.sym} 300 -570 0 0 {name=l6 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=M1
l=\{l1\}
w=\{w1\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -430 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -370 3 0 {name=l8 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 540 -400 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l10 sig_type=std_logic lab=G1}
C {devices/ammeter.sym} 460 -560 0 0 {name=Vg1 savecurrent=false}
C {devices/lab_pin.sym} 460 -590 1 0 {name=l11 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 460 -530 3 0 {name=l12 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -400 0 0 {name=M2
l=\{l2\}
w=\{w2\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -430 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -370 3 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 760 -400 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l16 sig_type=std_logic lab=G2}
C {devices/ammeter.sym} 680 -560 0 0 {name=Vg2 savecurrent=false}
C {devices/lab_pin.sym} 680 -590 1 0 {name=l17 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 680 -530 3 0 {name=l18 sig_type=std_logic lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M3
l=\{l3\}
w=\{w3\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -430 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -370 3 0 {name=l20 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 980 -400 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l22 sig_type=std_logic lab=G3}
C {devices/ammeter.sym} 900 -560 0 0 {name=Vg3 savecurrent=false}
C {devices/lab_pin.sym} 900 -590 1 0 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 900 -530 3 0 {name=l24 sig_type=std_logic lab=G3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -400 0 0 {name=M4
l=\{l4\}
w=\{w4\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -430 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -370 3 0 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 -400 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l28 sig_type=std_logic lab=G4}
C {devices/ammeter.sym} 1120 -560 0 0 {name=Vg4 savecurrent=false}
C {devices/lab_pin.sym} 1120 -590 1 0 {name=l29 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1120 -530 3 0 {name=l30 sig_type=std_logic lab=G4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M5
l=\{l5\}
w=\{w5\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -370 3 0 {name=l32 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l34 sig_type=std_logic lab=G5}
C {devices/ammeter.sym} 1340 -560 0 0 {name=Vg5 savecurrent=false}
C {devices/lab_pin.sym} 1340 -590 1 0 {name=l35 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1340 -530 3 0 {name=l36 sig_type=std_logic lab=G5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -400 0 0 {name=M6
l=\{l6\}
w=\{w6\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -430 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -370 3 0 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1640 -400 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l40 sig_type=std_logic lab=G6}
C {devices/ammeter.sym} 1560 -560 0 0 {name=Vg6 savecurrent=false}
C {devices/lab_pin.sym} 1560 -590 1 0 {name=l41 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1560 -530 3 0 {name=l42 sig_type=std_logic lab=G6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -400 0 0 {name=M7
l=\{l7\}
w=\{w7\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -430 1 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -370 3 0 {name=l44 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1860 -400 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l46 sig_type=std_logic lab=G7}
C {devices/ammeter.sym} 1780 -560 0 0 {name=Vg7 savecurrent=false}
C {devices/lab_pin.sym} 1780 -590 1 0 {name=l47 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1780 -530 3 0 {name=l48 sig_type=std_logic lab=G7}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -400 0 0 {name=M8
l=\{l8\}
w=\{w8\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -430 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -370 3 0 {name=l50 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2080 -400 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l52 sig_type=std_logic lab=G8}
C {devices/ammeter.sym} 2000 -560 0 0 {name=Vg8 savecurrent=false}
C {devices/lab_pin.sym} 2000 -590 1 0 {name=l53 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2000 -530 3 0 {name=l54 sig_type=std_logic lab=G8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -400 0 0 {name=M9
l=\{l9\}
w=\{w9\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -430 1 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -370 3 0 {name=l56 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2300 -400 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=l58 sig_type=std_logic lab=G9}
C {devices/ammeter.sym} 2220 -560 0 0 {name=Vg9 savecurrent=false}
C {devices/lab_pin.sym} 2220 -590 1 0 {name=l59 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2220 -530 3 0 {name=l60 sig_type=std_logic lab=G9}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M10
l=\{l10\}
w=\{w10\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 1 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -370 3 0 {name=l62 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2520 -400 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l64 sig_type=std_logic lab=G10}
C {devices/ammeter.sym} 2440 -560 0 0 {name=Vg10 savecurrent=false}
C {devices/lab_pin.sym} 2440 -590 1 0 {name=l65 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2440 -530 3 0 {name=l66 sig_type=std_logic lab=G10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -400 0 0 {name=M11
l=\{l11\}
w=\{w11\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -430 1 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -370 3 0 {name=l68 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2740 -400 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -400 0 0 {name=l70 sig_type=std_logic lab=G11}
C {devices/ammeter.sym} 2660 -560 0 0 {name=Vg11 savecurrent=false}
C {devices/lab_pin.sym} 2660 -590 1 0 {name=l71 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2660 -530 3 0 {name=l72 sig_type=std_logic lab=G11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -400 0 0 {name=M12
l=\{l12\}
w=\{w12\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -430 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 -370 3 0 {name=l74 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2960 -400 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l76 sig_type=std_logic lab=G12}
C {devices/ammeter.sym} 2880 -560 0 0 {name=Vg12 savecurrent=false}
C {devices/lab_pin.sym} 2880 -590 1 0 {name=l77 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2880 -530 3 0 {name=l78 sig_type=std_logic lab=G12}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -400 0 0 {name=M13
l=\{l13\}
w=\{w13\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -430 1 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -370 3 0 {name=l80 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3180 -400 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 -400 0 0 {name=l82 sig_type=std_logic lab=G13}
C {devices/ammeter.sym} 3100 -560 0 0 {name=Vg13 savecurrent=false}
C {devices/lab_pin.sym} 3100 -590 1 0 {name=l83 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3100 -530 3 0 {name=l84 sig_type=std_logic lab=G13}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -400 0 0 {name=M14
l=\{l14\}
w=\{w14\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3400 -430 1 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 -370 3 0 {name=l86 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3400 -400 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3360 -400 0 0 {name=l88 sig_type=std_logic lab=G14}
C {devices/ammeter.sym} 3320 -560 0 0 {name=Vg14 savecurrent=false}
C {devices/lab_pin.sym} 3320 -590 1 0 {name=l89 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3320 -530 3 0 {name=l90 sig_type=std_logic lab=G14}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M15
l=\{l15\}
w=\{w15\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -430 1 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -370 3 0 {name=l92 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3620 -400 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l94 sig_type=std_logic lab=G15}
C {devices/ammeter.sym} 3540 -560 0 0 {name=Vg15 savecurrent=false}
C {devices/lab_pin.sym} 3540 -590 1 0 {name=l95 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3540 -530 3 0 {name=l96 sig_type=std_logic lab=G15}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 -400 0 0 {name=M16
l=\{l16\}
w=\{w16\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3840 -430 1 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3840 -370 3 0 {name=l98 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3840 -400 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 -400 0 0 {name=l100 sig_type=std_logic lab=G16}
C {devices/ammeter.sym} 3760 -560 0 0 {name=Vg16 savecurrent=false}
C {devices/lab_pin.sym} 3760 -590 1 0 {name=l101 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3760 -530 3 0 {name=l102 sig_type=std_logic lab=G16}
C {devices/code_shown.sym} 0 -1600 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save all @n.xm1.nsg13_lv_pmos[ige] @n.xm1.nsg13_lv_pmos[igs] @n.xm1.nsg13_lv_pmos[igd] @n.xm1.nsg13_lv_pmos[igb] @n.xm2.nsg13_lv_pmos[ige] @n.xm2.nsg13_lv_pmos[igs] @n.xm2.nsg13_lv_pmos[igd] @n.xm2.nsg13_lv_pmos[igb] @n.xm3.nsg13_lv_pmos[ige] @n.xm3.nsg13_lv_pmos[igs] @n.xm3.nsg13_lv_pmos[igd] @n.xm3.nsg13_lv_pmos[igb] @n.xm4.nsg13_lv_pmos[ige] @n.xm4.nsg13_lv_pmos[igs] @n.xm4.nsg13_lv_pmos[igd] @n.xm4.nsg13_lv_pmos[igb] @n.xm5.nsg13_lv_pmos[ige] @n.xm5.nsg13_lv_pmos[igs] @n.xm5.nsg13_lv_pmos[igd] @n.xm5.nsg13_lv_pmos[igb] @n.xm6.nsg13_lv_pmos[ige] @n.xm6.nsg13_lv_pmos[igs] @n.xm6.nsg13_lv_pmos[igd] @n.xm6.nsg13_lv_pmos[igb] @n.xm7.nsg13_lv_pmos[ige] @n.xm7.nsg13_lv_pmos[igs] @n.xm7.nsg13_lv_pmos[igd] @n.xm7.nsg13_lv_pmos[igb] @n.xm8.nsg13_lv_pmos[ige] @n.xm8.nsg13_lv_pmos[igs] @n.xm8.nsg13_lv_pmos[igd] @n.xm8.nsg13_lv_pmos[igb] @n.xm9.nsg13_lv_pmos[ige] @n.xm9.nsg13_lv_pmos[igs] @n.xm9.nsg13_lv_pmos[igd] @n.xm9.nsg13_lv_pmos[igb] @n.xm10.nsg13_lv_pmos[ige] @n.xm10.nsg13_lv_pmos[igs] @n.xm10.nsg13_lv_pmos[igd] @n.xm10.nsg13_lv_pmos[igb] @n.xm11.nsg13_lv_pmos[ige] @n.xm11.nsg13_lv_pmos[igs] @n.xm11.nsg13_lv_pmos[igd] @n.xm11.nsg13_lv_pmos[igb] @n.xm12.nsg13_lv_pmos[ige] @n.xm12.nsg13_lv_pmos[igs] @n.xm12.nsg13_lv_pmos[igd] @n.xm12.nsg13_lv_pmos[igb] @n.xm13.nsg13_lv_pmos[ige] @n.xm13.nsg13_lv_pmos[igs] @n.xm13.nsg13_lv_pmos[igd] @n.xm13.nsg13_lv_pmos[igb] @n.xm14.nsg13_lv_pmos[ige] @n.xm14.nsg13_lv_pmos[igs] @n.xm14.nsg13_lv_pmos[igd] @n.xm14.nsg13_lv_pmos[igb] @n.xm15.nsg13_lv_pmos[ige] @n.xm15.nsg13_lv_pmos[igs] @n.xm15.nsg13_lv_pmos[igd] @n.xm15.nsg13_lv_pmos[igb] @n.xm16.nsg13_lv_pmos[ige] @n.xm16.nsg13_lv_pmos[igs] @n.xm16.nsg13_lv_pmos[igd] @n.xm16.nsg13_lv_pmos[igb]
foreach k $points
  option temp=$temps[$k]
  foreach j $drains
    alter vd dc = $vds[$j]
    dc vg $sweep_start $sweep_stop $sweep_step
    let vg1 = v(g)
    let vd1 = v(d)
    let ig1 = i(vg1)
    let igt1 = @n.xm1.nsg13_lv_pmos[ige]
    let igs1 = @n.xm1.nsg13_lv_pmos[igs]
    let igd1 = @n.xm1.nsg13_lv_pmos[igd]
    let igb1 = @n.xm1.nsg13_lv_pmos[igb]
    let vg2 = v(g)
    let vd2 = v(d)
    let ig2 = i(vg2)
    let igt2 = @n.xm2.nsg13_lv_pmos[ige]
    let igs2 = @n.xm2.nsg13_lv_pmos[igs]
    let igd2 = @n.xm2.nsg13_lv_pmos[igd]
    let igb2 = @n.xm2.nsg13_lv_pmos[igb]
    let vg3 = v(g)
    let vd3 = v(d)
    let ig3 = i(vg3)
    let igt3 = @n.xm3.nsg13_lv_pmos[ige]
    let igs3 = @n.xm3.nsg13_lv_pmos[igs]
    let igd3 = @n.xm3.nsg13_lv_pmos[igd]
    let igb3 = @n.xm3.nsg13_lv_pmos[igb]
    let vg4 = v(g)
    let vd4 = v(d)
    let ig4 = i(vg4)
    let igt4 = @n.xm4.nsg13_lv_pmos[ige]
    let igs4 = @n.xm4.nsg13_lv_pmos[igs]
    let igd4 = @n.xm4.nsg13_lv_pmos[igd]
    let igb4 = @n.xm4.nsg13_lv_pmos[igb]
    let vg5 = v(g)
    let vd5 = v(d)
    let ig5 = i(vg5)
    let igt5 = @n.xm5.nsg13_lv_pmos[ige]
    let igs5 = @n.xm5.nsg13_lv_pmos[igs]
    let igd5 = @n.xm5.nsg13_lv_pmos[igd]
    let igb5 = @n.xm5.nsg13_lv_pmos[igb]
    let vg6 = v(g)
    let vd6 = v(d)
    let ig6 = i(vg6)
    let igt6 = @n.xm6.nsg13_lv_pmos[ige]
    let igs6 = @n.xm6.nsg13_lv_pmos[igs]
    let igd6 = @n.xm6.nsg13_lv_pmos[igd]
    let igb6 = @n.xm6.nsg13_lv_pmos[igb]
    let vg7 = v(g)
    let vd7 = v(d)
    let ig7 = i(vg7)
    let igt7 = @n.xm7.nsg13_lv_pmos[ige]
    let igs7 = @n.xm7.nsg13_lv_pmos[igs]
    let igd7 = @n.xm7.nsg13_lv_pmos[igd]
    let igb7 = @n.xm7.nsg13_lv_pmos[igb]
    let vg8 = v(g)
    let vd8 = v(d)
    let ig8 = i(vg8)
    let igt8 = @n.xm8.nsg13_lv_pmos[ige]
    let igs8 = @n.xm8.nsg13_lv_pmos[igs]
    let igd8 = @n.xm8.nsg13_lv_pmos[igd]
    let igb8 = @n.xm8.nsg13_lv_pmos[igb]
    let vg9 = v(g)
    let vd9 = v(d)
    let ig9 = i(vg9)
    let igt9 = @n.xm9.nsg13_lv_pmos[ige]
    let igs9 = @n.xm9.nsg13_lv_pmos[igs]
    let igd9 = @n.xm9.nsg13_lv_pmos[igd]
    let igb9 = @n.xm9.nsg13_lv_pmos[igb]
    let vg10 = v(g)
    let vd10 = v(d)
    let ig10 = i(vg10)
    let igt10 = @n.xm10.nsg13_lv_pmos[ige]
    let igs10 = @n.xm10.nsg13_lv_pmos[igs]
    let igd10 = @n.xm10.nsg13_lv_pmos[igd]
    let igb10 = @n.xm10.nsg13_lv_pmos[igb]
    let vg11 = v(g)
    let vd11 = v(d)
    let ig11 = i(vg11)
    let igt11 = @n.xm11.nsg13_lv_pmos[ige]
    let igs11 = @n.xm11.nsg13_lv_pmos[igs]
    let igd11 = @n.xm11.nsg13_lv_pmos[igd]
    let igb11 = @n.xm11.nsg13_lv_pmos[igb]
    let vg12 = v(g)
    let vd12 = v(d)
    let ig12 = i(vg12)
    let igt12 = @n.xm12.nsg13_lv_pmos[ige]
    let igs12 = @n.xm12.nsg13_lv_pmos[igs]
    let igd12 = @n.xm12.nsg13_lv_pmos[igd]
    let igb12 = @n.xm12.nsg13_lv_pmos[igb]
    let vg13 = v(g)
    let vd13 = v(d)
    let ig13 = i(vg13)
    let igt13 = @n.xm13.nsg13_lv_pmos[ige]
    let igs13 = @n.xm13.nsg13_lv_pmos[igs]
    let igd13 = @n.xm13.nsg13_lv_pmos[igd]
    let igb13 = @n.xm13.nsg13_lv_pmos[igb]
    let vg14 = v(g)
    let vd14 = v(d)
    let ig14 = i(vg14)
    let igt14 = @n.xm14.nsg13_lv_pmos[ige]
    let igs14 = @n.xm14.nsg13_lv_pmos[igs]
    let igd14 = @n.xm14.nsg13_lv_pmos[igd]
    let igb14 = @n.xm14.nsg13_lv_pmos[igb]
    let vg15 = v(g)
    let vd15 = v(d)
    let ig15 = i(vg15)
    let igt15 = @n.xm15.nsg13_lv_pmos[ige]
    let igs15 = @n.xm15.nsg13_lv_pmos[igs]
    let igd15 = @n.xm15.nsg13_lv_pmos[igd]
    let igb15 = @n.xm15.nsg13_lv_pmos[igb]
    let vg16 = v(g)
    let vd16 = v(d)
    let ig16 = i(vg16)
    let igt16 = @n.xm16.nsg13_lv_pmos[ige]
    let igs16 = @n.xm16.nsg13_lv_pmos[igs]
    let igd16 = @n.xm16.nsg13_lv_pmos[igd]
    let igb16 = @n.xm16.nsg13_lv_pmos[igb]
    wrdata out_\{$k\}_\{$j\}.txt vg1 vd1 ig1 igt1 igs1 igd1 igb1 vg2 vd2 ig2 igt2 igs2 igd2 igb2 vg3 vd3 ig3 igt3 igs3 igd3 igb3 vg4 vd4 ig4 igt4 igs4 igd4 igb4 vg5 vd5 ig5 igt5 igs5 igd5 igb5 vg6 vd6 ig6 igt6 igs6 igd6 igb6 vg7 vd7 ig7 igt7 igs7 igd7 igb7 vg8 vd8 ig8 igt8 igs8 igd8 igb8 vg9 vd9 ig9 igt9 igs9 igd9 igb9 vg10 vd10 ig10 igt10 igs10 igd10 igb10 vg11 vd11 ig11 igt11 igs11 igd11 igb11 vg12 vd12 ig12 igt12 igs12 igd12 igb12 vg13 vd13 ig13 igt13 igs13 igd13 igb13 vg14 vd14 ig14 igt14 igs14 igd14 igb14 vg15 vd15 ig15 igt15 igs15 igd15 igb15 vg16 vd16 ig16 igt16 igs16 igd16 igb16
  end
end
.endc"}
T {The driver sets temps, vds, the gate sweep and each slot's W and L. Each gate's current is read on its ammeter and, split to source, drain and bulk, from the device. The ammeter is held to ngspice's abstol of 1 pA, the device's own reading is exact at the solved voltages.} 40 -40 0 0 0.3 0.3 {}

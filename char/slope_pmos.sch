v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sg13_lv_pmos diodes held at set currents over temperature, source V_SB below the bulk} 0 -880 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 60 -300 0 0 {name=Vsb value=0}
C {devices/lab_pin.sym} 60 -330 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -270 3 0 {name=l6 sig_type=std_logic lab=S}
C {devices/vsource.sym} 180 -300 0 0 {name=Vctl value=0}
C {devices/lab_pin.sym} 180 -330 1 0 {name=l7 sig_type=std_logic lab=CTL}
C {devices/gnd.sym} 180 -270 0 0 {name=l8 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M1
l=\{l1\}
w=\{w1\}
ng=1
m=\{m1\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 1 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l10 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 520 -370 3 0 {name=l11 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 520 -400 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 520 -220 0 0 {name=B1 VAR=I FUNC="\{s1\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 520 -250 1 0 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 520 -190 3 0 {name=l14 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M2
l=\{l2\}
w=\{w2\}
ng=1
m=\{m2\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -430 1 0 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l16 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 720 -370 3 0 {name=l17 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 720 -220 0 0 {name=B2 VAR=I FUNC="\{s2\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 720 -250 1 0 {name=l19 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 720 -190 3 0 {name=l20 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M3
l=\{l3\}
w=\{w3\}
ng=1
m=\{m3\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 1 0 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l22 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 920 -370 3 0 {name=l23 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 920 -220 0 0 {name=B3 VAR=I FUNC="\{s3\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 920 -250 1 0 {name=l25 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 920 -190 3 0 {name=l26 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=M4
l=\{l4\}
w=\{w4\}
ng=1
m=\{m4\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -430 1 0 {name=l27 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l28 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1120 -370 3 0 {name=l29 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1120 -400 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 1120 -220 0 0 {name=B4 VAR=I FUNC="\{s4\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 1120 -250 1 0 {name=l31 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1120 -190 3 0 {name=l32 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=M5
l=\{l5\}
w=\{w5\}
ng=1
m=\{m5\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 1 0 {name=l33 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l34 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1320 -370 3 0 {name=l35 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1320 -400 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 1320 -220 0 0 {name=B5 VAR=I FUNC="\{s5\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 1320 -250 1 0 {name=l37 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1320 -190 3 0 {name=l38 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M6
l=\{l6\}
w=\{w6\}
ng=1
m=\{m6\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 1 0 {name=l39 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l40 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1520 -370 3 0 {name=l41 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1520 -400 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 1520 -220 0 0 {name=B6 VAR=I FUNC="\{s6\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 1520 -250 1 0 {name=l43 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1520 -190 3 0 {name=l44 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M7
l=\{l7\}
w=\{w7\}
ng=1
m=\{m7\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -430 1 0 {name=l45 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l46 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1720 -370 3 0 {name=l47 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 1720 -220 0 0 {name=B7 VAR=I FUNC="\{s7\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 1720 -250 1 0 {name=l49 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1720 -190 3 0 {name=l50 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M8
l=\{l8\}
w=\{w8\}
ng=1
m=\{m8\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -430 1 0 {name=l51 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l52 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1920 -370 3 0 {name=l53 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1920 -400 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 1920 -220 0 0 {name=B8 VAR=I FUNC="\{s8\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 1920 -250 1 0 {name=l55 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1920 -190 3 0 {name=l56 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M9
l=\{l9\}
w=\{w9\}
ng=1
m=\{m9\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -430 1 0 {name=l57 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l58 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 2120 -370 3 0 {name=l59 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 2120 -400 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 2120 -220 0 0 {name=B9 VAR=I FUNC="\{s9\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 2120 -250 1 0 {name=l61 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 2120 -190 3 0 {name=l62 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=M10
l=\{l10\}
w=\{w10\}
ng=1
m=\{m10\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -430 1 0 {name=l63 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l64 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 2320 -370 3 0 {name=l65 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 2320 -400 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 2320 -220 0 0 {name=B10 VAR=I FUNC="\{s10\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 2320 -250 1 0 {name=l67 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 2320 -190 3 0 {name=l68 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M11
l=\{l11\}
w=\{w11\}
ng=1
m=\{m11\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 1 0 {name=l69 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l70 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 2520 -370 3 0 {name=l71 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 2520 -400 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 2520 -220 0 0 {name=B11 VAR=I FUNC="\{s11\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 2520 -250 1 0 {name=l73 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 2520 -190 3 0 {name=l74 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M12
l=\{l12\}
w=\{w12\}
ng=1
m=\{m12\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -430 1 0 {name=l75 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l76 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 2720 -370 3 0 {name=l77 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 2720 -400 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 2720 -220 0 0 {name=B12 VAR=I FUNC="\{s12\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 2720 -250 1 0 {name=l79 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 2720 -190 3 0 {name=l80 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=M13
l=\{l13\}
w=\{w13\}
ng=1
m=\{m13\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -430 1 0 {name=l81 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l82 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 2920 -370 3 0 {name=l83 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 2920 -400 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 2920 -220 0 0 {name=B13 VAR=I FUNC="\{s13\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 2920 -250 1 0 {name=l85 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 2920 -190 3 0 {name=l86 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=M14
l=\{l14\}
w=\{w14\}
ng=1
m=\{m14\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -430 1 0 {name=l87 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l88 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 3120 -370 3 0 {name=l89 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 3120 -400 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 3120 -220 0 0 {name=B14 VAR=I FUNC="\{s14\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 3120 -250 1 0 {name=l91 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 3120 -190 3 0 {name=l92 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=M15
l=\{l15\}
w=\{w15\}
ng=1
m=\{m15\}
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -430 1 0 {name=l93 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l94 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 3320 -370 3 0 {name=l95 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 3320 -400 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/bsource.sym} 3320 -220 0 0 {name=B15 VAR=I FUNC="\{s15\} * exp(v(ctl))" m=1}
C {devices/lab_pin.sym} 3320 -250 1 0 {name=l97 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 3320 -190 3 0 {name=l98 sig_type=std_logic lab=S}
C {devices/code_shown.sym} 0 -1600 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.csparam s1 = \{s1\}
.csparam s2 = \{s2\}
.csparam s3 = \{s3\}
.csparam s4 = \{s4\}
.csparam s5 = \{s5\}
.csparam s6 = \{s6\}
.csparam s7 = \{s7\}
.csparam s8 = \{s8\}
.csparam s9 = \{s9\}
.csparam s10 = \{s10\}
.csparam s11 = \{s11\}
.csparam s12 = \{s12\}
.csparam s13 = \{s13\}
.csparam s14 = \{s14\}
.csparam s15 = \{s15\}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save all @n.xm1.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[ids] @n.xm3.nsg13_lv_pmos[ids] @n.xm4.nsg13_lv_pmos[ids] @n.xm5.nsg13_lv_pmos[ids] @n.xm6.nsg13_lv_pmos[ids] @n.xm7.nsg13_lv_pmos[ids] @n.xm8.nsg13_lv_pmos[ids] @n.xm9.nsg13_lv_pmos[ids] @n.xm10.nsg13_lv_pmos[ids] @n.xm11.nsg13_lv_pmos[ids] @n.xm12.nsg13_lv_pmos[ids] @n.xm13.nsg13_lv_pmos[ids] @n.xm14.nsg13_lv_pmos[ids] @n.xm15.nsg13_lv_pmos[ids]
foreach k $points
  option temp=$temps[$k]
  foreach j $biases
    alter vsb dc = $vsb[$j]
    dc vctl $sweep_start $sweep_stop $sweep_step
    let vg1 = v(d1)
    let vd1 = v(d1)
    let vs1 = v(s)
    let vb1 = v(vdd)
    let id1 = -s1 * exp(v(ctl))
    let ich1 = -@n.xm1.nsg13_lv_pmos[ids]
    let vg2 = v(d2)
    let vd2 = v(d2)
    let vs2 = v(s)
    let vb2 = v(vdd)
    let id2 = -s2 * exp(v(ctl))
    let ich2 = -@n.xm2.nsg13_lv_pmos[ids]
    let vg3 = v(d3)
    let vd3 = v(d3)
    let vs3 = v(s)
    let vb3 = v(vdd)
    let id3 = -s3 * exp(v(ctl))
    let ich3 = -@n.xm3.nsg13_lv_pmos[ids]
    let vg4 = v(d4)
    let vd4 = v(d4)
    let vs4 = v(s)
    let vb4 = v(vdd)
    let id4 = -s4 * exp(v(ctl))
    let ich4 = -@n.xm4.nsg13_lv_pmos[ids]
    let vg5 = v(d5)
    let vd5 = v(d5)
    let vs5 = v(s)
    let vb5 = v(vdd)
    let id5 = -s5 * exp(v(ctl))
    let ich5 = -@n.xm5.nsg13_lv_pmos[ids]
    let vg6 = v(d6)
    let vd6 = v(d6)
    let vs6 = v(s)
    let vb6 = v(vdd)
    let id6 = -s6 * exp(v(ctl))
    let ich6 = -@n.xm6.nsg13_lv_pmos[ids]
    let vg7 = v(d7)
    let vd7 = v(d7)
    let vs7 = v(s)
    let vb7 = v(vdd)
    let id7 = -s7 * exp(v(ctl))
    let ich7 = -@n.xm7.nsg13_lv_pmos[ids]
    let vg8 = v(d8)
    let vd8 = v(d8)
    let vs8 = v(s)
    let vb8 = v(vdd)
    let id8 = -s8 * exp(v(ctl))
    let ich8 = -@n.xm8.nsg13_lv_pmos[ids]
    let vg9 = v(d9)
    let vd9 = v(d9)
    let vs9 = v(s)
    let vb9 = v(vdd)
    let id9 = -s9 * exp(v(ctl))
    let ich9 = -@n.xm9.nsg13_lv_pmos[ids]
    let vg10 = v(d10)
    let vd10 = v(d10)
    let vs10 = v(s)
    let vb10 = v(vdd)
    let id10 = -s10 * exp(v(ctl))
    let ich10 = -@n.xm10.nsg13_lv_pmos[ids]
    let vg11 = v(d11)
    let vd11 = v(d11)
    let vs11 = v(s)
    let vb11 = v(vdd)
    let id11 = -s11 * exp(v(ctl))
    let ich11 = -@n.xm11.nsg13_lv_pmos[ids]
    let vg12 = v(d12)
    let vd12 = v(d12)
    let vs12 = v(s)
    let vb12 = v(vdd)
    let id12 = -s12 * exp(v(ctl))
    let ich12 = -@n.xm12.nsg13_lv_pmos[ids]
    let vg13 = v(d13)
    let vd13 = v(d13)
    let vs13 = v(s)
    let vb13 = v(vdd)
    let id13 = -s13 * exp(v(ctl))
    let ich13 = -@n.xm13.nsg13_lv_pmos[ids]
    let vg14 = v(d14)
    let vd14 = v(d14)
    let vs14 = v(s)
    let vb14 = v(vdd)
    let id14 = -s14 * exp(v(ctl))
    let ich14 = -@n.xm14.nsg13_lv_pmos[ids]
    let vg15 = v(d15)
    let vd15 = v(d15)
    let vs15 = v(s)
    let vb15 = v(vdd)
    let id15 = -s15 * exp(v(ctl))
    let ich15 = -@n.xm15.nsg13_lv_pmos[ids]
    wrdata out_\{$k\}_\{$j\}.txt vg1 vd1 vs1 vb1 id1 ich1 vg2 vd2 vs2 vb2 id2 ich2 vg3 vd3 vs3 vb3 id3 ich3 vg4 vd4 vs4 vb4 id4 ich4 vg5 vd5 vs5 vb5 id5 ich5 vg6 vd6 vs6 vb6 id6 ich6 vg7 vd7 vs7 vb7 id7 ich7 vg8 vd8 vs8 vb8 id8 ich8 vg9 vd9 vs9 vb9 id9 ich9 vg10 vd10 vs10 vb10 id10 ich10 vg11 vd11 vs11 vb11 id11 ich11 vg12 vd12 vs12 vb12 id12 ich12 vg13 vd13 vs13 vb13 id13 ich13 vg14 vd14 vs14 vb14 id14 ich14 vg15 vd15 vs15 vb15 id15 ich15
  end
end
.endc"}
T {The driver sets temps, vsb, the sweep of ln I per square on CTL, and each slot's W, L, count m and squares s = m W / L.} 40 -40 0 0 0.3 0.3 {}

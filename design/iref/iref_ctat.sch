v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTAT loop} 60 -1000 0 0 0.4 0.4 {}
T {output} 980 -1000 0 0 0.4 0.4 {}
T {start-up} 1520 -1000 0 0 0.4 0.4 {}
T {CTAT loop of iref. MN1 (a stack of four) and the PMOS mirror hold the V_GS of MNS across R_C, which sets I_C = V_GS / R_C.
SD and CG are joined by the parent cell or the bench, which can break the loop at the gate of MN1.} 40 0 0 0 0.3 0.3 {}
T {W, L, m and resistor lengths come from design/iref/sizing.tcl through tcleval().
Source it before netlisting (design/iref/xschemrc does), or the values come out as ?.} 40 70 0 0 0.3 0.3 {}
N 40 -900 140 -900 {lab=VDD}
N 140 -900 500 -900 {lab=VDD}
N 500 -900 800 -900 {lab=VDD}
N 800 -900 1040 -900 {lab=VDD}
N 1040 -900 1600 -900 {lab=VDD}
N 1600 -900 1800 -900 {lab=VDD}
N 40 -60 140 -60 {lab=VSS}
N 140 -60 360 -60 {lab=VSS}
N 360 -60 500 -60 {lab=VSS}
N 500 -60 800 -60 {lab=VSS}
N 800 -60 1600 -60 {lab=VSS}
N 140 -900 140 -850 {lab=VDD}
N 140 -820 180 -820 {lab=VDD}
N 100 -820 100 -740 {lab=PGC}
N 500 -900 500 -850 {lab=VDD}
N 500 -820 540 -820 {lab=VDD}
N 460 -820 460 -740 {lab=PGC}
N 800 -900 800 -850 {lab=VDD}
N 800 -820 840 -820 {lab=VDD}
N 760 -820 760 -740 {lab=PGC}
N 1040 -900 1040 -850 {lab=VDD}
N 1040 -820 1080 -820 {lab=VDD}
N 1000 -820 1000 -740 {lab=PGC}
N 100 -740 140 -740 {lab=PGC}
N 140 -740 460 -740 {lab=PGC}
N 460 -740 760 -740 {lab=PGC}
N 760 -740 1000 -740 {lab=PGC}
N 140 -790 140 -740 {lab=PGC}
N 140 -740 140 -640 {lab=PGC}
N 140 -640 140 -570 {lab=PGC}
N 140 -510 140 -490 {lab=N1_1}
N 140 -430 140 -410 {lab=N1_2}
N 140 -350 140 -330 {lab=N1_3}
N 140 -540 180 -540 {lab=VSS}
N 140 -460 180 -460 {lab=VSS}
N 140 -380 180 -380 {lab=VSS}
N 100 -540 100 -300 {lab=CG}
N 140 -640 180 -640 {lab=PGC}
N 140 -300 180 -300 {lab=VSS}
N 60 -300 100 -300 {lab=CG}
N 140 -270 140 -60 {lab=VSS}
N 500 -790 500 -640 {lab=SD}
N 500 -640 500 -520 {lab=SD}
N 500 -520 500 -330 {lab=SD}
N 500 -640 540 -640 {lab=SD}
N 400 -520 500 -520 {lab=SD}
N 460 -300 500 -300 {lab=VSS}
N 500 -270 500 -60 {lab=VSS}
N 360 -580 360 -550 {lab=VSS}
N 320 -520 360 -520 {lab=VSS}
N 360 -490 360 -60 {lab=VSS}
N 800 -790 800 -400 {lab=RCT}
N 800 -400 800 -300 {lab=RCT}
N 800 -300 800 -230 {lab=RCT}
N 800 -400 840 -400 {lab=RCT}
N 540 -300 800 -300 {lab=RCT}
N 800 -170 800 -60 {lab=VSS}
N 1040 -790 1040 -640 {lab=IOUT}
N 1040 -640 1080 -640 {lab=IOUT}
N 1600 -900 1600 -850 {lab=VDD}
N 1600 -820 1640 -820 {lab=VDD}
N 1540 -820 1560 -820 {lab=SD}
N 1600 -790 1600 -770 {lab=S1}
N 1600 -740 1640 -740 {lab=VDD}
N 1540 -740 1560 -740 {lab=SD}
N 1600 -710 1600 -690 {lab=S2}
N 1600 -660 1640 -660 {lab=VDD}
N 1540 -660 1560 -660 {lab=SD}
N 1600 -630 1600 -610 {lab=S3}
N 1600 -580 1640 -580 {lab=VDD}
N 1540 -580 1560 -580 {lab=SD}
N 1600 -550 1600 -530 {lab=S4}
N 1600 -500 1640 -500 {lab=VDD}
N 1540 -500 1560 -500 {lab=SD}
N 1600 -470 1600 -450 {lab=S5}
N 1600 -420 1640 -420 {lab=VDD}
N 1540 -420 1560 -420 {lab=SD}
N 1600 -390 1600 -370 {lab=S6}
N 1600 -340 1640 -340 {lab=VDD}
N 1540 -340 1560 -340 {lab=SD}
N 1600 -310 1600 -290 {lab=S7}
N 1600 -260 1640 -260 {lab=VDD}
N 1540 -260 1560 -260 {lab=SD}
N 1600 -230 1600 -200 {lab=SU}
N 1600 -200 1600 -180 {lab=SU}
N 1600 -200 1760 -200 {lab=SU}
N 1600 -150 1640 -150 {lab=VSS}
N 1540 -150 1560 -150 {lab=RCT}
N 1600 -120 1600 -60 {lab=VSS}
N 1800 -900 1800 -230 {lab=VDD}
N 1800 -200 1840 -200 {lab=VSS}
N 1800 -170 1800 -130 {lab=SD}
C {iopin.sym} 40 -900 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -60 0 1 {name=p2 lab=VSS}
C {opin.sym} 1080 -640 0 0 {name=p3 lab=IOUT}
C {opin.sym} 180 -640 0 0 {name=p4 lab=PGC}
C {opin.sym} 840 -400 0 0 {name=p5 lab=RCT}
C {iopin.sym} 540 -640 0 0 {name=p6 lab=SD}
C {ipin.sym} 60 -300 0 0 {name=p7 lab=CG}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -820 0 0 {name=MP1
l=tcleval($\{::ctat_p_l\}u)
w=tcleval($\{::ctat_p_w\}u)
ng=1
m=tcleval($\{::ctat_pd_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -820 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -540 0 0 {name=MN1A
l=tcleval($\{::ctat_cs_l\}u)
w=tcleval($\{::ctat_cs_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -540 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -460 0 0 {name=MN1B
l=tcleval($\{::ctat_cs_l\}u)
w=tcleval($\{::ctat_cs_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -460 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -380 0 0 {name=MN1C
l=tcleval($\{::ctat_cs_l\}u)
w=tcleval($\{::ctat_cs_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -380 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -300 0 0 {name=MN1D
l=tcleval($\{::ctat_cs_l\}u)
w=tcleval($\{::ctat_cs_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -500 0 1 {name=l40 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 140 -420 0 1 {name=l41 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 140 -340 0 1 {name=l42 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 180 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -820 0 0 {name=MP2
l=tcleval($\{::ctat_p_l\}u)
w=tcleval($\{::ctat_p_w\}u)
ng=1
m=tcleval($\{::ctat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -820 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 1 {name=MNS
l=tcleval($\{::ctat_s_l\}u)
w=tcleval($\{::ctat_s_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -520 0 1 {name=MC
l=tcleval($\{::ctat_c_l\}u)
w=tcleval($\{::ctat_c_w\}u)
ng=1
m=tcleval($\{::ctat_c_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -580 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -520 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -820 0 0 {name=MP3
l=tcleval($\{::ctat_p_l\}u)
w=tcleval($\{::ctat_p_w\}u)
ng=1
m=tcleval($\{::ctat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -820 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RC
w=tcleval($\{::ctat_r_w\}u)
l="tcleval([expr \{$::ctat_rc_n * $::ctat_r_l\}]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -820 0 0 {name=MP4
l=tcleval($\{::ctat_p_l\}u)
w=tcleval($\{::ctat_p_w\}u)
ng=1
m=tcleval($\{::ctat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -820 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -820 0 0 {name=MPU1
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -820 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -820 0 0 {name=l10 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -740 0 0 {name=MPU2
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -740 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -740 0 0 {name=l12 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -660 0 0 {name=MPU3
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -660 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -660 0 0 {name=l14 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -580 0 0 {name=MPU4
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -580 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -580 0 0 {name=l16 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -500 0 0 {name=MPU5
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -500 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -500 0 0 {name=l18 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -420 0 0 {name=MPU6
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -420 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -420 0 0 {name=l20 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -340 0 0 {name=MPU7
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -340 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -340 0 0 {name=l22 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -260 0 0 {name=MPU8
l=tcleval($\{::ctat_pu_l\}u)
w=tcleval($\{::ctat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -260 0 0 {name=l24 sig_type=std_logic lab=SD}
C {lab_pin.sym} 1600 -780 0 1 {name=l25 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1600 -700 0 1 {name=l26 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1600 -620 0 1 {name=l27 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1600 -540 0 1 {name=l28 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1600 -460 0 1 {name=l29 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1600 -380 0 1 {name=l30 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1600 -300 0 1 {name=l31 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1600 -215 0 1 {name=l32 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -150 0 0 {name=MND
l=tcleval($\{::ctat_s_l\}u)
w=tcleval($\{::ctat_s_w\}u)
ng=1
m=tcleval($\{::ctat_su_det_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -150 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -150 0 0 {name=l34 sig_type=std_logic lab=RCT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -200 0 0 {name=MI
l=tcleval($\{::ctat_su_l\}u)
w=tcleval($\{::ctat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -130 0 1 {name=l36 sig_type=std_logic lab=SD}

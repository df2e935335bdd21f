v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} 60 -1000 0 0 0.4 0.4 {}
T {PMOS mirror} 540 -1000 0 0 0.4 0.4 {}
T {output} 980 -1000 0 0 0.4 0.4 {}
T {start-up} 1200 -1000 0 0 0.4 0.4 {}
T {PTAT pair} 600 -215 0 0 0.4 0.4 {}
T {W, L, m and resistor lengths come from design/iref/sizing.tcl through tcleval().
Source it before netlisting (design/iref/xschemrc does), or the values come out as ?.} 40 0 0 0 0.3 0.3 {}
N 40 -900 140 -900 {lab=VDD}
N 140 -900 340 -900 {lab=VDD}
N 340 -900 580 -900 {lab=VDD}
N 580 -900 800 -900 {lab=VDD}
N 800 -900 1020 -900 {lab=VDD}
N 1020 -900 1260 -900 {lab=VDD}
N 40 -60 340 -60 {lab=VSS}
N 340 -60 580 -60 {lab=VSS}
N 580 -60 800 -60 {lab=VSS}
N 800 -60 1260 -60 {lab=VSS}
N 1260 -60 1460 -60 {lab=VSS}
N 1460 -60 1660 -60 {lab=VSS}
N 140 -840 180 -840 {lab=VDD}
N 80 -840 100 -840 {lab=PG}
N 140 -900 140 -870 {lab=VDD}
N 140 -810 140 -750 {lab=P5}
N 140 -720 180 -720 {lab=VDD}
N 80 -720 100 -720 {lab=VCP}
N 140 -690 140 -640 {lab=VCN}
N 140 -640 140 -510 {lab=VCN}
N 140 -640 180 -640 {lab=VCN}
N 140 -480 180 -480 {lab=VSS}
N 80 -480 100 -480 {lab=VCN}
N 140 -400 180 -400 {lab=VSS}
N 80 -400 100 -400 {lab=VCN}
N 140 -320 180 -320 {lab=VSS}
N 80 -320 100 -320 {lab=VCN}
N 140 -240 180 -240 {lab=VSS}
N 80 -240 100 -240 {lab=VCN}
N 140 -450 140 -430 {lab=N5_1}
N 140 -370 140 -350 {lab=N5_2}
N 140 -290 140 -270 {lab=N5_3}
N 140 -210 140 -180 {lab=RPT}
N 340 -840 380 -840 {lab=VDD}
N 280 -840 300 -840 {lab=VCP}
N 340 -760 380 -760 {lab=VDD}
N 280 -760 300 -760 {lab=VCP}
N 340 -680 380 -680 {lab=VDD}
N 280 -680 300 -680 {lab=VCP}
N 340 -600 380 -600 {lab=VDD}
N 280 -600 300 -600 {lab=VCP}
N 340 -810 340 -790 {lab=P6_1}
N 340 -730 340 -710 {lab=P6_2}
N 340 -650 340 -630 {lab=P6_3}
N 340 -900 340 -870 {lab=VDD}
N 340 -570 340 -560 {lab=VCP}
N 340 -560 340 -550 {lab=VCP}
N 340 -560 380 -560 {lab=VCP}
N 340 -520 380 -520 {lab=VSS}
N 280 -520 300 -520 {lab=VCN}
N 340 -490 340 -470 {lab=X6}
N 340 -440 380 -440 {lab=VSS}
N 280 -440 300 -440 {lab=NG}
N 340 -360 380 -360 {lab=VSS}
N 280 -360 300 -360 {lab=NG}
N 340 -280 380 -280 {lab=VSS}
N 280 -280 300 -280 {lab=NG}
N 340 -200 380 -200 {lab=VSS}
N 280 -200 300 -200 {lab=NG}
N 340 -120 380 -120 {lab=VSS}
N 280 -120 300 -120 {lab=NG}
N 340 -410 340 -390 {lab=N6_1}
N 340 -330 340 -310 {lab=N6_2}
N 340 -250 340 -230 {lab=N6_3}
N 340 -170 340 -150 {lab=N6_4}
N 340 -90 340 -60 {lab=VSS}
N 580 -840 620 -840 {lab=VDD}
N 520 -840 540 -840 {lab=PG}
N 580 -900 580 -870 {lab=VDD}
N 580 -810 580 -750 {lab=P3}
N 580 -720 620 -720 {lab=VDD}
N 520 -720 540 -720 {lab=VCP}
N 580 -690 580 -360 {lab=NG}
N 580 -360 580 -330 {lab=NG}
N 520 -360 580 -360 {lab=NG}
N 520 -360 520 -300 {lab=NG}
N 580 -300 620 -300 {lab=VSS}
N 520 -300 540 -300 {lab=NG}
N 580 -270 580 -60 {lab=VSS}
N 800 -840 840 -840 {lab=VDD}
N 800 -900 800 -870 {lab=VDD}
N 740 -840 760 -840 {lab=PG}
N 740 -840 740 -780 {lab=PG}
N 740 -780 800 -780 {lab=PG}
N 800 -810 800 -780 {lab=PG}
N 800 -780 800 -640 {lab=PG}
N 800 -640 800 -450 {lab=PG}
N 800 -640 840 -640 {lab=PG}
N 800 -420 840 -420 {lab=VSS}
N 740 -420 760 -420 {lab=VCN}
N 800 -390 800 -330 {lab=N2}
N 800 -300 840 -300 {lab=VSS}
N 740 -300 760 -300 {lab=NG}
N 800 -270 800 -230 {lab=RPT}
N 800 -230 800 -200 {lab=RPT}
N 800 -230 840 -230 {lab=RPT}
N 800 -140 800 -60 {lab=VSS}
N 1020 -840 1060 -840 {lab=VDD}
N 960 -840 980 -840 {lab=PG}
N 1020 -900 1020 -870 {lab=VDD}
N 1020 -810 1020 -750 {lab=P7}
N 1020 -720 1060 -720 {lab=VDD}
N 960 -720 980 -720 {lab=VCP}
N 1020 -690 1020 -640 {lab=IOUT}
N 1020 -640 1060 -640 {lab=IOUT}
N 1260 -840 1300 -840 {lab=VDD}
N 1200 -840 1220 -840 {lab=VCN}
N 1260 -760 1300 -760 {lab=VDD}
N 1200 -760 1220 -760 {lab=VCN}
N 1260 -680 1300 -680 {lab=VDD}
N 1200 -680 1220 -680 {lab=VCN}
N 1260 -600 1300 -600 {lab=VDD}
N 1200 -600 1220 -600 {lab=VCN}
N 1260 -520 1300 -520 {lab=VDD}
N 1200 -520 1220 -520 {lab=VCN}
N 1260 -440 1300 -440 {lab=VDD}
N 1200 -440 1220 -440 {lab=VCN}
N 1260 -360 1300 -360 {lab=VDD}
N 1200 -360 1220 -360 {lab=VCN}
N 1260 -280 1300 -280 {lab=VDD}
N 1200 -280 1220 -280 {lab=VCN}
N 1260 -810 1260 -790 {lab=S1}
N 1260 -730 1260 -710 {lab=S2}
N 1260 -650 1260 -630 {lab=S3}
N 1260 -570 1260 -550 {lab=S4}
N 1260 -490 1260 -470 {lab=S5}
N 1260 -410 1260 -390 {lab=S6}
N 1260 -330 1260 -310 {lab=S7}
N 1260 -900 1260 -870 {lab=VDD}
N 1260 -250 1260 -180 {lab=SU}
N 1260 -150 1300 -150 {lab=VSS}
N 1200 -150 1220 -150 {lab=NG}
N 1260 -120 1260 -60 {lab=VSS}
N 1460 -390 1500 -390 {lab=VSS}
N 1400 -390 1420 -390 {lab=SU}
N 1460 -310 1500 -310 {lab=VSS}
N 1400 -310 1420 -310 {lab=SU}
N 1460 -230 1500 -230 {lab=VSS}
N 1400 -230 1420 -230 {lab=SU}
N 1460 -150 1500 -150 {lab=VSS}
N 1400 -150 1420 -150 {lab=SU}
N 1460 -360 1460 -340 {lab=T1_1}
N 1460 -280 1460 -260 {lab=T1_2}
N 1460 -200 1460 -180 {lab=T1_3}
N 1460 -450 1460 -420 {lab=PG}
N 1460 -120 1460 -60 {lab=VSS}
N 1660 -390 1700 -390 {lab=VSS}
N 1600 -390 1620 -390 {lab=SU}
N 1660 -310 1700 -310 {lab=VSS}
N 1600 -310 1620 -310 {lab=SU}
N 1660 -230 1700 -230 {lab=VSS}
N 1600 -230 1620 -230 {lab=SU}
N 1660 -150 1700 -150 {lab=VSS}
N 1600 -150 1620 -150 {lab=SU}
N 1660 -360 1660 -340 {lab=T2_1}
N 1660 -280 1660 -260 {lab=T2_2}
N 1660 -200 1660 -180 {lab=T2_3}
N 1660 -450 1660 -420 {lab=VCP}
N 1660 -120 1660 -60 {lab=VSS}
C {iopin.sym} 40 -900 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -60 0 1 {name=p2 lab=VSS}
C {opin.sym} 180 -640 0 0 {name=p3 lab=VCN}
C {opin.sym} 380 -560 0 0 {name=p4 lab=VCP}
C {opin.sym} 840 -640 0 0 {name=p5 lab=PG}
C {opin.sym} 840 -230 0 0 {name=p6 lab=RPT}
C {opin.sym} 1060 -640 0 0 {name=p7 lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -840 0 0 {name=MP5
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -840 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -840 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 140 -780 0 1 {name=l3 sig_type=std_logic lab=P5}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -720 0 0 {name=MP5C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -720 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -720 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -480 0 0 {name=MN5A
l=tcleval($\{::ptat_b_l\}u)
w=tcleval($\{::ptat_b_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -480 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -480 0 0 {name=l7 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -400 0 0 {name=MN5B
l=tcleval($\{::ptat_b_l\}u)
w=tcleval($\{::ptat_b_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -400 0 0 {name=l9 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -320 0 0 {name=MN5C
l=tcleval($\{::ptat_b_l\}u)
w=tcleval($\{::ptat_b_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -320 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -320 0 0 {name=l11 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -240 0 0 {name=MN5D
l=tcleval($\{::ptat_b_l\}u)
w=tcleval($\{::ptat_b_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -240 0 0 {name=l13 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 140 -440 0 1 {name=l14 sig_type=std_logic lab=N5_1}
C {lab_pin.sym} 140 -360 0 1 {name=l15 sig_type=std_logic lab=N5_2}
C {lab_pin.sym} 140 -280 0 1 {name=l16 sig_type=std_logic lab=N5_3}
C {lab_pin.sym} 140 -180 0 1 {name=l17 sig_type=std_logic lab=RPT}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -840 0 0 {name=MP6A
l=tcleval($\{::ptat_pb_l\}u)
w=tcleval($\{::ptat_pb_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -840 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -840 0 0 {name=l19 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -760 0 0 {name=MP6B
l=tcleval($\{::ptat_pb_l\}u)
w=tcleval($\{::ptat_pb_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -760 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -760 0 0 {name=l21 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -680 0 0 {name=MP6C
l=tcleval($\{::ptat_pb_l\}u)
w=tcleval($\{::ptat_pb_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -680 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -680 0 0 {name=l23 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -600 0 0 {name=MP6D
l=tcleval($\{::ptat_pb_l\}u)
w=tcleval($\{::ptat_pb_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 -800 0 1 {name=l26 sig_type=std_logic lab=P6_1}
C {lab_pin.sym} 340 -720 0 1 {name=l27 sig_type=std_logic lab=P6_2}
C {lab_pin.sym} 340 -640 0 1 {name=l28 sig_type=std_logic lab=P6_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -520 0 0 {name=MN6C
l=tcleval($\{::ptat_nc_l\}u)
w=tcleval($\{::ptat_nc_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -520 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -520 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -440 0 0 {name=MN6A
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -440 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -440 0 0 {name=l32 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -360 0 0 {name=MN6B
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -360 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -360 0 0 {name=l34 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -280 0 0 {name=MN6D
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -280 0 0 {name=l36 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MN6E
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -200 0 0 {name=l38 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -120 0 0 {name=MN6F
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -120 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -120 0 0 {name=l40 sig_type=std_logic lab=NG}
C {lab_pin.sym} 340 -480 0 1 {name=l109 sig_type=std_logic lab=X6}
C {lab_pin.sym} 340 -400 0 1 {name=l110 sig_type=std_logic lab=N6_1}
C {lab_pin.sym} 340 -320 0 1 {name=l111 sig_type=std_logic lab=N6_2}
C {lab_pin.sym} 340 -240 0 1 {name=l112 sig_type=std_logic lab=N6_3}
C {lab_pin.sym} 340 -160 0 1 {name=l113 sig_type=std_logic lab=N6_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -840 0 0 {name=MP3
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -840 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -840 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 -780 0 1 {name=l43 sig_type=std_logic lab=P3}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -720 0 0 {name=MP3C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -720 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -720 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 -520 0 1 {name=l46 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MN1
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -840 0 0 {name=MP4
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -840 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -420 0 0 {name=MN2C
l=tcleval($\{::ptat_nc_l\}u)
w=tcleval($\{::ptat_nc_w\}u)
ng=1
m=tcleval($\{::ptat_nc_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -420 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -420 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 800 -360 0 1 {name=l51 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=MN2
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=tcleval($\{::ptat_k\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -300 0 0 {name=l53 sig_type=std_logic lab=NG}
C {sg13g2_pr/rppd.sym} 800 -170 0 0 {name=RP
w=tcleval($\{::ptat_r_w\}u)
l="tcleval([expr \{$::ptat_rp_n * $::ptat_r_l\}]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -840 0 0 {name=MP7
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -840 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -840 0 0 {name=l55 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -780 0 1 {name=l56 sig_type=std_logic lab=P7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -720 0 0 {name=MP7C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -720 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -720 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -840 0 0 {name=MPS1
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -840 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -840 0 0 {name=l60 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -760 0 0 {name=MPS2
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -760 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -760 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -680 0 0 {name=MPS3
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -680 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -680 0 0 {name=l64 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -600 0 0 {name=MPS4
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -600 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -600 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -520 0 0 {name=MPS5
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -520 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -520 0 0 {name=l68 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=MPS6
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -440 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -440 0 0 {name=l70 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -360 0 0 {name=MPS7
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -360 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -360 0 0 {name=l72 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -280 0 0 {name=MPS8
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -280 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -280 0 0 {name=l74 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 -800 0 1 {name=l75 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1260 -720 0 1 {name=l76 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 -640 0 1 {name=l77 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1260 -560 0 1 {name=l78 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1260 -480 0 1 {name=l79 sig_type=std_logic lab=S5}
C {lab_pin.sym} 1260 -400 0 1 {name=l80 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1260 -320 0 1 {name=l81 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1260 -215 0 1 {name=l82 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -150 0 0 {name=MND
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=tcleval($\{::ptat_su_det_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -150 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -150 0 0 {name=l84 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -390 0 0 {name=MS1A
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -390 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -390 0 0 {name=l86 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -310 0 0 {name=MS1B
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -310 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -310 0 0 {name=l88 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -230 0 0 {name=MS1C
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -230 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -230 0 0 {name=l90 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -150 0 0 {name=MS1D
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -150 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -150 0 0 {name=l92 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1460 -350 0 1 {name=l93 sig_type=std_logic lab=T1_1}
C {lab_pin.sym} 1460 -270 0 1 {name=l94 sig_type=std_logic lab=T1_2}
C {lab_pin.sym} 1460 -190 0 1 {name=l95 sig_type=std_logic lab=T1_3}
C {lab_pin.sym} 1460 -450 0 0 {name=l96 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -390 0 0 {name=MS2A
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -390 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -390 0 0 {name=l98 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -310 0 0 {name=MS2B
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -310 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -310 0 0 {name=l100 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -230 0 0 {name=MS2C
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -230 0 0 {name=l102 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -150 0 0 {name=MS2D
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -150 0 0 {name=l104 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1660 -350 0 1 {name=l105 sig_type=std_logic lab=T2_1}
C {lab_pin.sym} 1660 -270 0 1 {name=l106 sig_type=std_logic lab=T2_2}
C {lab_pin.sym} 1660 -190 0 1 {name=l107 sig_type=std_logic lab=T2_3}
C {lab_pin.sym} 1660 -450 0 0 {name=l108 sig_type=std_logic lab=VCP}

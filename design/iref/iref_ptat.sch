v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode bias} 60 -860 0 0 0.4 0.4 {}
T {PMOS mirror} 540 -860 0 0 0.4 0.4 {}
T {output} 980 -860 0 0 0.4 0.4 {}
T {start-up} 1200 -860 0 0 0.4 0.4 {}
T {PTAT pair} 600 -215 0 0 0.4 0.4 {}
T {W, L, m and resistor lengths come from design/iref/sizing.tcl through tcleval().
Source it before netlisting (design/iref/xschemrc does), or the values come out as ?.} 40 0 0 0 0.3 0.3 {}
N 140 -700 180 -700 {lab=VDD}
N 140 -580 180 -580 {lab=VDD}
N 140 -420 180 -420 {lab=VSS}
N 80 -700 100 -700 {lab=PG}
N 80 -580 100 -580 {lab=VCP}
N 140 -760 140 -730 {lab=VDD}
N 140 -670 140 -610 {lab=P5}
N 80 -420 100 -420 {lab=VCN}
N 80 -480 80 -420 {lab=VCN}
N 80 -480 140 -480 {lab=VCN}
N 140 -550 140 -510 {lab=VCN}
N 140 -510 140 -480 {lab=VCN}
N 140 -480 140 -450 {lab=VCN}
N 140 -510 180 -510 {lab=VCN}
N 140 -390 140 -150 {lab=X5}
N 140 -90 140 -60 {lab=VSS}
N 340 -700 380 -700 {lab=VDD}
N 340 -420 380 -420 {lab=VSS}
N 340 -280 380 -280 {lab=VSS}
N 280 -420 300 -420 {lab=VCN}
N 280 -280 300 -280 {lab=NG}
N 340 -760 340 -730 {lab=VDD}
N 280 -700 300 -700 {lab=VCP}
N 280 -700 280 -640 {lab=VCP}
N 280 -640 340 -640 {lab=VCP}
N 340 -670 340 -640 {lab=VCP}
N 340 -640 340 -560 {lab=VCP}
N 340 -560 340 -450 {lab=VCP}
N 340 -560 380 -560 {lab=VCP}
N 340 -390 340 -310 {lab=X6}
N 340 -250 340 -60 {lab=VSS}
N 580 -700 620 -700 {lab=VDD}
N 580 -580 620 -580 {lab=VDD}
N 580 -280 620 -280 {lab=VSS}
N 520 -700 540 -700 {lab=PG}
N 520 -580 540 -580 {lab=VCP}
N 580 -760 580 -730 {lab=VDD}
N 580 -670 580 -610 {lab=P3}
N 520 -280 540 -280 {lab=NG}
N 520 -340 520 -280 {lab=NG}
N 520 -340 580 -340 {lab=NG}
N 580 -550 580 -340 {lab=NG}
N 580 -340 580 -310 {lab=NG}
N 580 -250 580 -60 {lab=VSS}
N 800 -700 840 -700 {lab=VDD}
N 800 -420 840 -420 {lab=VSS}
N 800 -280 840 -280 {lab=VSS}
N 740 -420 760 -420 {lab=VCN}
N 740 -280 760 -280 {lab=NG}
N 800 -760 800 -730 {lab=VDD}
N 740 -700 760 -700 {lab=PG}
N 740 -700 740 -640 {lab=PG}
N 740 -640 800 -640 {lab=PG}
N 800 -670 800 -640 {lab=PG}
N 800 -640 800 -540 {lab=PG}
N 800 -540 800 -450 {lab=PG}
N 800 -540 840 -540 {lab=PG}
N 800 -390 800 -310 {lab=N2}
N 800 -250 800 -220 {lab=RPT}
N 800 -220 800 -200 {lab=RPT}
N 800 -220 840 -220 {lab=RPT}
N 800 -140 800 -60 {lab=VSS}
N 1020 -700 1060 -700 {lab=VDD}
N 1020 -580 1060 -580 {lab=VDD}
N 960 -700 980 -700 {lab=PG}
N 960 -580 980 -580 {lab=VCP}
N 1020 -760 1020 -730 {lab=VDD}
N 1020 -670 1020 -610 {lab=P7}
N 1020 -550 1020 -500 {lab=IOUT}
N 1020 -500 1060 -500 {lab=IOUT}
N 1260 -700 1300 -700 {lab=VDD}
N 1200 -700 1220 -700 {lab=VCN}
N 1260 -600 1300 -600 {lab=VDD}
N 1200 -600 1220 -600 {lab=VCN}
N 1260 -500 1300 -500 {lab=VDD}
N 1200 -500 1220 -500 {lab=VCN}
N 1260 -400 1300 -400 {lab=VDD}
N 1200 -400 1220 -400 {lab=VCN}
N 1260 -760 1260 -730 {lab=VDD}
N 1260 -670 1260 -630 {lab=S1}
N 1260 -570 1260 -530 {lab=S2}
N 1260 -470 1260 -430 {lab=S3}
N 1260 -280 1300 -280 {lab=VSS}
N 1460 -420 1500 -420 {lab=VSS}
N 1460 -280 1500 -280 {lab=VSS}
N 1660 -420 1700 -420 {lab=VSS}
N 1660 -280 1700 -280 {lab=VSS}
N 1200 -280 1220 -280 {lab=NG}
N 1260 -370 1260 -340 {lab=SU}
N 1260 -340 1260 -310 {lab=SU}
N 1260 -340 1380 -340 {lab=SU}
N 1380 -420 1380 -340 {lab=SU}
N 1380 -420 1420 -420 {lab=SU}
N 1380 -340 1380 -280 {lab=SU}
N 1380 -280 1420 -280 {lab=SU}
N 1600 -420 1620 -420 {lab=SU}
N 1600 -280 1620 -280 {lab=SU}
N 1260 -250 1260 -60 {lab=VSS}
N 1460 -480 1460 -450 {lab=PG}
N 1460 -390 1460 -310 {lab=T1}
N 1460 -250 1460 -60 {lab=VSS}
N 1660 -480 1660 -450 {lab=VCP}
N 1660 -390 1660 -310 {lab=T2}
N 1660 -250 1660 -60 {lab=VSS}
N 1020 -760 1260 -760 {lab=VDD}
N 1460 -60 1660 -60 {lab=VSS}
N 40 -760 140 -760 {lab=VDD}
N 40 -60 140 -60 {lab=VSS}
N 140 -760 340 -760 {lab=VDD}
N 140 -60 340 -60 {lab=VSS}
N 340 -760 580 -760 {lab=VDD}
N 340 -60 580 -60 {lab=VSS}
N 580 -760 800 -760 {lab=VDD}
N 580 -60 800 -60 {lab=VSS}
N 800 -760 1020 -760 {lab=VDD}
N 800 -60 1260 -60 {lab=VSS}
N 1260 -60 1460 -60 {lab=VSS}
C {iopin.sym} 40 -760 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -60 0 1 {name=p2 lab=VSS}
C {opin.sym} 1060 -500 0 0 {name=p3 lab=IOUT}
C {opin.sym} 840 -540 0 0 {name=p4 lab=PG}
C {opin.sym} 380 -560 0 0 {name=p5 lab=VCP}
C {opin.sym} 180 -510 0 0 {name=p6 lab=VCN}
C {opin.sym} 840 -220 0 0 {name=p7 lab=RPT}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -700 0 0 {name=MP5
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -700 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -580 0 0 {name=MP5C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -580 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -420 0 0 {name=MN5
l=tcleval($\{::ptat_nc_l\}u)
w=tcleval($\{::ptat_nc_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -420 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 140 -120 0 0 {name=RX
w=tcleval($\{::ptat_r_w\}u)
l="tcleval([expr \{$::ptat_rx_n * $::ptat_rx_l\}]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 -700 0 0 {name=l4 sig_type=std_logic lab=PG}
C {lab_pin.sym} 80 -580 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 140 -640 0 1 {name=l6 sig_type=std_logic lab=P5}
C {lab_pin.sym} 140 -360 0 1 {name=l7 sig_type=std_logic lab=X5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -700 0 0 {name=MP6
l=tcleval($\{::ptat_pb_l\}u)
w=tcleval($\{::ptat_pb_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 0 {name=MN6
l=tcleval($\{::ptat_nc_l\}u)
w=tcleval($\{::ptat_nc_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -420 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -280 0 0 {name=MN6B
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -280 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -420 0 0 {name=l11 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 280 -280 0 0 {name=l12 sig_type=std_logic lab=NG}
C {lab_pin.sym} 340 -350 0 1 {name=l13 sig_type=std_logic lab=X6}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -700 0 0 {name=MP3
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -700 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -580 0 0 {name=MP3C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -580 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -280 0 0 {name=MN1
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -700 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 -580 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 -640 0 1 {name=l19 sig_type=std_logic lab=P3}
C {lab_pin.sym} 580 -460 0 1 {name=l20 sig_type=std_logic lab=NG}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -700 0 0 {name=MP4
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -700 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -420 0 0 {name=MN2C
l=tcleval($\{::ptat_nc_l\}u)
w=tcleval($\{::ptat_nc_w\}u)
ng=1
m=tcleval($\{::ptat_nc_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -420 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -280 0 0 {name=MN2
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=tcleval($\{::ptat_k\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 -170 0 0 {name=RP
w=tcleval($\{::ptat_r_w\}u)
l="tcleval([expr \{$::ptat_rp_n * $::ptat_rp_l\}]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 740 -420 0 0 {name=l24 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 740 -280 0 0 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 800 -350 0 1 {name=l26 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MP7
l=tcleval($\{::ptat_p_l\}u)
w=tcleval($\{::ptat_p_w\}u)
ng=1
m=tcleval($\{::ptat_p_m\})
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -700 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -580 0 0 {name=MP7C
l=tcleval($\{::ptat_pc_l\}u)
w=tcleval($\{::ptat_pc_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -580 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -700 0 0 {name=l29 sig_type=std_logic lab=PG}
C {lab_pin.sym} 960 -580 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 -640 0 1 {name=l31 sig_type=std_logic lab=P7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -700 0 0 {name=MPS1
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -700 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -700 0 0 {name=l33 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -600 0 0 {name=MPS2
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -600 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -600 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -500 0 0 {name=MPS3
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -500 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -400 0 0 {name=MPS4
l=tcleval($\{::ptat_pu_l\}u)
w=tcleval($\{::ptat_pu_w\}u)
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -400 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -400 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1260 -650 0 1 {name=l40 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1260 -550 0 1 {name=l41 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1260 -450 0 1 {name=l42 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -280 0 0 {name=MND
l=tcleval($\{::ptat_n_l\}u)
w=tcleval($\{::ptat_n_w\}u)
ng=1
m=tcleval($\{::ptat_su_det_m\})
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -280 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -420 0 0 {name=MS1
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -420 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -280 0 0 {name=MS1B
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -280 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -420 0 0 {name=MS2
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -420 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -280 0 0 {name=MS2B
l=tcleval($\{::ptat_su_l\}u)
w=tcleval($\{::ptat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -280 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -280 0 0 {name=l48 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1260 -340 0 1 {name=l49 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1600 -420 0 0 {name=l50 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1600 -280 0 0 {name=l51 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1460 -480 0 0 {name=l52 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 -340 0 1 {name=l53 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1660 -480 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1660 -340 0 1 {name=l55 sig_type=std_logic lab=T2}

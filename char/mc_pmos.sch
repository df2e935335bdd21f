v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ten sg13_lv_pmos devices of one geometry for mismatch, drain at the far rail} 0 -760 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=M1
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -430 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 440 -370 3 0 {name=l7 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 500 -240 0 0 {name=Vid1 savecurrent=false}
C {devices/lab_pin.sym} 500 -270 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -210 3 0 {name=l10 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -400 0 0 {name=M2
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -430 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l12 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 600 -370 3 0 {name=l13 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 -400 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 660 -240 0 0 {name=Vid2 savecurrent=false}
C {devices/lab_pin.sym} 660 -270 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -210 3 0 {name=l16 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -400 0 0 {name=M3
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -430 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 760 -370 3 0 {name=l19 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 760 -400 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 820 -240 0 0 {name=Vid3 savecurrent=false}
C {devices/lab_pin.sym} 820 -270 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -210 3 0 {name=l22 sig_type=std_logic lab=D3}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M4
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l24 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 920 -370 3 0 {name=l25 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 920 -400 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 980 -240 0 0 {name=Vid4 savecurrent=false}
C {devices/lab_pin.sym} 980 -270 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -210 3 0 {name=l28 sig_type=std_logic lab=D4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -400 0 0 {name=M5
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -430 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l30 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1080 -370 3 0 {name=l31 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1080 -400 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1140 -240 0 0 {name=Vid5 savecurrent=false}
C {devices/lab_pin.sym} 1140 -270 1 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -210 3 0 {name=l34 sig_type=std_logic lab=D5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -400 0 0 {name=M6
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -430 1 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -400 0 0 {name=l36 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1240 -370 3 0 {name=l37 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1240 -400 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1300 -240 0 0 {name=Vid6 savecurrent=false}
C {devices/lab_pin.sym} 1300 -270 1 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -210 3 0 {name=l40 sig_type=std_logic lab=D6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -400 0 0 {name=M7
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -430 1 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l42 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1400 -370 3 0 {name=l43 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1400 -400 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1460 -240 0 0 {name=Vid7 savecurrent=false}
C {devices/lab_pin.sym} 1460 -270 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -210 3 0 {name=l46 sig_type=std_logic lab=D7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -400 0 0 {name=M8
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -430 1 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l48 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1560 -370 3 0 {name=l49 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1560 -400 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1620 -240 0 0 {name=Vid8 savecurrent=false}
C {devices/lab_pin.sym} 1620 -270 1 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -210 3 0 {name=l52 sig_type=std_logic lab=D8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M9
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -430 1 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l54 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1720 -370 3 0 {name=l55 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1780 -240 0 0 {name=Vid9 savecurrent=false}
C {devices/lab_pin.sym} 1780 -270 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -210 3 0 {name=l58 sig_type=std_logic lab=D9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -400 0 0 {name=M10
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -430 1 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 -400 0 0 {name=l60 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1880 -370 3 0 {name=l61 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 1880 -400 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1940 -240 0 0 {name=Vid10 savecurrent=false}
C {devices/lab_pin.sym} 1940 -270 1 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -210 3 0 {name=l64 sig_type=std_logic lab=D10}
C {devices/vsource.sym} 240 -400 0 0 {name=Vsg value=0}
C {devices/lab_pin.sym} 240 -430 1 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -370 3 0 {name=l66 sig_type=std_logic lab=G}
C {devices/code_shown.sym} 2100 -720 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
foreach k $points
  option temp=$temps[$k]
  dc vsg 0 $sweep_stop $sweep_step
  let vg = v(g)
  let id1 = i(vid1)
  let id2 = i(vid2)
  let id3 = i(vid3)
  let id4 = i(vid4)
  let id5 = i(vid5)
  let id6 = i(vid6)
  let id7 = i(vid7)
  let id8 = i(vid8)
  let id9 = i(vid9)
  let id10 = i(vid10)
  wrdata out_\{$k\}.txt vg id1 id2 id3 id4 id5 id6 id7 id8 id9 id10
end
.endc"}
T {Each device samples its own mismatch, from the seed that the driver sets before it sources this deck.} 40 -120 0 0 0.3 0.3 {}

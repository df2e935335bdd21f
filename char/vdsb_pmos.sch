v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three sg13_lv_pmos devices of one geometry with the source V_SB off the bulk, drain swept, gates found for 0.1, 3 and 30 I_S at V_DS = VDD} 0 -760 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 0 {name=M1
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -430 1 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l6 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 560 -370 3 0 {name=l7 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 560 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 680 -260 0 0 {name=Vid1 savecurrent=false}
C {devices/lab_pin.sym} 680 -290 1 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 680 -230 3 0 {name=l10 sig_type=std_logic lab=D1}
C {devices/vsource.sym} 440 -500 0 0 {name=Vsg1 value=0}
C {devices/lab_pin.sym} 440 -530 1 0 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 440 -470 3 0 {name=l12 sig_type=std_logic lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=M2
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -430 1 0 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l14 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 800 -370 3 0 {name=l15 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 800 -400 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 920 -260 0 0 {name=Vid2 savecurrent=false}
C {devices/lab_pin.sym} 920 -290 1 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 920 -230 3 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/vsource.sym} 680 -500 0 0 {name=Vsg2 value=0}
C {devices/lab_pin.sym} 680 -530 1 0 {name=l19 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 680 -470 3 0 {name=l20 sig_type=std_logic lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=M3
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -430 1 0 {name=l21 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l22 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1040 -370 3 0 {name=l23 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1040 -400 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 1160 -260 0 0 {name=Vid3 savecurrent=false}
C {devices/lab_pin.sym} 1160 -290 1 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1160 -230 3 0 {name=l26 sig_type=std_logic lab=D3}
C {devices/vsource.sym} 920 -500 0 0 {name=Vsg3 value=0}
C {devices/lab_pin.sym} 920 -530 1 0 {name=l27 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 920 -470 3 0 {name=l28 sig_type=std_logic lab=G3}
C {devices/vsource.sym} 300 -260 0 0 {name=Vsd value=0}
C {devices/lab_pin.sym} 300 -290 1 0 {name=l29 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 300 -230 3 0 {name=l30 sig_type=std_logic lab=D}
C {devices/vsource.sym} 180 -300 0 0 {name=Vsb value=\{vsb\}}
C {devices/lab_pin.sym} 180 -330 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -270 3 0 {name=l32 sig_type=std_logic lab=S}
C {devices/code_shown.sym} 1400 -720 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save all @n.xm1.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[ids] @n.xm3.nsg13_lv_pmos[ids]
foreach k $points
  option temp=$temps[$k]
  alter vsd dc = $drain_ref
  dc vsg1 $gate_start $gate_stop $gate_step
  meas dc g1 when i(vid1)=$target1[$k]
  alter vsg1 dc = $&g1
  dc vsg2 $gate_start $gate_stop $gate_step
  meas dc g2 when i(vid2)=$target2[$k]
  alter vsg2 dc = $&g2
  dc vsg3 $gate_start $gate_stop $gate_step
  meas dc g3 when i(vid3)=$target3[$k]
  alter vsg3 dc = $&g3
  dc vsd 0 $sweep_stop $sweep_step
  let vg1 = v(g1)
  let vd1 = v(d1)
  let vs1 = v(s)
  let vb1 = v(vdd)
  let id1 = i(vid1)
  let ich1 = -@n.xm1.nsg13_lv_pmos[ids]
  let vg2 = v(g2)
  let vd2 = v(d2)
  let vs2 = v(s)
  let vb2 = v(vdd)
  let id2 = i(vid2)
  let ich2 = -@n.xm2.nsg13_lv_pmos[ids]
  let vg3 = v(g3)
  let vd3 = v(d3)
  let vs3 = v(s)
  let vb3 = v(vdd)
  let id3 = i(vid3)
  let ich3 = -@n.xm3.nsg13_lv_pmos[ids]
  wrdata out_\{$k\}.txt vg1 vd1 vs1 vb1 id1 ich1 vg2 vd2 vs2 vb2 id2 ich2 vg3 vd3 vs3 vb3 id3 ich3
end
.endc"}
T {The driver sets vsb and target1 to target3, the drain currents at V_DS = VDD per temperature from I_S of the gm/ID tables. Each gate is found by a sweep at V_DS = VDD and set before the next sweep, because a measure lives in the plot of its own sweep.} 40 -120 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {held-out sg13_lv_pmos devices: a diode, drain at V_S + VDD/2, drain at V_S + VDD, source V_SB off the bulk} 0 -760 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M1
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 1 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 -370 3 0 {name=l7 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=M2
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -430 1 0 {name=l9 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 660 -370 3 0 {name=l11 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 660 -400 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=M3
l=\{l_dut\}
w=\{w_dut\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -430 1 0 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 900 -370 3 0 {name=l15 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 900 -400 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 520 -240 0 0 {name=Vid1 savecurrent=false}
C {devices/lab_pin.sym} 520 -270 1 0 {name=l17 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 520 -210 3 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/ammeter.sym} 760 -240 0 0 {name=Vid2 savecurrent=false}
C {devices/lab_pin.sym} 760 -270 1 0 {name=l19 sig_type=std_logic lab=DH}
C {devices/lab_pin.sym} 760 -210 3 0 {name=l20 sig_type=std_logic lab=D2}
C {devices/ammeter.sym} 1000 -240 0 0 {name=Vid3 savecurrent=false}
C {devices/lab_pin.sym} 1000 -270 1 0 {name=l21 sig_type=std_logic lab=DF}
C {devices/lab_pin.sym} 1000 -210 3 0 {name=l22 sig_type=std_logic lab=D3}
C {devices/vsource.sym} 760 -100 0 0 {name=Vhalf value=\{vdd/2\}}
C {devices/lab_pin.sym} 760 -130 1 0 {name=l23 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 760 -70 3 0 {name=l24 sig_type=std_logic lab=DH}
C {devices/vsource.sym} 1000 -100 0 0 {name=Vfull value=\{vdd\}}
C {devices/lab_pin.sym} 1000 -130 1 0 {name=l25 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1000 -70 3 0 {name=l26 sig_type=std_logic lab=DF}
C {devices/vsource.sym} 240 -400 0 0 {name=Vsg value=0}
C {devices/lab_pin.sym} 240 -430 1 0 {name=l27 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 240 -370 3 0 {name=l28 sig_type=std_logic lab=G}
C {devices/vsource.sym} 240 -600 0 0 {name=Vsb value=0}
C {devices/lab_pin.sym} 240 -630 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -570 3 0 {name=l30 sig_type=std_logic lab=S}
C {devices/code_shown.sym} 1200 -720 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save all @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[gm] @n.xm2.nsg13_lv_pmos[ids] @n.xm3.nsg13_lv_pmos[gm] @n.xm3.nsg13_lv_pmos[ids]
foreach k $points
  option temp=$temps[$k]
  foreach j $biases
    alter vsb dc = $vsb[$j]
    dc vsg $sweep_start $sweep_stop $sweep_step
    let vg1 = v(g)
    let vd1 = v(d1)
    let vs1 = v(s)
    let vb1 = v(vdd)
    let id1 = i(vid1)
    let gm1 = abs(@n.xm1.nsg13_lv_pmos[gm])
    let ich1 = -@n.xm1.nsg13_lv_pmos[ids]
    let vg2 = v(g)
    let vd2 = v(d2)
    let vs2 = v(s)
    let vb2 = v(vdd)
    let id2 = i(vid2)
    let gm2 = abs(@n.xm2.nsg13_lv_pmos[gm])
    let ich2 = -@n.xm2.nsg13_lv_pmos[ids]
    let vg3 = v(g)
    let vd3 = v(d3)
    let vs3 = v(s)
    let vb3 = v(vdd)
    let id3 = i(vid3)
    let gm3 = abs(@n.xm3.nsg13_lv_pmos[gm])
    let ich3 = -@n.xm3.nsg13_lv_pmos[ids]
    wrdata out_\{$k\}_\{$j\}.txt vg1 vd1 vs1 vb1 id1 gm1 ich1 vg2 vd2 vs2 vb2 id2 gm2 ich2 vg3 vd3 vs3 vb3 id3 gm3 ich3
  end
end
.endc"}
T {The driver sets temps and vsb. M1 is the diode, M2 and M3 have their drains VDD/2 and VDD from the source.} 40 -40 0 0 0.3 0.3 {}

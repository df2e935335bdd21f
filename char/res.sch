v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd and rhigh, each with its own source across it, body at 0, temperature swept} 0 -760 0 0 0.5 0.5 {}
C {devices/vsource.sym} 60 -600 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 60 -630 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 60 -570 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 180 -600 0 0 {name=Vss value=0}
C {devices/lab_pin.sym} 180 -630 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 180 -570 0 0 {name=l4 lab=0}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1
w=\{w_dut\}
l=\{l_dut\}
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -430 1 0 {name=l5 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 400 -370 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/ammeter.sym} 400 -560 0 0 {name=Vir1 savecurrent=false}
C {devices/lab_pin.sym} 400 -590 1 0 {name=l7 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 400 -530 3 0 {name=l8 sig_type=std_logic lab=P1}
C {devices/vsource.sym} 280 -560 0 0 {name=Vr1 value=\{vres\}}
C {devices/lab_pin.sym} 280 -590 1 0 {name=l9 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 280 -530 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 700 -400 0 0 {name=R2
w=\{w_dut\}
l=\{l_dut\}
model=rhigh
body=0
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -430 1 0 {name=l11 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 700 -370 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/ammeter.sym} 700 -560 0 0 {name=Vir2 savecurrent=false}
C {devices/lab_pin.sym} 700 -590 1 0 {name=l13 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 700 -530 3 0 {name=l14 sig_type=std_logic lab=P2}
C {devices/vsource.sym} 580 -560 0 0 {name=Vr2 value=\{vres\}}
C {devices/lab_pin.sym} 580 -590 1 0 {name=l15 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 580 -530 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/code_shown.sym} 900 -720 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
dc temp $temp_start $temp_stop $temp_step
let v1 = v(p1) - v(vss)
let ir1 = i(vir1)
let v2 = v(p2) - v(vss)
let ir2 = i(vir2)
wrdata out_1.txt v1 ir1 v2 ir2
.endc"}
T {w_dut, l_dut, vres and the resistor library come from run.spice.} 40 -120 0 0 0.3 0.3 {}

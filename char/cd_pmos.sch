v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-drain sg13_lv_pmos fed with 3 I_S at its source, drain at the far rail, bulk at its own rail} 0 -760 0 0 0.5 0.5 {}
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
C {devices/lab_pin.sym} 420 -370 3 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/ammeter.sym} 560 -260 0 0 {name=Vid savecurrent=false}
C {devices/lab_pin.sym} 560 -290 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -230 3 0 {name=l10 sig_type=std_logic lab=D}
C {devices/vsource.sym} 240 -400 0 0 {name=Vsg value=0}
C {devices/lab_pin.sym} 240 -430 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -370 3 0 {name=l12 sig_type=std_logic lab=G}
C {devices/isource.sym} 560 -560 0 0 {name=Is value=0}
C {devices/lab_pin.sym} 560 -590 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -530 3 0 {name=l14 sig_type=std_logic lab=S}
C {devices/code_shown.sym} 700 -720 0 0 {name=NGSPICE only_toplevel=true
value="
.include run.spice
.nodeset v(s)=1.5
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
foreach k $points
  option temp=$temps[$k]
  alter is dc = $isource[$k]
  dc vsg 0 $sweep_stop $sweep_step
  let vg = v(g)
  let vd = v(d)
  let vs = v(s)
  let vb = v(vdd)
  let id = i(vid)
  wrdata out_\{$k\}.txt vg vd vs vb id
end
.endc"}
T {The driver sets isource, 3 I_S from the gm/ID tables, one value per temperature.
The gate is swept against the bulk rail, so V_S traces V_P(V_G).} 40 -120 0 0 0.3 0.3 {}

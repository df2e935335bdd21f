v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctat start-up current in the running state, read from a replica of MI} 160 -620 0 0 0.5 0.5 {}
T {replica of MI} 300 -120 0 0 0.4 0.4 {}
T {After the first op the control block sets Vgate, Vdrain and Vsource to V(SU), V(VDD) and V(SD)
of the running cell, and the replica carries the channel current of MI at the second op.
The replica shares only ground with the cell, whose point must not move between the runs.} 300 220 0 0 0.3 0.3 {}
T {CG joins SD} 640 -240 0 0 0.3 0.3 {}
N 480 -440 480 -400 {lab=VDD}
N 480 -200 480 -170 {lab=0}
N 580 -340 640 -340 {lab=IOUT}
N 580 -320 640 -320 {lab=PGC}
N 580 -300 640 -300 {lab=RCT}
N 580 -280 620 -280 {lab=SD}
N 620 -280 640 -280 {lab=SD}
N 580 -260 620 -260 {lab=SD}
N 620 -280 620 -260 {lab=SD}
N 160 -370 160 -330 {lab=VDD}
N 160 -270 160 -240 {lab=0}
N 1040 -370 1040 -330 {lab=HALF}
N 1040 -270 1040 -240 {lab=0}
N 960 -320 1000 -320 {lab=VDD}
N 960 -280 1000 -280 {lab=0}
N 820 -370 820 -330 {lab=IOUT}
N 820 -270 820 -230 {lab=HALF}
N 300 0 460 0 {lab=REPLICA_GATE}
N 300 60 300 90 {lab=0}
N 500 0 620 0 {lab=0}
N 620 0 620 30 {lab=0}
N 500 -30 500 -60 {lab=REPLICA_DRAIN}
N 500 -60 720 -60 {lab=REPLICA_DRAIN}
N 720 0 720 30 {lab=0}
N 500 30 500 100 {lab=REPLICA_SOURCE}
N 500 100 840 100 {lab=REPLICA_SOURCE}
N 840 160 840 190 {lab=0}
C {design/iref/iref_ctat.sym} 480 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 480 -440 1 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 480 -170 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 640 -340 2 0 {name=p2 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 640 -320 2 0 {name=p3 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 640 -300 2 0 {name=p4 sig_type=std_logic lab=RCT}
C {devices/lab_pin.sym} 640 -280 2 0 {name=p5 sig_type=std_logic lab=SD}
C {devices/vsource.sym} 160 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -370 1 0 {name=p6 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 160 -240 0 0 {name=l2 lab=0}
C {devices/vcvs.sym} 1040 -300 0 0 {name=Eout value=0.5}
C {devices/lab_pin.sym} 1040 -370 1 0 {name=p7 sig_type=std_logic lab=HALF}
C {devices/gnd.sym} 1040 -240 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 960 -320 0 0 {name=p8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -280 0 0 {name=p9 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 820 -300 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 820 -370 1 0 {name=p10 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 820 -230 3 0 {name=p11 sig_type=std_logic lab=HALF}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MREPLICA
l=tcleval($\{::ctat_su_l\}u)
w=tcleval($\{::ctat_su_w\}u)
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 620 30 0 0 {name=l7 lab=0}
C {devices/vsource.sym} 300 30 0 0 {name=Vgate value=0 savecurrent=false}
C {devices/gnd.sym} 300 90 0 0 {name=l4 lab=0}
C {devices/lab_wire.sym} 400 0 0 0 {name=p13 sig_type=std_logic lab=REPLICA_GATE}
C {devices/vsource.sym} 720 -30 0 0 {name=Vdrain value=0 savecurrent=false}
C {devices/gnd.sym} 720 30 0 0 {name=l5 lab=0}
C {devices/lab_wire.sym} 660 -60 0 0 {name=p14 sig_type=std_logic lab=REPLICA_DRAIN}
C {devices/vsource.sym} 840 130 0 0 {name=Vsource value=0 savecurrent=false}
C {devices/gnd.sym} 840 190 0 0 {name=l6 lab=0}
C {devices/lab_wire.sym} 780 100 0 0 {name=p15 sig_type=std_logic lab=REPLICA_SOURCE}
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.nodeset v(RCT)=0.3 v(SD)=0.4
.control
save all @n.xmreplica.nsg13_lv_nmos[ids]
op
let sd_first = v(SD)
let su_first = v(xdut.su)
set running = $curplot

* replica on the running cell
alter Vgate dc = v(xdut.su)
alter Vdrain dc = v(VDD)
alter Vsource dc = v(SD)
op

* The replica holds the voltages of the first run. A cell that has moved
* by more than 10 uV at the second voids the figures.
let shift_uv = abs(v(SD) - \{$running\}.sd_first) * 1e6
let su_shift_uv = abs(v(xdut.su) - \{$running\}.su_first) * 1e6
if su_shift_uv > shift_uv
  let shift_uv = su_shift_uv
end
echo \\"shift_uv = $&shift_uv\\"
if shift_uv > 10
  echo \\"Error: the cell moved by $&shift_uv uV between the two op runs\\"
else
  let startup = @n.xmreplica.nsg13_lv_nmos[ids]
  let startup_na = startup * 1e9
  let startup_pct = startup / i(Vout) * 100
  echo \\"startup_na = $&startup_na\\"
  echo \\"startup_pct = $&startup_pct\\"
end
.endc
"}

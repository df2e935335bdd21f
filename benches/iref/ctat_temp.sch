v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctat temperature sweep} 0 -620 0 0 0.5 0.5 {}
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
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.nodeset v(RCT)=0.3 v(SD)=0.4
.control
dc temp -40 125 5
let iout = i(Vout)
let imin = vecmin(iout)
let imax = vecmax(iout)
meas dc i27 find iout at=27
meas dc icold find iout at=-40
meas dc ihot find iout at=125
let box = (imax - imin) / i27 / 165 * 1e6
let slope = (ihot - icold) / i27 / 165 * 1e6
let step = iout[1, length(iout) - 1] - iout[0, length(iout) - 2]
let falling = vecmax(step) lt 0
let icold_na = icold * 1e9
let ihot_na = ihot * 1e9
echo \\"drift_ppm_per_c = $&box\\"
echo \\"tc_ppm_per_c = $&slope\\"
echo \\"falling = $&falling\\"
echo \\"i_cold_na = $&icold_na\\"
echo \\"i_hot_na = $&ihot_na\\"
.endc
"}

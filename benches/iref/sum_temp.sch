v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ptat and iref_ctat summed over temperature} 0 -620 0 0 0.5 0.5 {}
T {CG joins SD} 640 160 0 0 0.3 0.3 {}
T {sum_a and sum_b come from design/iref/sizing.tcl through tcleval().} 0 300 0 0 0.3 0.3 {}
T {Run by bin/ketsi bench sum_temp, which puts the .nodeset cards of the corner
from build/sizing/nodeset/CORNER.spice ahead of this deck.} 0 440 0 0 0.3 0.3 {}
N 480 -440 480 -400 {lab=VDD}
N 480 -200 480 -170 {lab=0}
N 580 -340 640 -340 {lab=IOUT_P}
N 580 -320 640 -320 {lab=PG}
N 580 -300 640 -300 {lab=VCP}
N 580 -280 640 -280 {lab=VCN}
N 580 -260 640 -260 {lab=RPT}
N 480 -40 480 0 {lab=VDD}
N 480 200 480 230 {lab=0}
N 580 60 640 60 {lab=IOUT_C}
N 580 80 640 80 {lab=PGC}
N 580 100 640 100 {lab=RCT}
N 580 120 620 120 {lab=SD}
N 620 120 640 120 {lab=SD}
N 580 140 620 140 {lab=SD}
N 620 120 620 140 {lab=SD}
N 160 -370 160 -330 {lab=VDD}
N 160 -270 160 -240 {lab=0}
N 1040 -370 1040 -330 {lab=HALF}
N 1040 -270 1040 -240 {lab=0}
N 960 -320 1000 -320 {lab=VDD}
N 960 -280 1000 -280 {lab=0}
N 820 -370 820 -330 {lab=IOUT_P}
N 820 -270 820 -230 {lab=HALF}
N 900 -370 900 -330 {lab=IOUT_C}
N 900 -270 900 -230 {lab=HALF}
C {design/iref/iref_ptat.sym} 480 -300 0 0 {name=xptat}
C {devices/lab_pin.sym} 480 -440 1 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 480 -170 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 640 -340 2 0 {name=p2 sig_type=std_logic lab=IOUT_P}
C {devices/lab_pin.sym} 640 -320 2 0 {name=p3 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 640 -300 2 0 {name=p4 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 640 -280 2 0 {name=p5 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 640 -260 2 0 {name=p6 sig_type=std_logic lab=RPT}
C {design/iref/iref_ctat.sym} 480 100 0 0 {name=xctat}
C {devices/lab_pin.sym} 480 -40 1 0 {name=p7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 480 230 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 640 60 2 0 {name=p8 sig_type=std_logic lab=IOUT_C}
C {devices/lab_pin.sym} 640 80 2 0 {name=p9 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 640 100 2 0 {name=p10 sig_type=std_logic lab=RCT}
C {devices/lab_pin.sym} 640 120 2 0 {name=p11 sig_type=std_logic lab=SD}
C {devices/vsource.sym} 160 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -370 1 0 {name=p12 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 160 -240 0 0 {name=l3 lab=0}
C {devices/vcvs.sym} 1040 -300 0 0 {name=Eout value=0.5}
C {devices/lab_pin.sym} 1040 -370 1 0 {name=p13 sig_type=std_logic lab=HALF}
C {devices/gnd.sym} 1040 -240 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 960 -320 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -280 0 0 {name=p15 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 820 -300 0 0 {name=Vpout savecurrent=false}
C {devices/lab_pin.sym} 820 -370 1 0 {name=p16 sig_type=std_logic lab=IOUT_P}
C {devices/lab_pin.sym} 820 -230 3 0 {name=p17 sig_type=std_logic lab=HALF}
C {devices/ammeter.sym} 900 -300 0 0 {name=Vcout savecurrent=false}
C {devices/lab_pin.sym} 900 -370 1 0 {name=p18 sig_type=std_logic lab=IOUT_C}
C {devices/lab_pin.sym} 900 -230 3 0 {name=p19 sig_type=std_logic lab=HALF}
C {devices/param.sym} 0 360 0 0 {name=s1 value="tcleval(sum_a=$::sum_a sum_b=$::sum_b)"}
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.csparam sum_a=\{sum_a\}
.csparam sum_b=\{sum_b\}
.control
save all @n.xptat.xmp4.nsg13_lv_pmos[ids] @n.xctat.xmp3.nsg13_lv_pmos[ids] @n.xctat.xmns.nsg13_lv_nmos[gm]
dc temp -40 125 5

* the loop currents that ketsi sums: MP4 of iref_ptat (diode of the mirror) and MP3 of
* iref_ctat, which feeds R_C alone; the output copies into VDD/2 follow for comparison
let ip = abs(@n.xptat.xmp4.nsg13_lv_pmos[ids])
let ic = abs(@n.xctat.xmp3.nsg13_lv_pmos[ids])
let isum = sum_a * ip + sum_b * ic
let idoubled = sum_a * ip + 2 * sum_b * ic
let iout = sum_a * i(Vpout) + sum_b * i(Vcout)

* the swept table, one row a step, for the checks and the ratio solve
let iout_p = i(Vpout)
let iout_c = i(Vcout)
let v_rct = v(RCT)
let v_rpt = v(RPT)
let gm_mns = @n.xctat.xmns.nsg13_lv_nmos[gm]
set wr_singlescale
set wr_vecnames
wrdata sum_temp_table.txt ip ic iout_p iout_c v_rct v_rpt gm_mns

meas dc i27 find isum at=27
meas dc d27 find idoubled at=27
meas dc o27 find iout at=27
meas dc p27 find ip at=27
meas dc c27 find ic at=27
let box = (vecmax(isum) - vecmin(isum)) / i27 / 165 * 1e6
let doubled = (vecmax(idoubled) - vecmin(idoubled)) / d27 / 165 * 1e6
let outputs = (vecmax(iout) - vecmin(iout)) / o27 / 165 * 1e6
let isum_na = i27 * 1e9
let ip_na = p27 * 1e9
let ic_na = c27 * 1e9
let a = sum_a
let b = sum_b
echo \\"drift_ppm_per_c = $&box\\"
echo \\"drift_doubled_ppm_per_c = $&doubled\\"
echo \\"drift_out_ppm_per_c = $&outputs\\"
echo \\"i_sum_27_na = $&isum_na\\"
echo \\"i_p_27_na = $&ip_na\\"
echo \\"i_c_27_na = $&ic_na\\"
echo \\"sum_a = $&a\\"
echo \\"sum_b = $&b\\"
.endc
"}

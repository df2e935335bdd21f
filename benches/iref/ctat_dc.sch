v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctat operating point} 0 -620 0 0 0.5 0.5 {}
T {TEMP reads the simulation temperature in volts} -40 -160 0 0 0.3 0.3 {}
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
N 20 -370 20 -330 {lab=TEMP}
N 20 -270 20 -240 {lab=0}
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
C {devices/bsource.sym} 20 -300 0 0 {name=Btemp VAR=V FUNC=temper}
C {devices/lab_pin.sym} 20 -370 1 0 {name=p12 sig_type=std_logic lab=TEMP}
C {devices/gnd.sym} 20 -240 0 0 {name=l4 lab=0}
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.nodeset v(RCT)=0.3 v(SD)=0.4
.control
op
let iout_na = i(Vout) * 1e9
let core_na = (-i(Vdd) - i(Vout)) * 1e9
let phit = 8.617333e-5 * (v(TEMP) + 273.15)

* running window of the R_C node
let floor = 0.05
let ceiling = 0.7
let rct_window = (v(RCT) ge floor) * (v(RCT) le ceiling)

* drain-source headroom of each saturated device above 4 phi_t
let need = 4 * phit
let m_mp1 = v(VDD) - v(PGC) - need
let m_mn1 = v(PGC) - need
let m_mp2 = v(VDD) - v(SD) - need
let m_mns = v(SD) - need
let m_mp3 = v(VDD) - v(RCT) - need
let m_mp4 = v(VDD) - v(IOUT) - need
let margins = vector(6)
let margins[0] = m_mp1
let margins[1] = m_mn1
let margins[2] = m_mp2
let margins[3] = m_mns
let margins[4] = m_mp3
let margins[5] = m_mp4
let margin_min_mv = vecmin(margins) * 1e3
let m_mp1_mv = m_mp1 * 1e3
let m_mn1_mv = m_mn1 * 1e3
let m_mp2_mv = m_mp2 * 1e3
let m_mns_mv = m_mns * 1e3
let m_mp3_mv = m_mp3 * 1e3
let m_mp4_mv = m_mp4 * 1e3

* node voltages
let rct_mv = v(RCT) * 1e3
let sd_mv = v(SD) * 1e3
let pgc_mv = v(PGC) * 1e3
let su_mv = v(xdut.su) * 1e3

echo \\"i_out_na = $&iout_na\\"
echo \\"core_na = $&core_na\\"
echo \\"v_rct_mv = $&rct_mv\\"
echo \\"v_sd_mv = $&sd_mv\\"
echo \\"v_pgc_mv = $&pgc_mv\\"
echo \\"v_su_mv = $&su_mv\\"
echo \\"rct_window = $&rct_window\\"
echo \\"margin_min_mv = $&margin_min_mv\\"
echo \\"margin_mp1_mv = $&m_mp1_mv\\"
echo \\"margin_mn1_mv = $&m_mn1_mv\\"
echo \\"margin_mp2_mv = $&m_mp2_mv\\"
echo \\"margin_mns_mv = $&m_mns_mv\\"
echo \\"margin_mp3_mv = $&m_mp3_mv\\"
echo \\"margin_mp4_mv = $&m_mp4_mv\\"
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ptat operating point} 0 -620 0 0 0.5 0.5 {}
T {TEMP reads the simulation temperature in volts} -40 -160 0 0 0.3 0.3 {}
N 480 -440 480 -400 {lab=VDD}
N 480 -200 480 -170 {lab=0}
N 580 -340 640 -340 {lab=IOUT}
N 580 -320 640 -320 {lab=PG}
N 580 -300 640 -300 {lab=VCP}
N 580 -280 640 -280 {lab=VCN}
N 580 -260 640 -260 {lab=RPT}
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
C {design/iref/iref_ptat.sym} 480 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 480 -440 1 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 480 -170 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 640 -340 2 0 {name=p2 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 640 -320 2 0 {name=p3 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 640 -300 2 0 {name=p4 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 640 -280 2 0 {name=p5 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 640 -260 2 0 {name=p6 sig_type=std_logic lab=RPT}
C {devices/vsource.sym} 160 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -370 1 0 {name=p7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 160 -240 0 0 {name=l2 lab=0}
C {devices/vcvs.sym} 1040 -300 0 0 {name=Eout value=0.5}
C {devices/lab_pin.sym} 1040 -370 1 0 {name=p8 sig_type=std_logic lab=HALF}
C {devices/gnd.sym} 1040 -240 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 960 -320 0 0 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -280 0 0 {name=p10 sig_type=std_logic lab=0}
C {devices/ammeter.sym} 820 -300 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 820 -370 1 0 {name=p11 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 820 -230 3 0 {name=p12 sig_type=std_logic lab=HALF}
C {devices/bsource.sym} 20 -300 0 0 {name=Btemp VAR=V FUNC=temper}
C {devices/lab_pin.sym} 20 -370 1 0 {name=p13 sig_type=std_logic lab=TEMP}
C {devices/gnd.sym} 20 -240 0 0 {name=l4 lab=0}
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
let iout_na = i(Vout) * 1e9
let core_na = (-i(Vdd) - i(Vout)) * 1e9
let vrpt_mv = v(RPT) * 1e3
let phit = 8.617333e-5 * (v(TEMP) + 273.15)

* drain-source headroom of each saturated device above 4 phi_t
* The MN5 and MP6 stacks of four and the MN6 stack of five each count as one long device.
let need = 4 * phit
let m_mn1 = v(xdut.ng) - need
let m_mn2 = v(xdut.n2) - v(RPT) - need
let m_mn2c = v(PG) - v(xdut.n2) - need
let m_mn5 = v(VCN) - v(RPT) - need
let m_mn6 = v(xdut.x6) - need
let m_mn6c = v(VCP) - v(xdut.x6) - need
let m_mp3 = v(VDD) - v(xdut.p3) - need
let m_mp3c = v(xdut.p3) - v(xdut.ng) - need
let m_mp4 = v(VDD) - v(PG) - need
let m_mp5 = v(VDD) - v(xdut.p5) - need
let m_mp5c = v(xdut.p5) - v(VCN) - need
let m_mp6 = v(VDD) - v(VCP) - need
let m_mp7 = v(VDD) - v(xdut.p7) - need
let m_mp7c = v(xdut.p7) - v(IOUT) - need
let margins = vector(14)
let margins[0] = m_mn1
let margins[1] = m_mn2
let margins[2] = m_mn2c
let margins[3] = m_mn5
let margins[4] = m_mn6
let margins[5] = m_mn6c
let margins[6] = m_mp3
let margins[7] = m_mp3c
let margins[8] = m_mp4
let margins[9] = m_mp5
let margins[10] = m_mp5c
let margins[11] = m_mp6
let margins[12] = m_mp7
let margins[13] = m_mp7c
let margin_min_mv = vecmin(margins) * 1e3
let m_mn1_mv = m_mn1 * 1e3
let m_mn2_mv = m_mn2 * 1e3
let m_mn2c_mv = m_mn2c * 1e3
let m_mn5_mv = m_mn5 * 1e3
let m_mn6_mv = m_mn6 * 1e3
let m_mn6c_mv = m_mn6c * 1e3
let m_mp3_mv = m_mp3 * 1e3
let m_mp3c_mv = m_mp3c * 1e3
let m_mp4_mv = m_mp4 * 1e3
let m_mp5_mv = m_mp5 * 1e3
let m_mp5c_mv = m_mp5c * 1e3
let m_mp6_mv = m_mp6 * 1e3
let m_mp7_mv = m_mp7 * 1e3
let m_mp7c_mv = m_mp7c * 1e3

* node voltages
let ng_mv = v(xdut.ng) * 1e3
let pg_mv = v(PG) * 1e3
let vcn_mv = v(VCN) * 1e3
let vcp_mv = v(VCP) * 1e3
let n2_mv = v(xdut.n2) * 1e3
let x6_mv = v(xdut.x6) * 1e3
let su_mv = v(xdut.su) * 1e3

echo \\"i_out_na = $&iout_na\\"
echo \\"core_na = $&core_na\\"
echo \\"v_rpt_mv = $&vrpt_mv\\"
echo \\"margin_min_mv = $&margin_min_mv\\"
echo \\"margin_mn1_mv = $&m_mn1_mv\\"
echo \\"margin_mn2_mv = $&m_mn2_mv\\"
echo \\"margin_mn2c_mv = $&m_mn2c_mv\\"
echo \\"margin_mn5_mv = $&m_mn5_mv\\"
echo \\"margin_mn6_mv = $&m_mn6_mv\\"
echo \\"margin_mn6c_mv = $&m_mn6c_mv\\"
echo \\"margin_mp3_mv = $&m_mp3_mv\\"
echo \\"margin_mp3c_mv = $&m_mp3c_mv\\"
echo \\"margin_mp4_mv = $&m_mp4_mv\\"
echo \\"margin_mp5_mv = $&m_mp5_mv\\"
echo \\"margin_mp5c_mv = $&m_mp5c_mv\\"
echo \\"margin_mp6_mv = $&m_mp6_mv\\"
echo \\"margin_mp7_mv = $&m_mp7_mv\\"
echo \\"margin_mp7c_mv = $&m_mp7c_mv\\"
echo \\"v_ng_mv = $&ng_mv\\"
echo \\"v_pg_mv = $&pg_mv\\"
echo \\"v_vcn_mv = $&vcn_mv\\"
echo \\"v_vcp_mv = $&vcp_mv\\"
echo \\"v_n2_mv = $&n2_mv\\"
echo \\"v_x6_mv = $&x6_mv\\"
echo \\"v_su_mv = $&su_mv\\"
.endc
"}

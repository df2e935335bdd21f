v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctat gate current on SD} 0 -620 0 0 0.5 0.5 {}
T {Each 0 V source meters one gate group on SD,
and current drawn out of SD reads positive.
Vcg: MN1A to MN1D on CG
Vmc: MC on SDC
Vpu: MPU1 to MPU8 on SDU} 620 -580 0 0 0.3 0.3 {}
T {iref_ctat_probe is build/netlist/iref_ctat.spice with the gates
of MC and of the pull-up stack brought out to SDC and SDU.} 300 -140 0 0 0.3 0.3 {}
N 480 -440 480 -400 {lab=VDD}
N 480 -200 480 -170 {lab=0}
N 580 -360 620 -360 {lab=SD}
N 620 -440 620 -360 {lab=SD}
N 620 -440 680 -440 {lab=SD}
N 680 -440 760 -440 {lab=SD}
N 760 -440 840 -440 {lab=SD}
N 680 -440 680 -400 {lab=SD}
N 760 -440 760 -380 {lab=SD}
N 840 -440 840 -360 {lab=SD}
N 580 -340 680 -340 {lab=CG}
N 580 -320 760 -320 {lab=SDC}
N 580 -300 840 -300 {lab=SDU}
N 580 -280 640 -280 {lab=IOUT}
N 580 -260 640 -260 {lab=PGC}
N 580 -240 640 -240 {lab=RCT}
N 160 -370 160 -330 {lab=VDD}
N 160 -270 160 -240 {lab=0}
N 960 -370 960 -330 {lab=IOUT}
N 960 -270 960 -230 {lab=HALF}
N 1160 -370 1160 -330 {lab=HALF}
N 1160 -270 1160 -240 {lab=0}
N 1080 -320 1120 -320 {lab=VDD}
N 1080 -280 1120 -280 {lab=0}
C {benches/iref/iref_ctat_probe.sym} 480 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 480 -440 1 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 480 -170 0 0 {name=l1 lab=0}
C {devices/ammeter.sym} 680 -370 0 0 {name=Vcg savecurrent=false}
C {devices/ammeter.sym} 760 -350 0 0 {name=Vmc savecurrent=false}
C {devices/ammeter.sym} 840 -330 0 0 {name=Vpu savecurrent=false}
C {devices/lab_pin.sym} 840 -440 2 0 {name=p2 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 680 -340 2 0 {name=p3 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 760 -320 2 0 {name=p4 sig_type=std_logic lab=SDC}
C {devices/lab_pin.sym} 840 -300 2 0 {name=p5 sig_type=std_logic lab=SDU}
C {devices/lab_pin.sym} 640 -280 2 0 {name=p6 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 640 -260 2 0 {name=p7 sig_type=std_logic lab=PGC}
C {devices/lab_pin.sym} 640 -240 2 0 {name=p8 sig_type=std_logic lab=RCT}
C {devices/vsource.sym} 160 -300 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -370 1 0 {name=p9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 160 -240 0 0 {name=l2 lab=0}
C {devices/ammeter.sym} 960 -300 0 0 {name=Vout savecurrent=false}
C {devices/lab_pin.sym} 960 -370 1 0 {name=p10 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 960 -230 3 0 {name=p11 sig_type=std_logic lab=HALF}
C {devices/vcvs.sym} 1160 -300 0 0 {name=Eout value=0.5}
C {devices/lab_pin.sym} 1160 -370 1 0 {name=p12 sig_type=std_logic lab=HALF}
C {devices/gnd.sym} 1160 -240 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=p14 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 1300 -620 0 0 {name=NGSPICE only_toplevel=true
value="
.nodeset v(RCT)=0.3 v(SD)=0.4
.control
op

* loop current: MP3 feeds R_C alone
let i_c_na = abs(@n.xdut.xmp3.nsg13_lv_pmos[ids]) * 1e9
let i_out_na = i(Vout) * 1e9
let sd_mv = v(SD) * 1e3

* gate groups through their 0 V sources
let i_mc_na = i(Vmc) * 1e9
let i_pu_na = i(Vpu) * 1e9
let i_cs_na = i(Vcg) * 1e9
let i_gate_na = i_mc_na + i_pu_na + i_cs_na
let gate_pct = i_gate_na / i_c_na * 100

* The same groups from the PSP gate currents. PSP gives ige in the sense of an NMOS, so the
* current into a PMOS gate is -ige.
let ig_mc_na = @n.xdut.xmc.nsg13_lv_nmos[ige] * 1e9
let ig_pu = 0
foreach unit 1 2 3 4 5 6 7 8
  let ig_pu = ig_pu - @n.xdut.xmpu\{$unit\}.nsg13_lv_pmos[ige]
end
let ig_pu_na = ig_pu * 1e9
let ig_cs = 0
foreach unit a b c d
  let ig_cs = ig_cs + @n.xdut.xmn1\{$unit\}.nsg13_lv_nmos[ige]
end
let ig_cs_na = ig_cs * 1e9
let ig_gate_na = ig_mc_na + ig_pu_na + ig_cs_na

* MC's gate capacitance at the operating point; cgg leaves out the two overlaps
let cgg_mc_pf = @n.xdut.xmc.nsg13_lv_nmos[cgg] * 1e12
let cov_mc_pf = (@n.xdut.xmc.nsg13_lv_nmos[cgsol] + @n.xdut.xmc.nsg13_lv_nmos[cgdol]) * 1e12
let c_mc_op_pf = cgg_mc_pf + cov_mc_pf

echo \\"v_sd_mv = $&sd_mv\\"
echo \\"i_mc_na = $&i_mc_na\\"
echo \\"i_pu_na = $&i_pu_na\\"
echo \\"i_cs_na = $&i_cs_na\\"
echo \\"i_gate_na = $&i_gate_na\\"
echo \\"i_c_na = $&i_c_na\\"
echo \\"i_out_na = $&i_out_na\\"
echo \\"gate_pct = $&gate_pct\\"
echo \\"ig_mc_na = $&ig_mc_na\\"
echo \\"ig_pu_na = $&ig_pu_na\\"
echo \\"ig_cs_na = $&ig_cs_na\\"
echo \\"ig_gate_na = $&ig_gate_na\\"
echo \\"cgg_mc_pf = $&cgg_mc_pf\\"
echo \\"c_mc_op_pf = $&c_mc_op_pf\\"

* MC's capacitance from its admittance at 1 kHz. Vmc carries 1 V of AC in this run only,
* and its 0 V leaves the operating point where op found it.
alter Vmc acmag=1
ac lin 1 1k 1k
let c_mc_pf = imag(i(Vmc) / v(SDC)) / (2 * pi * 1e3) * 1e12
echo \\"c_mc_pf = $&c_mc_pf\\"
.endc
"}

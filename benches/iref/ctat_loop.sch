v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref_ctat loop gain and return from a perturbed start} 0 -620 0 0 0.5 0.5 {}
T {Vloop breaks the loop at CG} 660 -170 0 0 0.3 0.3 {}
N 480 -440 480 -400 {lab=VDD}
N 480 -200 480 -170 {lab=0}
N 580 -340 640 -340 {lab=IOUT}
N 580 -320 640 -320 {lab=PGC}
N 580 -300 640 -300 {lab=RCT}
N 580 -280 620 -280 {lab=SD}
N 620 -280 640 -280 {lab=SD}
N 580 -260 640 -260 {lab=CG}
N 720 -360 720 -330 {lab=CG}
N 720 -270 720 -240 {lab=SD}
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
C {devices/lab_pin.sym} 640 -260 2 0 {name=p12 sig_type=std_logic lab=CG}
C {devices/vsource.sym} 720 -300 0 0 {name=Vloop value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 720 -360 1 0 {name=p13 sig_type=std_logic lab=CG}
C {devices/lab_pin.sym} 720 -240 3 0 {name=p14 sig_type=std_logic lab=SD}
C {devices/code_shown.sym} 1240 -600 0 0 {name=NGSPICE only_toplevel=true
value="
.param kick=0
.option method=gear
.nodeset v(RCT)=0.3 v(SD)=0.4
.ic v(RCT)=\{kick ? vdd - 0.02 : 0.02\}
.control
* unperturbed operating point; op and ac ignore .ic
op
let iop = i(Vout)
let vrct_op = v(RCT)
let floor = 0.05
let ceiling = 0.7

* Vloop injects at CG, which leaves the gate of MN1 on the driven side instead of on SD.
* A MOS gate draws no DC current and its capacitance is small beside MC, so the error is small.
ac dec 50 1 1g
let loop = -v(SD) / v(CG)
let freq = real(frequency)
let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let count = length(gain)
let gain_lf = gain[0]
let phase_lf = phase[0]

* first fall of the gain through 1, interpolated in log frequency
let above = gain gt 1
let falls = above[0, count - 2] * (1 - above[1, count - 1])
let rank = count - vector(count - 1)
let first = count - vecmax(falls * rank)
let ugf_khz = 0
let margin = 0
let loop_valid = 0
if first < count - 1
  let next = first + 1
  let share = log10(gain[first]) / (log10(gain[first]) - log10(gain[next]))
  let ugf_khz = 10 ^ (log10(freq[first]) + share * (log10(freq[next]) - log10(freq[first]))) / 1e3

  * the margin counts only for a running point with negative feedback at low frequency
  let running = (op1.vrct_op ge op1.floor) * (op1.vrct_op le op1.ceiling)
  let negative = (gain_lf gt 1) * (abs(phase_lf) le 10)
  if running * negative
    let loop_valid = 1
    let margin = 180 + phase[first] + share * (phase[next] - phase[first])
  end
end
echo \\"gain_lf = $&gain_lf\\"
echo \\"phase_lf_deg = $&phase_lf\\"
echo \\"ugf_khz = $&ugf_khz\\"
echo \\"phase_margin_deg = $&margin\\"
echo \\"loop_valid = $&loop_valid\\"

* perturbed start: .ic holds R_C near VSS (kick = 0) or near VDD (kick = 1) for the initial point
tran 10n 40u 0 10n
let iop = op1.iop
let iout = i(Vout)
let last = length(iout) - 1
let band = 0.02 * iop
let outside = abs(iout - iop) gt band
let back = vecmax(time * outside) * 1e6
let vrct_end = v(RCT)[last]
if vrct_end < op1.floor or vrct_end > op1.ceiling
  let back = 1000
end
if abs(iout[last] - iop) > band
  let back = 1000
end
echo \\"return_us = $&back\\"
.endc
"}

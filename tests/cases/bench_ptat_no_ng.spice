* stand-in for iref_ptat drawn without its net NG, which the operating point bench probes
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Iout VDD IOUT 1u
Icore VDD VSS 2.5u
Vn2 N2 VSS 0.2
Vx6 X6 VSS 0.2
Vp3 P3 VSS 1.0
Vp5 P5 VSS 0.95
Vp7 P7 VSS 0.76
Vpg PG VSS 0.6
Vvcp VCP VSS 0.55
Vvcn VCN VSS 0.5
Vrpt RPT VSS 0.05
Vsu SU VSS 0.03
.ends

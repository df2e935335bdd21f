* stand-in for iref_ptat with every net the operating point bench probes held by a source
.param output=1u core=2.5u
.param vng=0.45 vn2=0.2 vx6=0.2 vp3=1.0 vp5=0.95 vp7=0.76
.param vpg=0.6 vvcp=0.55 vvcn=0.5 vrpt=0.05 vsu=0.03
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Iout VDD IOUT {output}
Icore VDD VSS {core}
Vng NG VSS {vng}
Vn2 N2 VSS {vn2}
Vx6 X6 VSS {vx6}
Vp3 P3 VSS {vp3}
Vp5 P5 VSS {vp5}
Vp7 P7 VSS {vp7}
Vpg PG VSS {vpg}
Vvcp VCP VSS {vvcp}
Vvcn VCN VSS {vvcn}
Vrpt RPT VSS {vrpt}
Vsu SU VSS {vsu}
.ends

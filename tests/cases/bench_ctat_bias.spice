* stand-in for iref_ctat with every net the operating point bench probes held by a source
.param output=180n core=520n
.param vpgc=0.85 vrct=0.29 vsd=0.38 vsu=0.012
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Iout VDD IOUT {output}
Icore VDD VSS {core}
Vpgc PGC VSS {vpgc}
Vrct RCT VSS {vrct}
Vsd SD VSS {vsd}
Vsu SU VSS {vsu}
.ends

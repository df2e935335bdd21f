* stand-in for iref_ctat drawn without its net SU, which the operating point bench probes
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Iout VDD IOUT 180n
Icore VDD VSS 520n
Vpgc PGC VSS 0.85
Vrct RCT VSS 0.29
Vsd SD VSS 0.38
.ends

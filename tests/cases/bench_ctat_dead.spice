* stand-in for iref_ctat in the dead state, with no output current at any supply
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Bout VDD IOUT I=0
.ends

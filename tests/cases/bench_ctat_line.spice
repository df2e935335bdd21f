* stand-in for iref_ctat whose output current is linear in the supply
.param nominal=180n slope=0.05
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Bout VDD IOUT I={nominal * (1 + slope * (V(VDD, VSS) - 1.2))}
.ends

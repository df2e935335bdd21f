* stand-in for iref_ptat whose output current is linear in the supply
.param nominal=1u slope=0.05
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Bout VDD IOUT I={nominal * (1 + slope * (V(VDD, VSS) - 1.2))}
.ends

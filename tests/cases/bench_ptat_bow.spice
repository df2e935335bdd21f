* stand-in for iref_ptat whose output current is a parabola in temperature
.param nominal=1u curvature=1e-5 peak=50
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Bout VDD IOUT I={nominal * (1 - curvature * (temper - peak) * (temper - peak))}
.ends

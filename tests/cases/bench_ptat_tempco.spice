* stand-in for iref_ptat whose output current is linear in temperature
.param nominal=1u tempco=2e-3
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Bout VDD IOUT I={nominal * (1 + tempco * (temper - 27))}
.ends

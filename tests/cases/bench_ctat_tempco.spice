* stand-in for iref_ctat whose output current is linear in temperature, with a step up of jump above 62.5 C
.param nominal=180n tempco=-2e-3 jump=0
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Bout VDD IOUT I={nominal * (1 + tempco * (temper - 27) + (temper > 62.5 ? jump : 0))}
.ends

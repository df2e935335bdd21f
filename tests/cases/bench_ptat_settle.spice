* stand-in for iref_ptat that settles exponentially after the supply ramp
.param running=1u excess=0.5 tau=5u vrpt=0.05
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
Bout VDD IOUT I={running * (1 + (time > tramp ? excess * exp(-(time - tramp) / tau) : 0))}
Vrpt RPT VSS {vrpt}
.ends

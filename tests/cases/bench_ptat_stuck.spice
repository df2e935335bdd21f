* stand-in for iref_ptat that runs in the operating point but stays near zero in the transient
.param running=1u vrpt=0.05
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
* time is 0 in the operating point, so only the transient sees the stuck output
Bout VDD IOUT I={time > 0 ? 1p : running}
Vrpt RPT VSS {vrpt}
.ends

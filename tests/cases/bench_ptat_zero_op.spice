* stand-in for iref_ptat whose operating point lands in the zero-current state but which starts in the transient
.param running=1u vrpt=0.05
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
* time is 0 in the operating point, so only the operating point sees the zero state
Bout VDD IOUT I={time > 0 ? running : 1p}
Brpt RPT VSS V={time > 0 ? vrpt : 1u}
.ends

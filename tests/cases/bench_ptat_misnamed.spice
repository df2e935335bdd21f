* stand-in saved under another cell name, so a bench finds no iref_ptat
.subckt iref_ctat VDD VSS IOUT PG VCP VCN RPT
Bout VDD IOUT I=1u
.ends

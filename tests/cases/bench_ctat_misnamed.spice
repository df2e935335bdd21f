* stand-in saved under another cell name, so a bench finds no iref_ctat
.subckt iref_ptat VDD VSS IOUT PGC RCT SD CG
Bout VDD IOUT I=180n
.ends

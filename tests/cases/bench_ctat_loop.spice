* stand-in for iref_ctat with a two-pole loop from CG to SD and an R_C node that relaxes with one time constant
.param a0=100 pole1=1k pole2=100k vrct=0.3 tau=2u running=180n
.param twopi=6.283185307179586
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
* -V(SD) / V(CG) = a0 / ((1 + s / (2 pi pole1)) (1 + s / (2 pi pole2)))
E1 N1A VSS CG VSS {-a0}
R1 N1A N1 1e3
C1 N1 VSS {1 / (twopi * pole1 * 1e3)}
E2 N2A VSS N1 VSS 1
R2 N2A SD 1e3
C2 SD VSS {1 / (twopi * pole2 * 1e3)}

* R_C node back to vrct with tau from any start, output current in proportion
Vtarget TARGET VSS {vrct}
Rrct TARGET RCT 1e6
Crct RCT VSS {tau / 1e6}
Bout VDD IOUT I={running * V(RCT, VSS) / vrct}
.ends

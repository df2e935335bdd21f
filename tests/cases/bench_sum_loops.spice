* stand-ins for iref_ptat and iref_ctat whose loop devices MP4 and MP3, from the kit, carry set currents
* I_P = ptat (1 + tp (T - 27) + tq (T - 27)^2) and I_C = ctat (1 + tc (T - 27)); each output is 0.9 times its loop
* MNS is there for the bench's table, which saves its gm; it is off and touches neither loop current.
* Their channel currents, which the bench reads, exceed the set currents by the leakage of MP4 and MP3 (a few tenths of a nA).
.param ptat=150n tp=3e-3 tq=0 ctat=250n tc=-2e-3
.subckt iref_ptat VDD VSS IOUT PG VCP VCN RPT
XMP4 PG PG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Bloop PG VSS I={ptat * (1 + tp * (temper - 27) + tq * (temper - 27) * (temper - 27))}
Bout VDD IOUT I={0.9 * ptat * (1 + tp * (temper - 27) + tq * (temper - 27) * (temper - 27))}
Rvcp VCP VSS 1meg
Rvcn VCN VSS 1meg
Rrpt RPT VSS 1meg
.ends
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
XMP3 RCT RCT VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Bloop RCT VSS I={ctat * (1 + tc * (temper - 27))}
Bout VDD IOUT I={0.9 * ctat * (1 + tc * (temper - 27))}
Rpgc PGC VSS 1meg
Rsd SD VSS 1meg
XMNS VDD PGC VSS VSS sg13_lv_nmos w=0.75u l=10u ng=1 m=1
.ends

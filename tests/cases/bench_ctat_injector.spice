* stand-in for iref_ctat with the injector MI alone from the kit, its nodes held by sources
.param output=180n vsu=0.8 vsd=0.38 vrct=0.3
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Iout VDD IOUT {output}
Vsu SU VSS {vsu}
Vsd SD VSS {vsd}
Vrct RCT VSS {vrct}
XMI VDD SU SD VSS sg13_lv_nmos w=0.5u l=10u
.ends

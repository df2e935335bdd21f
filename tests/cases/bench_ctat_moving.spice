* stand-in for iref_ctat whose SD and SU move between the two op runs of ctat_leak
* SD adds follow_sd V(REPLICA_GATE) to vsd and SU adds follow_su V(REPLICA_DRAIN) to vsu, both nets reached through .global
.param output=180n vsu=0.8 vsd=0.38 follow_sd=0 follow_su=0
.global REPLICA_GATE REPLICA_DRAIN
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Iout VDD IOUT {output}
Vsu SU_BASE VSS {vsu}
Esu SU SU_BASE REPLICA_DRAIN VSS {follow_su}
Vsd SD_BASE VSS {vsd}
Esd SD SD_BASE REPLICA_GATE VSS {follow_sd}
Vrct RCT VSS 0.3
.ends

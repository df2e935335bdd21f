* CTAT loop of the hand sizing (MNS 1/10, MN1 a stack of four 0.5/10): start near the latched state
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
XMP1 PGC PGC VDD VDD sg13_lv_pmos w=2u l=5u m=2
XMN1A PGC CG N1_1 VSS sg13_lv_nmos w=0.5u l=10u
XMN1B N1_1 CG N1_2 VSS sg13_lv_nmos w=0.5u l=10u
XMN1C N1_2 CG N1_3 VSS sg13_lv_nmos w=0.5u l=10u
XMN1D N1_3 CG VSS VSS sg13_lv_nmos w=0.5u l=10u
XMP2 SD PGC VDD VDD sg13_lv_pmos w=2u l=5u m=4
XMNS SD RCT VSS VSS sg13_lv_nmos w=1u l=10u
XMP3 RCT PGC VDD VDD sg13_lv_pmos w=2u l=5u m=4
XRC RCT VSS VSS rppd w=0.5u l=3100u m=1 b=0
XMP4 IOUT PGC VDD VDD sg13_lv_pmos w=2u l=5u m=4
.ends
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
Vdd VDD 0 1.2
Vout IOUT 0 0.6
X1 VDD 0 IOUT PGC RCT SD SD iref_ctat
.nodeset v(RCT)=1.15 v(SD)=1.1 v(PGC)=0.2
.control
op
print v(RCT)
.endc
.end

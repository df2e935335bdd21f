* two-branch CTAT loop opened at the gate of the sensing NMOS
* Run with PDK=ihp-sg13g2 and the kit's .spiceinit beside the deck. A loop gain above 1
* at the crossing marks an unstable operating point.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
Vdd VDD 0 1.2
XM1 D1 G 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
XP1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XP2 GR D1 VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XRC GR 0 0 rppd w=0.5u l=600u b=0 m=1
Vg G 0 0.3
.control
dc Vg 0.05 0.6 0.001
* loop gain: the copy's voltage on R_C for a unit change at the gate
let gain = deriv(v(GR))
let err = v(GR) - v(G)
meas dc vcross find v(G) when err=0 cross=last
meas dc gcross find gain when err=0 cross=last
meas dc vcross1 find v(G) when err=0 cross=1
meas dc gcross1 find gain when err=0 cross=1
.endc
.end

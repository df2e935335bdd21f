v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist iref_ctat_probe"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -100 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -100 80 80 80 {}
L 4 -100 -80 -100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IOUT dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PGC dir=out}
B 5 97.5 57.5 102.5 62.5 {name=RCT dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=SD dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=CG dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=SDC dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=SDU dir=inout}
T {iref_ctat_probe} -92 -6 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {SD} 75 -66 0 1 0.2 0.2 {}
T {CG} 75 -46 0 1 0.2 0.2 {}
T {SDC} 75 -26 0 1 0.2 0.2 {}
T {SDU} 75 -6 0 1 0.2 0.2 {}
T {IOUT} 75 14 0 1 0.2 0.2 {}
T {PGC} 75 34 0 1 0.2 0.2 {}
T {RCT} 75 54 0 1 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 7 -100 -140 -80 -140 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 -100 100 -80 100 {}
L 7 100 -140 80 -140 {}
L 7 100 -100 80 -100 {}
L 7 0 -200 0 -180 {}
L 7 0 200 0 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=band0 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=band1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim3 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=att dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=out_p dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=out_n dir=inout}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {band0} -75 -146 0 0 0.2 0.2 {}
T {band1} -75 -106 0 0 0.2 0.2 {}
T {trim0} -75 -66 0 0 0.2 0.2 {}
T {trim1} -75 -26 0 0 0.2 0.2 {}
T {trim2} -75 14 0 0 0.2 0.2 {}
T {trim3} -75 54 0 0 0.2 0.2 {}
T {att} -75 94 0 0 0.2 0.2 {}
T {out_p} 75 -146 0 1 0.2 0.2 {}
T {out_n} 75 -106 0 1 0.2 0.2 {}
T {vdd} 5 -176 0 0 0.2 0.2 {}
T {vss} 5 162 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -200 0 0 0.2 0.2 {}

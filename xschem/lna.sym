v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -240 {}
L 7 -120 -200 -100 -200 {}
L 7 -120 -160 -100 -160 {}
L 7 -120 -120 -100 -120 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 -120 80 -100 80 {}
L 7 -120 120 -100 120 {}
L 7 -120 160 -100 160 {}
L 7 100 -200 120 -200 {}
L 7 100 -160 120 -160 {}
L 7 0 -260 0 -240 {}
L 7 0 260 0 240 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=in_p dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=in_n dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=band0 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=band1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=trim0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=trim2 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=trim3 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=lg dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=att dir=in}
B 5 117.5 -202.5 122.5 -197.5 {name=out_p dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=out_n dir=inout}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
T {in_p} -95 -204 0 0 0.2 0.2 {}
T {in_n} -95 -164 0 0 0.2 0.2 {}
T {band0} -95 -124 0 0 0.2 0.2 {}
T {band1} -95 -84 0 0 0.2 0.2 {}
T {trim0} -95 -44 0 0 0.2 0.2 {}
T {trim1} -95 -4 0 0 0.2 0.2 {}
T {trim2} -95 36 0 0 0.2 0.2 {}
T {trim3} -95 76 0 0 0.2 0.2 {}
T {lg} -95 116 0 0 0.2 0.2 {}
T {att} -95 156 0 0 0.2 0.2 {}
T {out_p} 95 -204 0 1 0.2 0.2 {}
T {out_n} 95 -164 0 1 0.2 0.2 {}
T {vdd} 5 -236 0 0 0.2 0.2 {}
T {vss} 5 222 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 105 -260 0 0 0.2 0.2 {}

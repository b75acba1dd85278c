v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 7 100 -80 80 -80 {}
L 7 100 -40 80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 -100 80 -80 80 {}
L 7 0 -120 0 -100 {}
L 7 0 120 0 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in_p dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=out_p dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=out_n dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vg1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vg1b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbp dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {in_p} -75 -86 0 0 0.2 0.2 {}
T {in_n} -75 -46 0 0 0.2 0.2 {}
T {out_p} 75 -86 0 1 0.2 0.2 {}
T {out_n} 75 -46 0 1 0.2 0.2 {}
T {vg1} -75 -6 0 0 0.2 0.2 {}
T {vg1b} -75 34 0 0 0.2 0.2 {}
T {vbp} -75 74 0 0 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}

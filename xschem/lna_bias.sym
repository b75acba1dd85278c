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
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 100 -60 80 -60 {}
L 7 100 -20 80 -20 {}
L 7 100 20 80 20 {}
L 7 0 -120 0 -100 {}
L 7 0 120 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=lg dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vg1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vg1b dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbp dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {lg} -75 -66 0 0 0.2 0.2 {}
T {band0} -75 -26 0 0 0.2 0.2 {}
T {band1} -75 14 0 0 0.2 0.2 {}
T {vg1} 75 -66 0 1 0.2 0.2 {}
T {vg1b} 75 -26 0 1 0.2 0.2 {}
T {vbp} 75 14 0 1 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in_p dir=in}
T {in_p} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=in_n dir=in}
T {in_n} -115 -26 0 0 0.2 0.2 {}
L 4 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=out_p dir=out}
T {out_p} 115 -66 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out_n dir=out}
T {out_n} 115 -26 0 1 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ibias_pre dir=inout}
T {ibias_pre} -115 14 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=active dir=in}
T {active} -115 54 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 4 -96 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -110 -125 0 0 0.25 0.25 {}
T {@name} 110 -125 0 1 0.25 0.25 {}

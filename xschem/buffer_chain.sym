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
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=in_p dir=in}
T {in_p} -115 -46 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=in_n dir=in}
T {in_n} -115 34 0 0 0.2 0.2 {}
L 4 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=out_p dir=out}
T {out_p} 115 -46 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=out_n dir=out}
T {out_n} 115 34 0 1 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=active dir=in}
T {active} -115 74 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 4 -96 0 0 0.2 0.2 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -110 -125 0 0 0.25 0.25 {}
T {@name} 110 -125 0 1 0.25 0.25 {}

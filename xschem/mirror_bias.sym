v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -100 -40 -120 -40 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 0 -120 0 {}
L 4 -100 20 -120 20 {}
L 4 -100 40 -120 40 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 -60 -60 -60 -80 {}
L 4 -60 60 -60 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=range_hi dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=active dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=drive_p dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=drive_n dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=vbias dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ibias_pre dir=out}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {ibias} -95 -46 0 0 0.2 0.2 {}
T {range_hi} -95 -26 0 0 0.2 0.2 {}
T {active} -95 -6 0 0 0.2 0.2 {}
T {drive_p} -95 14 0 0 0.2 0.2 {}
T {drive_n} -95 34 0 0 0.2 0.2 {}
T {vbias} 95 -46 0 1 0.2 0.2 {}
T {ibias_pre} 95 -26 0 1 0.2 0.2 {}
T {vdd} -70 -56 0 0 0.2 0.2 {}
T {vss} -70 44 0 0 0.2 0.2 {}
T {@symname} -90 85 0 0 0.25 0.25 {}
T {@name} 60 -85 0 0 0.25 0.25 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=drain_p dir=inout}
L 7 -80 -30 -60 -30 {}
T {drain_p} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=drain_n dir=inout}
L 7 -80 30 -60 30 {}
T {drain_n} -55 24 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} 6 40 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}

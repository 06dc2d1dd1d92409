v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 100 -30 100 30 {}
L 4 100 30 -100 30 {}
L 4 -100 30 -100 -30 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=in dir=in}
T {in} -95 -16 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=opposite dir=in}
T {opposite} -95 4 0 0 0.15 0.15 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=park dir=out}
T {park} 95 -16 0 1 0.15 0.15 {}
L 4 -60 -30 -60 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vdd dir=inout}
T {vdd} -70 -26 0 0 0.15 0.15 {}
L 4 -60 30 -60 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vss dir=inout}
T {vss} -70 14 0 0 0.15 0.15 {}
T {@symname} -90 55 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.25 0.25 {}
T {weight=@weight} 110 35 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=drive_en dir=in}
T {drive_en} -95 -26 0 0 0.15 0.15 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bias_en dir=in}
T {bias_en} -95 -6 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=en dir=out}
T {en} 95 -26 0 1 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=en_b dir=out}
T {en_b} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=hold dir=out}
T {hold} 95 14 0 1 0.15 0.15 {}
L 4 -60 -40 -60 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
T {vdd} -70 -36 0 0 0.15 0.15 {}
L 4 -60 40 -60 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
T {vss} -70 24 0 0 0.15 0.15 {}
T {@symname} -90 65 0 0 0.25 0.25 {}
T {@name} 60 -65 0 0 0.25 0.25 {}
T {weight=@weight} 110 45 0 0 0.2 0.2 {}

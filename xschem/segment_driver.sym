v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight spread=@spread"
template="name=x1 weight=1 spread=1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in dir=in}
T {in} -95 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -120 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=park dir=in}
T {park} -95 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=in}
T {en} -95 -26 0 0 0.15 0.15 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en_b dir=in}
T {en_b} -95 -6 0 0 0.15 0.15 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=bias_en dir=in}
T {bias_en} -95 14 0 0 0.15 0.15 {}
L 4 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=hold dir=in}
T {hold} -95 34 0 0 0.15 0.15 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbias dir=in}
T {vbias} -95 54 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=drive dir=out}
T {drive} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=gate dir=out}
T {gate} 95 -46 0 1 0.15 0.15 {}
L 4 -60 -80 -60 -100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
T {vdd} -70 -76 0 0 0.15 0.15 {}
L 4 -60 80 -60 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
T {vss} -70 64 0 0 0.15 0.15 {}
T {@symname} -90 105 0 0 0.25 0.25 {}
T {@name} 60 -105 0 0 0.25 0.25 {}
T {weight=@weight spread=@spread} 110 85 0 0 0.2 0.2 {}

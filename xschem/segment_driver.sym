v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight spread=@spread"
template="name=x1 weight=1 spread=1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -100 -30 -120 -30 {}
L 4 -100 -40 -120 -40 {}
L 4 -100 -10 -120 -10 {}
L 4 -100 10 -120 10 {}
L 4 -100 30 -120 30 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 -60 -50 -60 -70 {}
L 4 -60 50 -60 70 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=in dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=opposite dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=drive_en dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=bias_en dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vbias dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=drive dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=gate dir=out}
B 5 117.5 7.5 122.5 12.5 {name=hold dir=out}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vdd dir=inout}
B 5 -62.5 67.5 -57.5 72.5 {name=vss dir=inout}
T {in} -95 -32 0 0 0.15 0.15 {}
T {opposite} -95 -46 0 0 0.15 0.15 {}
T {drive_en} -95 -16 0 0 0.2 0.2 {}
T {bias_en} -95 4 0 0 0.2 0.2 {}
T {vbias} -95 24 0 0 0.2 0.2 {}
T {drive} 95 -36 0 1 0.2 0.2 {}
T {gate} 95 -16 0 1 0.2 0.2 {}
T {hold} 95 4 0 1 0.2 0.2 {}
T {vdd} -70 -46 0 0 0.2 0.2 {}
T {vss} -70 34 0 0 0.2 0.2 {}
T {@symname} -90 75 0 0 0.25 0.25 {}
T {@name} 60 -75 0 0 0.25 0.25 {}
T {weight=@weight spread=@spread} 110 55 0 0 0.2 0.2 {}

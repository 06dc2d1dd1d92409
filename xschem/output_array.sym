v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -190 120 -190 {}
L 4 -120 190 120 190 {}
L 4 -120 -190 -120 190 {}
L 4 120 -190 120 190 {}
B 5 137.5 -62.5 142.5 -57.5 {name=drain_p dir=inout}
L 7 120 -60 140 -60 {}
T {drain_p} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=drain_n dir=inout}
L 7 120 60 140 60 {}
T {drain_n} 115 54 0 1 0.2 0.2 {}
B 5 -142.5 -172.5 -137.5 -167.5 {name=gate_p0 dir=in}
L 7 -140 -170 -120 -170 {}
T {gate_p0} -115 -176 0 0 0.2 0.2 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=gate_p1 dir=in}
L 7 -140 -150 -120 -150 {}
T {gate_p1} -115 -156 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=gate_p2 dir=in}
L 7 -140 -130 -120 -130 {}
T {gate_p2} -115 -136 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=gate_p3 dir=in}
L 7 -140 -110 -120 -110 {}
T {gate_p3} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=gate_p4 dir=in}
L 7 -140 -90 -120 -90 {}
T {gate_p4} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=gate_p5 dir=in}
L 7 -140 -70 -120 -70 {}
T {gate_p5} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=gate_n0 dir=in}
L 7 -140 50 -120 50 {}
T {gate_n0} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=gate_n1 dir=in}
L 7 -140 70 -120 70 {}
T {gate_n1} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=gate_n2 dir=in}
L 7 -140 90 -120 90 {}
T {gate_n2} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=gate_n3 dir=in}
L 7 -140 110 -120 110 {}
T {gate_n3} -115 104 0 0 0.2 0.2 {}
B 5 -142.5 127.5 -137.5 132.5 {name=gate_n4 dir=in}
L 7 -140 130 -120 130 {}
T {gate_n4} -115 124 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=gate_n5 dir=in}
L 7 -140 150 -120 150 {}
T {gate_n5} -115 144 0 0 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=hold0 dir=in}
L 7 120 100 140 100 {}
T {hold0} 115 94 0 1 0.2 0.2 {}
B 5 137.5 112.5 142.5 117.5 {name=hold1 dir=in}
L 7 120 115 140 115 {}
T {hold1} 115 109 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=hold2 dir=in}
L 7 120 130 140 130 {}
T {hold2} 115 124 0 1 0.2 0.2 {}
B 5 137.5 142.5 142.5 147.5 {name=hold3 dir=in}
L 7 120 145 140 145 {}
T {hold3} 115 139 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=hold4 dir=in}
L 7 120 160 140 160 {}
T {hold4} 115 154 0 1 0.2 0.2 {}
B 5 137.5 172.5 142.5 177.5 {name=hold5 dir=in}
L 7 120 175 140 175 {}
T {hold5} 115 169 0 1 0.2 0.2 {}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout}
L 7 0 190 0 210 {}
T {vss} -6 185 3 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -210 0 0 0.2 0.2 {}

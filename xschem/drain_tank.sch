v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=drain_p}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=drain_n}
C {iopin.sym} 0 -140 0 0 {name=p3 lab=vss}
T {Four MIM units of 1.08 pF (4.3 pF in all) across the drains tune the balun primary with the drawn array's
extracted drain capacitance (about 1.26 pF a drain) to 836.5 MHz at a loaded Q near 2.6. The value was set for the most
power at slow_hot and at ss with bcs capacitors, because the array's drain capacitance under full swing is larger than at its bias point.
A split into two capacitors with the midpoint on vss would need four times the MIM area,
and the off-core centre tap already holds the even harmonics, so the tank stays across the drains.} 300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=CTP[1:0]
model=cap_cmim
w=26.75u
l=26.75u
m=1
spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 60 30 0 1 {name=l2 sig_type=std_logic lab=drain_n}
T {Two units with the top plate on drain_p.
Half of the units face each way, so the
bottom-plate parasitic loads both drains alike.} 160 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=CTN[1:0]
model=cap_cmim
w=26.75u
l=26.75u
m=1
spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l3 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 760 30 0 1 {name=l4 sig_type=std_logic lab=drain_p}
T {Two units with the top plate on drain_n.
Half of the units face each way, so the
bottom-plate parasitic loads both drains alike.} 860 -30 0 0 0.25 0.25 {}
C {capa.sym} 60 250 0 0 {name=CWP
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 60 220 0 1 {name=l5 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 60 280 0 1 {name=l6 sig_type=std_logic lab=vss}
T {wire load of the feed from the
drain_p strap to the tank} 160 220 0 0 0.25 0.25 {}
C {capa.sym} 760 250 0 0 {name=CWN
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 760 220 0 1 {name=l7 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 760 280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wire load of the feed from the
drain_n strap to the tank} 860 220 0 0 0.25 0.25 {}

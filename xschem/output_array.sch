v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=drain_p}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=drain_n}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=gate_p0}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=gate_p1}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=gate_p2}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=gate_p3}
C {ipin.sym} 0 -220 0 0 {name=p7 lab=gate_p4}
C {ipin.sym} 250 -400 0 0 {name=p8 lab=gate_p5}
C {ipin.sym} 250 -370 0 0 {name=p9 lab=gate_n0}
C {ipin.sym} 250 -340 0 0 {name=p10 lab=gate_n1}
C {ipin.sym} 250 -310 0 0 {name=p11 lab=gate_n2}
C {ipin.sym} 250 -280 0 0 {name=p12 lab=gate_n3}
C {ipin.sym} 250 -250 0 0 {name=p13 lab=gate_n4}
C {ipin.sym} 250 -220 0 0 {name=p14 lab=gate_n5}
C {ipin.sym} 500 -400 0 0 {name=p15 lab=hold0}
C {ipin.sym} 500 -370 0 0 {name=p16 lab=hold1}
C {ipin.sym} 500 -340 0 0 {name=p17 lab=hold2}
C {ipin.sym} 500 -310 0 0 {name=p18 lab=hold3}
C {ipin.sym} 500 -280 0 0 {name=p19 lab=hold4}
C {ipin.sym} 500 -250 0 0 {name=p20 lab=hold5}
C {iopin.sym} 500 -220 0 0 {name=p21 lab=vss}
T {Every MOS leaves as, ad, ps and pd at 0, so the kit model computes them from w and ng.} 900 -420 0 0 0.3 0.3 {}
T {The array is drawn, so its wiring comes from the extracted layout and the schematic holds no wire loads.} 900 -390 0 0 0.3 0.3 {}
T {Side p units} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=M0P
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l1 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=gate_p0}
C {lab_pin.sym} 80 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {segment 0, 1 unit of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=M1P[1:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l5 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 200 0 0 {name=l6 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} 80 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {segment 1, 2 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 400 0 0 {name=M2P[3:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l9 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 400 0 0 {name=l10 sig_type=std_logic lab=gate_p2}
C {lab_pin.sym} 80 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {segment 2, 4 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 600 0 0 {name=M3P[7:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 570 0 1 {name=l13 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 600 0 0 {name=l14 sig_type=std_logic lab=gate_p3}
C {lab_pin.sym} 80 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {segment 3, 8 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 800 0 0 {name=M4P[15:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 770 0 1 {name=l17 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 800 0 0 {name=l18 sig_type=std_logic lab=gate_p4}
C {lab_pin.sym} 80 830 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {segment 4, 16 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1000 0 0 {name=M5P[31:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 80 970 0 1 {name=l21 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 40 1000 0 0 {name=l22 sig_type=std_logic lab=gate_p5}
C {lab_pin.sym} 80 1030 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {segment 5, 32 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 160 970 0 0 0.25 0.25 {}
T {Side n units} 1100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M0N
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l25 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 0 0 0 {name=l26 sig_type=std_logic lab=gate_n0}
C {lab_pin.sym} 1180 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {segment 0, 1 unit of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=M1N[1:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l29 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 200 0 0 {name=l30 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 1180 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {segment 1, 2 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 400 0 0 {name=M2N[3:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l33 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 400 0 0 {name=l34 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 1180 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {segment 2, 4 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 600 0 0 {name=M3N[7:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l37 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 600 0 0 {name=l38 sig_type=std_logic lab=gate_n3}
C {lab_pin.sym} 1180 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {segment 3, 8 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 800 0 0 {name=M4N[15:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 800 0 0 {name=l42 sig_type=std_logic lab=gate_n4}
C {lab_pin.sym} 1180 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {segment 4, 16 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1000 0 0 {name=M5N[31:0]
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l45 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1140 1000 0 0 {name=l46 sig_type=std_logic lab=gate_n5}
C {lab_pin.sym} 1180 1030 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
T {segment 5, 32 units of 20u / 0.45u with 5 um fingers
unit width set at slow_hot for 1260 um per side} 1260 970 0 0 0.25 0.25 {}
T {Neutralisation of side p} 2300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2360 0 0 0 {name=CN0P
model=cap_cmim
w=1.63u
l=1.63u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l49 sig_type=std_logic lab=gate_p0}
C {lab_pin.sym} 2360 30 0 1 {name=l50 sig_type=std_logic lab=drain_n}
T {4.25 fF for segment 0, 1 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 0.33 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2360 200 0 0 {name=CN1P
model=cap_cmim
w=2.37u
l=2.37u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 170 0 1 {name=l51 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} 2360 230 0 1 {name=l52 sig_type=std_logic lab=drain_n}
T {8.8 fF for segment 1, 2 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 1.05 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2360 400 0 0 {name=CN2P
model=cap_cmim
w=3.41u
l=3.41u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 370 0 1 {name=l53 sig_type=std_logic lab=gate_p2}
C {lab_pin.sym} 2360 430 0 1 {name=l54 sig_type=std_logic lab=drain_n}
T {18.0 fF for segment 2, 4 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 2.4 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2360 600 0 0 {name=CN3P
model=cap_cmim
w=4.87u
l=4.87u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 570 0 1 {name=l55 sig_type=std_logic lab=gate_p3}
C {lab_pin.sym} 2360 630 0 1 {name=l56 sig_type=std_logic lab=drain_n}
T {36.4 fF for segment 3, 8 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 5.2 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2360 800 0 0 {name=CN4P
model=cap_cmim
w=6.92u
l=6.92u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 770 0 1 {name=l57 sig_type=std_logic lab=gate_p4}
C {lab_pin.sym} 2360 830 0 1 {name=l58 sig_type=std_logic lab=drain_n}
T {72.9 fF for segment 4, 16 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 10.6 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2360 1000 0 0 {name=CN5P
model=cap_cmim
w=9.83u
l=9.83u
m=1
spiceprefix=X}
C {lab_pin.sym} 2360 970 0 1 {name=l59 sig_type=std_logic lab=gate_p5}
C {lab_pin.sym} 2360 1030 0 1 {name=l60 sig_type=std_logic lab=drain_n}
T {146.5 fF for segment 5, 32 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 21.7 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 2460 970 0 0 0.25 0.25 {}
T {Neutralisation of side n} 3300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3360 0 0 0 {name=CN0N
model=cap_cmim
w=1.63u
l=1.63u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 -30 0 1 {name=l61 sig_type=std_logic lab=gate_n0}
C {lab_pin.sym} 3360 30 0 1 {name=l62 sig_type=std_logic lab=drain_p}
T {4.25 fF for segment 0, 1 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 0.33 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 200 0 0 {name=CN1N
model=cap_cmim
w=2.37u
l=2.37u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 170 0 1 {name=l63 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 3360 230 0 1 {name=l64 sig_type=std_logic lab=drain_p}
T {8.8 fF for segment 1, 2 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 1.05 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 400 0 0 {name=CN2N
model=cap_cmim
w=3.41u
l=3.41u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 370 0 1 {name=l65 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 3360 430 0 1 {name=l66 sig_type=std_logic lab=drain_p}
T {18.0 fF for segment 2, 4 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 2.4 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 600 0 0 {name=CN3N
model=cap_cmim
w=4.87u
l=4.87u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 570 0 1 {name=l67 sig_type=std_logic lab=gate_n3}
C {lab_pin.sym} 3360 630 0 1 {name=l68 sig_type=std_logic lab=drain_p}
T {36.4 fF for segment 3, 8 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 5.2 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 800 0 0 {name=CN4N
model=cap_cmim
w=6.92u
l=6.92u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 770 0 1 {name=l69 sig_type=std_logic lab=gate_n4}
C {lab_pin.sym} 3360 830 0 1 {name=l70 sig_type=std_logic lab=drain_p}
T {72.9 fF for segment 4, 16 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 10.6 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3360 1000 0 0 {name=CN5N
model=cap_cmim
w=9.83u
l=9.83u
m=1
spiceprefix=X}
C {lab_pin.sym} 3360 970 0 1 {name=l71 sig_type=std_logic lab=gate_n5}
C {lab_pin.sym} 3360 1030 0 1 {name=l72 sig_type=std_logic lab=drain_p}
T {146.5 fF for segment 5, 32 x 3.9 fF of device gate-drain capacitance, where the stage's
reverse gain is least between slow_hot and fast_cold, and 21.7 fF that the drawn gate wiring
adds toward its own drain. Fed from the antiphase drain with the bottom plate on the drain.} 3460 970 0 0 0.25 0.25 {}
T {Gate holds of side p} 4300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 0 0 0 {name=MH0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 -30 0 1 {name=l73 sig_type=std_logic lab=gate_p0}
C {lab_pin.sym} 4340 0 0 0 {name=l74 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 4380 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {holds segment 0's gates at ground while it is off,
1 um per unit of the segment} 4460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 200 0 0 {name=MH1P
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 170 0 1 {name=l77 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} 4340 200 0 0 {name=l78 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 4380 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {holds segment 1's gates at ground while it is off,
1 um per unit of the segment} 4460 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 400 0 0 {name=MH2P
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 370 0 1 {name=l81 sig_type=std_logic lab=gate_p2}
C {lab_pin.sym} 4340 400 0 0 {name=l82 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 4380 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {holds segment 2's gates at ground while it is off,
1 um per unit of the segment} 4460 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 600 0 0 {name=MH3P
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 570 0 1 {name=l85 sig_type=std_logic lab=gate_p3}
C {lab_pin.sym} 4340 600 0 0 {name=l86 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 4380 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds segment 3's gates at ground while it is off,
1 um per unit of the segment} 4460 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 800 0 0 {name=MH4P
l=0.13u
w=16u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 770 0 1 {name=l89 sig_type=std_logic lab=gate_p4}
C {lab_pin.sym} 4340 800 0 0 {name=l90 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 4380 830 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {holds segment 4's gates at ground while it is off,
1 um per unit of the segment} 4460 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 1000 0 0 {name=MH5P
l=0.13u
w=32u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4380 970 0 1 {name=l93 sig_type=std_logic lab=gate_p5}
C {lab_pin.sym} 4340 1000 0 0 {name=l94 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 4380 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {holds segment 5's gates at ground while it is off,
1 um per unit of the segment} 4460 970 0 0 0.25 0.25 {}
T {Gate holds of side n} 5300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 0 0 0 {name=MH0N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 -30 0 1 {name=l97 sig_type=std_logic lab=gate_n0}
C {lab_pin.sym} 5340 0 0 0 {name=l98 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 5380 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {holds segment 0's gates at ground while it is off,
1 um per unit of the segment} 5460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 200 0 0 {name=MH1N
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 170 0 1 {name=l101 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 5340 200 0 0 {name=l102 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 5380 230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {holds segment 1's gates at ground while it is off,
1 um per unit of the segment} 5460 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 400 0 0 {name=MH2N
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 370 0 1 {name=l105 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 5340 400 0 0 {name=l106 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 5380 430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {holds segment 2's gates at ground while it is off,
1 um per unit of the segment} 5460 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 600 0 0 {name=MH3N
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 570 0 1 {name=l109 sig_type=std_logic lab=gate_n3}
C {lab_pin.sym} 5340 600 0 0 {name=l110 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 5380 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {holds segment 3's gates at ground while it is off,
1 um per unit of the segment} 5460 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 800 0 0 {name=MH4N
l=0.13u
w=16u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 770 0 1 {name=l113 sig_type=std_logic lab=gate_n4}
C {lab_pin.sym} 5340 800 0 0 {name=l114 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 5380 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {holds segment 4's gates at ground while it is off,
1 um per unit of the segment} 5460 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 1000 0 0 {name=MH5N
l=0.13u
w=32u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 5380 970 0 1 {name=l117 sig_type=std_logic lab=gate_n5}
C {lab_pin.sym} 5340 1000 0 0 {name=l118 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 5380 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {holds segment 5's gates at ground while it is off,
1 um per unit of the segment} 5460 970 0 0 0.25 0.25 {}
T {Dummies} 6300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6360 0 0 0 {name=MDP
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 6380 -30 0 1 {name=l121 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 6340 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {dummy of the 8 x 8 block of side p,
drain on the side p strap} 6460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6360 200 0 0 {name=MDN
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 6380 170 0 1 {name=l125 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 6340 200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {dummy of the 8 x 8 block of side n,
drain on the side n strap} 6460 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6360 400 0 0 {name=MDR
l=0.45u
w=1040u
ng=208
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 6380 370 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6340 400 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6380 400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {The ring of 52 dummy units around the 16 x 8 core is one device with every terminal on vss.
It carries no signal, and LVS drops it as a shorted dummy in both netlists.} 6460 370 0 0 0.25 0.25 {}

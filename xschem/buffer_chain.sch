v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_in_p lab=in_p}
C {ipin.sym} -300 40 0 0 {name=p_in_n lab=in_n}
C {opin.sym} -300 80 0 0 {name=p_out_p lab=out_p}
C {opin.sym} -300 120 0 0 {name=p_out_n lab=out_n}
C {ipin.sym} -300 160 0 0 {name=p_active lab=active}
C {iopin.sym} -300 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
N 0 -30 -40 -30 {lab=in_p}
C {lab_pin.sym} -40 -30 0 0 {name=l_C1_1 sig_type=std_logic lab=in_p}
N 0 30 -40 30 {lab=bias_p}
C {lab_pin.sym} -40 30 0 0 {name=l_C1_2 sig_type=std_logic lab=bias_p}
T {0.1 pF coupling, several times the first
gate, so about 80% of the preamplifier swing
arrives} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 270 -40 270 {lab=feedback_p}
C {lab_pin.sym} -40 270 0 0 {name=l_R1_1 sig_type=std_logic lab=feedback_p}
N 0 330 -40 330 {lab=bias_p}
C {lab_pin.sym} -40 330 0 0 {name=l_R1_2 sig_type=std_logic lab=bias_p}
T {About 50 kohm self-bias from the first
output. Its Miller load on the input stays
near 5 kohm} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -30 460 -30 {lab=first_p}
C {lab_pin.sym} 460 -30 0 1 {name=l_M1_D sig_type=std_logic lab=first_p}
N 380 0 340 0 {lab=bias_p}
C {lab_pin.sym} 340 0 0 0 {name=l_M1_G sig_type=std_logic lab=bias_p}
N 420 30 460 30 {lab=vss}
C {lab_pin.sym} 460 30 0 1 {name=l_M1_S sig_type=std_logic lab=vss}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {First stage, one third of the second} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M2
l=0.13u
w=9u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 270 460 270 {lab=vdd}
C {lab_pin.sym} 460 270 0 1 {name=l_M2_S sig_type=std_logic lab=vdd}
N 380 300 340 300 {lab=bias_p}
C {lab_pin.sym} 340 300 0 0 {name=l_M2_G sig_type=std_logic lab=bias_p}
N 420 330 460 330 {lab=first_p}
C {lab_pin.sym} 460 330 0 1 {name=l_M2_D sig_type=std_logic lab=first_p}
N 420 300 460 300 {lab=vdd}
C {lab_pin.sym} 460 300 0 1 {name=l_M2_B sig_type=std_logic lab=vdd}
T {Twice the NMOS in every stage, so the trip
points match} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3
l=0.13u
w=13.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 -30 860 -30 {lab=second_p}
C {lab_pin.sym} 860 -30 0 1 {name=l_M3_D sig_type=std_logic lab=second_p}
N 780 0 740 0 {lab=first_p}
C {lab_pin.sym} 740 0 0 0 {name=l_M3_G sig_type=std_logic lab=first_p}
N 820 30 860 30 {lab=vss}
C {lab_pin.sym} 860 30 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {Second stage, one third of the third} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M4
l=0.13u
w=27u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 270 860 270 {lab=vdd}
C {lab_pin.sym} 860 270 0 1 {name=l_M4_S sig_type=std_logic lab=vdd}
N 780 300 740 300 {lab=first_p}
C {lab_pin.sym} 740 300 0 0 {name=l_M4_G sig_type=std_logic lab=first_p}
N 820 330 860 330 {lab=second_p}
C {lab_pin.sym} 860 330 0 1 {name=l_M4_D sig_type=std_logic lab=second_p}
N 820 300 860 300 {lab=vdd}
C {lab_pin.sym} 860 300 0 1 {name=l_M4_B sig_type=std_logic lab=vdd}
T {Twice the NMOS} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 -30 1260 -30 {lab=out_p}
C {lab_pin.sym} 1260 -30 0 1 {name=l_M5_D sig_type=std_logic lab=out_p}
N 1180 0 1140 0 {lab=second_p}
C {lab_pin.sym} 1140 0 0 0 {name=l_M5_G sig_type=std_logic lab=second_p}
N 1220 30 1260 30 {lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=l_M5_S sig_type=std_logic lab=vss}
N 1220 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l_M5_B sig_type=std_logic lab=vss}
T {Last stage, about half the 64 unit-weight
load, for edges under 100 ps at slow_hot} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M6
l=0.13u
w=80u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 270 1260 270 {lab=vdd}
C {lab_pin.sym} 1260 270 0 1 {name=l_M6_S sig_type=std_logic lab=vdd}
N 1180 300 1140 300 {lab=second_p}
C {lab_pin.sym} 1140 300 0 0 {name=l_M6_G sig_type=std_logic lab=second_p}
N 1220 330 1260 330 {lab=out_p}
C {lab_pin.sym} 1260 330 0 1 {name=l_M6_D sig_type=std_logic lab=out_p}
N 1220 300 1260 300 {lab=vdd}
C {lab_pin.sym} 1260 300 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {Twice the NMOS} 1140 350 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=C2
m=1
value=50f}
N 1600 -30 1560 -30 {lab=out_p}
C {lab_pin.sym} 1560 -30 0 0 {name=l_C2_1 sig_type=std_logic lab=out_p}
N 1600 30 1560 30 {lab=vss}
C {lab_pin.sym} 1560 30 0 0 {name=l_C2_2 sig_type=std_logic lab=vss}
T {Estimated wire load, route to the segment
drivers and replica} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
N 0 870 -40 870 {lab=in_n}
C {lab_pin.sym} -40 870 0 0 {name=l_C3_1 sig_type=std_logic lab=in_n}
N 0 930 -40 930 {lab=bias_n}
C {lab_pin.sym} -40 930 0 0 {name=l_C3_2 sig_type=std_logic lab=bias_n}
T {0.1 pF coupling, several times the first
gate, so about 80% of the preamplifier swing
arrives} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R2
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 0 1170 -40 1170 {lab=feedback_n}
C {lab_pin.sym} -40 1170 0 0 {name=l_R2_1 sig_type=std_logic lab=feedback_n}
N 0 1230 -40 1230 {lab=bias_n}
C {lab_pin.sym} -40 1230 0 0 {name=l_R2_2 sig_type=std_logic lab=bias_n}
T {About 50 kohm self-bias from the first
output. Its Miller load on the input stays
near 5 kohm} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M7
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 870 460 870 {lab=first_n}
C {lab_pin.sym} 460 870 0 1 {name=l_M7_D sig_type=std_logic lab=first_n}
N 380 900 340 900 {lab=bias_n}
C {lab_pin.sym} 340 900 0 0 {name=l_M7_G sig_type=std_logic lab=bias_n}
N 420 930 460 930 {lab=vss}
C {lab_pin.sym} 460 930 0 1 {name=l_M7_S sig_type=std_logic lab=vss}
N 420 900 460 900 {lab=vss}
C {lab_pin.sym} 460 900 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
T {First stage, one third of the second} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M8
l=0.13u
w=9u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 1170 460 1170 {lab=vdd}
C {lab_pin.sym} 460 1170 0 1 {name=l_M8_S sig_type=std_logic lab=vdd}
N 380 1200 340 1200 {lab=bias_n}
C {lab_pin.sym} 340 1200 0 0 {name=l_M8_G sig_type=std_logic lab=bias_n}
N 420 1230 460 1230 {lab=first_n}
C {lab_pin.sym} 460 1230 0 1 {name=l_M8_D sig_type=std_logic lab=first_n}
N 420 1200 460 1200 {lab=vdd}
C {lab_pin.sym} 460 1200 0 1 {name=l_M8_B sig_type=std_logic lab=vdd}
T {Twice the NMOS in every stage, so the trip
points match} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M9
l=0.13u
w=13.5u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 870 860 870 {lab=second_n}
C {lab_pin.sym} 860 870 0 1 {name=l_M9_D sig_type=std_logic lab=second_n}
N 780 900 740 900 {lab=first_n}
C {lab_pin.sym} 740 900 0 0 {name=l_M9_G sig_type=std_logic lab=first_n}
N 820 930 860 930 {lab=vss}
C {lab_pin.sym} 860 930 0 1 {name=l_M9_S sig_type=std_logic lab=vss}
N 820 900 860 900 {lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=l_M9_B sig_type=std_logic lab=vss}
T {Second stage, one third of the third} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M10
l=0.13u
w=27u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 820 1170 860 1170 {lab=vdd}
C {lab_pin.sym} 860 1170 0 1 {name=l_M10_S sig_type=std_logic lab=vdd}
N 780 1200 740 1200 {lab=first_n}
C {lab_pin.sym} 740 1200 0 0 {name=l_M10_G sig_type=std_logic lab=first_n}
N 820 1230 860 1230 {lab=second_n}
C {lab_pin.sym} 860 1230 0 1 {name=l_M10_D sig_type=std_logic lab=second_n}
N 820 1200 860 1200 {lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l_M10_B sig_type=std_logic lab=vdd}
T {Twice the NMOS} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M11
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 870 1260 870 {lab=out_n}
C {lab_pin.sym} 1260 870 0 1 {name=l_M11_D sig_type=std_logic lab=out_n}
N 1180 900 1140 900 {lab=second_n}
C {lab_pin.sym} 1140 900 0 0 {name=l_M11_G sig_type=std_logic lab=second_n}
N 1220 930 1260 930 {lab=vss}
C {lab_pin.sym} 1260 930 0 1 {name=l_M11_S sig_type=std_logic lab=vss}
N 1220 900 1260 900 {lab=vss}
C {lab_pin.sym} 1260 900 0 1 {name=l_M11_B sig_type=std_logic lab=vss}
T {Last stage, about half the 64 unit-weight
load, for edges under 100 ps at slow_hot} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M12
l=0.13u
w=80u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1220 1170 1260 1170 {lab=vdd}
C {lab_pin.sym} 1260 1170 0 1 {name=l_M12_S sig_type=std_logic lab=vdd}
N 1180 1200 1140 1200 {lab=second_n}
C {lab_pin.sym} 1140 1200 0 0 {name=l_M12_G sig_type=std_logic lab=second_n}
N 1220 1230 1260 1230 {lab=out_n}
C {lab_pin.sym} 1260 1230 0 1 {name=l_M12_D sig_type=std_logic lab=out_n}
N 1220 1200 1260 1200 {lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l_M12_B sig_type=std_logic lab=vdd}
T {Twice the NMOS} 1140 1250 0 0 0.2 0.2 {}
C {capa.sym} 1600 900 0 0 {name=C4
m=1
value=50f}
N 1600 870 1560 870 {lab=out_n}
C {lab_pin.sym} 1560 870 0 0 {name=l_C4_1 sig_type=std_logic lab=out_n}
N 1600 930 1560 930 {lab=vss}
C {lab_pin.sym} 1560 930 0 0 {name=l_C4_2 sig_type=std_logic lab=vss}
T {Estimated wire load, route to the segment
drivers and replica} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 570 60 570 {lab=first_p}
C {lab_pin.sym} 60 570 0 1 {name=l_M13_D sig_type=std_logic lab=first_p}
N -20 600 -60 600 {lab=active}
C {lab_pin.sym} -60 600 0 0 {name=l_M13_G sig_type=std_logic lab=active}
N 20 630 60 630 {lab=feedback_p}
C {lab_pin.sym} 60 630 0 1 {name=l_M13_S sig_type=std_logic lab=feedback_p}
N 20 600 60 600 {lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
T {Closes the self-bias when active is high.
At mid-supply it adds 0.5 kohm (fast_cold)
to 23 kohm (slow_cold) to the 50 kohm of
the resistor, which only slows the bias} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 570 460 570 {lab=first_p}
C {lab_pin.sym} 460 570 0 1 {name=l_M14_S sig_type=std_logic lab=first_p}
N 380 600 340 600 {lab=active_b}
C {lab_pin.sym} 340 600 0 0 {name=l_M14_G sig_type=std_logic lab=active_b}
N 420 630 460 630 {lab=feedback_p}
C {lab_pin.sym} 460 630 0 1 {name=l_M14_D sig_type=std_logic lab=feedback_p}
N 420 600 460 600 {lab=vdd}
C {lab_pin.sym} 460 600 0 1 {name=l_M14_B sig_type=std_logic lab=vdd}
T {PMOS half of the self-bias switch,
twice the NMOS} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 570 860 570 {lab=bias_p}
C {lab_pin.sym} 860 570 0 1 {name=l_M15_D sig_type=std_logic lab=bias_p}
N 780 600 740 600 {lab=active_b}
C {lab_pin.sym} 740 600 0 0 {name=l_M15_G sig_type=std_logic lab=active_b}
N 820 630 860 630 {lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l_M15_S sig_type=std_logic lab=vss}
N 820 600 860 600 {lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l_M15_B sig_type=std_logic lab=vss}
T {Holds the first gate at vss when active
is low, so every stage rests at a rail.
Small, to add little to the input node} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M16
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 1470 60 1470 {lab=first_n}
C {lab_pin.sym} 60 1470 0 1 {name=l_M16_D sig_type=std_logic lab=first_n}
N -20 1500 -60 1500 {lab=active}
C {lab_pin.sym} -60 1500 0 0 {name=l_M16_G sig_type=std_logic lab=active}
N 20 1530 60 1530 {lab=feedback_n}
C {lab_pin.sym} 60 1530 0 1 {name=l_M16_S sig_type=std_logic lab=feedback_n}
N 20 1500 60 1500 {lab=vss}
C {lab_pin.sym} 60 1500 0 1 {name=l_M16_B sig_type=std_logic lab=vss}
T {Closes the self-bias when active is high.
At mid-supply it adds 0.5 kohm (fast_cold)
to 23 kohm (slow_cold) to the 50 kohm of
the resistor, which only slows the bias} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M17
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 1470 460 1470 {lab=first_n}
C {lab_pin.sym} 460 1470 0 1 {name=l_M17_S sig_type=std_logic lab=first_n}
N 380 1500 340 1500 {lab=active_b}
C {lab_pin.sym} 340 1500 0 0 {name=l_M17_G sig_type=std_logic lab=active_b}
N 420 1530 460 1530 {lab=feedback_n}
C {lab_pin.sym} 460 1530 0 1 {name=l_M17_D sig_type=std_logic lab=feedback_n}
N 420 1500 460 1500 {lab=vdd}
C {lab_pin.sym} 460 1500 0 1 {name=l_M17_B sig_type=std_logic lab=vdd}
T {PMOS half of the self-bias switch,
twice the NMOS} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 820 1470 860 1470 {lab=bias_n}
C {lab_pin.sym} 860 1470 0 1 {name=l_M18_D sig_type=std_logic lab=bias_n}
N 780 1500 740 1500 {lab=active_b}
C {lab_pin.sym} 740 1500 0 0 {name=l_M18_G sig_type=std_logic lab=active_b}
N 820 1530 860 1530 {lab=vss}
C {lab_pin.sym} 860 1530 0 1 {name=l_M18_S sig_type=std_logic lab=vss}
N 820 1500 860 1500 {lab=vss}
C {lab_pin.sym} 860 1500 0 1 {name=l_M18_B sig_type=std_logic lab=vss}
T {Holds the first gate at vss when active
is low, so every stage rests at a rail.
Small, to add little to the input node} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 1770 60 1770 {lab=vdd}
C {lab_pin.sym} 60 1770 0 1 {name=l_M19_S sig_type=std_logic lab=vdd}
N -20 1800 -60 1800 {lab=active}
C {lab_pin.sym} -60 1800 0 0 {name=l_M19_G sig_type=std_logic lab=active}
N 20 1830 60 1830 {lab=active_b}
C {lab_pin.sym} 60 1830 0 1 {name=l_M19_D sig_type=std_logic lab=active_b}
N 20 1800 60 1800 {lab=vdd}
C {lab_pin.sym} 60 1800 0 1 {name=l_M19_B sig_type=std_logic lab=vdd}
T {Enable inverter, logic size} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 1770 460 1770 {lab=active_b}
C {lab_pin.sym} 460 1770 0 1 {name=l_M20_D sig_type=std_logic lab=active_b}
N 380 1800 340 1800 {lab=active}
C {lab_pin.sym} 340 1800 0 0 {name=l_M20_G sig_type=std_logic lab=active}
N 420 1830 460 1830 {lab=vss}
C {lab_pin.sym} 460 1830 0 1 {name=l_M20_S sig_type=std_logic lab=vss}
N 420 1800 460 1800 {lab=vss}
C {lab_pin.sym} 460 1800 0 1 {name=l_M20_B sig_type=std_logic lab=vss}
T {Enable inverter, logic size} 340 1850 0 0 0.2 0.2 {}
T {KENSA buffer chain} -300 -250 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit subcircuits compute them.} -300 -200 0 0 0.25 0.25 {}
T {With active low the self-bias opens and the first gates are held at vss, so every stage rests at a rail.} -300 -170 0 0 0.25 0.25 {}

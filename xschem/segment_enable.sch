v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=drive_en}
C {ipin.sym} -700 -370 0 0 {name=p1 lab=bias_en}
C {opin.sym} -700 -340 0 0 {name=p2 lab=en}
C {opin.sym} -700 -310 0 0 {name=p3 lab=en_b}
C {opin.sym} -700 -280 0 0 {name=p4 lab=hold}
C {iopin.sym} -700 -250 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -220 0 0 {name=p6 lab=vss}
T {segment_enable} -720 -520 0 0 0.4 0.4 {}
T {One per segment, shared by the drivers of both sides, so the two sides switch together.
Sizes after the first stage are per unit of weight and cover both sides' drivers.} -720 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -300 -40 -300 {lab=drive_en}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=drive_en}
N 20 -270 20 -250 {lab=select}
C {lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=select}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {16u and 8u whatever the weight: every code pin
sees the same load, and the weight-scaled stages
after it have one delay, so every segment
switches at the same time} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -100 {lab=select}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=select}
N -20 -50 -40 -50 {lab=drive_en}
C {lab_pin.sym} -40 -50 0 0 {name=l6 sig_type=std_logic lab=drive_en}
N 20 -20 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8u} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=M3
l=0.13u
w='2*weight*1e-6'
ng='2*weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -330 370 -350 {lab=vdd}
C {lab_pin.sym} 370 -350 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 330 -300 310 -300 {lab=select}
C {lab_pin.sym} 310 -300 0 0 {name=l10 sig_type=std_logic lab=select}
N 370 -270 370 -250 {lab=en}
C {lab_pin.sym} 370 -250 0 1 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 370 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1u per unit and side: en rises fast,
so a starting segment is not late} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -50 0 0 {name=M4
l=0.13u
w='2*weight*0.35e-6'
ng='2*weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -80 370 -100 {lab=en}
C {lab_pin.sym} 370 -100 0 1 {name=l13 sig_type=std_logic lab=en}
N 330 -50 310 -50 {lab=select}
C {lab_pin.sym} 310 -50 0 0 {name=l14 sig_type=std_logic lab=select}
N 370 -20 370 0 {lab=vss}
C {lab_pin.sym} 370 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.35u per unit and side, weak: en falls
slowly, so a stopping segment hands over
about 100 ps after the starting one} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M5
l=0.13u
w='2*weight*1e-6'
ng='2*weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -330 720 -350 {lab=vdd}
C {lab_pin.sym} 720 -350 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 680 -300 660 -300 {lab=en}
C {lab_pin.sym} 660 -300 0 0 {name=l18 sig_type=std_logic lab=en}
N 720 -270 720 -250 {lab=en_b}
C {lab_pin.sym} 720 -250 0 1 {name=l19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1u per unit and side: en_b for the
stacked pull-ups and the park switches} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=M6
l=0.13u
w='2*weight*0.5e-6'
ng='2*weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -80 720 -100 {lab=en_b}
C {lab_pin.sym} 720 -100 0 1 {name=l21 sig_type=std_logic lab=en_b}
N 680 -50 660 -50 {lab=en}
C {lab_pin.sym} 660 -50 0 0 {name=l22 sig_type=std_logic lab=en}
N 720 -20 720 0 {lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.5u per unit and side} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=M7
l=0.13u
w='2*weight*0.15e-6'
ng='2*weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1070 -330 1070 -350 {lab=vdd}
C {lab_pin.sym} 1070 -350 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1030 -300 1010 -300 {lab=bias_en}
C {lab_pin.sym} 1010 -300 0 0 {name=l26 sig_type=std_logic lab=bias_en}
N 1070 -270 1070 -250 {lab=hold}
C {lab_pin.sym} 1070 -250 0 1 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1070 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.15u per unit and side, the narrowest
finger: hold rises over about 2 ns, so a
stopping segment keeps its gate bias
while the starting one takes over} 990 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -50 0 0 {name=M8
l=0.13u
w='2*weight*0.5e-6'
ng='2*weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1070 -80 1070 -100 {lab=hold}
C {lab_pin.sym} 1070 -100 0 1 {name=l29 sig_type=std_logic lab=hold}
N 1030 -50 1010 -50 {lab=bias_en}
C {lab_pin.sym} 1010 -50 0 0 {name=l30 sig_type=std_logic lab=bias_en}
N 1070 -20 1070 0 {lab=vss}
C {lab_pin.sym} 1070 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 -50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.5u per unit and side: releases the
gates as soon as bias_en rises} 990 20 0 0 0.2 0.2 {}

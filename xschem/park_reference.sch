v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=in}
C {ipin.sym} -700 -370 0 0 {name=p1 lab=opposite}
C {opin.sym} -700 -340 0 0 {name=p2 lab=park}
C {iopin.sym} -700 -310 0 0 {name=p3 lab=vdd}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=vss}
T {park_reference} -720 -520 0 0 0.4 0.4 {}
T {The running mean of a driver, for the drives of the disabled segments of one side.
Sizes are per unit served (weight = 63 for a side). Inverters from both carriers cancel each
other's ripple, which a parked segment would otherwise pass to the load while bias_en leads.} -720 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=M1
l=0.13u
w='weight*0.8e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -580 20 -600 {lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -550 -40 -550 {lab=vss}
C {lab_pin.sym} -40 -550 0 0 {name=l2 sig_type=std_logic lab=vss}
N 20 -520 20 -500 {lab=stack_in}
C {lab_pin.sym} 20 -500 0 1 {name=l3 sig_type=std_logic lab=stack_in}
C {lab_pin.sym} 20 -550 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {An eighth of a driver's gated inverter per unit,
its enables held on, so the mean tracks the
drive's over the corners} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2
l=0.13u
w='weight*0.4e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=stack_in}
C {lab_pin.sym} 20 -350 0 1 {name=l5 sig_type=std_logic lab=stack_in}
N -20 -300 -40 -300 {lab=in}
C {lab_pin.sym} -40 -300 0 0 {name=l6 sig_type=std_logic lab=in}
N 20 -270 20 -250 {lab=from_in}
C {lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=from_in}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {0.4u per unit} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M3
l=0.13u
w='weight*0.2e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -100 {lab=from_in}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=from_in}
N -20 -50 -40 -50 {lab=in}
C {lab_pin.sym} -40 -50 0 0 {name=l10 sig_type=std_logic lab=in}
N 20 -20 20 0 {lab=sink_in}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=sink_in}
C {lab_pin.sym} 20 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.2u per unit} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4
l=0.13u
w='weight*0.4e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=sink_in}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=sink_in}
N -20 200 -40 200 {lab=vdd}
C {lab_pin.sym} -40 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 20 230 20 250 {lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.4u per unit} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -550 0 0 {name=M5
l=0.13u
w='weight*0.8e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -580 370 -600 {lab=vdd}
C {lab_pin.sym} 370 -600 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 330 -550 310 -550 {lab=vss}
C {lab_pin.sym} 310 -550 0 0 {name=l18 sig_type=std_logic lab=vss}
N 370 -520 370 -500 {lab=stack_opposite}
C {lab_pin.sym} 370 -500 0 1 {name=l19 sig_type=std_logic lab=stack_opposite}
C {lab_pin.sym} 370 -550 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {The same from the opposite carrier} 290 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=M6
l=0.13u
w='weight*0.4e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -330 370 -350 {lab=stack_opposite}
C {lab_pin.sym} 370 -350 0 1 {name=l21 sig_type=std_logic lab=stack_opposite}
N 330 -300 310 -300 {lab=opposite}
C {lab_pin.sym} 310 -300 0 0 {name=l22 sig_type=std_logic lab=opposite}
N 370 -270 370 -250 {lab=from_opposite}
C {lab_pin.sym} 370 -250 0 1 {name=l23 sig_type=std_logic lab=from_opposite}
C {lab_pin.sym} 370 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {0.4u per unit} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -50 0 0 {name=M7
l=0.13u
w='weight*0.2e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -80 370 -100 {lab=from_opposite}
C {lab_pin.sym} 370 -100 0 1 {name=l25 sig_type=std_logic lab=from_opposite}
N 330 -50 310 -50 {lab=opposite}
C {lab_pin.sym} 310 -50 0 0 {name=l26 sig_type=std_logic lab=opposite}
N 370 -20 370 0 {lab=sink_opposite}
C {lab_pin.sym} 370 0 0 1 {name=l27 sig_type=std_logic lab=sink_opposite}
C {lab_pin.sym} 370 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.2u per unit} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=M8
l=0.13u
w='weight*0.4e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 170 370 150 {lab=sink_opposite}
C {lab_pin.sym} 370 150 0 1 {name=l29 sig_type=std_logic lab=sink_opposite}
N 330 200 310 200 {lab=vdd}
C {lab_pin.sym} 310 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 370 230 370 250 {lab=vss}
C {lab_pin.sym} 370 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.4u per unit} 290 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R1
w=0.5e-6
l=28.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 700 -330 700 -350 {lab=from_in}
C {lab_pin.sym} 700 -350 0 1 {name=l33 sig_type=std_logic lab=from_in}
N 700 -270 700 -250 {lab=park}
C {lab_pin.sym} 700 -250 0 1 {name=l34 sig_type=std_logic lab=park}
T {0.5u x 28.8u per unit (15 kohm)} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -50 0 0 {name=R2
w=0.5e-6
l=28.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 700 -80 700 -100 {lab=from_opposite}
C {lab_pin.sym} 700 -100 0 1 {name=l35 sig_type=std_logic lab=from_opposite}
N 700 -20 700 0 {lab=park}
C {lab_pin.sym} 700 0 0 1 {name=l36 sig_type=std_logic lab=park}
T {15 kohm per unit: with C1 and the coupling
caps a 2 ns filter, so the park recovers
from a bias_en charge well within one tick} 640 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -200 0 0 {name=C1
model=cap_cmim
w=9.5e-6
l=9.5e-6
m=weight
spiceprefix=X}
N 1050 -230 1050 -250 {lab=park}
C {lab_pin.sym} 1050 -250 0 1 {name=l37 sig_type=std_logic lab=park}
N 1050 -170 1050 -150 {lab=vss}
C {lab_pin.sym} 1050 -150 0 1 {name=l38 sig_type=std_logic lab=vss}
T {One coupling-cap unit per unit:
holds the park's mean} 990 -130 0 0 0.2 0.2 {}

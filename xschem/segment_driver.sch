v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=in}
C {ipin.sym} -700 -360 0 0 {name=p1 lab=drive_en}
C {ipin.sym} -700 -320 0 0 {name=p2 lab=bias_en}
C {ipin.sym} -700 -280 0 0 {name=p3 lab=vbias}
C {opin.sym} -700 -240 0 0 {name=p4 lab=drive}
C {opin.sym} -700 -200 0 0 {name=p5 lab=gate}
C {opin.sym} -700 -180 0 0 {name=p8 lab=hold}
C {iopin.sym} -700 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=vss}
T {segment_driver} -720 -520 0 0 0.4 0.4 {}
T {Sizes are given per unit weight. MOS widths and finger counts scale with weight,
and cap_cmim and rppd take m=weight. Their copies share one mismatch draw, which
does no harm: the rppd only sets the bias time constant and MIM matching is near 0.1 %.
MOS junction areas are left at 0 for the kit subcircuits to compute.
drive is held low while drive_en is low. A starting segment then draws less charge
from vbias than it would with drive held high.} -720 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w='weight*1e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
N -20 -300 -40 -300 {lab=drive_en}
C {lab_pin.sym} -40 -300 0 0 {name=l14 sig_type=std_logic lab=drive_en}
N 20 -270 20 -250 {lab=en_b}
C {lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {1u per unit: static control line} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M2
l=0.13u
w='weight*0.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -100 {lab=en_b}
C {lab_pin.sym} 20 -100 0 1 {name=l21 sig_type=std_logic lab=en_b}
N -20 -50 -40 -50 {lab=drive_en}
C {lab_pin.sym} -40 -50 0 0 {name=l23 sig_type=std_logic lab=drive_en}
N 20 -20 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {0.5u per unit: static control line} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -450 0 0 {name=M3
l=0.13u
w='weight*6.4e-6'
ng='2*weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -480 370 -500 {lab=vdd}
C {lab_pin.sym} 370 -500 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 330 -450 310 -450 {lab=en_b}
C {lab_pin.sym} 310 -450 0 0 {name=l32 sig_type=std_logic lab=en_b}
N 370 -420 370 -400 {lab=stack}
C {lab_pin.sym} 370 -400 0 1 {name=l34 sig_type=std_logic lab=stack}
C {lab_pin.sym} 370 -450 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {6.4u per unit: twice the input pmos
to keep the stacked pull-up fast} 290 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -250 0 0 {name=M4
l=0.13u
w='weight*3.2e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -280 370 -300 {lab=stack}
C {lab_pin.sym} 370 -300 0 1 {name=l39 sig_type=std_logic lab=stack}
N 330 -250 310 -250 {lab=in}
C {lab_pin.sym} 310 -250 0 0 {name=l41 sig_type=std_logic lab=in}
N 370 -220 370 -200 {lab=drive}
C {lab_pin.sym} 370 -200 0 1 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 370 -250 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {3.2u per unit: with M5 the input load
is 4.8u per unit} 290 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -20 0 0 {name=M5
l=0.13u
w='weight*1.6e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -50 370 -70 {lab=drive}
C {lab_pin.sym} 370 -70 0 1 {name=l48 sig_type=std_logic lab=drive}
N 330 -20 310 -20 {lab=in}
C {lab_pin.sym} 310 -20 0 0 {name=l50 sig_type=std_logic lab=in}
N 370 10 370 30 {lab=vss}
C {lab_pin.sym} 370 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 -20 0 1 {name=l53 sig_type=std_logic lab=vss}
T {1.6u per unit: pull-down
matched to the stacked pull-up} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -20 0 0 {name=M6
l=0.13u
w='weight*0.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 670 -50 670 -70 {lab=drive}
C {lab_pin.sym} 670 -70 0 1 {name=l57 sig_type=std_logic lab=drive}
N 630 -20 610 -20 {lab=en_b}
C {lab_pin.sym} 610 -20 0 0 {name=l59 sig_type=std_logic lab=en_b}
N 670 10 670 30 {lab=vss}
C {lab_pin.sym} 670 30 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -20 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.5u per unit: only holds drive
low while disabled} 590 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -250 0 0 {name=C1
model=cap_cmim
w=9.5e-6
l=9.5e-6
m=weight
spiceprefix=X}
N 950 -280 950 -300 {lab=gate}
C {lab_pin.sym} 950 -300 0 1 {name=l66 sig_type=std_logic lab=gate}
N 950 -220 950 -200 {lab=drive}
C {lab_pin.sym} 950 -200 0 1 {name=l68 sig_type=std_logic lab=drive}
T {9.5u x 9.5u per unit (137 fF):
about 3 times the 20 um unit's gate load,
for 0.9 Vpp from a 1.2 V drive.
Bottom plate on the driven side.} 890 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7
l=0.13u
w='weight*1e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 220 20 200 {lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
N -20 250 -40 250 {lab=bias_en}
C {lab_pin.sym} -40 250 0 0 {name=l74 sig_type=std_logic lab=bias_en}
N 20 280 20 300 {lab=hold}
C {lab_pin.sym} 20 300 0 1 {name=l76 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 250 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {1u per unit: static control line} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M8
l=0.13u
w='weight*0.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 470 20 450 {lab=hold}
C {lab_pin.sym} 20 450 0 1 {name=l81 sig_type=std_logic lab=hold}
N -20 500 -40 500 {lab=bias_en}
C {lab_pin.sym} -40 500 0 0 {name=l83 sig_type=std_logic lab=bias_en}
N 20 530 20 550 {lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l86 sig_type=std_logic lab=vss}
T {0.5u per unit: static control line} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=M9
l=0.13u
w='weight*1.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 270 370 250 {lab=vbias}
C {lab_pin.sym} 370 250 0 1 {name=l90 sig_type=std_logic lab=vbias}
N 330 300 310 300 {lab=bias_en}
C {lab_pin.sym} 310 300 0 0 {name=l92 sig_type=std_logic lab=bias_en}
N 370 330 370 350 {lab=feed}
C {lab_pin.sym} 370 350 0 1 {name=l94 sig_type=std_logic lab=feed}
C {lab_pin.sym} 370 300 0 1 {name=l95 sig_type=std_logic lab=vss}
T {1.5u per unit: passes the low end
of the 0.4 to 1.2 V range} 290 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 550 0 0 {name=M10
l=0.13u
w='weight*4e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 520 370 500 {lab=vbias}
C {lab_pin.sym} 370 500 0 1 {name=l99 sig_type=std_logic lab=vbias}
N 330 550 310 550 {lab=hold}
C {lab_pin.sym} 310 550 0 0 {name=l101 sig_type=std_logic lab=hold}
N 370 580 370 600 {lab=feed}
C {lab_pin.sym} 370 600 0 1 {name=l103 sig_type=std_logic lab=feed}
C {lab_pin.sym} 370 550 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {4u per unit: passes the high end. Wide enough
that the gate swing across the switch
barely shifts the gate mean} 290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 300 0 0 {name=R1
w=0.5e-6
l='spread*16.8e-6'
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 650 270 650 250 {lab=feed}
C {lab_pin.sym} 650 250 0 1 {name=l108 sig_type=std_logic lab=feed}
N 650 330 650 350 {lab=gate}
C {lab_pin.sym} 650 350 0 1 {name=l110 sig_type=std_logic lab=gate}
T {0.5u x 16.8u per unit (8.7 kohm) times spread:
bias time constant near 2 ns with the coupling
cap and the gate. spread = 3 on weight 16 and 5 on
weight 32 spreads their enable charge over 5 to 9 ns,
which the vbias buffer can follow} 590 370 0 0 0.2 0.2 {}
C {capa.sym} 1250 -250 0 0 {name=C2
m=1
value='weight*1f'}
N 1250 -280 1250 -300 {lab=drive}
C {lab_pin.sym} 1250 -300 0 1 {name=l123 sig_type=std_logic lab=drive}
N 1250 -220 1250 -200 {lab=vss}
C {lab_pin.sym} 1250 -200 0 1 {name=l125 sig_type=std_logic lab=vss}
T {Wire load, driver to
coupling cap} 1190 -180 0 0 0.2 0.2 {}
C {capa.sym} 1250 300 0 0 {name=C3
m=1
value='weight*1f'}
N 1250 270 1250 250 {lab=gate}
C {lab_pin.sym} 1250 250 0 1 {name=l129 sig_type=std_logic lab=gate}
N 1250 330 1250 350 {lab=vss}
C {lab_pin.sym} 1250 350 0 1 {name=l131 sig_type=std_logic lab=vss}
T {Wire load, coupling cap
to the gate bus} 1190 370 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=in}
C {ipin.sym} -700 -370 0 0 {name=p1 lab=park}
C {ipin.sym} -700 -340 0 0 {name=p2 lab=en}
C {ipin.sym} -700 -310 0 0 {name=p3 lab=en_b}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -700 -250 0 0 {name=p5 lab=hold}
C {ipin.sym} -700 -220 0 0 {name=p6 lab=vbias}
C {opin.sym} -700 -190 0 0 {name=p7 lab=drive}
C {opin.sym} -700 -160 0 0 {name=p8 lab=gate}
C {iopin.sym} -700 -130 0 0 {name=p9 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p10 lab=vss}
T {segment_driver} -720 -520 0 0 0.4 0.4 {}
T {Sizes are given per unit weight. MOS widths and finger counts scale with weight,
and cap_cmim and rppd take m=weight. Their copies share one mismatch draw, which
does no harm: the rppd only sets the bias time constant and MIM matching is near 0.1 %.
MOS junction areas are left at 0 for the kit subcircuits to compute.
A disabled driver floats and its drive is held at park, the running mean of a driver
(about 0.58 V at 1.2 V), so the coupling cap already holds vbias less that mean when
the drive starts, and the gate starts at its settled bias. The park holds while the
segment is off too, so bias_en only charges the gate from ground to vbias.} -720 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w='weight*6.4e-6'
ng='2*weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -300 -40 -300 {lab=en_b}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=en_b}
N 20 -270 20 -250 {lab=stack}
C {lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6.4u per unit: twice the input pmos
to keep the stacked pull-up fast} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=M2
l=0.13u
w='weight*3.2e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -330 370 -350 {lab=stack}
C {lab_pin.sym} 370 -350 0 1 {name=l5 sig_type=std_logic lab=stack}
N 330 -300 310 -300 {lab=in}
C {lab_pin.sym} 310 -300 0 0 {name=l6 sig_type=std_logic lab=in}
N 370 -270 370 -250 {lab=drive}
C {lab_pin.sym} 370 -250 0 1 {name=l7 sig_type=std_logic lab=drive}
C {lab_pin.sym} 370 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {3.2u per unit: with M3 the input load
is 4.8u per unit} 290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -50 0 0 {name=M3
l=0.13u
w='weight*1.6e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -80 370 -100 {lab=drive}
C {lab_pin.sym} 370 -100 0 1 {name=l9 sig_type=std_logic lab=drive}
N 330 -50 310 -50 {lab=in}
C {lab_pin.sym} 310 -50 0 0 {name=l10 sig_type=std_logic lab=in}
N 370 -20 370 0 {lab=sink}
C {lab_pin.sym} 370 0 0 1 {name=l11 sig_type=std_logic lab=sink}
C {lab_pin.sym} 370 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1.6u per unit: pull-down
matched to the stacked pull-up} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M4
l=0.13u
w='weight*3.2e-6'
ng='2*weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -100 {lab=sink}
C {lab_pin.sym} 20 -100 0 1 {name=l13 sig_type=std_logic lab=sink}
N -20 -50 -40 -50 {lab=en}
C {lab_pin.sym} -40 -50 0 0 {name=l14 sig_type=std_logic lab=en}
N 20 -20 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3.2u per unit: twice M3, like the stacked
pull-up, so a disabled driver floats} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C1
model=cap_cmim
w=9.5e-6
l=9.5e-6
m=weight
spiceprefix=X}
N 700 -280 700 -300 {lab=gate}
C {lab_pin.sym} 700 -300 0 1 {name=l17 sig_type=std_logic lab=gate}
N 700 -220 700 -200 {lab=drive}
C {lab_pin.sym} 700 -200 0 1 {name=l18 sig_type=std_logic lab=drive}
T {9.5u x 9.5u per unit (137 fF):
about 3 times the 20 um unit's gate load,
for 0.9 Vpp from a 1.2 V drive.
Bottom plate on the driven side.} 640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -300 0 0 {name=M5
l=0.13u
w='weight*1.5e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1070 -330 1070 -350 {lab=drive}
C {lab_pin.sym} 1070 -350 0 1 {name=l19 sig_type=std_logic lab=drive}
N 1030 -300 1010 -300 {lab=en_b}
C {lab_pin.sym} 1010 -300 0 0 {name=l20 sig_type=std_logic lab=en_b}
N 1070 -270 1070 -250 {lab=park}
C {lab_pin.sym} 1070 -250 0 1 {name=l21 sig_type=std_logic lab=park}
C {lab_pin.sym} 1070 -300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Park switch with M6, closed while the driver is
disabled. 1.5u and 3u per unit: a stopping drive
is left at a rail, and the park must take it to
the mean within about 30 ps, or the kick acts as
an overlap of the hand-over} 990 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -50 0 0 {name=M6
l=0.13u
w='weight*3e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1070 -80 1070 -100 {lab=drive}
C {lab_pin.sym} 1070 -100 0 1 {name=l23 sig_type=std_logic lab=drive}
N 1030 -50 1010 -50 {lab=en}
C {lab_pin.sym} 1010 -50 0 0 {name=l24 sig_type=std_logic lab=en}
N 1070 -20 1070 0 {lab=park}
C {lab_pin.sym} 1070 0 0 1 {name=l25 sig_type=std_logic lab=park}
C {lab_pin.sym} 1070 -50 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {3u per unit} 990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7
l=0.13u
w='weight*1.5e-6'
ng=weight
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 270 20 250 {lab=vbias}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=vbias}
N -20 300 -40 300 {lab=bias_en}
C {lab_pin.sym} -40 300 0 0 {name=l28 sig_type=std_logic lab=bias_en}
N 20 330 20 350 {lab=feed}
C {lab_pin.sym} 20 350 0 1 {name=l29 sig_type=std_logic lab=feed}
C {lab_pin.sym} 20 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1.5u per unit: passes the low end
of the 0.4 to 1.2 V range} -60 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 300 0 0 {name=M8
l=0.13u
w='weight*4e-6'
ng=weight
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 270 370 250 {lab=vbias}
C {lab_pin.sym} 370 250 0 1 {name=l31 sig_type=std_logic lab=vbias}
N 330 300 310 300 {lab=hold}
C {lab_pin.sym} 310 300 0 0 {name=l32 sig_type=std_logic lab=hold}
N 370 330 370 350 {lab=feed}
C {lab_pin.sym} 370 350 0 1 {name=l33 sig_type=std_logic lab=feed}
C {lab_pin.sym} 370 300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {4u per unit: passes the high end. Wide enough
that the gate swing across the switch
barely shifts the gate mean} 290 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R1
w=0.5e-6
l='spread*16.8e-6'
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 700 270 700 250 {lab=feed}
C {lab_pin.sym} 700 250 0 1 {name=l35 sig_type=std_logic lab=feed}
N 700 330 700 350 {lab=gate}
C {lab_pin.sym} 700 350 0 1 {name=l36 sig_type=std_logic lab=gate}
T {0.5u x 16.8u per unit (8.7 kohm) times spread:
spread = 3 gives a bias time constant near 6 ns,
5 on weight 32 near 10 ns, so the vbias buffer
can follow the enable charge and the gate
settles within one tick} 640 370 0 0 0.2 0.2 {}
C {capa.sym} 1050 300 0 0 {name=C2
m=1
value='weight*1f'}
N 1050 270 1050 250 {lab=drive}
C {lab_pin.sym} 1050 250 0 1 {name=l37 sig_type=std_logic lab=drive}
N 1050 330 1050 350 {lab=vss}
C {lab_pin.sym} 1050 350 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Wire load, driver to
coupling cap} 990 370 0 0 0.2 0.2 {}
C {capa.sym} 1400 300 0 0 {name=C3
m=1
value='weight*1f'}
N 1400 270 1400 250 {lab=gate}
C {lab_pin.sym} 1400 250 0 1 {name=l39 sig_type=std_logic lab=gate}
N 1400 330 1400 350 {lab=vss}
C {lab_pin.sym} 1400 350 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Wire load, coupling cap
to the gate bus} 1340 370 0 0 0.2 0.2 {}

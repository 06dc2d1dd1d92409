v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p0 lab=in}
C {ipin.sym} -700 -380 0 0 {name=p9 lab=opposite}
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
drive is parked at its running mean while drive_en is low (M13 to M24).} -720 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -330 20 -350 {lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
N -20 -300 -40 -300 {lab=drive_en}
C {lab_pin.sym} -40 -300 0 0 {name=l14 sig_type=std_logic lab=drive_en}
N 20 -270 20 -250 {lab=select}
C {lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=select}
C {lab_pin.sym} 20 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {8u and 4u whatever the weight: every code pin sees the same
load, and the weight-scaled stages after it have one delay,
so every segment switches at the same time} -60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -100 {lab=select}
C {lab_pin.sym} 20 -100 0 1 {name=l21 sig_type=std_logic lab=select}
N -20 -50 -40 -50 {lab=drive_en}
C {lab_pin.sym} -40 -50 0 0 {name=l23 sig_type=std_logic lab=drive_en}
N 20 -20 20 0 {lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {4u} -60 20 0 0 0.2 0.2 {}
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
N 370 10 370 30 {lab=sink}
C {lab_pin.sym} 370 30 0 1 {name=l52 sig_type=std_logic lab=sink}
C {lab_pin.sym} 370 -20 0 1 {name=l53 sig_type=std_logic lab=vss}
T {1.6u per unit: pull-down
matched to the stacked pull-up} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -20 0 0 {name=M6
l=0.13u
w='weight*3.2e-6'
ng='2*weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 670 -50 670 -70 {lab=sink}
C {lab_pin.sym} 670 -70 0 1 {name=l57 sig_type=std_logic lab=sink}
N 630 -20 610 -20 {lab=en}
C {lab_pin.sym} 610 -20 0 0 {name=l59 sig_type=std_logic lab=en}
N 670 10 670 30 {lab=vss}
C {lab_pin.sym} 670 30 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -20 0 1 {name=l62 sig_type=std_logic lab=vss}
T {3.2u per unit: twice M5, like the
stacked pull-up, so a disabled driver
floats and the park takes the drive} 590 50 0 0 0.2 0.2 {}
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
w='weight*0.15e-6'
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
T {0.15u per unit, the narrowest finger: hold rises over
about 2 ns, so a stopping segment keeps its gate bias
while the starting one takes over} -60 320 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=M11
l=0.13u
w='weight*1e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -480 1620 -500 {lab=vdd}
C {lab_pin.sym} 1620 -500 0 1 {name=l301 sig_type=std_logic lab=vdd}
N 1580 -450 1560 -450 {lab=select}
C {lab_pin.sym} 1560 -450 0 0 {name=l302 sig_type=std_logic lab=select}
N 1620 -420 1620 -400 {lab=en}
C {lab_pin.sym} 1620 -400 0 1 {name=l303 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -450 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {1u per unit: en rises fast, so a\nstarting segment is not late} 1540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M12
l=0.13u
w='weight*0.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -230 1620 -250 {lab=en}
C {lab_pin.sym} 1620 -250 0 1 {name=l305 sig_type=std_logic lab=en}
N 1580 -200 1560 -200 {lab=select}
C {lab_pin.sym} 1560 -200 0 0 {name=l306 sig_type=std_logic lab=select}
N 1620 -170 1620 -150 {lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=l308 sig_type=std_logic lab=vss}
T {0.5u per unit, weak: en falls slowly,\nso a stopping segment hands over\nabout 100 ps after the starting one} 1540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 50 0 0 {name=M19
l=0.13u
w='weight*1e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 20 1620 0 {lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l309 sig_type=std_logic lab=vdd}
N 1580 50 1560 50 {lab=en}
C {lab_pin.sym} 1560 50 0 0 {name=l310 sig_type=std_logic lab=en}
N 1620 80 1620 100 {lab=en_b}
C {lab_pin.sym} 1620 100 0 1 {name=l311 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1620 50 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {1u per unit: en_b for the stacked\npull-up and the park switch} 1540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M20
l=0.13u
w='weight*0.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 270 1620 250 {lab=en_b}
C {lab_pin.sym} 1620 250 0 1 {name=l313 sig_type=std_logic lab=en_b}
N 1580 300 1560 300 {lab=en}
C {lab_pin.sym} 1560 300 0 0 {name=l314 sig_type=std_logic lab=en}
N 1620 330 1620 350 {lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l316 sig_type=std_logic lab=vss}
T {0.5u per unit} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -450 0 0 {name=M13
l=0.13u
w='weight*0.8e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1970 -480 1970 -500 {lab=vdd}
C {lab_pin.sym} 1970 -500 0 1 {name=l317 sig_type=std_logic lab=vdd}
N 1930 -450 1910 -450 {lab=vss}
C {lab_pin.sym} 1910 -450 0 0 {name=l318 sig_type=std_logic lab=vss}
N 1970 -420 1970 -400 {lab=park_stack}
C {lab_pin.sym} 1970 -400 0 1 {name=l319 sig_type=std_logic lab=park_stack}
C {lab_pin.sym} 1970 -450 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {Park reference: an eighth-size copy of the\ngated inverter from each carrier, always on,\nso the park holds the drive's running mean\nand the two carriers' ripple cancels} 1890 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -250 0 0 {name=M14
l=0.13u
w='weight*0.4e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1970 -280 1970 -300 {lab=park_stack}
C {lab_pin.sym} 1970 -300 0 1 {name=l321 sig_type=std_logic lab=park_stack}
N 1930 -250 1910 -250 {lab=in}
C {lab_pin.sym} 1910 -250 0 0 {name=l322 sig_type=std_logic lab=in}
N 1970 -220 1970 -200 {lab=park_out}
C {lab_pin.sym} 1970 -200 0 1 {name=l323 sig_type=std_logic lab=park_out}
C {lab_pin.sym} 1970 -250 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {0.4u per unit} 1890 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 0 0 0 {name=M15
l=0.13u
w='weight*0.2e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1970 -30 1970 -50 {lab=park_out}
C {lab_pin.sym} 1970 -50 0 1 {name=l325 sig_type=std_logic lab=park_out}
N 1930 0 1910 0 {lab=in}
C {lab_pin.sym} 1910 0 0 0 {name=l326 sig_type=std_logic lab=in}
N 1970 30 1970 50 {lab=park_sink}
C {lab_pin.sym} 1970 50 0 1 {name=l327 sig_type=std_logic lab=park_sink}
C {lab_pin.sym} 1970 0 0 1 {name=l328 sig_type=std_logic lab=vss}
T {0.2u per unit} 1890 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 200 0 0 {name=M16
l=0.13u
w='weight*0.4e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1970 170 1970 150 {lab=park_sink}
C {lab_pin.sym} 1970 150 0 1 {name=l329 sig_type=std_logic lab=park_sink}
N 1930 200 1910 200 {lab=vdd}
C {lab_pin.sym} 1910 200 0 0 {name=l330 sig_type=std_logic lab=vdd}
N 1970 230 1970 250 {lab=vss}
C {lab_pin.sym} 1970 250 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1970 200 0 1 {name=l332 sig_type=std_logic lab=vss}
T {0.4u per unit, always on} 1890 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -450 0 0 {name=M21
l=0.13u
w='weight*0.8e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 -480 2320 -500 {lab=vdd}
C {lab_pin.sym} 2320 -500 0 1 {name=l333 sig_type=std_logic lab=vdd}
N 2280 -450 2260 -450 {lab=vss}
C {lab_pin.sym} 2260 -450 0 0 {name=l334 sig_type=std_logic lab=vss}
N 2320 -420 2320 -400 {lab=opposite_stack}
C {lab_pin.sym} 2320 -400 0 1 {name=l335 sig_type=std_logic lab=opposite_stack}
C {lab_pin.sym} 2320 -450 0 1 {name=l336 sig_type=std_logic lab=vdd}
T {The same from the\nopposite carrier} 2240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -250 0 0 {name=M22
l=0.13u
w='weight*0.4e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 -280 2320 -300 {lab=opposite_stack}
C {lab_pin.sym} 2320 -300 0 1 {name=l337 sig_type=std_logic lab=opposite_stack}
N 2280 -250 2260 -250 {lab=opposite}
C {lab_pin.sym} 2260 -250 0 0 {name=l338 sig_type=std_logic lab=opposite}
N 2320 -220 2320 -200 {lab=opposite_out}
C {lab_pin.sym} 2320 -200 0 1 {name=l339 sig_type=std_logic lab=opposite_out}
C {lab_pin.sym} 2320 -250 0 1 {name=l340 sig_type=std_logic lab=vdd}
T {0.4u per unit} 2240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M23
l=0.13u
w='weight*0.2e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -30 2320 -50 {lab=opposite_out}
C {lab_pin.sym} 2320 -50 0 1 {name=l341 sig_type=std_logic lab=opposite_out}
N 2280 0 2260 0 {lab=opposite}
C {lab_pin.sym} 2260 0 0 0 {name=l342 sig_type=std_logic lab=opposite}
N 2320 30 2320 50 {lab=opposite_sink}
C {lab_pin.sym} 2320 50 0 1 {name=l343 sig_type=std_logic lab=opposite_sink}
C {lab_pin.sym} 2320 0 0 1 {name=l344 sig_type=std_logic lab=vss}
T {0.2u per unit} 2240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M24
l=0.13u
w='weight*0.4e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 170 2320 150 {lab=opposite_sink}
C {lab_pin.sym} 2320 150 0 1 {name=l345 sig_type=std_logic lab=opposite_sink}
N 2280 200 2260 200 {lab=vdd}
C {lab_pin.sym} 2260 200 0 0 {name=l346 sig_type=std_logic lab=vdd}
N 2320 230 2320 250 {lab=vss}
C {lab_pin.sym} 2320 250 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l348 sig_type=std_logic lab=vss}
T {0.4u per unit} 2240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 -450 0 0 {name=R2
w=0.5e-6
l=28.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 2650 -480 2650 -500 {lab=park_out}
C {lab_pin.sym} 2650 -500 0 1 {name=l349 sig_type=std_logic lab=park_out}
N 2650 -420 2650 -400 {lab=park}
C {lab_pin.sym} 2650 -400 0 1 {name=l350 sig_type=std_logic lab=park}
T {0.5u x 28.8u per unit (15 kohm)} 2590 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 -150 0 0 {name=R3
w=0.5e-6
l=28.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=weight}
N 2650 -180 2650 -200 {lab=opposite_out}
C {lab_pin.sym} 2650 -200 0 1 {name=l351 sig_type=std_logic lab=opposite_out}
N 2650 -120 2650 -100 {lab=park}
C {lab_pin.sym} 2650 -100 0 1 {name=l352 sig_type=std_logic lab=park}
T {15 kohm: with R2, C4 and the coupling\ncap a 2 ns filter, so the park follows\na bias_en charge well within one tick} 2590 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 150 0 0 {name=C4
model=cap_cmim
w=9.5e-6
l=9.5e-6
m=weight
spiceprefix=X}
N 2650 120 2650 100 {lab=park}
C {lab_pin.sym} 2650 100 0 1 {name=l353 sig_type=std_logic lab=park}
N 2650 180 2650 200 {lab=vss}
C {lab_pin.sym} 2650 200 0 1 {name=l354 sig_type=std_logic lab=vss}
T {One coupling-cap unit per unit:
holds the park's mean} 2590 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -250 0 0 {name=M17
l=0.13u
w='weight*1.5e-6'
ng='weight'
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 -280 3020 -300 {lab=drive}
C {lab_pin.sym} 3020 -300 0 1 {name=l355 sig_type=std_logic lab=drive}
N 2980 -250 2960 -250 {lab=en_b}
C {lab_pin.sym} 2960 -250 0 0 {name=l356 sig_type=std_logic lab=en_b}
N 3020 -220 3020 -200 {lab=park}
C {lab_pin.sym} 3020 -200 0 1 {name=l357 sig_type=std_logic lab=park}
C {lab_pin.sym} 3020 -250 0 1 {name=l358 sig_type=std_logic lab=vss}
T {Park switch with M18, closed while drive_en is low.\n1.5u and 3u per unit: a stopping drive is left at a\nrail, and the park must take it to the mean within\nabout 30 ps, or the kick acts as an overlap} 2940 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 50 0 0 {name=M18
l=0.13u
w='weight*3e-6'
ng='weight'
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 20 3020 0 {lab=drive}
C {lab_pin.sym} 3020 0 0 1 {name=l359 sig_type=std_logic lab=drive}
N 2980 50 2960 50 {lab=en}
C {lab_pin.sym} 2960 50 0 0 {name=l360 sig_type=std_logic lab=en}
N 3020 80 3020 100 {lab=park}
C {lab_pin.sym} 3020 100 0 1 {name=l361 sig_type=std_logic lab=park}
C {lab_pin.sym} 3020 50 0 1 {name=l362 sig_type=std_logic lab=vdd}
T {3u per unit} 2940 120 0 0 0.2 0.2 {}
T {A disabled driver floats, and its drive is parked at the running mean of a driver (about 0.58 V at 1.2 V),
so the coupling cap already holds vbias less that mean when the drive starts, and the gate starts at its
settled bias. The park holds while the segment is off too, so bias_en only charges the gate from ground
to vbias, as a driver held at vss did. A parked segment's gate carries what is left of the park's ripple
while bias_en leads, and that current adds to the running segments' output, so the ripple is cancelled
by taking the park from both carriers.} 1600 450 0 0 0.25 0.25 {}

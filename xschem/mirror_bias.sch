v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -500 0 0 {name=p0 lab=ibias}
C {ipin.sym} -900 -460 0 0 {name=p1 lab=range_hi}
C {ipin.sym} -900 -420 0 0 {name=p2 lab=active}
C {ipin.sym} -900 -380 0 0 {name=p3 lab=drive_p}
C {ipin.sym} -900 -340 0 0 {name=p4 lab=drive_n}
C {opin.sym} -900 -300 0 0 {name=p5 lab=vbias}
C {opin.sym} -900 -260 0 0 {name=p6 lab=ibias_pre}
C {iopin.sym} -900 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -180 0 0 {name=p8 lab=vss}
T {mirror_bias} -920 -620 0 0 0.4 0.4 {}
T {Two replica units, one on each side's carrier, are biased from rbias through their own
drivers. Their drains share rdrain, where their antiphase carrier currents cancel, and the
cascode M59 holds rdrain about 0.18 V below vdd. The replicas' drains therefore sit high
and steady, as a unit's drain at vpa does, instead of at their own gate bias with the
carrier's ripple on it, which dipped them into triode. The cascode passes the difference
of the share and the replicas into rbias, so their mean current equals the share fed into
rdrain. The loop integrates on C1 and C6, and R2 places a zero near the bias pole of the
replica gates, about 2 ns at typical and slower at slow_cold, where the feed's transmission
gate is weak. R2 is rhigh, whose resistance falls with temperature, so the zero follows that
pole from slow_cold to slow_hot. Retune R2 x C6 if the driver's rppd or coupling capacitor changes.
Where rbias comes within 0.1 V of rdrain (high range at the slow corners) the cascode
runs as a small resistance, and rdrain sits just above rbias, as before.
vbias is a buffered copy of rbias, the node that biases the replica gates, which keeps
segment enables out of the replica loop. The buffer offset adds to the segment bias,
because the replica gates are not fed from vbias. rbias carries about 12 to 28 mV peak to
peak of carrier ripple, which leaves the buffer offset unchanged.
vbias runs from about 0.27 V (low range, fast_cold) to 0.90 V (high range, slow_hot) on a
1.08 V supply, so the buffer has an nmos pair (M22, M23) and a pmos pair (M41, M42) in
parallel. M43 to M46 fold the pmos pair's currents into the same load mirror. Near 0.6 V
at slow_cold both pairs are weak, and the buffer is slowest there.
A segment's bias feed takes its first charge from vbias within a nanosecond, faster than
the buffer can answer, so C2 holds that step. The pass device then sources the gates'
charge, and the sink (M31) takes back what the coupling capacitors return when the drive
starts. The sink follows the load current, so it swings to about twice its idle current at most.
Without the carrier the replicas need about 0.3 V more gate bias, so vbias falls that
far when the drive starts after the operating point. The sink sets that slew.
When active rises, kick falls. C7 pulls pbias and C9 pulls vcas most of the way to their
levels, because their mirrors alone take several ns. rdrain starts from vdd.
The shares are set for about 100 and 420 uA a replica at slow_hot and run about 5 % and 20 %
higher at typical, since the share sources are close to triode at vdd = 1.08 V.
The preamplifier's 100 uA comes from nmir on a leg of its own (M65, M66, M12). M21, M60
and M62, whose drains carry the replicas' ripple, take their gates from nsink, two mirrors
away from nmir, and M1 and M2 hold active_b firmly, so little of that ripple reaches nmir
and the preamplifier's bias. With no carrier the buffer chain idles at mid-supply with
high gain, and a common-mode path from the replicas into the preamplifier's bias then oscillates.
active = 0 stops every current drawn from vdd. The input diode still sinks the
bench current. MOS junction areas are left at 0 for the kit subcircuits to compute.} -920 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -550 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 -580 -280 -600 {lab=vdd}
C {lab_pin.sym} -280 -600 0 1 {name=l13 sig_type=std_logic lab=vdd}
N -320 -550 -340 -550 {lab=active}
C {lab_pin.sym} -340 -550 0 0 {name=l15 sig_type=std_logic lab=active}
N -280 -520 -280 -500 {lab=active_b}
C {lab_pin.sym} -280 -500 0 1 {name=l17 sig_type=std_logic lab=active_b}
C {lab_pin.sym} -280 -550 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {4u: holds active_b against the
replica gates' pull-downs, whose
drain swing it carries to nmir} -360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -330 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 -360 -280 -380 {lab=active_b}
C {lab_pin.sym} -280 -380 0 1 {name=l22 sig_type=std_logic lab=active_b}
N -320 -330 -340 -330 {lab=active}
C {lab_pin.sym} -340 -330 0 0 {name=l24 sig_type=std_logic lab=active}
N -280 -300 -280 -280 {lab=vss}
C {lab_pin.sym} -280 -280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -330 0 1 {name=l27 sig_type=std_logic lab=vss}
T {2u, with M1} -360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -550 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 -580 40 -600 {lab=vdd}
C {lab_pin.sym} 40 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 0 -550 -20 -550 {lab=range_hi}
C {lab_pin.sym} -20 -550 0 0 {name=l33 sig_type=std_logic lab=range_hi}
N 40 -520 40 -500 {lab=range_b}
C {lab_pin.sym} 40 -500 0 1 {name=l35 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 40 -550 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {Static control} -40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -330 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 -360 40 -380 {lab=range_b}
C {lab_pin.sym} 40 -380 0 1 {name=l40 sig_type=std_logic lab=range_b}
N 0 -330 -20 -330 {lab=range_hi}
C {lab_pin.sym} -20 -330 0 0 {name=l42 sig_type=std_logic lab=range_hi}
N 40 -300 40 -280 {lab=vss}
C {lab_pin.sym} 40 -280 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -330 0 1 {name=l45 sig_type=std_logic lab=vss}
T {Static control} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=M5
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 220 -280 200 {lab=ibias}
C {lab_pin.sym} -280 200 0 1 {name=l49 sig_type=std_logic lab=ibias}
N -320 250 -340 250 {lab=ibias}
C {lab_pin.sym} -340 250 0 0 {name=l51 sig_type=std_logic lab=ibias}
N -280 280 -280 300 {lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 250 0 1 {name=l54 sig_type=std_logic lab=vss}
T {4u/1u: sinks ibias, long for
matching to the nmos legs} -360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 250 0 0 {name=M6
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 220 40 200 {lab=ibias}
C {lab_pin.sym} 40 200 0 1 {name=l58 sig_type=std_logic lab=ibias}
N 0 250 -20 250 {lab=active}
C {lab_pin.sym} -20 250 0 0 {name=l60 sig_type=std_logic lab=active}
N 40 280 40 300 {lab=nmir}
C {lab_pin.sym} 40 300 0 1 {name=l62 sig_type=std_logic lab=nmir}
C {lab_pin.sym} 40 250 0 1 {name=l63 sig_type=std_logic lab=vss}
T {Gate-line switch with M7, a
transmission gate because
0.6 V is marginal for one nmos
at slow_cold. 8u, so nmir
charges within 3 ns of active} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 480 0 0 {name=M7
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 450 40 430 {lab=ibias}
C {lab_pin.sym} 40 430 0 1 {name=l67 sig_type=std_logic lab=ibias}
N 0 480 -20 480 {lab=active_b}
C {lab_pin.sym} -20 480 0 0 {name=l69 sig_type=std_logic lab=active_b}
N 40 510 40 530 {lab=nmir}
C {lab_pin.sym} 40 530 0 1 {name=l71 sig_type=std_logic lab=nmir}
C {lab_pin.sym} 40 480 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {Gate-line switch with M6,
16u for the same reason} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 250 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 220 360 200 {lab=nmir}
C {lab_pin.sym} 360 200 0 1 {name=l76 sig_type=std_logic lab=nmir}
N 320 250 300 250 {lab=active_b}
C {lab_pin.sym} 300 250 0 0 {name=l78 sig_type=std_logic lab=active_b}
N 360 280 360 300 {lab=vss}
C {lab_pin.sym} 360 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 250 0 1 {name=l81 sig_type=std_logic lab=vss}
T {Holds the nmos legs off} 280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 250 0 0 {name=M9
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 220 680 200 {lab=pbias}
C {lab_pin.sym} 680 200 0 1 {name=l85 sig_type=std_logic lab=pbias}
N 640 250 620 250 {lab=nmir}
C {lab_pin.sym} 620 250 0 0 {name=l87 sig_type=std_logic lab=nmir}
N 680 280 680 300 {lab=vss}
C {lab_pin.sym} 680 300 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 250 0 1 {name=l90 sig_type=std_logic lab=vss}
T {Two copies of M5: 200 uA into M10,
for a fast pbias under the doubled shares} 600 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=M10
l=0.5u
w=100u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 -330 680 -350 {lab=vdd}
C {lab_pin.sym} 680 -350 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 640 -300 620 -300 {lab=pbias}
C {lab_pin.sym} 620 -300 0 0 {name=l96 sig_type=std_logic lab=pbias}
N 680 -270 680 -250 {lab=pbias}
C {lab_pin.sym} 680 -250 0 1 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 -300 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {100u/0.5u at 200 uA, near weak
inversion for a low saturation
voltage in the shares} 600 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -550 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 -580 1000 -600 {lab=vdd}
C {lab_pin.sym} 1000 -600 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 960 -550 940 -550 {lab=active}
C {lab_pin.sym} 940 -550 0 0 {name=l105 sig_type=std_logic lab=active}
N 1000 -520 1000 -500 {lab=pbias}
C {lab_pin.sym} 1000 -500 0 1 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1000 -550 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Holds the pmos legs off} 920 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -300 0 0 {name=M12
l=0.5u
w=50u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 -330 1000 -350 {lab=vdd}
C {lab_pin.sym} 1000 -350 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 960 -300 940 -300 {lab=ppre}
C {lab_pin.sym} 940 -300 0 0 {name=l114 sig_type=std_logic lab=ppre}
N 1000 -270 1000 -250 {lab=ibias_pre}
C {lab_pin.sym} 1000 -250 0 1 {name=l116 sig_type=std_logic lab=ibias_pre}
C {lab_pin.sym} 1000 -300 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {Copy of M66: 100 uA
into the preamplifier} 920 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M13
l=0.5u
w=100u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 -330 1320 -350 {lab=vdd}
C {lab_pin.sym} 1320 -350 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 1280 -300 1260 -300 {lab=pbias}
C {lab_pin.sym} 1260 -300 0 0 {name=l123 sig_type=std_logic lab=pbias}
N 1320 -270 1320 -250 {lab=rdrain}
C {lab_pin.sym} 1320 -250 0 1 {name=l125 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} 1320 -300 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {100u in 12.5 um fingers like M10: low-range
share of both replicas, about 2 x 100 uA, set low
for the range offset that the span needs} 1240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -300 0 0 {name=M14
l=0.5u
w=400u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1640 -330 1640 -350 {lab=vdd}
C {lab_pin.sym} 1640 -350 0 1 {name=l130 sig_type=std_logic lab=vdd}
N 1600 -300 1580 -300 {lab=share_hi}
C {lab_pin.sym} 1580 -300 0 0 {name=l132 sig_type=std_logic lab=share_hi}
N 1640 -270 1640 -250 {lab=rdrain}
C {lab_pin.sym} 1640 -250 0 1 {name=l134 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} 1640 -300 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {400u in 12.5 um fingers like M10: adds the high-range
share, about 2 x 420 uA in all at slow_hot, for 12 dBm there
into the 73 ohm load line. Fingers of another width than
M10's mirror with an error of up to 45 % in these models} 1560 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -550 0 0 {name=M15
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1640 -580 1640 -600 {lab=share_hi}
C {lab_pin.sym} 1640 -600 0 1 {name=l139 sig_type=std_logic lab=share_hi}
N 1600 -550 1580 -550 {lab=range_b}
C {lab_pin.sym} 1580 -550 0 0 {name=l141 sig_type=std_logic lab=range_b}
N 1640 -520 1640 -500 {lab=pbias}
C {lab_pin.sym} 1640 -500 0 1 {name=l143 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1640 -550 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {Range switch with M16. 96u, because
pbias is near the thresholds at
slow_cold and M14's gate must charge
through it within a few ns of active} 1560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -550 0 0 {name=M16
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1960 -580 1960 -600 {lab=pbias}
C {lab_pin.sym} 1960 -600 0 1 {name=l148 sig_type=std_logic lab=pbias}
N 1920 -550 1900 -550 {lab=range_hi}
C {lab_pin.sym} 1900 -550 0 0 {name=l150 sig_type=std_logic lab=range_hi}
N 1960 -520 1960 -500 {lab=share_hi}
C {lab_pin.sym} 1960 -500 0 1 {name=l152 sig_type=std_logic lab=share_hi}
C {lab_pin.sym} 1960 -550 0 1 {name=l153 sig_type=std_logic lab=vss}
T {Range switch with M15, 48u} 1880 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -300 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1960 -330 1960 -350 {lab=vdd}
C {lab_pin.sym} 1960 -350 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 1920 -300 1900 -300 {lab=range_hi}
C {lab_pin.sym} 1900 -300 0 0 {name=l159 sig_type=std_logic lab=range_hi}
N 1960 -270 1960 -250 {lab=share_hi}
C {lab_pin.sym} 1960 -250 0 1 {name=l161 sig_type=std_logic lab=share_hi}
C {lab_pin.sym} 1960 -300 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {Holds the high-range
share off} 1880 -230 0 0 0.2 0.2 {}
C {segment_driver.sym} 240 800 0 0 {name=x1 weight=1}
N 120 740 100 740 {lab=drive_p}
C {lab_pin.sym} 100 740 0 0 {name=l910 sig_type=std_logic lab=drive_p}
N 120 760 100 760 {lab=vss}
C {lab_pin.sym} 100 760 0 0 {name=l911 sig_type=std_logic lab=vss}
N 120 780 100 780 {lab=active}
C {lab_pin.sym} 100 780 0 0 {name=l912 sig_type=std_logic lab=active}
N 120 800 100 800 {lab=active_b}
C {lab_pin.sym} 100 800 0 0 {name=l913 sig_type=std_logic lab=active_b}
N 120 820 100 820 {lab=active}
C {lab_pin.sym} 100 820 0 0 {name=l914 sig_type=std_logic lab=active}
N 120 840 100 840 {lab=active_b}
C {lab_pin.sym} 100 840 0 0 {name=l915 sig_type=std_logic lab=active_b}
N 120 860 100 860 {lab=rbias}
C {lab_pin.sym} 100 860 0 0 {name=l916 sig_type=std_logic lab=rbias}
N 360 740 380 740 {lab=replica_drive}
C {lab_pin.sym} 380 740 0 1 {name=l917 sig_type=std_logic lab=replica_drive}
N 360 760 380 760 {lab=replica_gate}
C {lab_pin.sym} 380 760 0 1 {name=l918 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 180 700 0 0 {name=l919 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l920 sig_type=std_logic lab=vss}
T {Replica driver, side p: a weight-1 segment
driver, enabled and biased from rbias while active.
It never parks, so its park pin sits at vss} 180 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=Mreplica
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 770 740 750 {lab=rdrain}
C {lab_pin.sym} 740 750 0 1 {name=l184 sig_type=std_logic lab=rdrain}
N 700 800 680 800 {lab=replica_gate}
C {lab_pin.sym} 680 800 0 0 {name=l186 sig_type=std_logic lab=replica_gate}
N 740 830 740 850 {lab=vss}
C {lab_pin.sym} 740 850 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l189 sig_type=std_logic lab=vss}
T {One output unit, 20u/0.45u, side p} 660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=C1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
N 980 770 980 750 {lab=rbias}
C {lab_pin.sym} 980 750 0 1 {name=l193 sig_type=std_logic lab=rbias}
N 980 830 980 850 {lab=vss}
C {lab_pin.sym} 980 850 0 1 {name=l195 sig_type=std_logic lab=vss}
T {0.3 pF: the fast part of the
integrating capacitance, small so the
replica current settles in the low range
at slow_cold. It doubles the carrier
ripple on rbias} 920 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 800 0 0 {name=R2
w=1e-6
l=1.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2300 770 2300 750 {lab=rbias}
C {lab_pin.sym} 2300 750 0 1 {name=l370 sig_type=std_logic lab=rbias}
N 2300 830 2300 850 {lab=rdamp}
C {lab_pin.sym} 2300 850 0 1 {name=l371 sig_type=std_logic lab=rdamp}
T {rhigh, 1.9 kohm at 27 C, with C6: a zero
near the replica gates' bias pole. Its
temperature coefficient of -2300 ppm/K
gives 2.8 kohm at slow_cold, where the
feed's transmission gate is slow and a
shorter zero overshoots, and 2.1 kohm at
slow_hot, where a longer zero leaves a
slow tail. 7 % more resistance puts
slow_cold past 23 ns, and 7 % less
slow_hot} 2240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2620 800 0 0 {name=C6
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
N 2620 770 2620 750 {lab=rdamp}
C {lab_pin.sym} 2620 750 0 1 {name=l372 sig_type=std_logic lab=rdamp}
N 2620 830 2620 850 {lab=vss}
C {lab_pin.sym} 2620 850 0 1 {name=l373 sig_type=std_logic lab=vss}
T {1.0 pF: the slow part of the
integrating capacitance, behind R2} 2560 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 770 1320 750 {lab=rbias}
C {lab_pin.sym} 1320 750 0 1 {name=l199 sig_type=std_logic lab=rbias}
N 1280 800 1260 800 {lab=active_b}
C {lab_pin.sym} 1260 800 0 0 {name=l201 sig_type=std_logic lab=active_b}
N 1320 830 1320 850 {lab=vss}
C {lab_pin.sym} 1320 850 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {Discharges rbias
while inactive} 1240 870 0 0 0.2 0.2 {}
C {segment_driver.sym} 1520 800 0 0 {name=x2 weight=1}
N 1400 740 1380 740 {lab=drive_n}
C {lab_pin.sym} 1380 740 0 0 {name=l940 sig_type=std_logic lab=drive_n}
N 1400 760 1380 760 {lab=vss}
C {lab_pin.sym} 1380 760 0 0 {name=l941 sig_type=std_logic lab=vss}
N 1400 780 1380 780 {lab=active}
C {lab_pin.sym} 1380 780 0 0 {name=l942 sig_type=std_logic lab=active}
N 1400 800 1380 800 {lab=active_b}
C {lab_pin.sym} 1380 800 0 0 {name=l943 sig_type=std_logic lab=active_b}
N 1400 820 1380 820 {lab=active}
C {lab_pin.sym} 1380 820 0 0 {name=l944 sig_type=std_logic lab=active}
N 1400 840 1380 840 {lab=active_b}
C {lab_pin.sym} 1380 840 0 0 {name=l945 sig_type=std_logic lab=active_b}
N 1400 860 1380 860 {lab=rbias}
C {lab_pin.sym} 1380 860 0 0 {name=l946 sig_type=std_logic lab=rbias}
N 1640 740 1660 740 {lab=replica_n_drive}
C {lab_pin.sym} 1660 740 0 1 {name=l947 sig_type=std_logic lab=replica_n_drive}
N 1640 760 1660 760 {lab=replica_n_gate}
C {lab_pin.sym} 1660 760 0 1 {name=l948 sig_type=std_logic lab=replica_n_gate}
C {lab_pin.sym} 1460 700 0 0 {name=l949 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 900 0 0 {name=l950 sig_type=std_logic lab=vss}
T {Replica driver, side n: the same on drive_n.
Both carriers see one driver's load} 1460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=M20
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 770 2020 750 {lab=rdrain}
C {lab_pin.sym} 2020 750 0 1 {name=l226 sig_type=std_logic lab=rdrain}
N 1980 800 1960 800 {lab=replica_n_gate}
C {lab_pin.sym} 1960 800 0 0 {name=l228 sig_type=std_logic lab=replica_n_gate}
N 2020 830 2020 850 {lab=vss}
C {lab_pin.sym} 2020 850 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l231 sig_type=std_logic lab=vss}
T {One output unit, side n. The pair's
antiphase carrier currents cancel on rdrain} 1940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1350 0 0 {name=M21
l=0.5u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 1320 -280 1300 {lab=tail}
C {lab_pin.sym} -280 1300 0 1 {name=l235 sig_type=std_logic lab=tail}
N -320 1350 -340 1350 {lab=nsink}
C {lab_pin.sym} -340 1350 0 0 {name=l237 sig_type=std_logic lab=nsink}
N -280 1380 -280 1400 {lab=vss}
C {lab_pin.sym} -280 1400 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1350 0 1 {name=l240 sig_type=std_logic lab=vss}
T {12u/0.5u: 600 uA tail, for slew at
the pass gate. Short, to keep the
capacitance on nsink low} -360 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1350 0 0 {name=M22
l=0.25u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 1320 40 1300 {lab=pass_gate}
C {lab_pin.sym} 40 1300 0 1 {name=l244 sig_type=std_logic lab=pass_gate}
N 0 1350 -20 1350 {lab=rbias}
C {lab_pin.sym} -20 1350 0 0 {name=l246 sig_type=std_logic lab=rbias}
N 40 1380 40 1400 {lab=tail}
C {lab_pin.sym} 40 1400 0 1 {name=l248 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 1350 0 1 {name=l249 sig_type=std_logic lab=vss}
T {20u/0.25u pair, low Vgs so the
tail keeps headroom from
0.5 to 1 V of input} -40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1350 0 0 {name=M23
l=0.25u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 1320 360 1300 {lab=load}
C {lab_pin.sym} 360 1300 0 1 {name=l253 sig_type=std_logic lab=load}
N 320 1350 300 1350 {lab=vbias}
C {lab_pin.sym} 300 1350 0 0 {name=l255 sig_type=std_logic lab=vbias}
N 360 1380 360 1400 {lab=tail}
C {lab_pin.sym} 360 1400 0 1 {name=l257 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 1350 0 1 {name=l258 sig_type=std_logic lab=vss}
T {Pair, vbias side} 280 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1100 0 0 {name=M24
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 360 1070 360 1050 {lab=vdd}
C {lab_pin.sym} 360 1050 0 1 {name=l262 sig_type=std_logic lab=vdd}
N 320 1100 300 1100 {lab=load}
C {lab_pin.sym} 300 1100 0 0 {name=l264 sig_type=std_logic lab=load}
N 360 1130 360 1150 {lab=load}
C {lab_pin.sym} 360 1150 0 1 {name=l266 sig_type=std_logic lab=load}
C {lab_pin.sym} 360 1100 0 1 {name=l267 sig_type=std_logic lab=vdd}
T {40u/0.25u loads: their Vsg at 300 uA matches
the pass device's, which keeps the systematic
offset small, and leaves the pair's drains
out of triode at vbias = 1 V} 280 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1100 0 0 {name=M25
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 1070 40 1050 {lab=vdd}
C {lab_pin.sym} 40 1050 0 1 {name=l271 sig_type=std_logic lab=vdd}
N 0 1100 -20 1100 {lab=load}
C {lab_pin.sym} -20 1100 0 0 {name=l273 sig_type=std_logic lab=load}
N 40 1130 40 1150 {lab=pass_gate}
C {lab_pin.sym} 40 1150 0 1 {name=l275 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 40 1100 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {Mirror load} -40 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1100 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 1070 -280 1050 {lab=vdd}
C {lab_pin.sym} -280 1050 0 1 {name=l280 sig_type=std_logic lab=vdd}
N -320 1100 -340 1100 {lab=active}
C {lab_pin.sym} -340 1100 0 0 {name=l282 sig_type=std_logic lab=active}
N -280 1130 -280 1150 {lab=pass_gate}
C {lab_pin.sym} -280 1150 0 1 {name=l284 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} -280 1100 0 1 {name=l285 sig_type=std_logic lab=vdd}
T {Holds the pass
device off} -360 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1100 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 1070 680 1050 {lab=vdd}
C {lab_pin.sym} 680 1050 0 1 {name=l289 sig_type=std_logic lab=vdd}
N 640 1100 620 1100 {lab=active}
C {lab_pin.sym} 620 1100 0 0 {name=l291 sig_type=std_logic lab=active}
N 680 1130 680 1150 {lab=load}
C {lab_pin.sym} 680 1150 0 1 {name=l293 sig_type=std_logic lab=load}
C {lab_pin.sym} 680 1100 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {Holds the sink off} 600 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1100 0 0 {name=M28
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 1070 1000 1050 {lab=vdd}
C {lab_pin.sym} 1000 1050 0 1 {name=l298 sig_type=std_logic lab=vdd}
N 960 1100 940 1100 {lab=pass_gate}
C {lab_pin.sym} 940 1100 0 0 {name=l300 sig_type=std_logic lab=pass_gate}
N 1000 1130 1000 1150 {lab=vbias}
C {lab_pin.sym} 1000 1150 0 1 {name=l302 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1000 1100 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {160u pass device: sources
the gate charge of 32 units
with 0.2 V across it at slow_hot} 920 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M29
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 1070 1320 1050 {lab=vdd}
C {lab_pin.sym} 1320 1050 0 1 {name=l307 sig_type=std_logic lab=vdd}
N 1280 1100 1260 1100 {lab=load}
C {lab_pin.sym} 1260 1100 0 0 {name=l309 sig_type=std_logic lab=load}
N 1320 1130 1320 1150 {lab=sink_gate}
C {lab_pin.sym} 1320 1150 0 1 {name=l311 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1320 1100 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {Copies the load diode: the
vbias-side current of both pairs} 1240 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1350 0 0 {name=M30
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 1320 1320 1300 {lab=sink_gate}
C {lab_pin.sym} 1320 1300 0 1 {name=l316 sig_type=std_logic lab=sink_gate}
N 1280 1350 1260 1350 {lab=sink_gate}
C {lab_pin.sym} 1260 1350 0 0 {name=l318 sig_type=std_logic lab=sink_gate}
N 1320 1380 1320 1400 {lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1350 0 1 {name=l321 sig_type=std_logic lab=vss}
T {8u: low Vgs keeps M29
saturated at vdd = 1.08 V} 1240 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1350 0 0 {name=M31
l=0.5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1640 1320 1640 1300 {lab=vbias}
C {lab_pin.sym} 1640 1300 0 1 {name=l325 sig_type=std_logic lab=vbias}
N 1600 1350 1580 1350 {lab=sink_gate}
C {lab_pin.sym} 1580 1350 0 0 {name=l327 sig_type=std_logic lab=sink_gate}
N 1640 1380 1640 1400 {lab=vss}
C {lab_pin.sym} 1640 1400 0 1 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1350 0 1 {name=l330 sig_type=std_logic lab=vss}
T {x3 sink: follows the load diode, so it
sinks more as vbias rises above rbias.
It pulls vbias down when the carrier
starts and when a drive starts} 1560 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 1100 0 0 {name=C2
model=cap_cmim
w=130e-6
l=130e-6
m=1
spiceprefix=X}
N 1940 1070 1940 1050 {lab=vbias}
C {lab_pin.sym} 1940 1050 0 1 {name=l334 sig_type=std_logic lab=vbias}
N 1940 1130 1940 1150 {lab=vss}
C {lab_pin.sym} 1940 1150 0 1 {name=l336 sig_type=std_logic lab=vss}
T {25 pF reservoir: holds the step when a
segment's bias feed connects to vbias,
faster than the buffer can answer.
About 130 x 130 um of MIM} 1880 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 1100 0 0 {name=C3
model=cap_cmim
w=18.3e-6
l=18.3e-6
m=1
spiceprefix=X}
N 2260 1070 2260 1050 {lab=vbias}
C {lab_pin.sym} 2260 1050 0 1 {name=l340 sig_type=std_logic lab=vbias}
N 2260 1130 2260 1150 {lab=miller}
C {lab_pin.sym} 2260 1150 0 1 {name=l342 sig_type=std_logic lab=miller}
T {0.5 pF with R1: Miller
compensation, see the bench
for the phase margin} 2200 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 1350 0 0 {name=R1
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2260 1320 2260 1300 {lab=miller}
C {lab_pin.sym} 2260 1300 0 1 {name=l346 sig_type=std_logic lab=miller}
N 2260 1380 2260 1400 {lab=pass_gate}
C {lab_pin.sym} 2260 1400 0 1 {name=l348 sig_type=std_logic lab=pass_gate}
T {1u x 7.5u (2 kohm):
nulling resistor} 2200 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1350 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1960 1320 1960 1300 {lab=vbias}
C {lab_pin.sym} 1960 1300 0 1 {name=l352 sig_type=std_logic lab=vbias}
N 1920 1350 1900 1350 {lab=active_b}
C {lab_pin.sym} 1900 1350 0 0 {name=l354 sig_type=std_logic lab=active_b}
N 1960 1380 1960 1400 {lab=vss}
C {lab_pin.sym} 1960 1400 0 1 {name=l356 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1350 0 1 {name=l357 sig_type=std_logic lab=vss}
T {Discharges vbias
while inactive} 1880 1420 0 0 0.2 0.2 {}
C {capa.sym} 2580 1100 0 0 {name=C4
m=1
value=100f}
N 2580 1070 2580 1050 {lab=vbias}
C {lab_pin.sym} 2580 1050 0 1 {name=l361 sig_type=std_logic lab=vbias}
N 2580 1130 2580 1150 {lab=vss}
C {lab_pin.sym} 2580 1150 0 1 {name=l363 sig_type=std_logic lab=vss}
T {Wire load, vbias route
to twelve segment drivers} 2520 1170 0 0 0.2 0.2 {}
C {capa.sym} 2580 -300 0 0 {name=C5
m=1
value=50f}
N 2580 -330 2580 -350 {lab=ibias_pre}
C {lab_pin.sym} 2580 -350 0 1 {name=l367 sig_type=std_logic lab=ibias_pre}
N 2580 -270 2580 -250 {lab=vss}
C {lab_pin.sym} 2580 -250 0 1 {name=l369 sig_type=std_logic lab=vss}
T {Wire load, route
to the preamplifier} 2520 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2050 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 2020 740 2000 {lab=replica_gate}
C {lab_pin.sym} 740 2000 0 1 {name=l301 sig_type=std_logic lab=replica_gate}
N 700 2050 680 2050 {lab=active_b}
C {lab_pin.sym} 680 2050 0 0 {name=l302 sig_type=std_logic lab=active_b}
N 740 2080 740 2100 {lab=vss}
C {lab_pin.sym} 740 2100 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2050 0 1 {name=l304 sig_type=std_logic lab=vss}
T {1u: holds the replica gate at vss
while active is low, as the array's
gate switches hold an off segment} 660 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2050 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 2020 2020 2000 {lab=replica_n_gate}
C {lab_pin.sym} 2020 2000 0 1 {name=l306 sig_type=std_logic lab=replica_n_gate}
N 1980 2050 1960 2050 {lab=active_b}
C {lab_pin.sym} 1960 2050 0 0 {name=l307 sig_type=std_logic lab=active_b}
N 2020 2080 2020 2100 {lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2050 0 1 {name=l309 sig_type=std_logic lab=vss}
T {1u: holds the side-n replica gate at vss
while active is low, as M33 does} 1940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2450 0 0 {name=M40
l=0.5u
w=100u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 2420 -280 2400 {lab=vdd}
C {lab_pin.sym} -280 2400 0 1 {name=l401 sig_type=std_logic lab=vdd}
N -320 2450 -340 2450 {lab=pbias}
C {lab_pin.sym} -340 2450 0 0 {name=l402 sig_type=std_logic lab=pbias}
N -280 2480 -280 2500 {lab=ptail}
C {lab_pin.sym} -280 2500 0 1 {name=l403 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -280 2450 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {100u/0.5u: 200 uA tail of the
pmos pair, as M10. It sets
the sink's swing in the low range} -360 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2450 0 0 {name=M41
l=0.25u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 2420 40 2400 {lab=ptail}
C {lab_pin.sym} 40 2400 0 1 {name=l405 sig_type=std_logic lab=ptail}
N 0 2450 -20 2450 {lab=rbias}
C {lab_pin.sym} -20 2450 0 0 {name=l406 sig_type=std_logic lab=rbias}
N 40 2480 40 2500 {lab=fold_a}
C {lab_pin.sym} 40 2500 0 1 {name=l407 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 40 2450 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {pmos pair, rbias side. It works
with vbias near 0.3 V (low range at
fast_cold), where the nmos pair
has no headroom} -40 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2450 0 0 {name=M42
l=0.25u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 360 2420 360 2400 {lab=ptail}
C {lab_pin.sym} 360 2400 0 1 {name=l409 sig_type=std_logic lab=ptail}
N 320 2450 300 2450 {lab=vbias}
C {lab_pin.sym} 300 2450 0 0 {name=l410 sig_type=std_logic lab=vbias}
N 360 2480 360 2500 {lab=fold_b}
C {lab_pin.sym} 360 2500 0 1 {name=l411 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 360 2450 0 1 {name=l412 sig_type=std_logic lab=vdd}
T {pmos pair, vbias side} 280 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 2800 0 0 {name=M43
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 2770 40 2750 {lab=fold_a}
C {lab_pin.sym} 40 2750 0 1 {name=l413 sig_type=std_logic lab=fold_a}
N 0 2800 -20 2800 {lab=fold_a}
C {lab_pin.sym} -20 2800 0 0 {name=l414 sig_type=std_logic lab=fold_a}
N 40 2830 40 2850 {lab=vss}
C {lab_pin.sym} 40 2850 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 2800 0 1 {name=l416 sig_type=std_logic lab=vss}
T {Folds the rbias-side current} -40 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2800 0 0 {name=M44
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 2770 360 2750 {lab=fold_b}
C {lab_pin.sym} 360 2750 0 1 {name=l417 sig_type=std_logic lab=fold_b}
N 320 2800 300 2800 {lab=fold_b}
C {lab_pin.sym} 300 2800 0 0 {name=l418 sig_type=std_logic lab=fold_b}
N 360 2830 360 2850 {lab=vss}
C {lab_pin.sym} 360 2850 0 1 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2800 0 1 {name=l420 sig_type=std_logic lab=vss}
T {Folds the vbias-side current} 280 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2800 0 0 {name=M45
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 2770 680 2750 {lab=load}
C {lab_pin.sym} 680 2750 0 1 {name=l421 sig_type=std_logic lab=load}
N 640 2800 620 2800 {lab=fold_a}
C {lab_pin.sym} 620 2800 0 0 {name=l422 sig_type=std_logic lab=fold_a}
N 680 2830 680 2850 {lab=vss}
C {lab_pin.sym} 680 2850 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2800 0 1 {name=l424 sig_type=std_logic lab=vss}
T {Adds the rbias-side current
to the load diode} 600 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2800 0 0 {name=M46
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 2770 1000 2750 {lab=pass_gate}
C {lab_pin.sym} 1000 2750 0 1 {name=l425 sig_type=std_logic lab=pass_gate}
N 960 2800 940 2800 {lab=fold_b}
C {lab_pin.sym} 940 2800 0 0 {name=l426 sig_type=std_logic lab=fold_b}
N 1000 2830 1000 2850 {lab=vss}
C {lab_pin.sym} 1000 2850 0 1 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2800 0 1 {name=l428 sig_type=std_logic lab=vss}
T {Adds the vbias-side
current at the pass gate} 920 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2450 0 0 {name=M54
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 2420 1320 2400 {lab=vdd}
C {lab_pin.sym} 1320 2400 0 1 {name=l429 sig_type=std_logic lab=vdd}
N 1280 2450 1260 2450 {lab=active}
C {lab_pin.sym} 1260 2450 0 0 {name=l430 sig_type=std_logic lab=active}
N 1320 2480 1320 2500 {lab=kick}
C {lab_pin.sym} 1320 2500 0 1 {name=l431 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 2450 0 1 {name=l432 sig_type=std_logic lab=vdd}
T {Kick driver, falls
when active rises} 1240 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=M55
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 2770 1320 2750 {lab=kick}
C {lab_pin.sym} 1320 2750 0 1 {name=l433 sig_type=std_logic lab=kick}
N 1280 2800 1260 2800 {lab=active}
C {lab_pin.sym} 1260 2800 0 0 {name=l434 sig_type=std_logic lab=active}
N 1320 2830 1320 2850 {lab=vss}
C {lab_pin.sym} 1320 2850 0 1 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2800 0 1 {name=l436 sig_type=std_logic lab=vss}
T {Kick driver} 1240 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 2450 0 0 {name=C7
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
N 1940 2420 1940 2400 {lab=pbias}
C {lab_pin.sym} 1940 2400 0 1 {name=l445 sig_type=std_logic lab=pbias}
N 1940 2480 1940 2500 {lab=kick}
C {lab_pin.sym} 1940 2500 0 1 {name=l446 sig_type=std_logic lab=kick}
T {1.0 pF: kicks pbias most of the way
from vdd to its level when active
rises. M9 alone takes about 8 ns.
More overshoots at slow_cold} 1880 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 3300 0 0 {name=M58
l=0.5u
w=25u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 3270 -280 3250 {lab=vdd}
C {lab_pin.sym} -280 3250 0 1 {name=l501 sig_type=std_logic lab=vdd}
N -320 3300 -340 3300 {lab=pbias}
C {lab_pin.sym} -340 3300 0 0 {name=l502 sig_type=std_logic lab=pbias}
N -280 3330 -280 3350 {lab=rdrain}
C {lab_pin.sym} -280 3350 0 1 {name=l503 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} -280 3300 0 1 {name=l504 sig_type=std_logic lab=vdd}
T {25u in 12.5 um fingers like M10:
50 uA more into rdrain, the
cascode's standing current,
which M60 takes back from rbias} -360 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 3300 0 0 {name=M59
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 3270 40 3250 {lab=rdrain}
C {lab_pin.sym} 40 3250 0 1 {name=l505 sig_type=std_logic lab=rdrain}
N 0 3300 -20 3300 {lab=vcas}
C {lab_pin.sym} -20 3300 0 0 {name=l506 sig_type=std_logic lab=vcas}
N 40 3330 40 3350 {lab=rbias}
C {lab_pin.sym} 40 3350 0 1 {name=l507 sig_type=std_logic lab=rbias}
C {lab_pin.sym} 40 3300 0 1 {name=l508 sig_type=std_logic lab=vdd}
T {Cascode, 80u: holds rdrain near vdd - 0.18 V,
so the replicas' drains sit high and steady
as a unit's drain does, and passes the
difference of share and replicas into rbias.
Wide, so it stays a small resistance where
rbias comes within 0.1 V of rdrain (high
range at the slow corners)} -40 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 3300 0 0 {name=M60
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 3270 360 3250 {lab=rbias}
C {lab_pin.sym} 360 3250 0 1 {name=l509 sig_type=std_logic lab=rbias}
N 320 3300 300 3300 {lab=nsink}
C {lab_pin.sym} 300 3300 0 0 {name=l510 sig_type=std_logic lab=nsink}
N 360 3330 360 3350 {lab=vss}
C {lab_pin.sym} 360 3350 0 1 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3300 0 1 {name=l512 sig_type=std_logic lab=vss}
T {2u/1u copy of M69:
50 uA, M58's current
back out of rbias} 280 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 3300 0 0 {name=R3
w=1e-6
l=11.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 660 3270 660 3250 {lab=vdd}
C {lab_pin.sym} 660 3250 0 1 {name=l513 sig_type=std_logic lab=vdd}
N 660 3330 660 3350 {lab=vhead}
C {lab_pin.sym} 660 3350 0 1 {name=l514 sig_type=std_logic lab=vhead}
T {1u x 11.25u (3 kohm):
0.15 V at 50 uA, which
leaves the shares their
headroom below vdd} 600 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 3300 0 0 {name=M61
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 3270 1000 3250 {lab=vhead}
C {lab_pin.sym} 1000 3250 0 1 {name=l515 sig_type=std_logic lab=vhead}
N 960 3300 940 3300 {lab=vcas}
C {lab_pin.sym} 940 3300 0 0 {name=l516 sig_type=std_logic lab=vcas}
N 1000 3330 1000 3350 {lab=vcas}
C {lab_pin.sym} 1000 3350 0 1 {name=l517 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1000 3300 0 1 {name=l518 sig_type=std_logic lab=vdd}
T {40u at 50 uA, twice the
cascode's density, so vcas
follows the cascode's Vsg
over the corners} 920 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3300 0 0 {name=M62
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1320 3270 1320 3250 {lab=vcas}
C {lab_pin.sym} 1320 3250 0 1 {name=l519 sig_type=std_logic lab=vcas}
N 1280 3300 1260 3300 {lab=nsink}
C {lab_pin.sym} 1260 3300 0 0 {name=l520 sig_type=std_logic lab=nsink}
N 1320 3330 1320 3350 {lab=vss}
C {lab_pin.sym} 1320 3350 0 1 {name=l521 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3300 0 1 {name=l522 sig_type=std_logic lab=vss}
T {2u/1u copy of M69:
50 uA through R3 and M61} 1240 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 3300 0 0 {name=M63
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1640 3270 1640 3250 {lab=vdd}
C {lab_pin.sym} 1640 3250 0 1 {name=l523 sig_type=std_logic lab=vdd}
N 1600 3300 1580 3300 {lab=active}
C {lab_pin.sym} 1580 3300 0 0 {name=l524 sig_type=std_logic lab=active}
N 1640 3330 1640 3350 {lab=rdrain}
C {lab_pin.sym} 1640 3350 0 1 {name=l525 sig_type=std_logic lab=rdrain}
C {lab_pin.sym} 1640 3300 0 1 {name=l526 sig_type=std_logic lab=vdd}
T {Holds rdrain at vdd
while inactive} 1560 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 3300 0 0 {name=M64
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1960 3270 1960 3250 {lab=vdd}
C {lab_pin.sym} 1960 3250 0 1 {name=l527 sig_type=std_logic lab=vdd}
N 1920 3300 1900 3300 {lab=active}
C {lab_pin.sym} 1900 3300 0 0 {name=l528 sig_type=std_logic lab=active}
N 1960 3330 1960 3350 {lab=vcas}
C {lab_pin.sym} 1960 3350 0 1 {name=l529 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1960 3300 0 1 {name=l530 sig_type=std_logic lab=vdd}
T {Holds vcas at vdd while
inactive, which keeps
the cascode off} 1880 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 3300 0 0 {name=C9
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
N 2260 3270 2260 3250 {lab=vcas}
C {lab_pin.sym} 2260 3250 0 1 {name=l531 sig_type=std_logic lab=vcas}
N 2260 3330 2260 3350 {lab=kick}
C {lab_pin.sym} 2260 3350 0 1 {name=l532 sig_type=std_logic lab=kick}
T {0.2 pF: kicks vcas down when
active rises, because M62
alone takes about 5 ns} 2200 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 3650 0 0 {name=M65
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 3620 -280 3600 {lab=ppre}
C {lab_pin.sym} -280 3600 0 1 {name=l533 sig_type=std_logic lab=ppre}
N -320 3650 -340 3650 {lab=nmir}
C {lab_pin.sym} -340 3650 0 0 {name=l534 sig_type=std_logic lab=nmir}
N -280 3680 -280 3700 {lab=vss}
C {lab_pin.sym} -280 3700 0 1 {name=l535 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 3650 0 1 {name=l536 sig_type=std_logic lab=vss}
T {Copy of M5: 100 uA for the
preamplifier on a leg of its
own. Keep it off pbias, which
carries the replicas' common-
mode current and would close a
loop through the buffer chain
that oscillates with no carrier} -360 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 3650 0 0 {name=M66
l=0.5u
w=50u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 40 3620 40 3600 {lab=vdd}
C {lab_pin.sym} 40 3600 0 1 {name=l537 sig_type=std_logic lab=vdd}
N 0 3650 -20 3650 {lab=ppre}
C {lab_pin.sym} -20 3650 0 0 {name=l538 sig_type=std_logic lab=ppre}
N 40 3680 40 3700 {lab=ppre}
C {lab_pin.sym} 40 3700 0 1 {name=l539 sig_type=std_logic lab=ppre}
C {lab_pin.sym} 40 3650 0 1 {name=l540 sig_type=std_logic lab=vdd}
T {Diode of M12, at M10's
current density} -40 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 3650 0 0 {name=M67
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 360 3620 360 3600 {lab=vdd}
C {lab_pin.sym} 360 3600 0 1 {name=l541 sig_type=std_logic lab=vdd}
N 320 3650 300 3650 {lab=active}
C {lab_pin.sym} 300 3650 0 0 {name=l542 sig_type=std_logic lab=active}
N 360 3680 360 3700 {lab=ppre}
C {lab_pin.sym} 360 3700 0 1 {name=l543 sig_type=std_logic lab=ppre}
C {lab_pin.sym} 360 3650 0 1 {name=l544 sig_type=std_logic lab=vdd}
T {Holds M12 off while inactive} 280 3720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 4000 0 0 {name=M68
l=0.5u
w=12.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 3970 -280 3950 {lab=vdd}
C {lab_pin.sym} -280 3950 0 1 {name=l549 sig_type=std_logic lab=vdd}
N -320 4000 -340 4000 {lab=pn}
C {lab_pin.sym} -340 4000 0 0 {name=l550 sig_type=std_logic lab=pn}
N -280 4030 -280 4050 {lab=nsink}
C {lab_pin.sym} -280 4050 0 1 {name=l551 sig_type=std_logic lab=nsink}
C {lab_pin.sym} -280 4000 0 1 {name=l552 sig_type=std_logic lab=vdd}
T {Copy of M72: 100 uA into M69} -360 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 4000 0 0 {name=M69
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 3970 40 3950 {lab=nsink}
C {lab_pin.sym} 40 3950 0 1 {name=l553 sig_type=std_logic lab=nsink}
N 0 4000 -20 4000 {lab=nsink}
C {lab_pin.sym} -20 4000 0 0 {name=l554 sig_type=std_logic lab=nsink}
N 40 4030 40 4050 {lab=vss}
C {lab_pin.sym} 40 4050 0 1 {name=l555 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 4000 0 1 {name=l556 sig_type=std_logic lab=vss}
T {Diode like M5 for M21, M60
and M62, whose drains carry the
replicas' ripple. On nmir their
gate-drain capacitance would put
it into the preamplifier's leg} -40 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 4000 0 0 {name=M70
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 360 3970 360 3950 {lab=nsink}
C {lab_pin.sym} 360 3950 0 1 {name=l557 sig_type=std_logic lab=nsink}
N 320 4000 300 4000 {lab=active_b}
C {lab_pin.sym} 300 4000 0 0 {name=l558 sig_type=std_logic lab=active_b}
N 360 4030 360 4050 {lab=vss}
C {lab_pin.sym} 360 4050 0 1 {name=l559 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 4000 0 1 {name=l560 sig_type=std_logic lab=vss}
T {Holds nsink low while inactive} 280 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4000 0 0 {name=M71
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 680 3970 680 3950 {lab=pn}
C {lab_pin.sym} 680 3950 0 1 {name=l561 sig_type=std_logic lab=pn}
N 640 4000 620 4000 {lab=nmir}
C {lab_pin.sym} 620 4000 0 0 {name=l562 sig_type=std_logic lab=nmir}
N 680 4030 680 4050 {lab=vss}
C {lab_pin.sym} 680 4050 0 1 {name=l563 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 4000 0 1 {name=l564 sig_type=std_logic lab=vss}
T {Copy of M5: 100 uA into M72.
Two mirrors keep nsink's ripple
off nmir, and pbias would add
its own} 600 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 4000 0 0 {name=M72
l=0.5u
w=12.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1000 3970 1000 3950 {lab=vdd}
C {lab_pin.sym} 1000 3950 0 1 {name=l565 sig_type=std_logic lab=vdd}
N 960 4000 940 4000 {lab=pn}
C {lab_pin.sym} 940 4000 0 0 {name=l566 sig_type=std_logic lab=pn}
N 1000 4030 1000 4050 {lab=pn}
C {lab_pin.sym} 1000 4050 0 1 {name=l567 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1000 4000 0 1 {name=l568 sig_type=std_logic lab=vdd}
T {12.5u/0.5u: a small pn, so that
nsink follows nmir within a ns} 920 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4000 0 0 {name=M73
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1320 3970 1320 3950 {lab=vdd}
C {lab_pin.sym} 1320 3950 0 1 {name=l569 sig_type=std_logic lab=vdd}
N 1280 4000 1260 4000 {lab=active}
C {lab_pin.sym} 1260 4000 0 0 {name=l570 sig_type=std_logic lab=active}
N 1320 4030 1320 4050 {lab=pn}
C {lab_pin.sym} 1320 4050 0 1 {name=l571 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1320 4000 0 1 {name=l572 sig_type=std_logic lab=vdd}
T {Holds M68 off while inactive} 1240 4070 0 0 0.2 0.2 {}

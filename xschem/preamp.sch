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
C {iopin.sym} -300 160 0 0 {name=p_ibias_pre lab=ibias_pre}
C {ipin.sym} -300 200 0 0 {name=p_active lab=active}
C {iopin.sym} -300 240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 60 -30 {lab=ibias_pre}
C {lab_pin.sym} 60 -30 0 1 {name=l_M1_D sig_type=std_logic lab=ibias_pre}
N -20 0 -60 0 {lab=ibias_pre}
C {lab_pin.sym} -60 0 0 0 {name=l_M1_G sig_type=std_logic lab=ibias_pre}
N 20 30 60 30 {lab=feed}
C {lab_pin.sym} 60 30 0 1 {name=l_M1_S sig_type=std_logic lab=feed}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {Replica diode, 2 fingers of 2.5u against 30
in each inverter NMOS, so about 1.6 mA flows
per side} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 270 60 270 {lab=feed}
C {lab_pin.sym} 60 270 0 1 {name=l_M2_D sig_type=std_logic lab=feed}
N -20 300 -60 300 {lab=active}
C {lab_pin.sym} -60 300 0 0 {name=l_M2_G sig_type=std_logic lab=active}
N 20 330 60 330 {lab=vss}
C {lab_pin.sym} 60 330 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
N 20 300 60 300 {lab=vss}
C {lab_pin.sym} 60 300 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {Opens the replica when active is low. Wide,
so its 6 mV drop hardly moves the mirror
ratio} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 -30 460 -30 {lab=ibias_pre}
C {lab_pin.sym} 460 -30 0 1 {name=l_M3_D sig_type=std_logic lab=ibias_pre}
N 380 0 340 0 {lab=active_b}
C {lab_pin.sym} 340 0 0 0 {name=l_M3_G sig_type=std_logic lab=active_b}
N 420 30 460 30 {lab=vss}
C {lab_pin.sym} 460 30 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {Pulls the bias line to vss when active is
low, which turns both inverters off. Sinks
100 uA at under 0.1 V} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 420 270 460 270 {lab=active_b}
C {lab_pin.sym} 460 270 0 1 {name=l_M4_D sig_type=std_logic lab=active_b}
N 380 300 340 300 {lab=active}
C {lab_pin.sym} 340 300 0 0 {name=l_M4_G sig_type=std_logic lab=active}
N 420 330 460 330 {lab=vss}
C {lab_pin.sym} 460 330 0 1 {name=l_M4_S sig_type=std_logic lab=vss}
N 420 300 460 300 {lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {Enable inverter, logic size} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 420 520 460 520 {lab=vdd}
C {lab_pin.sym} 460 520 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
N 380 550 340 550 {lab=active}
C {lab_pin.sym} 340 550 0 0 {name=l_M5_G sig_type=std_logic lab=active}
N 420 580 460 580 {lab=active_b}
C {lab_pin.sym} 460 580 0 1 {name=l_M5_D sig_type=std_logic lab=active_b}
N 420 550 460 550 {lab=vdd}
C {lab_pin.sym} 460 550 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {Enable inverter, logic size} 340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 800 -30 760 -30 {lab=ibias_pre}
C {lab_pin.sym} 760 -30 0 0 {name=l_C1_1 sig_type=std_logic lab=ibias_pre}
N 800 30 760 30 {lab=vss}
C {lab_pin.sym} 760 30 0 0 {name=l_C1_2 sig_type=std_logic lab=vss}
T {0.15 pF bias line decoupling against carrier
leakage through R1 and R3} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
N 1200 -30 1160 -30 {lab=input_p}
C {lab_pin.sym} 1160 -30 0 0 {name=l_C2_1 sig_type=std_logic lab=input_p}
N 1200 30 1160 30 {lab=gate_n_p}
C {lab_pin.sym} 1160 30 0 0 {name=l_C2_2 sig_type=std_logic lab=gate_n_p}
T {1.0 pF, about eight times the neutralised
NMOS gate load, so nearly 90% of the input
reaches the gate} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C3
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
N 1600 -30 1560 -30 {lab=input_p}
C {lab_pin.sym} 1560 -30 0 0 {name=l_C3_1 sig_type=std_logic lab=input_p}
N 1600 30 1560 30 {lab=gate_p_p}
C {lab_pin.sym} 1560 30 0 0 {name=l_C3_2 sig_type=std_logic lab=gate_p_p}
T {1.35 pF against the larger PMOS gate load,
about 80% reaches the gate} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R1
w=0.5e-6
l=9.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1200 270 1160 270 {lab=ibias_pre}
C {lab_pin.sym} 1160 270 0 0 {name=l_R1_1 sig_type=std_logic lab=ibias_pre}
N 1200 330 1160 330 {lab=gate_n_p}
C {lab_pin.sym} 1160 330 0 0 {name=l_R1_2 sig_type=std_logic lab=gate_n_p}
T {About 5 kohm from the replica. RC near 6 ns
is far below the carrier and short for
start-up} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R2
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1600 270 1560 270 {lab=out_p}
C {lab_pin.sym} 1560 270 0 0 {name=l_R2_1 sig_type=std_logic lab=out_p}
N 1600 330 1560 330 {lab=gate_p_p}
C {lab_pin.sym} 1560 330 0 0 {name=l_R2_2 sig_type=std_logic lab=gate_p_p}
T {About 7 kohm self-bias from the output.
Larger values slow start-up and smaller ones
load the tank} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6
l=0.13u
w=75u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1220 570 1260 570 {lab=out_p}
C {lab_pin.sym} 1260 570 0 1 {name=l_M6_D sig_type=std_logic lab=out_p}
N 1180 600 1140 600 {lab=gate_n_p}
C {lab_pin.sym} 1140 600 0 0 {name=l_M6_G sig_type=std_logic lab=gate_n_p}
N 1220 630 1260 630 {lab=vss}
C {lab_pin.sym} 1260 630 0 1 {name=l_M6_S sig_type=std_logic lab=vss}
N 1220 600 1260 600 {lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
T {30 fingers of 2.5u, 15 times the replica.
Enough gm to drive the tank to the rails at
every corner} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M7
l=0.13u
w=200u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1620 570 1660 570 {lab=vdd}
C {lab_pin.sym} 1660 570 0 1 {name=l_M7_S sig_type=std_logic lab=vdd}
N 1580 600 1540 600 {lab=gate_p_p}
C {lab_pin.sym} 1540 600 0 0 {name=l_M7_G sig_type=std_logic lab=gate_p_p}
N 1620 630 1660 630 {lab=out_p}
C {lab_pin.sym} 1660 630 0 1 {name=l_M7_D sig_type=std_logic lab=out_p}
N 1620 600 1660 600 {lab=vdd}
C {lab_pin.sym} 1660 600 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {Wide, so its source-gate drop stays between
0.53 and 0.64 V and the output sits near
mid-supply} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C4
model=cap_cmim
w=34.3e-6
l=34.3e-6
m=1
spiceprefix=X}
N 1200 870 1160 870 {lab=out_p}
C {lab_pin.sym} 1160 870 0 0 {name=l_C4_1 sig_type=std_logic lab=out_p}
N 1200 930 1160 930 {lab=vss}
C {lab_pin.sym} 1160 930 0 0 {name=l_C4_2 sig_type=std_logic lab=vss}
T {1.77 pF to vss tunes the 30 nH off-core coil
to 836.5 MHz with the device, neutralising and
wire load and the 180 fF of pad, ESD and coil
line at each coil pin. It is centred a little
high for the slow corners, whose capacitors
are 10% larger.
It goes to vss rather than across the
outputs because it must also short the even
harmonics, which otherwise move the buffer
duty cycle by 2%} 1140 950 0 0 0.2 0.2 {}
C {capa.sym} 1600 900 0 0 {name=C5
m=1
value=30f}
N 1600 870 1560 870 {lab=out_p}
C {lab_pin.sym} 1560 870 0 0 {name=l_C5_1 sig_type=std_logic lab=out_p}
N 1600 930 1560 930 {lab=vss}
C {lab_pin.sym} 1560 930 0 0 {name=l_C5_2 sig_type=std_logic lab=vss}
T {Estimated wire load, output to pad and
buffer} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C6
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
N 2000 -30 1960 -30 {lab=input_n}
C {lab_pin.sym} 1960 -30 0 0 {name=l_C6_1 sig_type=std_logic lab=input_n}
N 2000 30 1960 30 {lab=gate_n_n}
C {lab_pin.sym} 1960 30 0 0 {name=l_C6_2 sig_type=std_logic lab=gate_n_n}
T {1.0 pF, about eight times the neutralised
NMOS gate load, so nearly 90% of the input
reaches the gate} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C7
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
N 2400 -30 2360 -30 {lab=input_n}
C {lab_pin.sym} 2360 -30 0 0 {name=l_C7_1 sig_type=std_logic lab=input_n}
N 2400 30 2360 30 {lab=gate_p_n}
C {lab_pin.sym} 2360 30 0 0 {name=l_C7_2 sig_type=std_logic lab=gate_p_n}
T {1.35 pF against the larger PMOS gate load,
about 80% reaches the gate} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R3
w=0.5e-6
l=9.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2000 270 1960 270 {lab=ibias_pre}
C {lab_pin.sym} 1960 270 0 0 {name=l_R3_1 sig_type=std_logic lab=ibias_pre}
N 2000 330 1960 330 {lab=gate_n_n}
C {lab_pin.sym} 1960 330 0 0 {name=l_R3_2 sig_type=std_logic lab=gate_n_n}
T {About 5 kohm from the replica. RC near 6 ns
is far below the carrier and short for
start-up} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R4
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2400 270 2360 270 {lab=out_n}
C {lab_pin.sym} 2360 270 0 0 {name=l_R4_1 sig_type=std_logic lab=out_n}
N 2400 330 2360 330 {lab=gate_p_n}
C {lab_pin.sym} 2360 330 0 0 {name=l_R4_2 sig_type=std_logic lab=gate_p_n}
T {About 7 kohm self-bias from the output.
Larger values slow start-up and smaller ones
load the tank} 2340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M8
l=0.13u
w=75u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2020 570 2060 570 {lab=out_n}
C {lab_pin.sym} 2060 570 0 1 {name=l_M8_D sig_type=std_logic lab=out_n}
N 1980 600 1940 600 {lab=gate_n_n}
C {lab_pin.sym} 1940 600 0 0 {name=l_M8_G sig_type=std_logic lab=gate_n_n}
N 2020 630 2060 630 {lab=vss}
C {lab_pin.sym} 2060 630 0 1 {name=l_M8_S sig_type=std_logic lab=vss}
N 2020 600 2060 600 {lab=vss}
C {lab_pin.sym} 2060 600 0 1 {name=l_M8_B sig_type=std_logic lab=vss}
T {30 fingers of 2.5u, 15 times the replica.
Enough gm to drive the tank to the rails at
every corner} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M9
l=0.13u
w=200u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2420 570 2460 570 {lab=vdd}
C {lab_pin.sym} 2460 570 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
N 2380 600 2340 600 {lab=gate_p_n}
C {lab_pin.sym} 2340 600 0 0 {name=l_M9_G sig_type=std_logic lab=gate_p_n}
N 2420 630 2460 630 {lab=out_n}
C {lab_pin.sym} 2460 630 0 1 {name=l_M9_D sig_type=std_logic lab=out_n}
N 2420 600 2460 600 {lab=vdd}
C {lab_pin.sym} 2460 600 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {Wide, so its source-gate drop stays between
0.53 and 0.64 V and the output sits near
mid-supply} 2340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C8
model=cap_cmim
w=34.3e-6
l=34.3e-6
m=1
spiceprefix=X}
N 2000 870 1960 870 {lab=out_n}
C {lab_pin.sym} 1960 870 0 0 {name=l_C8_1 sig_type=std_logic lab=out_n}
N 2000 930 1960 930 {lab=vss}
C {lab_pin.sym} 1960 930 0 0 {name=l_C8_2 sig_type=std_logic lab=vss}
T {1.77 pF to vss tunes the 30 nH off-core coil
to 836.5 MHz with the device, neutralising and
wire load and the 180 fF of pad, ESD and coil
line at each coil pin. It is centred a little
high for the slow corners, whose capacitors
are 10% larger.
It goes to vss rather than across the
outputs because it must also short the even
harmonics, which otherwise move the buffer
duty cycle by 2%} 1940 950 0 0 0.2 0.2 {}
C {capa.sym} 2400 900 0 0 {name=C9
m=1
value=30f}
N 2400 870 2360 870 {lab=out_n}
C {lab_pin.sym} 2360 870 0 0 {name=l_C9_1 sig_type=std_logic lab=out_n}
N 2400 930 2360 930 {lab=vss}
C {lab_pin.sym} 2360 930 0 0 {name=l_C9_2 sig_type=std_logic lab=vss}
T {Estimated wire load, output to pad and
buffer} 2340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R5
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2800 -30 2760 -30 {lab=in_p}
C {lab_pin.sym} 2760 -30 0 0 {name=l_R5_1 sig_type=std_logic lab=in_p}
N 2800 30 2760 30 {lab=input_p}
C {lab_pin.sym} 2760 30 0 0 {name=l_R5_2 sig_type=std_logic lab=input_p}
T {About 50 ohm in series with both coupling
capacitors. It adds input loss that grows
with frequency and keeps K above 1 up to
3 GHz for a 10% error in neutralisation,
at under 0.1 dB of gain at the carrier} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R6
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 3200 -30 3160 -30 {lab=in_n}
C {lab_pin.sym} 3160 -30 0 0 {name=l_R6_1 sig_type=std_logic lab=in_n}
N 3200 30 3160 30 {lab=input_n}
C {lab_pin.sym} 3160 30 0 0 {name=l_R6_2 sig_type=std_logic lab=input_n}
T {About 50 ohm in series with both coupling
capacitors. It adds input loss that grows
with frequency and keeps K above 1 up to
3 GHz for a 10% error in neutralisation,
at under 0.1 dB of gain at the carrier} 3140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=C10
model=cap_cmim
w=4.4e-6
l=4.4e-6
m=1
spiceprefix=X}
N 2800 270 2760 270 {lab=out_n}
C {lab_pin.sym} 2760 270 0 0 {name=l_C10_1 sig_type=std_logic lab=out_n}
N 2800 330 2760 330 {lab=gate_n_p}
C {lab_pin.sym} 2760 330 0 0 {name=l_C10_2 sig_type=std_logic lab=gate_n_p}
T {30 fF neutralising capacitor, equal to the
gate-drain overlap of the inverter NMOS
(31 fF at the operating point)} 2740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 300 0 0 {name=C11
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
N 3200 270 3160 270 {lab=out_n}
C {lab_pin.sym} 3160 270 0 0 {name=l_C11_1 sig_type=std_logic lab=out_n}
N 3200 330 3160 330 {lab=gate_p_p}
C {lab_pin.sym} 3160 330 0 0 {name=l_C11_2 sig_type=std_logic lab=gate_p_p}
T {75 fF neutralising capacitor, equal to the
gate-drain overlap of the inverter PMOS
(77 fF at the operating point)} 3140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=C12
model=cap_cmim
w=4.4e-6
l=4.4e-6
m=1
spiceprefix=X}
N 2800 570 2760 570 {lab=out_p}
C {lab_pin.sym} 2760 570 0 0 {name=l_C12_1 sig_type=std_logic lab=out_p}
N 2800 630 2760 630 {lab=gate_n_n}
C {lab_pin.sym} 2760 630 0 0 {name=l_C12_2 sig_type=std_logic lab=gate_n_n}
T {30 fF neutralising capacitor, equal to the
gate-drain overlap of the inverter NMOS
(31 fF at the operating point)} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 600 0 0 {name=C13
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
N 3200 570 3160 570 {lab=out_p}
C {lab_pin.sym} 3160 570 0 0 {name=l_C13_1 sig_type=std_logic lab=out_p}
N 3200 630 3160 630 {lab=gate_p_n}
C {lab_pin.sym} 3160 630 0 0 {name=l_C13_2 sig_type=std_logic lab=gate_p_n}
T {75 fF neutralising capacitor, equal to the
gate-drain overlap of the inverter PMOS
(77 fF at the operating point)} 3140 650 0 0 0.2 0.2 {}
T {KENSA preamplifier} -300 -250 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit subcircuits compute them.} -300 -200 0 0 0.25 0.25 {}
T {The tank coil is off-core across out_p and out_n.} -300 -170 0 0 0.25 0.25 {}
T {C10 to C13 cross-couple each output to the gates of the other side and cancel
the gate-drain capacitance, which otherwise makes the stage potentially unstable.} -300 -140 0 0 0.25 0.25 {}

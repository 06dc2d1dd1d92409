* three fingers of one unit, one with drain and source swapped, a finger of another gate, a capacitor and a wire load
.subckt pair drain gate_a gate_b vss
X0 drain gate_a vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X1 vss gate_a drain vss sg13_hv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.45u pre_layout=0
X2 drain gate_a vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X3 drain gate_b vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u pre_layout=0
X4 gate_a drain cap_cmim l=2u w=2u
Cw0 drain vss 1.5e-14
.ends pair

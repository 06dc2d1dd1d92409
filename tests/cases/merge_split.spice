* fingers of two widths on the same nets, a gate net with a bracket, and a capacitor named as a merged device would be
.subckt split drain gate bus[1] vss
X0 drain gate vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u
X1 drain gate vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.45u
X2 vss gate drain vss sg13_hv_nmos ad=3p pd=4u as=1p ps=2u w=5u l=0.45u
X3 drain bus[1] vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u
.ends split

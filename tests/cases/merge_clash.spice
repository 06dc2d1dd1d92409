* a capacitor that already has the name that the merged device would take
.subckt clash drain gate vss
X0 drain gate vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.45u
Xgate_drain_vss gate drain cap_cmim l=2u w=2u
.ends clash

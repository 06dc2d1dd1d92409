* a finger whose width can't be read
.subckt pair drain gate vss
X0 drain gate vss vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5q l=0.45u
.ends pair

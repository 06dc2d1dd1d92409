* capacitors only
.subckt pair a b
X0 a b cap_cmim l=2u w=2u
Cw0 a b 1.5e-14
.ends pair

* gate wiring case without gate_n3: side p's segment 0 and side n's segment 5 carry the most per unit
.subckt output_array drain_p drain_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 hold0 hold1 hold2 hold3 hold4 hold5 vss
X0 vss gate_p5 drain_p vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 gate_p5 drain_n cap_cmim l=11.19u w=11.19u
Cw0 gate_p0 vss 9f
Cw1 gate_p0 hold0 1f
Cw2 gate_p1 vss 10f
Cw3 gate_p2 vss 18f
Cw4 gate_p3 vss 33.6f
Cw5 gate_p4 vss 65.6f
Cw6 gate_p5 vss 100.8f
Cw7 gate_p5 drain_p 16f
Cw8 gate_p5 drain_n 8f
Cw9 gate_p5 gate_p4 3.2f
Cw10 gate_n0 vss 4f
Cw11 gate_n1 vss 8.2f
Cw12 gate_n2 vss 16.8f
Cw14 gate_n4 vss 80f
Cw15 gate_n5 vss 320f
Cw16 drain_n drain_p 55f
.ends output_array

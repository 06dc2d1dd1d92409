* KENSA bench whole circuit, fed with the carrier at a steady code

.include controls.spice

* Carrier, 0.5 Vpp differential behind 50 ohm a side
vrf_p rf_src_p 0 sin(0 0.125 {fc})
vrf_n rf_src_n 0 sin(0 -0.125 {fc})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* Whole circuit with bias_en tied to the code, off-core coil and network, 100 ohm load grounded at its midpoint
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

KENSA window: drain currents, drain voltages and load voltage at a steady code
.include ../spice/kensa.spice
.include network.spice
.param code=63 range_hi=1
.param fc=836.5e6 steady=0
.include controls.spice

* Carrier, 0.5 Vpp differential behind 50 ohm a side
vrf_p rf_src_p 0 sin(0 0.125 {fc})
vrf_n rf_src_n 0 sin(0 -0.125 {fc})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* Whole circuit with bias_en tied to the code
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil

* Sense the current into each side's drains from the network
vsense_p primary_p out_p 0
vsense_n primary_n out_n 0
xnet primary_p primary_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

.options method=gear
.tran 20p {tstop}

.control
save v(load_p) v(load_n) v(out_p) v(out_n) i(vvpa) i(vsense_p) i(vsense_n)
run
let vload = v(load_p) - v(load_n)
let ipa = -i(vvpa)
let idp = i(vsense_p)
let idn = i(vsense_n)
let vdp = v(out_p)
let vdn = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata window.dat vload ipa idp idn vdp vdn
.endc
.end

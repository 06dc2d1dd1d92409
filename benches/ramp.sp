KENSA ramp: whole circuit stepped by the sequencer's outputs
.include ../spice/kensa.spice
.include network.spice
.param fc=836.5e6

* Control pins as the sequencer drove them in Icarus, and the record's length
.include $ROOT/build/ramp/controls.spice

* Supplies and bias current
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iibias vdd ibias 100u

* Carrier, 0.5 Vpp differential behind 50 ohm a side
vrf_p rf_src_p 0 sin(0 0.125 {fc})
vrf_n rf_src_n 0 sin(0 -0.125 {fc})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* Whole circuit with its own bias_en pins, off-core coil and network, 100 ohm load grounded at its midpoint
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

.options method=gear
.tran 20p {tstop}

.control
save v(load_p) v(load_n) v(out_p) v(out_n) v(vdd) v(active) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(xdut.vbias) v(xdut.xstage.gate_p5)
run

* Decode the code and active at the pins, at half the supply
let half = 0.5*v(vdd)
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
let on = v(active) gt half
let vload = v(load_p) - v(load_n)
let vdp = v(out_p)
let vdn = v(out_n)
let vbias = v(xdut.vbias)
let gate5 = v(xdut.xstage.gate_p5)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vload vdp vdn code on vbias gate5
.endc
.end

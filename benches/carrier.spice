* KENSA bench carrier, supplies and steady code

* Code bits of the steady code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* Supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* Carrier, 0.5 Vpp differential behind 50 ohm a side
vrf_p rf_src_p 0 sin(0 0.125 {fc})
vrf_n rf_src_n 0 sin(0 -0.125 {fc})
rrf_p rf_src_p rf_in_p 50
rrf_n rf_src_n rf_in_n 50

* Bias current and control pins, each through the output resistance of a logic driver
iibias vdd ibias 100u
vactive active_src 0 {vdd}
ractive active_src active 1k
vrange range_src 0 {vdd*range_hi}
rrange range_src range_hi 1k
vcode0 code_src0 0 {vdd*bit0}
vcode1 code_src1 0 {vdd*bit1}
vcode2 code_src2 0 {vdd*bit2}
vcode3 code_src3 0 {vdd*bit3}
vcode4 code_src4 0 {vdd*bit4}
vcode5 code_src5 0 {vdd*bit5}
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k
rcode4 code_src4 code4 1k
rcode5 code_src5 code5 1k

* Whole circuit with bias_en tied to the code, off-core coil and network, 100 ohm load grounded at its midpoint
xdut rf_in_p rf_in_n coil_p coil_n out_p out_n code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 range_hi active ibias vdd 0 kensa
xcoil coil_p coil_n preamp_coil
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

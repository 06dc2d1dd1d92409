KENSA start: segments starting in the sequencer's order, 15 to 16, 16 to 32 and 32 to 31
.include ../spice/kensa.spice
.include network.spice
.param range_hi=1
.param fc=836.5e6

* Sequencer ticks
* active rises at t_active with the carrier running. bias_en leads each rising code bit by one tick
* and falls with the code, as present OR next code gives it: bias_en 15 at tick 1, code 15 at 2,
* bias_en 31 at 4, code 16 at 5, bias_en 48 at 7, code 32 at 8, bias_en 63 at 10, code 31 at 11.
.param tick={1/26e6} t_active=1n edge_logic=100p
.param t1={t_active+tick} t2={t_active+2*tick} t4={t_active+4*tick} t5={t_active+5*tick}
.param t7={t_active+7*tick} t8={t_active+8*tick} t10={t_active+10*tick} t11={t_active+11*tick}
.param tstop={t_active+13*tick}

* Supplies and bias current
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iibias vdd ibias 100u

* Control pins through logic-driver resistance
vactive active_src 0 pwl(0 0 {t_active} 0 {t_active+edge_logic} {vdd})
ractive active_src active 1k
vrange range_src 0 {vdd*range_hi}
rrange range_src range_hi 1k

* Code bits 0 to 3 follow 15, 16, 32, 31
vcode0 code_src0 0 pwl(0 0 {t2} 0 {t2+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t11} 0 {t11+edge_logic} {vdd})
vcode1 code_src1 0 pwl(0 0 {t2} 0 {t2+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t11} 0 {t11+edge_logic} {vdd})
vcode2 code_src2 0 pwl(0 0 {t2} 0 {t2+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t11} 0 {t11+edge_logic} {vdd})
vcode3 code_src3 0 pwl(0 0 {t2} 0 {t2+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t11} 0 {t11+edge_logic} {vdd})
vcode4 code_src4 0 pwl(0 0 {t5} 0 {t5+edge_logic} {vdd} {t8} {vdd} {t8+edge_logic} 0 {t11} 0 {t11+edge_logic} {vdd})
vcode5 code_src5 0 pwl(0 0 {t8} 0 {t8+edge_logic} {vdd} {t11} {vdd} {t11+edge_logic} 0)
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k
rcode4 code_src4 code4 1k
rcode5 code_src5 code5 1k

* bias_en bits lead the code
vbias_en0 bias_src0 0 pwl(0 0 {t1} 0 {t1+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t10} 0 {t10+edge_logic} {vdd})
vbias_en1 bias_src1 0 pwl(0 0 {t1} 0 {t1+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t10} 0 {t10+edge_logic} {vdd})
vbias_en2 bias_src2 0 pwl(0 0 {t1} 0 {t1+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t10} 0 {t10+edge_logic} {vdd})
vbias_en3 bias_src3 0 pwl(0 0 {t1} 0 {t1+edge_logic} {vdd} {t5} {vdd} {t5+edge_logic} 0 {t10} 0 {t10+edge_logic} {vdd})
vbias_en4 bias_src4 0 pwl(0 0 {t4} 0 {t4+edge_logic} {vdd} {t8} {vdd} {t8+edge_logic} 0 {t10} 0 {t10+edge_logic} {vdd})
vbias_en5 bias_src5 0 pwl(0 0 {t7} 0 {t7+edge_logic} {vdd} {t11} {vdd} {t11+edge_logic} 0)
rbias_en0 bias_src0 bias_en0 1k
rbias_en1 bias_src1 bias_en1 1k
rbias_en2 bias_src2 bias_en2 1k
rbias_en3 bias_src3 bias_en3 1k
rbias_en4 bias_src4 bias_en4 1k
rbias_en5 bias_src5 bias_en5 1k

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
save v(load_p) v(load_n) v(vdd) v(xdut.vbias)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(bias_en0) v(bias_en1) v(bias_en2) v(bias_en3) v(bias_en4) v(bias_en5)
save v(xdut.xstage.gate_p0) v(xdut.xstage.gate_p1) v(xdut.xstage.gate_p2) v(xdut.xstage.gate_p3) v(xdut.xstage.gate_p4) v(xdut.xstage.gate_p5)
save v(xdut.xstage.gate_n0) v(xdut.xstage.gate_n1) v(xdut.xstage.gate_n2) v(xdut.xstage.gate_n3) v(xdut.xstage.gate_n4) v(xdut.xstage.gate_n5)
run

* Decode the code and bias_en at the pins, at half the supply
let half = 0.5*v(vdd)
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half)
let bias = (v(bias_en0) gt half) + 2*(v(bias_en1) gt half) + 4*(v(bias_en2) gt half) + 8*(v(bias_en3) gt half) + 16*(v(bias_en4) gt half) + 32*(v(bias_en5) gt half)
let vload = v(load_p) - v(load_n)
let vbias = v(xdut.vbias)
let gate_p0 = v(xdut.xstage.gate_p0)
let gate_p1 = v(xdut.xstage.gate_p1)
let gate_p2 = v(xdut.xstage.gate_p2)
let gate_p3 = v(xdut.xstage.gate_p3)
let gate_p4 = v(xdut.xstage.gate_p4)
let gate_p5 = v(xdut.xstage.gate_p5)
let gate_n0 = v(xdut.xstage.gate_n0)
let gate_n1 = v(xdut.xstage.gate_n1)
let gate_n2 = v(xdut.xstage.gate_n2)
let gate_n3 = v(xdut.xstage.gate_n3)
let gate_n4 = v(xdut.xstage.gate_n4)
let gate_n5 = v(xdut.xstage.gate_n5)
set wr_singlescale
set wr_vecnames
wrdata start.dat vload vbias code bias gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5
.endc
.end

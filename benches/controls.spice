* KENSA bench supplies, bias current and control pins in the product's order

* Code bits of the steady code
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* Sequencer timing
* active rises at t_active with the carrier already running. The code and bias_en follow
* after the sequencer's settle count of 26 MHz ticks, and the record ends once the
* output-stage current has settled from the code step. A bench that needs the steady
* operating point (an .sp analysis) sets steady = 1, which holds every pin at its final level.
.param tick={1/26e6} settle_ticks=2 t_active=1n
.param t_code={t_active+settle_ticks*tick}
.param t_settled=60n

* Record from a settled start
* A transient with steady = 1 starts from the operating point with every pin at its final level,
* and its record ends t_steady later. Delivered power comes within 0.005 dB of its final value
* by 65 ns in the high range at every corner, but only by 90 ns in the low range at code 63 at
* slow_hot and slow_cold.
.param t_steady={range_hi > 0.5 ? 70n : 100n}
.param tstop={steady > 0.5 ? t_steady+10/fc : t_code+t_settled+10/fc}
.param edge_logic=100p

* Supplies and bias current
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}
iibias vdd ibias 100u

* Control pins through logic-driver resistance
vactive active_src 0 pwl(0 {steady*vdd} {t_active} {steady*vdd} {t_active+edge_logic} {vdd})
ractive active_src active 1k
vrange range_src 0 {vdd*range_hi}
rrange range_src range_hi 1k
vcode0 code_src0 0 pwl(0 {steady*vdd*bit0} {t_code} {steady*vdd*bit0} {t_code+edge_logic} {vdd*bit0})
vcode1 code_src1 0 pwl(0 {steady*vdd*bit1} {t_code} {steady*vdd*bit1} {t_code+edge_logic} {vdd*bit1})
vcode2 code_src2 0 pwl(0 {steady*vdd*bit2} {t_code} {steady*vdd*bit2} {t_code+edge_logic} {vdd*bit2})
vcode3 code_src3 0 pwl(0 {steady*vdd*bit3} {t_code} {steady*vdd*bit3} {t_code+edge_logic} {vdd*bit3})
vcode4 code_src4 0 pwl(0 {steady*vdd*bit4} {t_code} {steady*vdd*bit4} {t_code+edge_logic} {vdd*bit4})
vcode5 code_src5 0 pwl(0 {steady*vdd*bit5} {t_code} {steady*vdd*bit5} {t_code+edge_logic} {vdd*bit5})
rcode0 code_src0 code0 1k
rcode1 code_src1 code1 1k
rcode2 code_src2 code2 1k
rcode3 code_src3 code3 1k
rcode4 code_src4 code4 1k
rcode5 code_src5 code5 1k

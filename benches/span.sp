KENSA span: code 1 in the low range and code 63 in the high range
.include ../spice/kensa.spice
.include network.spice
.param code=1 range_hi=0

* Start settled, since no row of this bench judges the start
.param fc=836.5e6 steady=1
.include carrier.spice

.options method=gear
.tran 20p {tstop}

.control
save v(load_p) v(load_n) v(out_p) v(out_n) i(vvpa) i(vvdd)
set wr_singlescale
set wr_vecnames
run
let vload = v(load_p) - v(load_n)
let ipa = -i(vvpa)
let idd = -i(vvdd)
let vdp = v(out_p)
let vdn = v(out_n)
wrdata span_low.dat vload ipa idd vdp vdn
alterparam code=63
alterparam range_hi=1
reset
run
let vload = v(load_p) - v(load_n)
let ipa = -i(vvpa)
let idd = -i(vvdd)
let vdp = v(out_p)
let vdn = v(out_n)
wrdata span_high.dat vload ipa idd vdp vdn
.endc
.end

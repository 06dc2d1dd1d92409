KENSA full: whole circuit at a steady code
.include ../spice/kensa.spice
.include network.spice
.param code=63 range_hi=1
.param fc=836.5e6 steady=0
.include carrier.spice

.options method=gear
.tran 20p {tstop}

.control
save v(load_p) v(load_n) v(out_p) v(out_n) i(vvpa) i(vvdd)
run
let vload = v(load_p) - v(load_n)
let ipa = -i(vvpa)
let idd = -i(vvdd)
let vdp = v(out_p)
let vdn = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata full.dat vload ipa idd vdp vdn
.endc
.end

KENSA step: output stage at codes 31 and 32, one mismatch sample
.include network.spice
.param code=31 range_hi=1
.param fc=836.5e6 steady=1
.param edge=60p
.include output_stage.spice

* Settled start
* No row of this bench judges the start, so both runs start settled. Code 32 starts segment 5
* from the operating point, and in the low range its power comes within 0.003 dB of its final
* value only after 90 ns at typical.
.param t_steady={range_hi > 0.5 ? 60n : 90n}

* Product's order, for a design run with steady = 0: code one tick after active
* This bench has no preamplifier to start, and vbias settles within 25 ns of active at every
* corner, so one 26 MHz tick is enough and each run is 39 ns shorter.
.param settle_ticks=1

* Square carrier with real edges into the buffer chain, as the preamplifier gives it
vsq_p sq_src_p 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fc-edge} {1/fc})
vsq_n sq_src_n 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fc-edge} {1/fc})
rsq_p sq_src_p sq_p 50
rsq_n sq_src_n sq_n 50
xbuf sq_p sq_n carrier_p carrier_n active vdd 0 buffer_chain
rload_p load_p 0 50
rload_n load_n 0 50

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
wrdata step_31.dat vload ipa idd vdp vdn
alterparam code=32
reset
run
let vload = v(load_p) - v(load_n)
let ipa = -i(vvpa)
let idd = -i(vvdd)
let vdp = v(out_p)
let vdn = v(out_n)
wrdata step_32.dat vload ipa idd vdp vdn
.endc
.end

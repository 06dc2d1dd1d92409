KENSA full: whole circuit at a steady code
.include ../spice/kensa.spice
.include network.spice
.param code=63 range_hi=1
.param fc=836.5e6 steady=0
.include carrier.spice

.options method=gear
.tran 20p {tstop}

* Segment drain currents, saved and summed by the includes that merge.py writes from the extraction
.include ../build/extracted/full_probes.save.spice

.control
save v(load_p) v(load_n) v(out_p) v(out_n) i(vvpa) i(vvdd)

* Segment gates
save v(xdut.xstage.gate_p0) v(xdut.xstage.gate_p1) v(xdut.xstage.gate_p2) v(xdut.xstage.gate_p3) v(xdut.xstage.gate_p4) v(xdut.xstage.gate_p5) v(xdut.xstage.gate_n0) v(xdut.xstage.gate_n1) v(xdut.xstage.gate_n2) v(xdut.xstage.gate_n3) v(xdut.xstage.gate_n4) v(xdut.xstage.gate_n5)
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
.include ../build/extracted/full_probes.sum.spice

.control
let vg_p0 = v(xdut.xstage.gate_p0)
let vg_p1 = v(xdut.xstage.gate_p1)
let vg_p2 = v(xdut.xstage.gate_p2)
let vg_p3 = v(xdut.xstage.gate_p3)
let vg_p4 = v(xdut.xstage.gate_p4)
let vg_p5 = v(xdut.xstage.gate_p5)
let vg_n0 = v(xdut.xstage.gate_n0)
let vg_n1 = v(xdut.xstage.gate_n1)
let vg_n2 = v(xdut.xstage.gate_n2)
let vg_n3 = v(xdut.xstage.gate_n3)
let vg_n4 = v(xdut.xstage.gate_n4)
let vg_n5 = v(xdut.xstage.gate_n5)
wrdata segments.dat id_p0 id_p1 id_p2 id_p3 id_p4 id_p5 id_n0 id_n1 id_n2 id_n3 id_n4 id_n5 vg_p0 vg_p1 vg_p2 vg_p3 vg_p4 vg_p5 vg_n0 vg_n1 vg_n2 vg_n3 vg_n4 vg_n5
.endc
.end

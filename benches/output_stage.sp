KENSA output stage, code 63, high range
* ideal gate bias near the mirror bias's high-range level at typical
.param vbias_set=0.735
.param period={1/836.5e6} edge=60p
.options method=gear reltol=1e-4

.include $ROOT/spice/output_stage.spice
.include $ROOT/benches/network.spice

* supplies
Vvdd vdd 0 {vdd}
Vvpa vpa_source 0 {vpa}
Rvpa vpa_source vpa 0.05

* carrier edges in antiphase, each side through 50 ohm
Vcarrier_p source_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vcarrier_n source_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Rcarrier_p source_p in_p 50
Rcarrier_n source_n in_n 50

* last buffer stage of each side
XBP buffer_p in_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XBN buffer_p in_p 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XCP buffer_n in_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XCN buffer_n in_n 0 0 sg13_lv_nmos w=10u l=0.13u ng=2

* gate bias through 1 kohm, with 10 pF standing in for the mirror bias's decoupling
Vbias bias_source 0 {vbias_set}
Rbias bias_source vbias 1k
XCB1 vbias 0 cap_cmim w=58u l=58u
XCB2 vbias 0 cap_cmim w=58u l=58u

* output stage at code 63
XSTAGE buffer_p buffer_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbias out_p out_n vdd 0 output_stage
Vsense_p out_p network_p 0
Vsense_n out_n network_n 0
XNETWORK network_p network_n vpa load_p load_n output_network

* 100 ohm differential load, midpoint to ground
Rload_p load_p load_mid 50
Rload_n load_mid load_n 50
Rload_mid load_mid 0 1k

* settled start
* The gates begin at their running charge, so the coupling capacitors need no long settling.
* The offset is the drive's mean step through the coupling capacitor and gate divider. The
* 1 kohm feed and the gate network still leave a 30 ns mode on vbias, which the settling check watches.
.param gate_offset={0.37*vdd}
.ic v(xstage.gate_p0)={vbias_set-gate_offset} v(xstage.gate_p1)={vbias_set-gate_offset} v(xstage.gate_p2)={vbias_set-gate_offset}
.ic v(xstage.gate_p3)={vbias_set-gate_offset} v(xstage.gate_p4)={vbias_set-gate_offset} v(xstage.gate_p5)={vbias_set-gate_offset}
.ic v(xstage.gate_n0)={vbias_set+gate_offset} v(xstage.gate_n1)={vbias_set+gate_offset} v(xstage.gate_n2)={vbias_set+gate_offset}
.ic v(xstage.gate_n3)={vbias_set+gate_offset} v(xstage.gate_n4)={vbias_set+gate_offset} v(xstage.gate_n5)={vbias_set+gate_offset}
.ic v(vbias)={vbias_set}

.control
save v(out_p) v(out_n) v(load_p) v(load_n) v(vpa) v(vpa_source) i(vsense_p) i(vsense_n) i(vvpa)
let period = 1/836.5e6
let step = period/64
let start = 14*period
let stop = start + 10*period

* run 14 periods, then resample ten periods onto 640 points
tran $&step $&stop $&start $&step
echo "output_stage: transient done"
linearize v(out_p) v(out_n) v(load_p) v(load_n) v(vpa) v(vpa_source) i(vsense_p) i(vsense_n) i(vvpa)
let t = time[0,639] - time[0]
let w = 2*pi/period
let vload = v(load_p)[0,639] - v(load_n)[0,639]
let vp = v(out_p)[0,639]
let vn = v(out_n)[0,639]
let ip = i(vsense_p)[0,639]
let ineg = i(vsense_n)[0,639]
let isupply = -i(vvpa)[0,639]
let vpa_level = mean(v(vpa_source)[0,639])

* load fundamental and third harmonic
let a1 = 2*mean(vload*cos(w*t))
let b1 = 2*mean(vload*sin(w*t))
let a3 = 2*mean(vload*cos(3*w*t))
let b3 = 2*mean(vload*sin(3*w*t))
let amp1 = sqrt(a1*a1 + b1*b1)
let amp3 = sqrt(a3*a3 + b3*b3)
let pload1 = amp1*amp1/200
let pout_dbm = 10*log10(pload1/1e-3)
let hd3_dbc = 20*log10(amp3/amp1)

* supply and drain figures
let idc = mean(isupply)
let pdc = vpa_level*idc
let pdc_mw = 1000*pdc
let drain_eff_pct = 100*pload1/pdc
let idrain_p_ma = -1000*mean(ip)
let idrain_n_ma = -1000*mean(ineg)
* Drain power is all that enters the network, so it includes the DC loss of the primary.
let pload = mean(vload*vload)/100
let pdrain = mean(vp*ip) + mean(vn*ineg) + mean(v(vpa)[0,639]*isupply)
let network_eff_pct = 100*pload/pdrain

* drain peaks and swing
let peak_p = vecmax(vp)
let peak_n = vecmax(vn)
let vds_peak_v = (peak_p gt peak_n)*peak_p + (peak_p le peak_n)*peak_n
let low_p = vecmin(vp)
let low_n = vecmin(vn)
let vds_min_v = (low_p lt low_n)*low_p + (low_p ge low_n)*low_n
let ap = 2*mean(vp*cos(w*t))
let bp = 2*mean(vp*sin(w*t))
let swing_v = sqrt(ap*ap + bp*bp)
let swing_margin_v = vpa_level - 0.3 - swing_v

* settling check on the supply current
let first = mean(isupply[0,319])
let second = mean(isupply[320,639])
let idc_change_pct = 100*abs(second - first)/second

echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "hd3_dbc = $&hd3_dbc"
echo "vds_peak_v = $&vds_peak_v"
echo "network_eff_pct = $&network_eff_pct"
echo "vds_min_v = $&vds_min_v"
echo "swing_v = $&swing_v"
echo "swing_margin_v = $&swing_margin_v"
echo "idrain_p_ma = $&idrain_p_ma"
echo "idrain_n_ma = $&idrain_n_ma"
echo "pdc_mw = $&pdc_mw"
echo "idc_change_pct = $&idc_change_pct"
.endc
.end

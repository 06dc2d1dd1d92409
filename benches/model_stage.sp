KENSA model calibration: output stage at one code, gate bias from the mirror bias's run
.include ../spice/output_stage.spice
.include network.spice
.param code=1 vbias_set=0.7 periods=40
.param fc=836.5e6 edge=60p
.options method=gear

* code bits
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* supplies
vvdd vdd 0 {vdd}
vvpa vpa 0 {vpa}

* carrier edges in antiphase through stages sized as the buffer chain's last
vcarrier_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fc-edge} {1/fc})
vcarrier_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fc-edge} {1/fc})
rcarrier_p source_p buffer_p 50
rcarrier_n source_n buffer_n 50
xmbuffer_pp drive_p buffer_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xmbuffer_pn drive_p buffer_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
xmbuffer_np drive_n buffer_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
xmbuffer_nn drive_n buffer_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=16

* code pins, bias_en tied to the code
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vcode4 code4 0 {vdd*bit4}
vcode5 code5 0 {vdd*bit5}

* gate bias through 10 ohm and 10 pF
* The settled gate bias is the source's level, the mirror bias's own vbias from its calibration run.
* Through 1 kohm vbias took 10 ns to recover from the enable charge, and at slow_cold the low range
* still read 0.05 dB low at code 9 and 0.4 dB low at code 63 after 40 periods.
vbias bias_source 0 {vbias_set}
rbias bias_source vbias 10
xcb1 vbias 0 cap_cmim w=58u l=58u
xcb2 vbias 0 cap_cmim w=58u l=58u

xstage drive_p drive_n code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ vbias out_p out_n vdd 0 output_stage
xnet out_p out_n vpa load_p load_n output_network
rload_p load_p 0 50
rload_n load_n 0 50

* settled start
* The gates begin at their running charge, so the coupling capacitors need no long settling.
* The offset is the drive's mean step through the coupling capacitor and gate divider.
.param gate_offset={0.37*vdd}
.ic v(xstage.gate_p0)={vbias_set-gate_offset} v(xstage.gate_p1)={vbias_set-gate_offset} v(xstage.gate_p2)={vbias_set-gate_offset}
.ic v(xstage.gate_p3)={vbias_set-gate_offset} v(xstage.gate_p4)={vbias_set-gate_offset} v(xstage.gate_p5)={vbias_set-gate_offset}
.ic v(xstage.gate_n0)={vbias_set+gate_offset} v(xstage.gate_n1)={vbias_set+gate_offset} v(xstage.gate_n2)={vbias_set+gate_offset}
.ic v(xstage.gate_n3)={vbias_set+gate_offset} v(xstage.gate_n4)={vbias_set+gate_offset} v(xstage.gate_n5)={vbias_set+gate_offset}
.ic v(vbias)={vbias_set}

* run length
* The low range's gates settle slowest, at slow_cold, where the bias feed lifts their mean about
* 40 mV above vbias with a time constant near 7 ns, so the model bench sets periods for each range.
.tran 20p {periods/fc}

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
wrdata model_stage.dat vload ipa idd vdp vdn
.endc
.end

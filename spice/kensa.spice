* KENSA top level

.include output_stage.spice

.subckt kensa rf_in_p rf_in_n coil_p coil_n out_p out_n
+ code0 code1 code2 code3 code4 code5 bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5
+ range_hi active ibias vdd vss

* Carrier path
xpre rf_in_p rf_in_n coil_p coil_n ibias_pre active vdd vss preamp
xbuf coil_p coil_n carrier_p carrier_n active vdd vss buffer_chain

* Bias
xbias ibias range_hi active carrier_p carrier_n vbias ibias_pre vdd vss mirror_bias

* Output stage
xstage carrier_p carrier_n code0 code1 code2 code3 code4 code5 bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5
+ vbias out_p out_n vdd vss output_stage

* Estimated wire loads of the nets between blocks
* Coil pads and their lines
cw_coil_p coil_p vss 30f
cw_coil_n coil_n vss 30f
* Pad and ESD capacitance of the carrier and coil pins, 100 to 200 fF a pin, taken at 150 fF
cpad_rf_in_p rf_in_p vss 150f
cpad_rf_in_n rf_in_n vss 150f
cpad_coil_p coil_p vss 150f
cpad_coil_n coil_n vss 150f
.ends kensa

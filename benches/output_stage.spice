* KENSA bench output stage: bias, output stage and network

.include ../spice/output_stage.spice
.include controls.spice

* Bias and output stage, bias_en tied to the code
xbias ibias range_hi active carrier_p carrier_n vbias ibias_pre vdd 0 mirror_bias
iprebias ibias_pre 0 0
xstage carrier_p carrier_n code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5
+ vbias out_p out_n vdd 0 output_stage
xnet out_p out_n vpa load_p load_n output_network

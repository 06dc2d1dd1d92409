* KENSA top level

.subckt kensa rf_in_p rf_in_n coil_p coil_n out_p out_n
+ code0 code1 code2 code3 code4 code5 bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5
+ range_hi active ibias vdd vss

* Carrier path
xpre rf_in_p rf_in_n coil_p coil_n ibias_pre active vdd vss preamp
xbuf coil_p coil_n carrier_p carrier_n active vdd vss buffer_chain

* Bias
xbias ibias range_hi active carrier_p carrier_n vbias ibias_pre vdd vss mirror_bias

* Segment drivers, weight 2^k on bit k
xdrv_p0 carrier_p code0 bias_en0 vbias drive_p0 gate_p0 vdd vss segment_driver weight=1
xdrv_p1 carrier_p code1 bias_en1 vbias drive_p1 gate_p1 vdd vss segment_driver weight=2
xdrv_p2 carrier_p code2 bias_en2 vbias drive_p2 gate_p2 vdd vss segment_driver weight=4
xdrv_p3 carrier_p code3 bias_en3 vbias drive_p3 gate_p3 vdd vss segment_driver weight=8
xdrv_p4 carrier_p code4 bias_en4 vbias drive_p4 gate_p4 vdd vss segment_driver weight=16
xdrv_p5 carrier_p code5 bias_en5 vbias drive_p5 gate_p5 vdd vss segment_driver weight=32
xdrv_n0 carrier_n code0 bias_en0 vbias drive_n0 gate_n0 vdd vss segment_driver weight=1
xdrv_n1 carrier_n code1 bias_en1 vbias drive_n1 gate_n1 vdd vss segment_driver weight=2
xdrv_n2 carrier_n code2 bias_en2 vbias drive_n2 gate_n2 vdd vss segment_driver weight=4
xdrv_n3 carrier_n code3 bias_en3 vbias drive_n3 gate_n3 vdd vss segment_driver weight=8
xdrv_n4 carrier_n code4 bias_en4 vbias drive_n4 gate_n4 vdd vss segment_driver weight=16
xdrv_n5 carrier_n code5 bias_en5 vbias drive_n5 gate_n5 vdd vss segment_driver weight=32

* Output stage
xarray out_p out_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 vss output_array
xtank out_p out_n vss drain_tank

* Estimated wire loads of the nets between blocks
* Carrier fan-out runs about 300 um to the twelve drivers and the replica
cw_carrier_p carrier_p vss 45f
cw_carrier_n carrier_n vss 45f
* vbias runs about 400 um along the driver row
cw_vbias vbias vss 60f
* Coil pads and their lines
cw_coil_p coil_p vss 30f
cw_coil_n coil_n vss 30f
* Pad and ESD capacitance of the carrier and coil pins, 100 to 200 fF a pin, taken at 150 fF
cpad_rf_in_p rf_in_p vss 150f
cpad_rf_in_n rf_in_n vss 150f
cpad_coil_p coil_p vss 150f
cpad_coil_n coil_n vss 150f
.ends kensa

* KENSA bench output stage: bias, segment drivers, array, tank, network and load

.include controls.spice

* Bias, drivers and output stage as in the top level
xbias ibias range_hi active carrier_p carrier_n vbias ibias_pre vdd 0 mirror_bias
iprebias ibias_pre 0 0
xdrv_p0 carrier_p code0 code0 vbias drive_p0 gate_p0 vdd 0 segment_driver weight=1
xdrv_p1 carrier_p code1 code1 vbias drive_p1 gate_p1 vdd 0 segment_driver weight=2
xdrv_p2 carrier_p code2 code2 vbias drive_p2 gate_p2 vdd 0 segment_driver weight=4
xdrv_p3 carrier_p code3 code3 vbias drive_p3 gate_p3 vdd 0 segment_driver weight=8
xdrv_p4 carrier_p code4 code4 vbias drive_p4 gate_p4 vdd 0 segment_driver weight=16
xdrv_p5 carrier_p code5 code5 vbias drive_p5 gate_p5 vdd 0 segment_driver weight=32
xdrv_n0 carrier_n code0 code0 vbias drive_n0 gate_n0 vdd 0 segment_driver weight=1
xdrv_n1 carrier_n code1 code1 vbias drive_n1 gate_n1 vdd 0 segment_driver weight=2
xdrv_n2 carrier_n code2 code2 vbias drive_n2 gate_n2 vdd 0 segment_driver weight=4
xdrv_n3 carrier_n code3 code3 vbias drive_n3 gate_n3 vdd 0 segment_driver weight=8
xdrv_n4 carrier_n code4 code4 vbias drive_n4 gate_n4 vdd 0 segment_driver weight=16
xdrv_n5 carrier_n code5 code5 vbias drive_n5 gate_n5 vdd 0 segment_driver weight=32
xarray out_p out_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 0 output_array
xtank out_p out_n 0 drain_tank
xnet out_p out_n vpa load_p load_n output_network
cw_carrier_p carrier_p 0 45f
cw_carrier_n carrier_n 0 45f
cw_vbias vbias 0 60f

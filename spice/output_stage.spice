* KENSA output stage

.subckt output_stage carrier_p carrier_n code0 code1 code2 code3 code4 code5
+ bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5 vbias out_p out_n vdd vss

* Segment enables, one a segment for both sides, and the park of each side's disabled drives
xen0 code0 bias_en0 en0 en_b0 hold0 vdd vss segment_enable weight=1
xen1 code1 bias_en1 en1 en_b1 hold1 vdd vss segment_enable weight=2
xen2 code2 bias_en2 en2 en_b2 hold2 vdd vss segment_enable weight=4
xen3 code3 bias_en3 en3 en_b3 hold3 vdd vss segment_enable weight=8
xen4 code4 bias_en4 en4 en_b4 hold4 vdd vss segment_enable weight=16
xen5 code5 bias_en5 en5 en_b5 hold5 vdd vss segment_enable weight=32
xpark_p carrier_p carrier_n park_p vdd vss park_reference weight=63
xpark_n carrier_n carrier_p park_n vdd vss park_reference weight=63

* Segment drivers, weight 2^k on bit k
* spread slows the bias feeds, 3 on weights 1 to 16 and 4 on weight 32, so the vbias buffer can follow
* their enable charge, also when bias_en raises segments 0 to 4 together on a step from 32 to 31.
* At 5 on weight 32 the feed's switch lifted segment 5's gates less than the others' at slow_cold,
* and the low range fell 0.06 dB from code 31 to 32; at 4 it rises 0.15 dB there.
xdrv_p0 carrier_p park_p en0 en_b0 bias_en0 hold0 vbias drive_p0 gate_p0 vdd vss segment_driver weight=1 spread=3
xdrv_p1 carrier_p park_p en1 en_b1 bias_en1 hold1 vbias drive_p1 gate_p1 vdd vss segment_driver weight=2 spread=3
xdrv_p2 carrier_p park_p en2 en_b2 bias_en2 hold2 vbias drive_p2 gate_p2 vdd vss segment_driver weight=4 spread=3
xdrv_p3 carrier_p park_p en3 en_b3 bias_en3 hold3 vbias drive_p3 gate_p3 vdd vss segment_driver weight=8 spread=3
xdrv_p4 carrier_p park_p en4 en_b4 bias_en4 hold4 vbias drive_p4 gate_p4 vdd vss segment_driver weight=16 spread=3
xdrv_p5 carrier_p park_p en5 en_b5 bias_en5 hold5 vbias drive_p5 gate_p5 vdd vss segment_driver weight=32 spread=4
xdrv_n0 carrier_n park_n en0 en_b0 bias_en0 hold0 vbias drive_n0 gate_n0 vdd vss segment_driver weight=1 spread=3
xdrv_n1 carrier_n park_n en1 en_b1 bias_en1 hold1 vbias drive_n1 gate_n1 vdd vss segment_driver weight=2 spread=3
xdrv_n2 carrier_n park_n en2 en_b2 bias_en2 hold2 vbias drive_n2 gate_n2 vdd vss segment_driver weight=4 spread=3
xdrv_n3 carrier_n park_n en3 en_b3 bias_en3 hold3 vbias drive_n3 gate_n3 vdd vss segment_driver weight=8 spread=3
xdrv_n4 carrier_n park_n en4 en_b4 bias_en4 hold4 vbias drive_n4 gate_n4 vdd vss segment_driver weight=16 spread=3
xdrv_n5 carrier_n park_n en5 en_b5 bias_en5 hold5 vbias drive_n5 gate_n5 vdd vss segment_driver weight=32 spread=4

* Array and drain tank
xarray out_p out_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5 gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5
+ hold0 hold1 hold2 hold3 hold4 hold5 vss output_array
xtank out_p out_n vss drain_tank

* Estimated wire loads along the driver row
* Carrier fan-out runs about 300 um to the twelve drivers and the replica
cw_carrier_p carrier_p vss 45f
cw_carrier_n carrier_n vss 45f
* vbias runs about 400 um along the driver row
cw_vbias vbias vss 60f
.ends output_stage

KENSA output stage stability, S-parameters from drive to load
* gate bias for about 19 mA per side (slow_hot 0.92, slow_cold 0.845, fast_cold 0.535)
.param vbias_set=0.735
.param code=63
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

.include $ROOT/build/xschem/segment_driver.spice
.include $ROOT/build/xschem/output_array.spice
.include $ROOT/build/xschem/drain_tank.spice
.include $ROOT/benches/network.spice

* supplies
Vvdd vdd 0 {vdd}
Vvpa vpa_source 0 {vpa}
Rvpa vpa_source vpa 0.05

* carrier held low, so every enabled driver pulls its drive node to vss
Vcarrier_p source_p 0 0
Vcarrier_n source_n 0 0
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

* code bits, bias_en tied to code
Ven0 en0 0 {bit0*vdd}
Ven1 en1 0 {bit1*vdd}
Ven2 en2 0 {bit2*vdd}
Ven3 en3 0 {bit3*vdd}
Ven4 en4 0 {bit4*vdd}
Ven5 en5 0 {bit5*vdd}

* segment drivers
XDP0 buffer_p en0 en0 vbias drive_p0 gate_p0 vdd 0 segment_driver weight=1
XDP1 buffer_p en1 en1 vbias drive_p1 gate_p1 vdd 0 segment_driver weight=2
XDP2 buffer_p en2 en2 vbias drive_p2 gate_p2 vdd 0 segment_driver weight=4
XDP3 buffer_p en3 en3 vbias drive_p3 gate_p3 vdd 0 segment_driver weight=8
XDP4 buffer_p en4 en4 vbias drive_p4 gate_p4 vdd 0 segment_driver weight=16
XDP5 buffer_p en5 en5 vbias drive_p5 gate_p5 vdd 0 segment_driver weight=32
XDN0 buffer_n en0 en0 vbias drive_n0 gate_n0 vdd 0 segment_driver weight=1
XDN1 buffer_n en1 en1 vbias drive_n1 gate_n1 vdd 0 segment_driver weight=2
XDN2 buffer_n en2 en2 vbias drive_n2 gate_n2 vdd 0 segment_driver weight=4
XDN3 buffer_n en3 en3 vbias drive_n3 gate_n3 vdd 0 segment_driver weight=8
XDN4 buffer_n en4 en4 vbias drive_n4 gate_n4 vdd 0 segment_driver weight=16
XDN5 buffer_n en5 en5 vbias drive_n5 gate_n5 vdd 0 segment_driver weight=32

* array, tank and off-core network
XARRAY out_p out_n gate_p0 gate_p1 gate_p2 gate_p3 gate_p4 gate_p5
+ gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 gate_n5 0 output_array
XTANK out_p out_n 0 drain_tank
XNETWORK out_p out_n vpa load_p load_n output_network

* drive port of each side, joined to the enabled segments only
* The port reaches the drive nodes through a DC block, so the drivers keep their own static level.
Vport1 port_p 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port_n 0 dc 0 ac 0 portnum 2 z0 50
Cblock_p port_p drive_p 1u
Cblock_n port_n drive_n 1u
Rjoin_p0 drive_p drive_p0 {1m + (1-bit0)*1T}
Rjoin_p1 drive_p drive_p1 {1m + (1-bit1)*1T}
Rjoin_p2 drive_p drive_p2 {1m + (1-bit2)*1T}
Rjoin_p3 drive_p drive_p3 {1m + (1-bit3)*1T}
Rjoin_p4 drive_p drive_p4 {1m + (1-bit4)*1T}
Rjoin_p5 drive_p drive_p5 {1m + (1-bit5)*1T}
Rjoin_n0 drive_n drive_n0 {1m + (1-bit0)*1T}
Rjoin_n1 drive_n drive_n1 {1m + (1-bit1)*1T}
Rjoin_n2 drive_n drive_n2 {1m + (1-bit2)*1T}
Rjoin_n3 drive_n drive_n3 {1m + (1-bit3)*1T}
Rjoin_n4 drive_n drive_n4 {1m + (1-bit4)*1T}
Rjoin_n5 drive_n drive_n5 {1m + (1-bit5)*1T}

* load ports, 50 ohm each side for 100 ohm differential
Vport3 load_p 0 dc 0 ac 0 portnum 3 z0 50
Vport4 load_n 0 dc 0 ac 0 portnum 4 z0 50

.control
sp dec 40 100meg 3g
echo "output_stage_sp: S-parameters done"

* differential mode of the two port pairs, 100 ohm reference
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
set wr_singlescale
set wr_vecnames
wrdata output_stage_sdd.txt sdd11 sdd12 sdd21 sdd22

* Rollett K and delta across the band
let delta = sdd11*sdd22 - sdd12*sdd21
let k = (1 - mag(sdd11)^2 - mag(sdd22)^2 + mag(delta)^2)/(2*mag(sdd12*sdd21))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let gain_db = vecmax(db(sdd21))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "sdd21_max_db = $&gain_db"
.endc
.end

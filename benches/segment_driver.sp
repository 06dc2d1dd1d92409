Segment driver bench

.include $ROOT/build/xschem/segment_enable.spice
.include $ROOT/build/xschem/segment_driver.spice
.include $ROOT/build/xschem/park_reference.spice
.options method=gear reltol=1e-4

.param fc=836.5e6

* supplies
Vdd vdd 0 {vdd}
Vpa vpa 0 {vpa}

* carrier through the buffer chain's last stage
Vcarrier carrier 0 PULSE(0 {vdd} 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Rcarrier carrier carrier_in 50
XMbuffer_p in carrier_in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMbuffer_n in carrier_in 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

* fanout to the other 30 unit weights of a side
XMfanout_p fanout in vdd vdd sg13_lv_pmos w=78u l=0.13u ng=30
XMfanout_n fanout in 0 0 sg13_lv_nmos w=39u l=0.13u ng=30

* opposite carrier for the park reference, through the same stage
Vcarrier_b carrier_b 0 PULSE({vdd} 0 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Rcarrier_b carrier_b carrier_b_in 50
XMbuffer_bp opposite carrier_b_in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
XMbuffer_bn opposite carrier_b_in 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
XMfanout_bp fanout_b opposite vdd vdd sg13_lv_pmos w=78u l=0.13u ng=30
XMfanout_bn fanout_b opposite 0 0 sg13_lv_nmos w=39u l=0.13u ng=30

* bias source and a stand-in for the mirror bias decoupling
Vbias vbias_source 0 0.75
Rbias vbias_source vbias 1k
XCbias vbias 0 cap_cmim w=115e-6 l=115e-6

* control lines from the sequencer, 100 ps edges through 500 ohm
Vbias1 bias1_source 0 PWL(0 0 3n 0 3.1n {vdd})
Rbias1 bias1_source bias_en1 500
Vdrive1 drive1_source 0 PWL(0 0 25n 0 25.1n {vdd})
Rdrive1 drive1_source drive_en1 500
* weight 32 in the sequencer's order, bias_en one 26 MHz tick ahead of drive_en
.param tick={1/26e6} t_bias32=3n t_drive32={t_bias32+tick}
Vbias32 bias32_source 0 PWL(0 0 {t_bias32} 0 {t_bias32+100p} {vdd})
Rbias32 bias32_source bias_en32 500
Vdrive32 drive32_source 0 PWL(0 0 {t_drive32} 0 {t_drive32+100p} {vdd})
Rdrive32 drive32_source drive_en32 500

* park of the disabled drives, sized for a whole side as in the product
Xpark in opposite park vdd 0 park_reference weight=63

* weight 1 and weight 32 segments with their enables, units and the array's gate-to-ground switches
* Each enable is sized for both sides and drives one driver here. The segments have the product's spread.
Xen1 drive_en1 bias_en1 en1 en_b1 hold1 vdd 0 segment_enable weight=1
X1 in park en1 en_b1 bias_en1 hold1 vbias drive1 gate1 vdd 0 segment_driver weight=1 spread=3
XMhold1 gate1 hold1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMunit1 drain1 gate1 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
Rdrain1 vpa drain1 2.4k

Xen32 drive_en32 bias_en32 en32 en_b32 hold32 vdd 0 segment_enable weight=32
X32 in park en32 en_b32 bias_en32 hold32 vbias drive32 gate32 vdd 0 segment_driver weight=32 spread=4
XMhold32 gate32 hold32 0 0 sg13_lv_nmos w=32u l=0.13u ng=32
XMunit32_0 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_1 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_2 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_3 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_4 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_5 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_6 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_7 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_8 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_9 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_10 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_11 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_12 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_13 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_14 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_15 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_16 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_17 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_18 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_19 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_20 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_21 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_22 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_23 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_24 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_25 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_26 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_27 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_28 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_29 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_30 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
XMunit32_31 drain32 gate32 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
Rdrain32 vpa drain32 75

* disabled weight 1 segment whose drain swings 1.2 V around vpa
Xenoff 0 0 en_off en_b_off hold_off vdd 0 segment_enable weight=1
Xoff in park en_off en_b_off 0 hold_off vbias drive_off gate_off vdd 0 segment_driver weight=1 spread=3
* gate-to-ground switch of a weight-1 segment, as placed in the output array
XMhold_off gate_off hold_off 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMunit_off drain_off gate_off 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
Vswing swing 0 SIN({vpa} 1.2 {fc})
Rswing swing drain_off 50

.control
save v(gate1) v(gate32) v(gate_off) v(bias_en1) v(drive_en32) v(vbias) v(vdd)
tran 5p 82n

* bias time constant of the unit segment, drive parked
let bias_tau_ns = -1
meas tran gate_final find v(gate1) at=24n
let level = 0.632*gate_final
meas tran vdd_level find v(vdd) at=1n
let half_vdd = vdd_level/2
meas tran t_enable when v(bias_en1)=$&half_vdd rise=1
meas tran t_charged when v(gate1)=$&level rise=1 from=3n
let bias_tau_ns = (t_charged - t_enable)*1e9

* gate offset from vbias at the drive's start against the settled offset, weight 32
* Offsets from vbias leave out this bench's own slow vbias source. The first three periods start
* 0.5 ns after drive_en, past the control line and the enable inverters.
let park_error_mv = -1000
let period = 1/836.5e6
meas tran t_drive32 when v(drive_en32)=$&half_vdd rise=1
let start_from = t_drive32 + 0.5n
let start_to = start_from + 3*period
let settled_to = 81.95n
let settled_from = settled_to - 10*period
meas tran gate_start avg v(gate32) from=$&start_from to=$&start_to
meas tran vbias_start avg v(vbias) from=$&start_from to=$&start_to
meas tran gate_settled avg v(gate32) from=$&settled_from to=$&settled_to
meas tran vbias_settled avg v(vbias) from=$&settled_from to=$&settled_to
let park_error_mv = 1000*((gate_start - vbias_start) - (gate_settled - vbias_settled))

* gate swing over ten carrier periods after settling
let gate_vpp_w1 = -1
let gate_vpp_w32 = -1
meas tran gate_vpp_w1 pp v(gate1) from=70n to=81.95n
meas tran gate_vpp_w32 pp v(gate32) from=70n to=81.95n

* off gate excursion while its drain swings
let off_gate_mv = -1
meas tran off_high max v(gate_off) from=10n to=82n
meas tran off_low min v(gate_off) from=10n to=82n
let off_gate_mv = 1000*max(off_high, -off_low)

* report only what was measured
if gate_vpp_w1 > 0
  echo "gate_vpp_w1 = $&gate_vpp_w1"
else
  echo "segment driver bench: gate_vpp_w1 not measured"
end
if gate_vpp_w32 > 0
  echo "gate_vpp_w32 = $&gate_vpp_w32"
else
  echo "segment driver bench: gate_vpp_w32 not measured"
end
if bias_tau_ns > 0
  echo "bias_tau_ns = $&bias_tau_ns"
else
  echo "segment driver bench: bias_tau_ns not measured"
end
if park_error_mv > -1000
  echo "park_error_mv = $&park_error_mv"
else
  echo "segment driver bench: park_error_mv not measured"
end
if off_gate_mv > 0
  echo "off_gate_mv = $&off_gate_mv"
else
  echo "segment driver bench: off_gate_mv not measured"
end
.endc

.end

Mirror bias bench

.include ../spice/output_stage.spice
.include network.spice
.options method=gear

.param fc=836.5e6 range_level=1 start_level=0

* supplies
Vdd vdd 0 {vdd}
Vpa vpa 0 {vpa}

* carrier in antiphase through stages sized as the buffer chain's last
Vcarrier_p carrier_p 0 PULSE(0 {vdd} 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Vcarrier_n carrier_n 0 PULSE({vdd} 0 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Rcarrier_p carrier_p buffer_p 50
Rcarrier_n carrier_n buffer_n 50
XMbuffer_pp drive_p buffer_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
XMbuffer_pn drive_p buffer_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
XMbuffer_np drive_n buffer_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
XMbuffer_nn drive_n buffer_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=16

* bias current into the pin, and the preamplifier's reference diode
Iibias vdd ibias 100u
Ribias vdd ibias 10meg
XMpre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=5u l=0.5u

* control lines, 100 ps edges through 500 ohm
* start_level = 1 holds active and segments 0 to 4 on from the operating point
Vactive active_source 0 PULSE({start_level*vdd} {vdd} 5n 100p 100p 1 2)
Ractive active_source active 500
Vrange range_source 0 {range_level*vdd}
Rrange range_source range_hi 500
Vbias_en0 bias_en0_source 0 {start_level*vdd}
Rbias_en0 bias_en0_source bias_en0 500
Vdrive_en0 drive_en0_source 0 {start_level*vdd}
Rdrive_en0 drive_en0_source drive_en0 500
Vbias_en1 bias_en1_source 0 {start_level*vdd}
Rbias_en1 bias_en1_source bias_en1 500
Vdrive_en1 drive_en1_source 0 {start_level*vdd}
Rdrive_en1 drive_en1_source drive_en1 500
Vbias_en2 bias_en2_source 0 {start_level*vdd}
Rbias_en2 bias_en2_source bias_en2 500
Vdrive_en2 drive_en2_source 0 {start_level*vdd}
Rdrive_en2 drive_en2_source drive_en2 500
Vbias_en3 bias_en3_source 0 {start_level*vdd}
Rbias_en3 bias_en3_source bias_en3 500
Vdrive_en3 drive_en3_source 0 {start_level*vdd}
Rdrive_en3 drive_en3_source drive_en3 500
Vbias_en4 bias_en4_source 0 {start_level*vdd}
Rbias_en4 bias_en4_source bias_en4 500
Vdrive_en4 drive_en4_source 0 {start_level*vdd}
Rdrive_en4 drive_en4_source drive_en4 500
Vbias_en5 bias_en5_source 0 0
Rbias_en5 bias_en5_source bias_en5 500
Vdrive_en5 drive_en5_source 0 0
Rdrive_en5 drive_en5_source drive_en5 500

Xmirror ibias range_hi active drive_p drive_n vbias ibias_pre vdd 0 mirror_bias

* Buffer input held at its driven level for the loop-gain run
* Without the carrier the replica needs about 0.3 V more gate bias, which leaves the pass
* device no headroom at slow_hot, so the loop is measured with the buffer's input, rbias,
* held where it runs.
.param force_on=0 force_level=0
Vforce force_source 0 DC {force_level} AC 1
Rforce force_source xmirror.rbias {force_on > 0.5 ? 1m : 1T}

* Whole output stage on the buffered carrier, into the off-core network
xstage drive_p drive_n drive_en0 drive_en1 drive_en2 drive_en3 drive_en4 drive_en5
+ bias_en0 bias_en1 bias_en2 bias_en3 bias_en4 bias_en5 vbias out_p out_n vdd 0 output_stage
xnet out_p out_n vpa load_p load_n output_network
Rload_p load_p 0 50
Rload_n load_n 0 50

.control
let step = 1/(836.5e6*60)
let samples = 60
let t_active = 5.05e-9
let t_end = 55e-9

* The record ends at 55 ns, where the sequencer's codes would start, which leaves 25 ns
* of settled record after vbias_settle's 25 ns. The vbias dip on a segment enable
* is the start bench's figure.
foreach level 1 0
  echo "mirror bias bench: range_hi = $level, active rising at 5 ns"
  alterparam range_level = $level
  alterparam start_level = 0
  reset
  save v(vbias) @n.xmirror.xmreplica.nsg13_hv_nmos[ids] @n.xmpre.nsg13_lv_nmos[ids]
  tran $&step $&t_end
  linearize v(vbias) @n.xmirror.xmreplica.nsg13_hv_nmos[ids] @n.xmpre.nsg13_lv_nmos[ids]

  * start from failure markers
  foreach name final replica pre settle
    let $name = -999
  end

  * one-period running means
  let last = length(time) - 1
  let vbias_sum = integ(v(vbias))
  let replica_sum = integ(@n.xmirror.xmreplica.nsg13_hv_nmos[ids])
  let pre_sum = integ(@n.xmpre.nsg13_lv_nmos[ids])
  let mean = (vbias_sum[samples,last] - vbias_sum[0,last-samples])/(samples*step)
  let index = vector(length(mean))
  let end = length(mean) - 1

  * settling from active to the last whole period
  * The replica current is checked too, since vbias can settle while the loop still moves.
  let replica_mean = (replica_sum[samples,last] - replica_sum[0,last-samples])/(samples*step)
  let j_end = floor(t_end/step + 0.5) - samples - 1
  if j_end le end
    let settled = mean[j_end]
    let replica_settled = replica_mean[j_end]
    let outside = (abs(mean - settled) gt 0.005*settled) + (abs(replica_mean - replica_settled) gt 0.005*replica_settled)
    let outside = (outside gt 0)*(index lt j_end)
    let settle = (vecmax(outside*index) + samples + 1)*step - t_active
  end
  let final = mean[end]

  * replica and preamplifier currents over the last ten periods
  let replica = (replica_sum[last] - replica_sum[last-10*samples])/(10*samples*step)
  let pre = (pre_sum[last] - pre_sum[last-10*samples])/(10*samples*step)

  set vbias_$level = "$&final"
  set replica_$level = "$&replica"
  set pre_$level = "$&pre"
  set settle_$level = "$&settle"
  destroy all
end

* buffer loop with active high and rbias at the level that the transient settled to
foreach level 1 0
  echo "mirror bias bench: range_hi = $level, buffer loop gain"
  alterparam range_level = $level
  alterparam start_level = 1
  alterparam force_on = 1
  let high = $level
  if high > 0.5
    alterparam force_level = $vbias_1
  else
    alterparam force_level = $vbias_0
  end
  reset

  * buffer loop gain, taken as H/(1 - H) because its feedback path is a wire
  ac dec 40 1e6 1e10
  let margin = -999
  let crossover = -999
  let loop = (v(vbias)/v(xmirror.rbias))/(1 - v(vbias)/v(xmirror.rbias))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_phase when loop_db=0 fall=1
  if crossover_hz > 0
    let crossover = crossover_hz
    let margin = 180 + phase_deg
  end
  set margin_$level = "$&margin"
  set crossover_$level = "$&crossover"
  alterparam force_on = 0
  destroy all
end

* report what was measured, the worse range for the shared figures
let vbias_hi_v = $vbias_1
let vbias_lo_v = $vbias_0
let replica_ma_hi = 1e3*$replica_1
let replica_ma_lo = 1e3*$replica_0
let ibias_pre_ua = 1e6*$pre_1
let settle_ns = 1e9*(($settle_1 ge $settle_0)*$settle_1 + ($settle_0 gt $settle_1)*$settle_0)
let missing = ($vbias_1 eq -999) + ($vbias_0 eq -999) + ($replica_1 eq -999) + ($replica_0 eq -999)
let missing = missing + ($pre_1 eq -999) + ($settle_1 eq -999) + ($settle_0 eq -999)
let missing = missing + ($margin_1 eq -999) + ($margin_0 eq -999)
let phase_margin_deg = ($margin_1 le $margin_0)*$margin_1 + ($margin_0 lt $margin_1)*$margin_0
let crossover_mhz = 1e-6*(($crossover_1 le $crossover_0)*$crossover_1 + ($crossover_0 lt $crossover_1)*$crossover_0)
if missing > 0
  echo "mirror bias bench: a measurement failed, no figures printed"
else
  echo "vbias_hi_v = $&vbias_hi_v"
  echo "vbias_lo_v = $&vbias_lo_v"
  echo "replica_ma_hi = $&replica_ma_hi"
  echo "replica_ma_lo = $&replica_ma_lo"
  echo "ibias_pre_ua = $&ibias_pre_ua"
  echo "settle_ns = $&settle_ns"
  echo "buffer_crossover_mhz = $&crossover_mhz"
  echo "buffer_phase_margin_deg = $&phase_margin_deg"
end
.endc

.end

KENSA bias offset: vbias buffer against the replicas' bias node, and a unit fed from vbias
.options method=gear
.param fc=836.5e6 range_level=1

* Supplies and bias current
Vdd vdd 0 {vdd}
Vpa vpa 0 {vpa}
Iibias vdd ibias 100u
XMpre ibias_pre ibias_pre 0 0 sg13_lv_nmos w=5u l=0.5u

* Carrier in antiphase through stages sized as the buffer chain's last
Vcarrier_p carrier_p 0 PULSE(0 {vdd} 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Vcarrier_n carrier_n 0 PULSE({vdd} 0 0.2n 60p 60p {0.5/fc-60p} {1/fc})
Rcarrier_p carrier_p buffer_p 50
Rcarrier_n carrier_n buffer_n 50
XMbuffer_pp drive_p buffer_p vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
XMbuffer_pn drive_p buffer_p 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
XMbuffer_np drive_n buffer_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32
XMbuffer_nn drive_n buffer_n 0 0 sg13_lv_nmos w=40u l=0.13u ng=16

* Control lines through 500 ohm, active and the range from the operating point
Vactive active_source 0 {vdd}
Ractive active_source active 500
Vrange range_source 0 {range_level*vdd}
Rrange range_source range_hi 500

Xmirror ibias range_hi active drive_p drive_n vbias ibias_pre vdd 0 mirror_bias

* One enabled unit fed from vbias, its drain at vpa
* It sees the side-p replica's drive and gate network, so its mean current differs from that
* replica's only by the buffer offset and by its drain at vpa against the replicas' rdrain.
Xprobe drive_p 0 vdd 0 vdd 0 vbias probe_drive probe_gate vdd 0 segment_driver weight=1
XMprobe vpa probe_gate 0 0 sg13_hv_nmos w=20u l=0.45u ng=4

.control
let samples = 60
let step = 1/(836.5e6*samples)
let window = 10*samples

foreach level 1 0
  echo "bias offset bench: range_hi = $level"
  alterparam range_level = $level
  reset
  save v(vbias) v(xmirror.rbias) v(xmirror.rdrain) @n.xmirror.xmreplica.nsg13_hv_nmos[ids] @n.xmprobe.nsg13_hv_nmos[ids]
  tran $&step 45n
  linearize v(vbias) v(xmirror.rbias) v(xmirror.rdrain) @n.xmirror.xmreplica.nsg13_hv_nmos[ids] @n.xmprobe.nsg13_hv_nmos[ids]
  let last = length(time) - 1
  let first = last - window + 1
  let offset = mean(v(vbias)[first,last] - v(xmirror.rbias)[first,last])
  let drain = mean(v(xmirror.rdrain)[first,last])
  let replica = mean(@n.xmirror.xmreplica.nsg13_hv_nmos[ids][first,last])
  let probe = mean(@n.xmprobe.nsg13_hv_nmos[ids][first,last])
  set offset_$level = "$&offset"
  set replica_$level = "$&replica"
  set drain_$level = "$&drain"
  set probe_$level = "$&probe"
  destroy all
end

* Report both ranges and what the offset does to the range offset
let offset_hi_mv = 1e3*$offset_1
let offset_lo_mv = 1e3*$offset_0
let worse = (abs(offset_hi_mv) ge abs(offset_lo_mv))*abs(offset_hi_mv) + (abs(offset_lo_mv) gt abs(offset_hi_mv))*abs(offset_lo_mv)
let missing = ($replica_1 le 0) + ($replica_0 le 0) + ($probe_1 le 0) + ($probe_0 le 0)
let missing = missing + ($drain_1 le 0) + ($drain_0 le 0)
if missing > 0
  echo "bias offset bench: a mean current is not positive, no figures printed"
else
  let unit_hi_db = 20*log10($probe_1/$replica_1)
  let unit_lo_db = 20*log10($probe_0/$replica_0)
  let range_shift_db = unit_hi_db - unit_lo_db
  echo "offset_hi_mv = $&offset_hi_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
  echo "offset_mv = $&worse"
  echo "unit_hi_db = $&unit_hi_db"
  echo "unit_lo_db = $&unit_lo_db"
  echo "range_shift_db = $&range_shift_db"
  echo "rdrain_hi_v = $drain_1"
  echo "rdrain_lo_v = $drain_0"
end
.endc
.end

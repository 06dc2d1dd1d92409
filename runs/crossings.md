# Blocks at the crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow beyond the locked corners, through `signoff sim signoff/crossings.toml`. slow and cold is the locked corner slow_cold and is not repeated here. The crossings are corners of `signoff/crossings.limits.toml`.

| Crossing | Transistors | Resistors, capacitors, bipolars | vdd | vpa | Temperature |
|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | 1.08 V | 1.4 V | 85 C |
| slow_bcs | ss | bcs | 1.08 V | 1.4 V | 85 C |
| fast_wcs | ff | wcs | 1.32 V | 1.6 V | -40 C |

Every figure is from the schematic, except the benches that place the output array (full, stability), which simulate its extraction with parallel fingers merged. The runs were made on main after the load line was moved. The mirror_bias rows ran at commit 18f628e. The full, stability and bias_offset rows ran on the tree of commit 45eca17 with the mirror-bias bench's loop-gain change, when segment 5's bias feed was still at spread = 3 (at slow_hot spread = 5 moved delivered power by -0.06 dB). The frontend and frontend_startup rows ran at commit 77f1ecd and the segment_driver rows on the tree of commit 45eca17, with the same front end and drivers as now. Their folders are not kept. The rows pout_crossing and drain_peak_crossing are run again by CI on every landing.

## Figures

| Bench | Figure | fast_hot_low | slow_bcs | fast_wcs | Limit or row at the locked corners |
|---|---|---|---|---|---|
| frontend | preamp_vpp (V) | 0.992 | 1.005 | 1.224 | at least 0.8 (preamp_swing) |
| frontend | preamp_gain_db (dB) | 12.38 | 12.50 | 14.28 | at least 12 (preamp_gain) |
| frontend | buffer_duty_pct (%) | 49.77 | 50.39 | 49.40 | 45 to 55 (carrier_duty) |
| frontend | buffer rise / fall (ps) | 65 / 62 | 90 / 82 | 44 / 41 | under 100 |
| frontend_startup | frontend_start_ns (ns) | 12.0 | 21.5 | 25.1 | at most 38 (frontend_start) |
| segment_driver | bias_tau_ns (ns), weight 1 | 1.31 | 1.43 | 1.93 | at most 3 |
| segment_driver | gate_vpp_w32 (V) | 0.80 | 0.81 | 1.05 | about 0.9 |
| segment_driver | off_gate_mv (mV) | 21.1 | 20.9 | 14.7 | printed |
| bias_offset | offset_mv (mV), worse range | 17.6 | 4.2 | 34.1 | at most 20 with mismatch at typical (vbias_offset) |
| bias_offset | range_shift_db (dB) | -1.22 | -1.02 | -1.03 | printed |
| mirror_bias | settle_ns (ns), worse range | 19.5 | 21.8 | 17.1 | at most 25 (vbias_settle) |
| mirror_bias | dip_mv (mV), worse range | 36.8 | 49.6 | 20.1 | at most 50 (vbias_dip) |
| mirror_bias | buffer_phase_margin_deg (deg), worse range | 51.2 | 51.1 | 49.7 | at least 45 (vbias_buffer_margin) |
| stability | k_min, code 63, high range | 1.83 | 1.92 | 1.88 | at least 1 (stability_k) |
| stability | delta_max, code 63, high range | 0.79 | 0.81 | 0.80 | at most 1 (stability_delta) |
| full | pout_dbm, high range (dBm) | 14.01 | 13.16 | 16.08 | at least 12 (row pout_crossing) |
| full | drain_eff_pct, high range (%) | 34.3 | 32.9 | 40.1 | at least 25 |
| full | hd3_dbc, high / low range (dBc) | -29.7 / -33.9 | -32.9 / -38.0 | -30.1 / -35.2 | at most -25 |
| full | vds_peak_v, high / low range (V) | 2.58 / 1.80 | 2.44 / 1.77 | 3.04 / 2.49 | at most 3.3 (row drain_peak_crossing) |
| full | pout_dbm, low range (dBm) | 4.62 | 4.32 | 6.69 | 0 dBm reachable in the low range |

Every block works at the three crossings. The vbias dip at slow_bcs, 49.6 mV, is the closest to its limit, because bcs capacitors make the vbias reservoir smaller. Delivered power and the drain peak are kept as the rows pout_crossing and drain_peak_crossing of `signoff/crossings.toml`, which CI runs. The vbias buffer's offset against the replica reaches 34 mV at fast_wcs with nominal devices, in the high range, where its folded input stage is furthest from balance. That moves each unit's mean current by about 1.9 dB over the replica's at that crossing, and delivered power there is still 16.1 dBm. It is printed here and is not a row, since the row vbias_offset holds the offset with mismatch at typical.

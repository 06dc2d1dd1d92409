# Sign-off run of commit 7c4b259

Written by `signoff run signoff/kensa.toml` (its spec/table.md) in a clean clone through `.ci/run` with an empty HOME on 2026-12-24. Rows whose bench places the output array simulate its extraction with each group of parallel fingers joined as m copies of one finger, and the other blocks as schematics. The model's rows come from the model calibrated on block runs and compared with whole-circuit runs, all on the extracted array. The sequencer's rows come from its RTL in Icarus and its routed layout. signoff's status column calls the transistor rows "met on the schematic" because some blocks are schematics. CI wall time 2986 s and CPU time 285.1 minutes (user and system) on 8 cores. The same run ended SIGNOFF PASS for signoff/crossings.toml and signoff/output_array.toml, and SIGNOFF OPEN for signoff/kensa.toml with its two failing items, backoff_dc_ratio and start_dip, in signoff/pending. Its planted faults were all caught (4 of 4 in signoff/kensa.toml, 1 of 1 in signoff/output_array.toml).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delivered power at code 63, high range, whole circuit, typical corner alone | at least 12 | 14.479 | dBm | typical range_hi=1 | 14.479 | 14.479 | met on the schematic |
| delivered power at code 63, high range, into 100 ohm differential; extracted output array | at least 12 | 13.645 | dBm | slow_hot range_hi=1 | 13.645 | 14.513 | met on the schematic |
| delivered power at code 63, high range, typical corner | at least 14 | 14.479 | dBm | typical range_hi=1 | 14.479 | 14.479 | met on the schematic (stretch) |
| delivered power over output-stage DC power at code 63, high range; extracted output array | at least 25 | 33.478 | % | fast_cold range_hi=1 | 33.478 | 40.898 | met on the schematic |
| total DC power of all supplies at code 63, high range | at most 150 | 96.444 | mW | typical range_hi=1 | 96.444 | 96.444 | met on the schematic |
| third harmonic at the load at code 63, in both ranges | at most -25 | -30.966 | dBc | fast_cold range_hi=1 | -45.352 | -30.966 | met on the schematic |
| highest drain-source voltage of any output drain at code 63, in both ranges | at most 3.3 | 2.8629 | V | fast_cold range_hi=1 | 1.6799 | 2.8629 | met on the schematic |
| power from code 1, low range, to code 63, high range | at least 40 | 47.222 | dB | slow_hot | 47.222 | 48.884 | met on the schematic |
| power span at the typical corner | at least 50 | 48.538 | dB | typical | 48.538 | 48.538 | missed on the schematic (stretch) |
| output-stage DC power of the low range over that of the high range, both at 0 dBm delivered | at most 0.5 | 0.96516 |  | fast_cold | 0.90713 | 0.96516 | missed on the schematic |
| least Rollett K from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at least 1 | 1.5336 |  | slow_hot code=0 range_hi=0 | 1.5336 | 1.9501 | met on the schematic |
| largest \|delta\| from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at most 1 | 0.86014 |  | fast_cold code=0 range_hi=0 | 0.77182 | 0.86014 | met on the schematic |
| power at code 32 over power at code 31, in each range, with mismatch | at least 0 | 0.096557 | dB | typical range_hi=0 sample 4 | 0.096557 | 0.54358 | met on the schematic |
| code steps within a range where the model's power falls, over all 128 settings | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| model power at code 63, low range, over that at code 1, high range | at least 0 | 22.241 | dB | typical | 22.241 | 23.409 | met on the schematic |
| largest difference between the model and the transistors at codes 8, 32 and 63 in both ranges | at most 1 | 0.27668 | dB | slow_cold | 0.098551 | 0.27668 | met on the schematic |
| failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| violations left after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 20.152 | ns | typical | 20.152 | 20.152 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1152 | ns | typical | 0.1152 | 0.1152 | met |
| area of the drawn output array with its segment switches | no limit | 27893 | um2 | the bounding box of output_array | 27893 | 27893 | measured (stretch) |
| preamplifier output swing per side, peak to peak, the smaller side | at least 0.8 | 1.0246 | V | slow_cold | 1.0246 | 1.1917 | met on the schematic |
| preamplifier voltage gain at 836.5 MHz, the smaller side | at least 12 | 12.694 | dB | slow_cold | 12.694 | 14.016 | met on the schematic |
| time from active rising until the buffer chain toggles full swing at 45 to 55% duty, within one 26 MHz tick | at most 38 | 32.277 | ns | slow_cold | 19.127 | 32.277 | met on the schematic |
| time from active rising, with the carrier running, until vbias and the replica's mean current stay within 0.5%, worse range | at most 25 | 19.596 | ns | slow_hot | 11.109 | 19.596 | met on the schematic |
| phase margin of the vbias buffer at its operating point, worse range | at least 45 | 45.561 | deg | fast_cold | 45.561 | 52.376 | met on the schematic |
| gate offset from vbias of a weight-32 segment over its first three carrier periods, against its settled offset, with bias_en one tick ahead of drive_en: how far the parked drive misses the running mean | at least -20, at most 20 | 10.829 | mV | typical | -2.5608 | 10.829 | met on the schematic |
| largest vbias buffer offset against rbias, the node that biases the replicas' gates, worse range, with mismatch | at most 20 | 8.1979 | mV | typical sample 5 | 2.4553 | 8.1979 | met on the schematic |
| largest vbias buffer offset against rbias, the node that biases the replicas' gates, worse range, without mismatch, every corner | at most 20 | 6.4002 | mV | slow_hot | 1.5907 | 6.4002 | met on the schematic |
| least Rollett K of the output stage's common-mode two-port, from the drive point to the drains with the network attached, from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges | at least 1 | 20.954 |  | slow_cold code=63 range_hi=1 | 20.954 | 820.72 | met on the schematic |
| largest \|delta\| of the output stage's common-mode two-port from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges | at most 1 | 0.8253 |  | fast_cold code=0 range_hi=0 | 0.35061 | 0.8253 | met on the schematic |
| largest common-mode reflection at the carrier pins from 0.1 to 3 GHz with the coil pins open in common mode, as the off-core coil leaves them, and the preamplifier biased by the mirror bias. The two-port leaves out the loop from the buffer chain through the replicas into the preamplifier's bias, which quiet_no_carrier judges. Its common-mode K (printed as preamp_k_min) stays near 0.42 at every corner, because the neutralising capacitors add to the gate-drain capacitance in common mode and the input has little loss, so K is not held | at most 1 | 0.95382 |  | fast_cold code=0 range_hi=0 | 0.93468 | 0.95382 | met on the schematic |
| current from vdd and vpa together with active low at code 0, after the transient settles, with the carrier off and running; the bench's 100 uA reference into ibias is not counted. A transceiver in standby between bursts draws about 1 mA with its crystal oscillator running, and the driver is allowed 1% of that | at most 10 | 0.15888 | uA | fast_cold carrier=1 range_hi=1 | 0.0034483 | 0.15888 | met on the schematic |
| duty cycle of the buffer chain's outputs into the segment drivers, the one furthest from 50%, with mismatch | at least 45, at most 55 | 49.208 | % | typical sample 9 | 49.208 | 49.843 | met on the schematic |
| second harmonic at the load at code 63, high range, with mismatch. Only the balance of the two sides cancels it, and the limit is the specification's for the third harmonic. The samples start settled, since the row does not judge the start. The array's fingers are joined with m a segment, so each segment takes one mismatch draw scaled to its whole area | at most -25 | -43.848 | dBc | typical range_hi=1 steady=1 sample 2 | -59.559 | -43.848 | met on the schematic |
| largest over smallest per-unit fundamental drain current of the six segments at code 63, the worse side, probed on the merged extraction's segment devices. A segment whose units drive more than segment 0's makes the power steps of the code uneven, most in the low range, where the bias sits near threshold | at most 1.15 | 1.0686 |  | slow_cold range_hi=0 | 1.0191 | 1.0686 | met on the schematic |
| code steps within a range where the model's power falls, over all 128 settings, typical corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| largest rise of the delivered-power envelope above the settled level, from each bias_en lead edge on, over the steps 15 to 16, 16 to 32 and 32 to 31 | at most 0.5 | 0.46792 | dB | typical range_hi=0 | 0.0016137 | 0.46792 | met on the schematic |
| largest fall of the delivered-power envelope below the lower of the two settled levels, over the same steps | at most 0.5 | 2.7122 | dB | slow_cold range_hi=0 | 0.30407 | 2.7122 | missed on the schematic |
| highest voltage of any segment's gate node over the whole record, where the sg13_lv hold switch's drain sits; the kit flags sg13_lv at 1.6 V | at most 1.5 | 1.3477 | V | slow_hot range_hi=1 | 0.82767 | 1.3477 | met on the schematic |
| largest excursion of vbias either way outside its settled values, from each bias_en lead edge on, with parked drivers | at most 50 | 45.963 | mV | slow_hot range_hi=1 | 17.113 | 45.963 | met on the schematic |
| highest drain-source voltage of any output drain at code 63 over the whole record from active rising, both ranges; the kit's sg13_hv models flag VDS and VGD above 3.0 V, and off segments and dummies hold their gates at 0 V | at most 3 | 2.8629 | V | fast_cold range_hi=1 | 1.6799 | 2.8629 | met on the schematic |
| larger peak-to-peak swing of the two buffer outputs from 200 to 250 ns, with active high, the carrier pins terminated in 50 ohm a side with no carrier and a 20 uA, 1 ns common-mode kick into both coil pins at 5 ns, codes 0 and 63 in both ranges | at most 10 | 0.039671 | mV | slow_cold code=63 range_hi=1 | 7.6412e-07 | 0.039671 | met on the schematic |

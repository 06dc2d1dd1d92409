# Sign-off run of commit d7a5aed

Written by `signoff run signoff/kensa.toml` (its spec/table.md) in a clean clone through `.ci/run` with an empty HOME on 2026-12-23. Rows whose bench places the output array simulate its extraction with parallel fingers merged, and the other blocks as schematics. The model's rows come from the model calibrated on block runs and compared with whole-circuit runs, all on the extracted array. The sequencer's rows come from its RTL in Icarus and its routed layout. signoff's status column calls the transistor rows "met on the schematic" because some blocks are schematics. CI wall time 1481 s on 8 cores. The same run ended SIGNOFF PASS for signoff/crossings.toml and signoff/output_array.toml, and SIGNOFF OPEN for signoff/kensa.toml with its one failing item in signoff/pending. Its planted faults were all caught (3 of 3 in signoff/kensa.toml, 1 of 1 in signoff/output_array.toml).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delivered power at code 63, high range, whole circuit, typical corner alone | at least 12 | 14.837 | dBm | typical range_hi=1 | 14.837 | 14.837 | met on the schematic |
| delivered power at code 63, high range, into 100 ohm differential; extracted output array | at least 12 | 13.546 | dBm | slow_hot range_hi=1 | 13.546 | 15.791 | met on the schematic |
| delivered power at code 63, high range, typical corner | at least 14 | 14.837 | dBm | typical range_hi=1 | 14.837 | 14.837 | met on the schematic (stretch) |
| delivered power over output-stage DC power at code 63, high range; extracted output array | at least 25 | 36.219 | % | slow_hot range_hi=1 | 36.219 | 40.819 | met on the schematic |
| total DC power of all supplies at code 63, high range | at most 150 | 96.129 | mW | typical range_hi=1 | 96.129 | 96.129 | met on the schematic |
| third harmonic at the load at code 63, in both ranges | at most -25 | -28.703 | dBc | fast_cold range_hi=1 | -42.941 | -28.703 | met on the schematic |
| highest drain-source voltage of any output drain at code 63, in both ranges | at most 3.3 | 3.0716 | V | fast_cold range_hi=1 | 1.7651 | 3.0716 | met on the schematic |
| power from code 1, low range, to code 63, high range | at least 40 | 48.09 | dB | slow_hot | 48.09 | 50.672 | met on the schematic |
| power span at the typical corner | at least 50 | 49.509 | dB | typical | 49.509 | 49.509 | missed on the schematic (stretch) |
| output-stage DC power of the low range over that of the high range, both at 0 dBm delivered | at most 0.5 | 0.97322 |  | fast_cold | 0.9328 | 0.97322 | missed on the schematic |
| least Rollett K from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at least 1 | 1.5365 |  | slow_hot code=0 range_hi=0 | 1.5365 | 1.9546 | met on the schematic |
| largest \|delta\| from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at most 1 | 0.82657 |  | slow_hot code=0 range_hi=0 | 0.77647 | 0.82657 | met on the schematic |
| power at code 32 over power at code 31, in each range, with mismatch | at least 0 | 0.28893 | dB | typical range_hi=1 sample 9 | 0.28893 | 1.7218 | met on the schematic |
| code steps within a range where the model's power falls, over all 128 settings | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| model power at code 63, low range, over that at code 1, high range | at least 0 | 24.722 | dB | typical | 24.722 | 25.96 | met on the schematic |
| largest difference between the model and the transistors at codes 8, 32 and 63 in both ranges | at most 1 | 0.437 | dB | slow_hot | 0.2514 | 0.437 | met on the schematic |
| failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| violations left after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 20.152 | ns | typical | 20.152 | 20.152 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1152 | ns | typical | 0.1152 | 0.1152 | met |
| area of the drawn output array with its segment switches | no limit | 37407 | um2 | the bounding box of output_array | 37407 | 37407 | measured (stretch) |
| preamplifier output swing per side, peak to peak, the smaller side | at least 0.8 | 1.0246 | V | slow_cold | 1.0246 | 1.1917 | met on the schematic |
| preamplifier voltage gain at 836.5 MHz, the smaller side | at least 12 | 12.694 | dB | slow_cold | 12.694 | 14.016 | met on the schematic |
| time from active rising until the buffer chain toggles full swing at 45 to 55% duty, within one 26 MHz tick | at most 38 | 32.277 | ns | slow_cold | 19.127 | 32.277 | met on the schematic |
| time from active rising, with the carrier running, until vbias and the replica's mean current stay within 0.5%, worse range | at most 25 | 24.219 | ns | slow_cold | 18.241 | 24.219 | met on the schematic |
| vbias dip when segment 5 is enabled, worse range | at most 50 | 41.893 | mV | slow_hot | 26.928 | 41.893 | met on the schematic |
| phase margin of the vbias buffer at its operating point, worse range | at least 45 | 47.906 | deg | fast_cold | 47.906 | 55.117 | met on the schematic |
| largest vbias buffer offset against the replica's drain, worse range, with mismatch | at most 20 | 19.087 | mV | typical sample 8 | 8.0187 | 19.087 | met on the schematic |
| least Rollett K of the output stage's common-mode two-port, from the drive point to the drains with the network attached, from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges | at least 1 | 24.148 |  | slow_cold code=63 range_hi=1 | 24.148 | 547.03 | met on the schematic |
| largest \|delta\| of the output stage's common-mode two-port from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges | at most 1 | 0.72695 |  | fast_cold code=0 range_hi=0 | 0.33938 | 0.72695 | met on the schematic |
| largest common-mode reflection at the carrier pins from 0.1 to 3 GHz with the coil pins open in common mode, as the off-core coil leaves them, so the preamplifier is stable with any passive carrier source. Its common-mode K (printed as preamp_k_min) stays near 0.42 at every corner, because the neutralising capacitors add to the gate-drain capacitance in common mode and the input has little loss, so K is not held | at most 1 | 0.95297 |  | fast_cold code=0 range_hi=0 | 0.93521 | 0.95297 | met on the schematic |
| current from vdd and vpa together with active low at code 0, after the transient settles, with the carrier off and running; the bench's 100 uA reference into ibias is not counted. A transceiver in standby between bursts draws about 1 mA with its crystal oscillator running, and the driver is allowed 1% of that | at most 10 | 0.10342 | uA | fast_cold carrier=1 range_hi=1 | 0.0023364 | 0.10342 | met on the schematic |
| duty cycle of the buffer chain's outputs into the segment drivers, the one furthest from 50%, with mismatch | at least 45, at most 55 | 49.208 | % | typical sample 9 | 49.208 | 49.843 | met on the schematic |
| second harmonic at the load at code 63, high range, with mismatch. Only the balance of the two sides cancels it, and the limit is the specification's for the third harmonic | at most -25 | -47.257 | dBc | typical range_hi=1 sample 9 | -63.28 | -47.257 | met on the schematic |

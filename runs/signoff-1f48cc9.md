# Sign-off run of commit 1f48cc9

Written by `signoff run signoff/kensa.toml` (its spec/table.md) in a clean clone through `.ci/run` on 2026-12-23, on the schematic netlists. CI wall time 907 s on 8 cores; one whole-circuit transient (the full bench at typical) took 27.3 s of CPU on one thread.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delivered power at code 63, high range, whole circuit, typical corner alone | at least 12 | 13.127 | dBm | typical range_hi=1 | 13.127 | 13.127 | met on the schematic |
| delivered power at code 63, high range, into 100 ohm differential; extracted output array | at least 12 | 12.046 | dBm | slow_hot range_hi=1 | 12.046 | 13.717 | met on the schematic |
| delivered power at code 63, high range, typical corner | at least 14 | 13.127 | dBm | typical range_hi=1 | 13.127 | 13.127 | missed on the schematic (stretch) |
| delivered power over output-stage DC power at code 63, high range; extracted output array | at least 25 | 33.032 | % | slow_hot range_hi=1 | 33.032 | 36.292 | met on the schematic |
| total DC power of all supplies at code 63, high range | at most 150 | 72.306 | mW | typical range_hi=1 | 72.306 | 72.306 | met on the schematic |
| third harmonic at the load at code 63, in both ranges | at most -25 | -29.564 | dBc | fast_cold range_hi=1 | -39.32 | -29.564 | met on the schematic |
| highest drain-source voltage of any output drain at code 63, in both ranges | at most 3.3 | 2.8398 | V | fast_cold range_hi=1 | 1.9391 | 2.8398 | met on the schematic |
| power from code 1, low range, to code 63, high range | at least 40 | 40.73 | dB | slow_hot | 40.73 | 41.483 | met on the schematic |
| power span at the typical corner | at least 50 | 41.214 | dB | typical | 41.214 | 41.214 | missed on the schematic (stretch) |
| output-stage DC power of the low range over that of the high range, both at 0 dBm delivered | at most 0.5 | 0.97551 |  | fast_cold | 0.95838 | 0.97551 | missed on the schematic |
| least Rollett K from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at least 1 | 1.5477 |  | slow_hot code=0 range_hi=0 | 1.5477 | 1.9593 | met on the schematic |
| largest \|delta\| from 0.1 to 3 GHz at codes 0, 21, 42 and 63 in both ranges; extracted output array | at most 1 | 0.82178 |  | slow_hot code=0 range_hi=0 | 0.76792 | 0.82178 | met on the schematic |
| power at code 32 over power at code 31, in each range, with mismatch | at least 0 | 0.27319 | dB | typical range_hi=1 sample 5 | 0.27319 | 0.41403 | met on the schematic |
| code steps within a range where the model's power falls, over all 128 settings | at most 0 |  |  |  |  |  | not measured |
| model power at code 63, low range, over that at code 1, high range | at least 0 |  | dB |  |  |  | not measured |
| largest difference between the model and the transistors at codes 8, 32 and 63 in both ranges | at most 1 |  | dB |  |  |  | not measured |
| failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  | not measured |
| sequencer outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations left after detailed routing in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| area of the drawn output array with its segment switches | no limit |  | um2 |  |  |  | not measured (stretch) |
| preamplifier output swing per side, peak to peak, the smaller side | at least 0.8 | 1.0243 | V | slow_cold | 1.0243 | 1.1924 | met on the schematic |
| preamplifier voltage gain at 836.5 MHz, the smaller side | at least 12 | 12.657 | dB | slow_cold | 12.657 | 13.969 | met on the schematic |
| time from active rising until the buffer chain toggles full swing at 45 to 55% duty, within one 26 MHz tick | at most 38 | 32.277 | ns | slow_cold | 19.127 | 32.277 | met on the schematic |
| time for vbias and the replica's mean current to settle within 0.5% once the carrier starts, worse range | at most 25 | 18.868 | ns | slow_cold | 17.294 | 18.868 | met on the schematic |
| vbias dip when segment 5 is enabled, worse range | at most 50 | 44.351 | mV | slow_hot | 17.233 | 44.351 | met on the schematic |
| phase margin of the vbias buffer at its operating point, worse range | at least 45 | 67.947 | deg | fast_cold | 67.947 | 85.226 | met on the schematic |

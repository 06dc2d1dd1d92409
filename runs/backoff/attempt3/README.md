# Attempt 3: both ranges shaped at once

## Change

This attempt applies the low-range pulse of attempt 1 (slowed carrier edge in the buffer chain) and the high-range standing current of attempt 2 (range-switched shunt at each gate, replica included, high share 1.38 times) together. change.patch is the union of the two patches, as one diff against main.

The window shows why this is the case that matters. The ratio is s_hi(0 dBm) / s_lo, and neither shape alone moves it far enough: the pulse alone leaves s_hi near 1.35, which needs s_lo of 2.7, above the limit of 2 for a non-negative current, and the standing current alone leaves s_lo near 1.45, which needs s_hi(0 dBm) under 0.73, below what drain efficiency allows at code 63. Only both shapes together can bring the ratio near 0.5.

A shape held in closed loop (a trough-current or duty loop) was not built. The measured window below shows where such a loop would have to hold s_hi and s_lo, and how wide that band is at each corner.

## Runs

The record below comes from two commands in a copy of the project at main 9ee0f9b with change.patch applied, on the schematic: `signoff sim signoff/kensa.toml backoff full span --corner typical,slow_hot -j 1 --out build/signoff/attempt3_warm` and the same with `--corner slow_cold,fast_cold --out build/signoff/attempt3_cold`. Splitting the corners let the two halves run beside the other attempts within the two simulations allowed at a time.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0 dBm DC ratio, low over high | at most 0.5 | 0.605 | 0.506 | 0.595 | 0.765 |
| Delivered power, code 63, high range (dBm) | at least 12 | 13.24 | unsettled | unsettled | 14.84 |
| Drain efficiency, code 63, high range (%) | at least 25 | 25.6 | unsettled | unsettled | 33.9 |
| Drain peak, high range (V) | at most 3.3 | 2.59 | unsettled | unsettled | 2.98 |
| Drain peak, low range (V) | at most 3.3 | 2.04 | 1.85 | 1.91 | unsettled |
| Third harmonic, high range (dBc) | at most -25 | -33.1 | unsettled | unsettled | -28.9 |
| Third harmonic, low range (dBc) | at most -25 | -30.1 | -28.9 | -27.2 | unsettled |
| Span (dB) | at least 40 | 42.56 | unsettled | unsettled | 43.71 |

"unsettled" marks a run that the measurement refused, because the mean vpa current moved more than 1% between the last two five-period windows. The high range has the enable-charge problem of attempt 2 at the slow corners, and the low range has the settling problem of attempt 1 at fast_cold.

The window bench on the same copy (`--at code=13 --at range_hi=1` and `--at code=34 --at range_hi=0`, typical and slow_hot, build/signoff/s_hi and s_lo) gives the shapes behind the ratio.

| Quantity | typical | slow_hot |
|---|---|---|
| s_hi(0 dBm), code 13 | 1.080 (+1.10 dBm) | 0.877 (-3.82 dBm) |
| s_lo(0 dBm), code 34 | 1.793 (+1.82 dBm) | 1.717 (+0.12 dBm) |
| s_hi / s_lo | 0.602 | 0.511 |
| backoff.dc_ratio | 0.605 | 0.506 |

## Result

The attempt does not meet backoff_dc_ratio at any corner. Its best figure is 0.506 at slow_hot, which misses the specification's 0.5 by 1.3%, but there the high range's s_hi(0 dBm) of 0.877 lies far under the least s_hi(63) of 0.971 that drain efficiency needs, and attempt 2's settled trial with the same high range gave 14.2% and 9.06 dBm at slow_hot. At typical, where drain efficiency is just met (25.6%), the ratio is 0.605. It is 0.595 at slow_cold, where the high range did not settle, and 0.765 at fast_cold, where the standing current nearly vanishes. The high range's standing current is largest where the devices are weakest, which is where drain efficiency has the least margin, and the low range's pulse moves with gate delay. Neither shape is held over the corners.

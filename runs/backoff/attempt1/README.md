# Attempt 1: narrow low-range drive from a slowed carrier edge

## Change

In the low range each side of the buffer chain loses the strong pull-down of its last stage. A range switch (M13, M15, 80 um, twice the last NMOS) is placed in series with that NMOS and opens when range_hi is low, and a 5 um pull-down (M14, M16) is left alone on the output. The carrier then falls slowly and rises fast, so it stays above the drivers' trip point for most of the period. The drivers invert it, and each unit's gate sees a narrow class-C pulse on top of a low level. The high range keeps its fast edge and is unchanged.

The buffer chain gets a range_hi pin. spice/kensa.spice passes it, the stability and step benches pass their range_hi net, and the front-end benches tie it to vdd. change.patch holds the whole change as a diff against main.

The aim is the low range's shape alone. The 0 dBm ratio is s_hi(0 dBm) / s_lo, so raising s_lo from the square drive's value (about 1.45) towards a narrow pulse's (1.85 at 21.6% duty) lowers the ratio by the same factor, with no change to any high-range row.

## Sizing

The weak pull-down was sized with the window bench at code 28 in the low range on the first-cut output stage (main 2f41aa4, typical unless named). A 1.5 um pull-down never brought the carrier below the drivers' trip point, so the drive stopped toggling (-19.1 dBm, s 0.13). 3 um gave s 1.85, 4 um gave 1.78 at typical but only 1.31 at slow_hot, where the slow edge no longer reaches the low rail, and 8 um gave 1.61. 5 um was kept as the narrowest pulse that still toggles fully at slow_hot. On main 52fcafc it gave s_lo = 1.62 at slow_hot (window bench, code 28).

## Runs

The record below comes from `signoff sim signoff/kensa.toml backoff full span --corner typical,slow_hot,slow_cold,fast_cold -j 1 --out build/signoff/attempt1`, run in a copy of the project at main 9ee0f9b with change.patch applied, on the schematic. It ran with one job, not two, so that it could share the two simulations allowed at a time with the window runs.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0 dBm DC ratio, low over high | at most 0.5 | 0.794 | 0.814 | 0.787 | unsettled |
| Delivered power, code 63, high range (dBm) | at least 12 | 13.45 | 12.53 | 12.72 | 14.07 |
| Drain efficiency, code 63, high range (%) | at least 25 | 36.9 | 35.2 | 37.8 | 35.4 |
| Drain peak, high range (V) | at most 3.3 | 2.66 | 2.41 | 2.44 | 2.89 |
| Drain peak, low range (V) | at most 3.3 | 2.03 | 1.85 | 1.91 | unsettled |
| Third harmonic, high range (dBc) | at most -25 | -31.8 | -34.7 | -36.5 | -29.7 |
| Third harmonic, low range (dBc) | at most -25 | -30.1 | -28.8 | -27.1 | unsettled |
| Span (dB) | at least 40 | 42.78 | 43.49 | 43.71 | 42.94 |

"unsettled" marks a run that the measurement refused, because the mean vpa current moved more than 1% between the last two five-period windows. At fast_cold the backoff bench stopped at its first low-range run (code 32, 1.03%), and the full bench at code 63 in the low range moved 4.53%.

## Result

The attempt does not meet backoff_dc_ratio at any corner. The ratio falls from 0.95 to 0.97 with the square drive (window bench, runs/backoff/window.md) to 0.79 to 0.81, and every other row that it could break stays met where it settled. The high range is untouched, so s_hi(0 dBm) is the square drive's, and the measured ratios give s_lo of about 1.78 at typical, 1.72 at slow_hot and 1.85 at slow_cold (s_hi(0 dBm) of runs/backoff/window.md over the ratio). The ratio would need s_lo of 2.8 to 2.9 with this high range, above the limit of 2.

The pulse width follows gate delay, so the low range's shape moves with the corner, as the design review expects (V4). The replica is driven by the same narrow pulse, and the low range delivers about 1.5 dB more than the square drive at the same code (1.24 dBm at code 32 in the backoff bench against 0.30 dBm at code 34 in the window bench, both at typical). That is the replica leaving saturation at the top of the pulse (V3). It narrows the span's margin but leaves the span at 42.8 dB or more. At fast_cold the low range does not settle within the bench's record.

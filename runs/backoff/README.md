# 0 dBm DC-power row: window and attempts

The row backoff_dc_ratio asks that the low range draw at most half the output-stage DC power of the high range, both at 0 dBm delivered. At equal delivered power both ranges see the same load and the same fundamental drain current, so the ratio is s_hi(0 dBm) / s_lo, where s is one unit's fundamental-to-DC drain current ratio. Drain efficiency at code 63 is 0.5 v s_hi(63) eta_net and must stay at least 25%. This folder holds the measured window of the two rows and three attempts to open it. Every figure here is from the schematic.

| Record | Contents |
|---|---|
| window.md | v, s_hi(63), s_hi(0 dBm), s_lo and eta_net at the four locked corners and at both supply ends of typical, on main 9ee0f9b |
| window.toml | The sign-off configuration with the window bench and the two supply-end corners, for `signoff sim` |
| attempt1/ | Narrow low-range drive from a slowed carrier edge in the buffer chain |
| attempt2/ | Reduced high-range gate swing with a standing current, by a range-switched shunt capacitor at each gate |
| attempt3/ | Both shapes at once |

Each attempt folder holds README.md with its figures at every locked corner and change.patch, the change as a diff against main 9ee0f9b. Apply a patch with `git apply runs/backoff/attemptN/change.patch` in a clone at that commit. The patch of attempt 1 also applies to main 5bda3cc. Those of attempts 2 and 3 do not, because 9fd9b97 changed the same lines of spice/output_stage.spice and xschem/mirror_bias.sch.

## Summary

backoff.dc_ratio from `signoff sim signoff/kensa.toml backoff full span` at each corner, main 9ee0f9b with the attempt's patch applied. The square drive's line is s_hi(0 dBm) / s_lo of the window bench on main 9ee0f9b, since the backoff bench was not rerun there without a patch.

| Shape | typical | slow_hot | slow_cold | fast_cold | Other rows |
|---|---|---|---|---|---|
| Square drive in both ranges (window bench) | 0.968 | 0.948 | 0.960 | 0.964 | not run here |
| Attempt 1, low-range pulse | 0.794 | 0.814 | 0.787 | unsettled | met where settled, and the low range is unsettled at fast_cold |
| Attempt 2, high-range standing current | 0.739 | 0.588 | 0.728 | 0.892 | unsettled at slow_hot and slow_cold in the sign-off run, and a settled trial gives 9.06 dBm and 14.2% at slow_hot |
| Attempt 3, both shapes | 0.605 | 0.506 | 0.595 | 0.765 | pout and drain efficiency unsettled at slow_hot and slow_cold (attempt 2's high range), low range unsettled at fast_cold |

No attempt meets backoff_dc_ratio at any corner, so none is offered for the product. The row stays unmet, and its best figure is 0.506 at slow_hot (attempt 3), where the same change fails delivered power and drain efficiency. At typical, where every other row is still met, the best figure is 0.605 (attempt 3).

## Analysis

With the square drive in both ranges, the two ranges' shapes differ by only 3 to 6% (window.md), and the ratio is 0.95 to 0.97 at every corner and at both supply ends. eta_net is 0.690 at every corner, because the network is off-core. v at code 63 is 0.746 at slow_hot to 0.784 at typical with the low supply end, so drain efficiency needs s_hi(63) of at least 0.924 to 0.971. At 0 dBm the high range's shape is 2.6 to 3.7% above its shape at code 63, which runs at the knee. A high range at the efficiency bound then has s_hi(0 dBm) of 0.953 to 1.007, and the ratio of 0.5 needs s_lo of 1.91 to 2.01.

The window is therefore shut at every corner with the measured shapes. Apart from slow_hot it opens only for a low-range shape above 1.91 to 1.95, a pulse of 12 to 15% duty held at every corner, and it is then 2.5 to 4.9% wide in s_hi. At slow_hot the least s_lo is 2.01, above the limit of 2 for any non-negative current, so the row cannot be met at slow_hot by current shape alone on this output stage. Only a higher v or eta_net at slow_hot would open it there.

The attempts confirm the window's algebra on measured data. In attempt 3 the window bench gives s_hi(0 dBm) = 1.080 and s_lo = 1.793 at typical, a ratio of 0.602, and the backoff bench measures 0.605. At slow_hot the two give 0.511 and 0.506.

The low-range pulse (attempt 1) raises s_lo from 1.39 to 1.52 with the square drive to 1.72 to 1.85, but the pulse is made from gate delay, so it follows the corner, and at fast_cold the low range did not settle within the bench's record. The high-range standing current (attempt 2) lowers s_hi(0 dBm) where the devices are weak and hardly at all where they are strong: about 0.87 at slow_hot and 1.24 at fast_cold, while drain efficiency at typical is already down to 25.6%. The replica holds each unit's mean current, not its shape, so the standing current follows the threshold and the device strength. At the slow corners the divided swing no longer drives the units to the knee, and delivered power falls to 9.06 dBm at slow_hot. Both effects are those that the design review predicted (V2 and V4).

A shape held in closed loop (a trough-current or duty loop), which the architecture lists as a third kind of attempt, was not built. The window shows what such a loop would have to hold at every corner together. s_hi(0 dBm) must stay above the corner's efficiency bound (0.953 to 1.007) and below s_lo / 2, with s_lo above 1.91, and that still leaves slow_hot shut.

## What was not run

The baseline backoff bench was not run on main 9ee0f9b without a patch, and the window bench's s_hi / s_lo stands for it. The records ran on main 9ee0f9b. Main 9fd9b97, 5bda3cc and 4bbb8a8, which slow the two largest segments' bias feed and change the replica loop and the preamplifier, came in after the runs had started and were not rerun. They change the bias settling, not the steady current shape, and a spot check of the window bench at typical on 5bda3cc gives a ratio of 0.969 against 0.968 (window.md). The sign-off commands ran with `-j 1` instead of `-j 2`, so that two of them could run side by side within the two simulations allowed at a time, and attempt 3 ran as two commands of two corners each.

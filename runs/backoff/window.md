# Window of the 0 dBm DC-power row

This table holds the quantities that set the window between drain efficiency at code 63 and the 0 dBm DC-power ratio, measured on the output stage as it stands, with the square drive in both ranges. Delivered efficiency at code 63 is 0.5 v s_hi(63) eta_net, and the 0 dBm ratio is s_hi(0 dBm) / s_lo. The row backoff_dc_ratio needs the ratio at most 0.5, and the row drain_efficiency needs the efficiency at least 25%.

## How the figures were taken

Every figure comes from the window bench (benches/window.sp, measured by python/kensa/window.py), which is the whole circuit of the full bench with a 0 V sense source between each side's drains and the off-core network. It runs through runs/backoff/window.toml, which is the sign-off configuration with the window bench and two more corners at the supply ends of typical process (typical_low_supply at vdd 1.08 V and vpa 1.4 V, typical_high_supply at vdd 1.32 V and vpa 1.6 V, both 27 C). All figures are from the schematic (no extracted layout), on main 9ee0f9b.

The quantities are defined so that the two budget lines are exact.

| Quantity | Definition |
|---|---|
| v | Fundamental drain swing per side over vpa, the two sides weighted by their DC current |
| s | Twice the fundamental power that the drains give to the network, over v vpa times their DC current. This is the in-phase fundamental drain current over the DC current, so the reactive current of the tank and the neutralising capacitors drops out |
| eta_net | Load power at the fundamental over the fundamental power that the drains give to the network |

The measurement fails a record whose vpa current is unsettled, whose sense sources do not carry the supply's DC current within 2%, or whose drains give no fundamental power. s_hi(0 dBm) was taken at code 13 in the high range and s_lo at code 34 in the low range, within 1.7 dB of 0 dBm at every corner. Below the knee each unit's current shape does not depend on the code, so these stand for 0 dBm.

| Run | Bench | Code, range | Corners |
|---|---|---|---|
| build/signoff/wt_63 | window | 63, high | all six below |
| build/signoff/wt_hi | window | 13, high | all six below |
| build/signoff/wt_lo | window | 34, low | all six below |

## Table

The last two columns are the window's bounds. The least s_hi(63) is 0.5 / (v eta_net), the shape that gives 25% at code 63. The greatest s_hi(0 dBm) is s_lo / 2, the shape that gives a ratio of 0.5 against the measured square low-range drive.

| Corner | v | eta_net | s_hi(63) | s_hi(0 dBm) | s_lo(0 dBm) | 0.5 v s_hi(63) eta_net | s_hi / s_lo | least s_hi(63) | greatest s_hi(0 dBm) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.775 | 0.690 | 1.370 | 1.413 (+1.00 dBm) | 1.460 (+0.30 dBm) | 36.6% | 0.968 | 0.935 | 0.730 |
| slow_hot | 0.746 | 0.690 | 1.354 | 1.404 (+0.04 dBm) | 1.480 (-0.58 dBm) | 34.9% | 0.948 | 0.971 | 0.740 |
| slow_cold | 0.762 | 0.690 | 1.419 | 1.456 (+0.04 dBm) | 1.517 (-0.71 dBm) | 37.3% | 0.960 | 0.950 | 0.758 |
| fast_cold | 0.781 | 0.690 | 1.305 | 1.341 (+1.62 dBm) | 1.391 (+0.98 dBm) | 35.1% | 0.964 | 0.929 | 0.695 |
| typical, vdd 1.08 V, vpa 1.4 V | 0.784 | 0.690 | 1.383 | 1.434 (+0.65 dBm) | 1.490 (-0.00 dBm) | 37.4% | 0.962 | 0.924 | 0.745 |
| typical, vdd 1.32 V, vpa 1.6 V | 0.773 | 0.690 | 1.357 | 1.401 (+1.47 dBm) | 1.444 (+0.67 dBm) | 36.2% | 0.970 | 0.937 | 0.722 |

The pout beside each s is the delivered power of that run.

## Reading the table

With the square drive in both ranges the ratio is 0.95 to 0.97 at every corner and supply end, as the backoff bench found on the first cut. The two ranges' shapes differ by only 3 to 6%, since the low range's lower share moves the gate's mean, not the shape of a square drive.

eta_net is 0.690 everywhere, because the network is off-core and its coils do not follow the kit's corners. v at code 63 is 0.746 (slow_hot) to 0.784 (typical at the low supply end), so the least s_hi(63) is 0.924 to 0.971.

s_hi at 0 dBm is 2.6 to 3.7% above s_hi(63) at every corner. Code 63 runs at the knee, and each unit's current dips at the bottom of the drain swing, which lowers its fundamental. A high-range shape that just meets 25% at code 63 therefore has an s_hi(0 dBm) that much above the least s_hi(63). The table below carries that step, taken from the square drive, into the bound on s_lo.

| Corner | Least s_hi(0 dBm) for 25% at code 63 | Least s_lo for a ratio of 0.5 | Square drive's s_lo | Shortfall with a 21.6% pulse (s_lo 1.85) |
|---|---|---|---|---|
| typical | 0.964 | 1.93 | 1.460 | 4.1% |
| slow_hot | 1.007 | 2.01 | 1.480 | 8.2% |
| slow_cold | 0.976 | 1.95 | 1.517 | 5.2% |
| fast_cold | 0.953 | 1.91 | 1.391 | 3.0% |
| typical, vdd 1.08 V, vpa 1.4 V | 0.958 | 1.92 | 1.490 | 3.5% |
| typical, vdd 1.32 V, vpa 1.6 V | 0.968 | 1.94 | 1.444 | 4.4% |

The window is shut at every corner with the square low-range drive, by 22 to 27% of s_hi. It stays shut with a 21.6% low-range pulse, by 3 to 8%. Apart from slow_hot it opens only for a low-range shape above 1.91 to 1.95, a pulse of about 12 to 15% duty held at every corner, and it is then at most 2.5 to 4.9% wide in s_hi. At slow_hot the least s_lo is 2.01, above the limit of 2 for any non-negative current, so the window is shut at slow_hot whatever the low range's shape, by 0.7%, unless v or eta_net rise there. The row can therefore not be met at every corner on this output stage by shaping the current alone.

## Later commits of main

Main 9fd9b97 and 5bda3cc slow the two largest segments' bias feed and change the replica loop's capacitors. A spot check of the window bench at typical on main 5bda3cc (build/signoff/spot_hi and spot_lo) gives s_hi(0 dBm) = 1.407 at code 13 (+1.16 dBm) and s_lo = 1.452 at code 34 (+0.57 dBm), a ratio of 0.969 against 0.968 on 9ee0f9b. The other corners were not rerun on 5bda3cc.

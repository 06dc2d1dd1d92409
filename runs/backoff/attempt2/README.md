# Attempt 2: reduced high-range gate swing with a standing current

## Change

Each segment driver gets a shunt cap_cmim (C4, 11 um x 11 um per unit, about 184 fF) from the gate to an NMOS switch (M12, 2 um per unit) that is closed in the high range. The shunt divides the drive from about 0.9 Vpp to about 0.45 Vpp at the gate, so the unit no longer turns fully off in the trough and carries a standing current. That lowers s_hi, the unit's fundamental-to-DC current ratio, towards the class-A value of 1. In the low range the switch is open and the drive is the square drive of the first cut.

The replica's driver in the mirror bias is a weight-1 segment driver, so it gets the same shunt, and the replica still holds each unit's mean current at the share. vbias then rises by itself to hold that share under the smaller swing. The high-range share was raised 1.38 times (M14 from 145 um to 220 um), so that the fundamental current at code 63, and with it the delivered power, holds while s_hi falls. The output_stage subcircuit gets a range_hi pin for its twelve drivers, and the top level and the benches that instantiate it pass it. change.patch holds the whole change as a diff against main.

The aim is the high range's shape alone, which is the first way the window can open. At every corner the window needs s_hi(63) at least 0.5 / (v eta_net) and s_hi(0 dBm) at most s_lo / 2.

## Runs

The record below comes from `signoff sim signoff/kensa.toml backoff full span --corner typical,slow_hot,slow_cold,fast_cold -j 1 --out build/signoff/attempt2`, run in a copy of the project at main 9ee0f9b with change.patch applied, on the schematic, with one job so that it shared the two simulations allowed at a time.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0 dBm DC ratio, low over high | at most 0.5 | 0.739 | 0.588 | 0.728 | 0.892 |
| Delivered power, code 63, high range (dBm) | at least 12 | 13.24 | unsettled | unsettled | 14.83 |
| Drain efficiency, code 63, high range (%) | at least 25 | 25.6 | unsettled | unsettled | 33.7 |
| Drain peak, high range (V) | at most 3.3 | 2.59 | unsettled | unsettled | 2.98 |
| Drain peak, low range (V) | at most 3.3 | 1.98 | 1.81 | 1.80 | 2.41 |
| Third harmonic, high range (dBc) | at most -25 | -33.0 | unsettled | unsettled | -28.9 |
| Third harmonic, low range (dBc) | at most -25 | -34.2 | -39.9 | -41.8 | -30.3 |
| Span (dB) | at least 40 | 43.97 | unsettled | unsettled | 45.06 |

"unsettled" marks a run that the measurement refused, because the mean vpa current moved more than 1% between the last two five-period windows. At slow_hot, code 63 in the high range, the mean vpa current over the last three 12 ns windows was 29.6, 37.3 and 39.6 mA, so it was still rising 48 ns after the code step. The shunt adds 184 fF per unit to the gate-side capacitance that vbias charges when a segment is enabled, which about doubles the enable charge of the first cut (V5), and the bias path is slowest at ss. The slow corners' high-range rows therefore have no figure from this bench.

To give the slow corners a figure, the full bench was run once more at slow_hot and slow_cold in the high range with a longer record (`signoff sim signoff/kensa.toml full --corner slow_hot,slow_cold --at range_hi=1 --at t_settled=100n -j 1 --out build/signoff/long_settle`, same copy and commit). Both runs settled. This is a trial, not the product's bench order.

| Figure, code 63, high range, t_settled 100 ns | Limit | slow_hot | slow_cold |
|---|---|---|---|
| Delivered power (dBm) | at least 12 | 9.06 | 10.93 |
| Drain efficiency (%) | at least 25 | 14.2 | 22.3 |
| Drain peak (V) | at most 3.3 | 2.05 | 2.22 |
| Third harmonic (dBc) | at most -25 | -38.3 | -38.5 |

At the slow corners the divided swing no longer drives the unit's current to the knee. The gate moves by about 0.45 Vpp, and with the weak devices of ss the fundamental current that it makes stays well under what 12 dBm needs, while the standing current still draws the share. Delivered power and drain efficiency both fail there.

## Result

The attempt does not meet backoff_dc_ratio at any corner. The ratio falls to 0.74 at typical and 0.59 at slow_hot, but rises to 0.89 at fast_cold. The standing current is set by how far vbias has to rise above the threshold to hold the share under the divided swing, so it is large where the devices are weak and small where they are strong. s_hi at 0 dBm follows from the high range's DC power at 0 dBm in the backoff bench against the square drive's in the window bench (runs/backoff/window.md, scaled to 0 dBm), since at equal delivered power the DC power goes as 1 / s. It is about 1.08 at typical, 0.87 at slow_hot, 1.10 at slow_cold and 1.24 at fast_cold, against 1.34 to 1.46 with the square drive. That is the spread of the design review's V2.

Drain efficiency at typical falls from 36.6% with the square drive to 25.6%, so the high-range shape is already at the efficiency bound at typical while the ratio is still 0.74. At slow_hot, where the ratio is lowest, s_hi(0 dBm) of about 0.87 lies under the least s_hi(63) of 0.971 of the window table, and the settled trial shows 14.2% and 9.06 dBm there. The attempt breaks delivered power and drain efficiency at the slow corners, so it is not for the product.

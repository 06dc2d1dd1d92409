# Whole-circuit ramp run

This record steps the whole circuit through a keyed burst with the ramp sequencer acting. The sequencer's RTL runs in Icarus, and its outputs drive the control pins of the whole-circuit deck as PWL sources through 1 kohm with 100 ps edges, while the carrier runs from the start. You can repeat it with `make ramp`, which writes this folder again from the new record. RAMP_TARGET, RAMP_CORNER and RAMP_RECORD set the target code, the corner and the folder.

## Run

| Item | Value |
|---|---|
| Bench | ramp (benches/ramp.sp), `signoff sim signoff/kensa.toml ramp --corner typical --samples 0` |
| Corner | typical: tt transistors, vdd 1.2 V, vpa 1.5 V, 27 C |
| Commit | b7205d4 |
| Stimulus | reset, tx_en rising at 10 ns with range_in high, target 33, prescale 0, held for 3 ticks after code 33 is reached, then released |
| Active | rises at 79.0 ns and falls at 2886.7 ns |
| Code 33 | held from 1425.3 ns to 1617.5 ns |
| Record | 2925.1 ns |
| CPU time | 826 s on one core (824 s wall) for the whole signoff sim command |

| Block | View |
|---|---|
| preamp | schematic |
| buffer_chain | schematic |
| segment_driver | schematic |
| output_array | extracted layout, capacitance only |
| drain_tank | schematic |
| mirror_bias | schematic |

## Definitions

The envelope is the power delivered into the 100 ohm load at the carrier's fundamental, taken over a window of one carrier period that slides by an eighth of a period. The settled level of a code is the mean envelope over the last 4 carrier periods before the next code step, leaving out the last half period, whose windows reach into the next code. The depth of a step's dip is how far the envelope falls below the lower of the two settled levels, between the step and the next one, in dB. It is 0 when the envelope never falls below that level. The length is the time that the envelope spends more than 0.5 dB below it. The overshoot is how far the envelope rises above the higher of the two settled levels in the same time. A step's level moves against the code when the settled level after a step up is below the one before it, or above it after a step down. Steps to and from code 0 have no dip, because code 0 delivers no power to fall below.

## Results

| Figure | Value |
|---|---|
| Deepest dip stepping up | 0.127 dB over 0.00 ns, code 15 to 16 |
| Deepest dip stepping down | 0.122 dB over 0.00 ns, code 9 to 8 |
| Step 31 to 32 | 0.037 dB over 0.00 ns, from 9.92 dBm to 10.81 dBm |
| Step 32 to 31 | 0.003 dB over 0.00 ns, from 10.54 dBm to 10.22 dBm |
| Steps whose settled level moves against the code | 30 to 31 (-0.040 dB) |
| Largest overshoot | 4.74 dB, code 15 to 16 |
| Drain peak over the whole record | 2.691 V on vdn at 1389.1 ns, code 32 |

The drain peak is taken over the whole record, from the start with active low, and the sources of the output array are at ground, so it is the drain-source peak.

![Delivered power envelope and code against time](ramp.png)

The figure shows the envelope and the code of this record (ramp bench, typical corner, commit b7205d4, output_array from its extracted layout, other blocks schematics).

## Every step

| Step | Time (ns) | Before (dBm) | After (dBm) | Depth (dB) | Length (ns) | Overshoot (dB) |
|---|---|---|---|---|---|---|
| 1 to 2 | 233.0 | -20.07 | -13.97 | 0.000 | 0.00 | 3.48 |
| 2 to 3 | 271.4 | -13.97 | -10.24 | 0.001 | 0.00 | 0.99 |
| 3 to 4 | 309.8 | -10.24 | -7.89 | 0.002 | 0.00 | 3.62 |
| 4 to 5 | 348.3 | -7.89 | -5.87 | 0.000 | 0.00 | 0.65 |
| 5 to 6 | 386.7 | -5.87 | -4.16 | 0.003 | 0.00 | 1.24 |
| 6 to 7 | 425.3 | -4.16 | -2.72 | 0.001 | 0.00 | 0.30 |
| 7 to 8 | 463.7 | -2.72 | -1.59 | 0.044 | 0.00 | 3.75 |
| 8 to 9 | 502.1 | -1.59 | -0.63 | 0.005 | 0.00 | 0.33 |
| 9 to 10 | 540.6 | -0.63 | 0.24 | 0.001 | 0.00 | 0.77 |
| 10 to 11 | 579.0 | 0.24 | 1.18 | 0.000 | 0.00 | 0.22 |
| 11 to 12 | 617.6 | 1.18 | 2.01 | 0.005 | 0.00 | 1.30 |
| 12 to 13 | 656.0 | 2.01 | 2.70 | 0.001 | 0.00 | 0.22 |
| 13 to 14 | 694.4 | 2.70 | 3.36 | 0.000 | 0.00 | 0.55 |
| 14 to 15 | 733.0 | 3.36 | 3.82 | 0.004 | 0.00 | 0.16 |
| 15 to 16 | 771.4 | 3.82 | 5.05 | 0.127 | 0.00 | 4.74 |
| 16 to 17 | 809.8 | 5.05 | 5.47 | 0.005 | 0.00 | 0.17 |
| 17 to 18 | 848.3 | 5.47 | 5.90 | 0.003 | 0.00 | 0.39 |
| 18 to 19 | 886.7 | 5.90 | 6.32 | 0.000 | 0.00 | 0.14 |
| 19 to 20 | 925.3 | 6.32 | 6.69 | 0.000 | 0.00 | 0.76 |
| 20 to 21 | 963.7 | 6.69 | 7.07 | 0.002 | 0.00 | 0.13 |
| 21 to 22 | 1002.1 | 7.07 | 7.46 | 0.000 | 0.00 | 0.35 |
| 22 to 23 | 1040.6 | 7.46 | 7.82 | 0.000 | 0.00 | 0.07 |
| 23 to 24 | 1079.0 | 7.82 | 8.19 | 0.002 | 0.00 | 1.29 |
| 24 to 25 | 1117.5 | 8.19 | 8.48 | 0.000 | 0.00 | 0.11 |
| 25 to 26 | 1156.0 | 8.48 | 8.78 | 0.000 | 0.00 | 0.28 |
| 26 to 27 | 1194.4 | 8.78 | 9.10 | 0.001 | 0.00 | 0.07 |
| 27 to 28 | 1233.0 | 9.10 | 9.42 | 0.000 | 0.00 | 0.57 |
| 28 to 29 | 1271.4 | 9.42 | 9.69 | 0.001 | 0.00 | 0.08 |
| 29 to 30 | 1309.8 | 9.69 | 9.96 | 0.002 | 0.00 | 0.24 |
| 30 to 31 | 1348.3 | 9.96 | 9.92 | 0.005 | 0.00 | 0.26 |
| 31 to 32 (called out) | 1386.9 | 9.92 | 10.81 | 0.037 | 0.00 | 3.54 |
| 32 to 33 | 1425.3 | 10.81 | 10.87 | 0.042 | 0.00 | 0.16 |
| 33 to 32 | 1617.6 | 10.87 | 10.54 | 0.000 | 0.00 | 0.00 |
| 32 to 31 (called out) | 1656.0 | 10.54 | 10.22 | 0.003 | 0.00 | 3.33 |
| 31 to 30 | 1694.4 | 10.22 | 9.96 | 0.006 | 0.00 | 0.00 |
| 30 to 29 | 1733.0 | 9.96 | 9.67 | 0.001 | 0.00 | 0.00 |
| 29 to 28 | 1771.4 | 9.67 | 9.43 | 0.039 | 0.00 | 0.00 |
| 28 to 27 | 1809.8 | 9.43 | 9.06 | 0.000 | 0.00 | 0.13 |
| 27 to 26 | 1848.3 | 9.06 | 8.78 | 0.006 | 0.00 | 0.00 |
| 26 to 25 | 1886.7 | 8.78 | 8.48 | 0.000 | 0.00 | 0.00 |
| 25 to 24 | 1925.3 | 8.48 | 8.20 | 0.078 | 0.00 | 0.00 |
| 24 to 23 | 1963.7 | 8.20 | 7.80 | 0.000 | 0.00 | 0.89 |
| 23 to 22 | 2002.1 | 7.80 | 7.46 | 0.006 | 0.00 | 0.00 |
| 22 to 21 | 2040.6 | 7.46 | 7.05 | 0.000 | 0.00 | 0.00 |
| 21 to 20 | 2079.0 | 7.05 | 6.71 | 0.026 | 0.00 | 0.00 |
| 20 to 19 | 2117.5 | 6.71 | 6.31 | 0.000 | 0.00 | 0.35 |
| 19 to 18 | 2156.0 | 6.31 | 5.90 | 0.005 | 0.00 | 0.00 |
| 18 to 17 | 2194.4 | 5.90 | 5.47 | 0.000 | 0.00 | 0.00 |
| 17 to 16 | 2233.0 | 5.47 | 4.99 | 0.092 | 0.00 | 0.00 |
| 16 to 15 | 2271.4 | 4.99 | 3.93 | 0.002 | 0.00 | 3.15 |
| 15 to 14 | 2309.8 | 3.93 | 3.36 | 0.012 | 0.00 | 0.00 |
| 14 to 13 | 2348.3 | 3.36 | 2.65 | 0.005 | 0.00 | 0.00 |
| 13 to 12 | 2386.7 | 2.65 | 2.05 | 0.048 | 0.00 | 0.00 |
| 12 to 11 | 2425.3 | 2.05 | 1.04 | 0.000 | 0.00 | 0.33 |
| 11 to 10 | 2463.7 | 1.04 | 0.24 | 0.004 | 0.00 | 0.00 |
| 10 to 9 | 2502.1 | 0.24 | -0.65 | 0.000 | 0.00 | 0.00 |
| 9 to 8 | 2540.6 | -0.65 | -1.48 | 0.122 | 0.00 | 0.00 |
| 8 to 7 | 2579.0 | -1.48 | -2.86 | 0.002 | 0.00 | 2.81 |
| 7 to 6 | 2617.6 | -2.86 | -4.16 | 0.006 | 0.00 | 0.00 |
| 6 to 5 | 2656.0 | -4.16 | -6.02 | 0.000 | 0.00 | 0.00 |
| 5 to 4 | 2694.4 | -6.02 | -7.75 | 0.008 | 0.00 | 0.00 |
| 4 to 3 | 2733.0 | -7.75 | -10.45 | 0.002 | 0.00 | 1.54 |
| 3 to 2 | 2771.4 | -10.45 | -13.97 | 0.002 | 0.00 | 0.00 |
| 2 to 1 | 2809.8 | -13.97 | -20.31 | 0.001 | 0.00 | 0.00 |

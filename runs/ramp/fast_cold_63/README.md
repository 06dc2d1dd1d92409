# Whole-circuit ramp run

This record steps the whole circuit through a keyed burst with the ramp sequencer acting. The sequencer's RTL runs in Icarus, and its outputs drive the control pins of the whole-circuit deck as PWL sources through 1 kohm with 100 ps edges, while the carrier runs from the start. You can repeat it with `make ramp`, which writes this folder again from the new record. RAMP_TARGET, RAMP_CORNER and RAMP_RECORD set the target code, the corner and the folder.

## Run

| Item | Value |
|---|---|
| Bench | ramp (benches/ramp.sp), `signoff sim signoff/kensa.toml ramp --corner fast_cold --samples 0` |
| Corner | fast_cold: ff transistors, vdd 1.32 V, vpa 1.6 V, -40 C |
| Commit | b7205d4 |
| Stimulus | reset, tx_en rising at 10 ns with range_in high, target 63, prescale 0, held for 3 ticks after code 63 is reached, then released |
| Active | rises at 79.0 ns and falls at 5194.4 ns |
| Code 63 | held from 2579.0 ns to 2771.2 ns |
| Record | 5232.8 ns |
| CPU time | 1576 s on one core (1577 s wall) for the whole signoff sim command |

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
| Deepest dip stepping up | 0.320 dB over 0.00 ns, code 7 to 8 |
| Deepest dip stepping down | 0.081 dB over 0.00 ns, code 17 to 16 |
| Step 31 to 32 | 0.005 dB over 0.00 ns, from 11.18 dBm to 11.95 dBm |
| Step 32 to 31 | 0.001 dB over 0.00 ns, from 11.81 dBm to 11.35 dBm |
| Steps whose settled level moves against the code | none |
| Largest overshoot | 5.29 dB, code 15 to 16 |
| Drain peak over the whole record | 3.080 V on vdn at 2579.6 ns, code 63 |

The drain peak is taken over the whole record, from the start with active low, and the sources of the output array are at ground, so it is the drain-source peak.

![Delivered power envelope and code against time](ramp.png)

The figure shows the envelope and the code of this record (ramp bench, fast_cold corner, commit b7205d4, output_array from its extracted layout, other blocks schematics).

## Every step

| Step | Time (ns) | Before (dBm) | After (dBm) | Depth (dB) | Length (ns) | Overshoot (dB) |
|---|---|---|---|---|---|---|
| 1 to 2 | 233.0 | -19.25 | -13.05 | 0.001 | 0.00 | 4.30 |
| 2 to 3 | 271.4 | -13.05 | -9.33 | 0.166 | 0.00 | 1.23 |
| 3 to 4 | 309.8 | -9.33 | -6.89 | 0.001 | 0.00 | 4.24 |
| 4 to 5 | 348.3 | -6.89 | -4.92 | 0.000 | 0.00 | 0.83 |
| 5 to 6 | 386.7 | -4.92 | -3.13 | 0.074 | 0.00 | 1.43 |
| 6 to 7 | 425.3 | -3.13 | -1.71 | 0.001 | 0.00 | 0.47 |
| 7 to 8 | 463.7 | -1.71 | -0.49 | 0.320 | 0.00 | 4.32 |
| 8 to 9 | 502.1 | -0.49 | 0.45 | 0.023 | 0.00 | 0.40 |
| 9 to 10 | 540.6 | 0.45 | 1.31 | 0.000 | 0.00 | 0.95 |
| 10 to 11 | 579.0 | 1.31 | 2.22 | 0.010 | 0.00 | 0.32 |
| 11 to 12 | 617.6 | 2.22 | 3.14 | 0.003 | 0.00 | 1.47 |
| 12 to 13 | 656.0 | 3.14 | 3.80 | 0.000 | 0.00 | 0.30 |
| 13 to 14 | 694.4 | 3.80 | 4.48 | 0.028 | 0.00 | 0.65 |
| 14 to 15 | 733.0 | 4.48 | 4.99 | 0.002 | 0.00 | 0.19 |
| 15 to 16 | 771.4 | 4.99 | 6.17 | 0.220 | 0.00 | 5.29 |
| 16 to 17 | 809.8 | 6.17 | 6.59 | 0.015 | 0.00 | 0.21 |
| 17 to 18 | 848.3 | 6.59 | 7.01 | 0.001 | 0.00 | 0.45 |
| 18 to 19 | 886.7 | 7.01 | 7.42 | 0.000 | 0.00 | 0.19 |
| 19 to 20 | 925.3 | 7.42 | 7.80 | 0.048 | 0.00 | 0.89 |
| 20 to 21 | 963.7 | 7.80 | 8.16 | 0.001 | 0.00 | 0.17 |
| 21 to 22 | 1002.1 | 8.16 | 8.56 | 0.000 | 0.00 | 0.43 |
| 22 to 23 | 1040.6 | 8.56 | 8.92 | 0.014 | 0.00 | 0.11 |
| 23 to 24 | 1079.0 | 8.92 | 9.32 | 0.000 | 0.00 | 1.50 |
| 24 to 25 | 1117.5 | 9.32 | 9.60 | 0.000 | 0.00 | 0.15 |
| 25 to 26 | 1156.0 | 9.60 | 9.89 | 0.020 | 0.00 | 0.32 |
| 26 to 27 | 1194.4 | 9.89 | 10.21 | 0.000 | 0.00 | 0.11 |
| 27 to 28 | 1233.0 | 10.21 | 10.56 | 0.000 | 0.00 | 0.68 |
| 28 to 29 | 1271.4 | 10.56 | 10.82 | 0.011 | 0.00 | 0.11 |
| 29 to 30 | 1309.8 | 10.82 | 11.10 | 0.001 | 0.00 | 0.29 |
| 30 to 31 | 1348.3 | 11.10 | 11.18 | 0.000 | 0.00 | 0.20 |
| 31 to 32 (called out) | 1386.9 | 11.18 | 11.95 | 0.005 | 0.00 | 3.75 |
| 32 to 33 | 1425.3 | 11.95 | 12.07 | 0.022 | 0.00 | 0.14 |
| 33 to 34 | 1463.7 | 12.07 | 12.27 | 0.000 | 0.00 | 0.25 |
| 34 to 35 | 1502.1 | 12.27 | 12.45 | 0.004 | 0.00 | 0.09 |
| 35 to 36 | 1540.6 | 12.45 | 12.64 | 0.000 | 0.00 | 0.46 |
| 36 to 37 | 1579.0 | 12.64 | 12.81 | 0.000 | 0.00 | 0.10 |
| 37 to 38 | 1617.6 | 12.81 | 13.01 | 0.003 | 0.00 | 0.19 |
| 38 to 39 | 1656.0 | 13.01 | 13.18 | 0.000 | 0.00 | 0.09 |
| 39 to 40 | 1694.4 | 13.18 | 13.44 | 0.035 | 0.00 | 0.77 |
| 40 to 41 | 1733.0 | 13.44 | 13.58 | 0.002 | 0.00 | 0.07 |
| 41 to 42 | 1771.4 | 13.58 | 13.72 | 0.000 | 0.00 | 0.18 |
| 42 to 43 | 1809.8 | 13.72 | 13.87 | 0.002 | 0.00 | 0.07 |
| 43 to 44 | 1848.3 | 13.87 | 14.05 | 0.002 | 0.00 | 0.30 |
| 44 to 45 | 1886.7 | 14.05 | 14.17 | 0.000 | 0.00 | 0.07 |
| 45 to 46 | 1925.3 | 14.17 | 14.31 | 0.005 | 0.00 | 0.14 |
| 46 to 47 | 1963.7 | 14.31 | 14.38 | 0.002 | 0.00 | 0.07 |
| 47 to 48 | 2002.2 | 14.38 | 14.68 | 0.060 | 0.00 | 1.12 |
| 48 to 49 | 2040.6 | 14.68 | 14.77 | 0.007 | 0.00 | 0.05 |
| 49 to 50 | 2079.0 | 14.77 | 14.86 | 0.001 | 0.00 | 0.10 |
| 50 to 51 | 2117.5 | 14.86 | 14.94 | 0.000 | 0.00 | 0.05 |
| 51 to 52 | 2156.0 | 14.94 | 15.03 | 0.012 | 0.00 | 0.20 |
| 52 to 53 | 2194.4 | 15.03 | 15.11 | 0.001 | 0.00 | 0.04 |
| 53 to 54 | 2233.0 | 15.11 | 15.19 | 0.000 | 0.00 | 0.10 |
| 54 to 55 | 2271.4 | 15.19 | 15.26 | 0.006 | 0.00 | 0.03 |
| 55 to 56 | 2309.9 | 15.26 | 15.38 | 0.002 | 0.00 | 0.34 |
| 56 to 57 | 2348.3 | 15.38 | 15.44 | 0.000 | 0.00 | 0.04 |
| 57 to 58 | 2386.7 | 15.44 | 15.50 | 0.008 | 0.00 | 0.07 |
| 58 to 59 | 2425.3 | 15.50 | 15.56 | 0.000 | 0.00 | 0.03 |
| 59 to 60 | 2463.7 | 15.56 | 15.63 | 0.000 | 0.00 | 0.15 |
| 60 to 61 | 2502.1 | 15.63 | 15.68 | 0.004 | 0.00 | 0.03 |
| 61 to 62 | 2540.6 | 15.68 | 15.74 | 0.000 | 0.00 | 0.07 |
| 62 to 63 | 2579.0 | 15.74 | 15.79 | 0.000 | 0.00 | 0.03 |
| 63 to 62 | 2771.4 | 15.79 | 15.74 | 0.003 | 0.00 | 0.00 |
| 62 to 61 | 2809.8 | 15.74 | 15.68 | 0.000 | 0.00 | 0.00 |
| 61 to 60 | 2848.3 | 15.68 | 15.63 | 0.008 | 0.00 | 0.00 |
| 60 to 59 | 2886.7 | 15.63 | 15.56 | 0.000 | 0.00 | 0.05 |
| 59 to 58 | 2925.3 | 15.56 | 15.50 | 0.004 | 0.00 | 0.00 |
| 58 to 57 | 2963.7 | 15.50 | 15.44 | 0.001 | 0.00 | 0.00 |
| 57 to 56 | 3002.1 | 15.44 | 15.38 | 0.018 | 0.00 | 0.00 |
| 56 to 55 | 3040.6 | 15.38 | 15.27 | 0.000 | 0.00 | 0.21 |
| 55 to 54 | 3079.0 | 15.27 | 15.19 | 0.003 | 0.00 | 0.00 |
| 54 to 53 | 3117.5 | 15.19 | 15.11 | 0.000 | 0.00 | 0.00 |
| 53 to 52 | 3156.0 | 15.11 | 15.03 | 0.009 | 0.00 | 0.00 |
| 52 to 51 | 3194.4 | 15.03 | 14.95 | 0.001 | 0.00 | 0.10 |
| 51 to 50 | 3233.0 | 14.95 | 14.86 | 0.004 | 0.00 | 0.00 |
| 50 to 49 | 3271.4 | 14.86 | 14.77 | 0.000 | 0.00 | 0.00 |
| 49 to 48 | 3309.8 | 14.77 | 14.65 | 0.026 | 0.00 | 0.00 |
| 48 to 47 | 3348.3 | 14.65 | 14.43 | 0.001 | 0.00 | 0.87 |
| 47 to 46 | 3386.7 | 14.43 | 14.31 | 0.003 | 0.00 | 0.00 |
| 46 to 45 | 3425.3 | 14.31 | 14.17 | 0.000 | 0.00 | 0.00 |
| 45 to 44 | 3463.7 | 14.17 | 14.05 | 0.012 | 0.00 | 0.00 |
| 44 to 43 | 3502.1 | 14.05 | 13.86 | 0.000 | 0.00 | 0.09 |
| 43 to 42 | 3540.6 | 13.86 | 13.72 | 0.004 | 0.00 | 0.00 |
| 42 to 41 | 3579.0 | 13.72 | 13.58 | 0.000 | 0.00 | 0.00 |
| 41 to 40 | 3617.6 | 13.58 | 13.43 | 0.024 | 0.00 | 0.00 |
| 40 to 39 | 3656.0 | 13.43 | 13.18 | 0.001 | 0.00 | 0.52 |
| 39 to 38 | 3694.4 | 13.18 | 13.01 | 0.002 | 0.00 | 0.00 |
| 38 to 37 | 3733.0 | 13.01 | 12.81 | 0.000 | 0.00 | 0.00 |
| 37 to 36 | 3771.4 | 12.81 | 12.64 | 0.010 | 0.00 | 0.00 |
| 36 to 35 | 3809.8 | 12.64 | 12.46 | 0.000 | 0.00 | 0.23 |
| 35 to 34 | 3848.3 | 12.46 | 12.27 | 0.003 | 0.00 | 0.00 |
| 34 to 33 | 3886.7 | 12.27 | 12.07 | 0.001 | 0.00 | 0.00 |
| 33 to 32 | 3925.3 | 12.07 | 11.81 | 0.002 | 0.00 | 0.00 |
| 32 to 31 (called out) | 3963.7 | 11.81 | 11.35 | 0.001 | 0.00 | 3.36 |
| 31 to 30 | 4002.1 | 11.35 | 11.10 | 0.006 | 0.00 | 0.00 |
| 30 to 29 | 4040.6 | 11.10 | 10.81 | 0.001 | 0.00 | 0.00 |
| 29 to 28 | 4079.0 | 10.81 | 10.56 | 0.022 | 0.00 | 0.00 |
| 28 to 27 | 4117.6 | 10.56 | 10.18 | 0.002 | 0.00 | 0.22 |
| 27 to 26 | 4156.0 | 10.18 | 9.89 | 0.007 | 0.00 | 0.00 |
| 26 to 25 | 4194.4 | 9.89 | 9.61 | 0.000 | 0.00 | 0.00 |
| 25 to 24 | 4233.0 | 9.61 | 9.32 | 0.062 | 0.00 | 0.00 |
| 24 to 23 | 4271.4 | 9.32 | 8.91 | 0.000 | 0.00 | 1.10 |
| 23 to 22 | 4309.8 | 8.91 | 8.56 | 0.006 | 0.00 | 0.00 |
| 22 to 21 | 4348.3 | 8.56 | 8.15 | 0.001 | 0.00 | 0.00 |
| 21 to 20 | 4386.7 | 8.15 | 7.81 | 0.019 | 0.00 | 0.00 |
| 20 to 19 | 4425.3 | 7.81 | 7.41 | 0.001 | 0.00 | 0.48 |
| 19 to 18 | 4463.7 | 7.41 | 7.01 | 0.006 | 0.00 | 0.00 |
| 18 to 17 | 4502.1 | 7.01 | 6.59 | 0.000 | 0.00 | 0.00 |
| 17 to 16 | 4540.6 | 6.59 | 6.13 | 0.081 | 0.00 | 0.00 |
| 16 to 15 | 4579.0 | 6.13 | 5.06 | 0.000 | 0.00 | 3.84 |
| 15 to 14 | 4617.6 | 5.06 | 4.48 | 0.008 | 0.00 | 0.00 |
| 14 to 13 | 4656.0 | 4.48 | 3.77 | 0.002 | 0.00 | 0.00 |
| 13 to 12 | 4694.4 | 3.77 | 3.17 | 0.028 | 0.00 | 0.01 |
| 12 to 11 | 4733.0 | 3.17 | 2.12 | 0.000 | 0.00 | 0.44 |
| 11 to 10 | 4771.4 | 2.12 | 1.31 | 0.006 | 0.00 | 0.00 |
| 10 to 9 | 4809.8 | 1.31 | 0.44 | 0.000 | 0.00 | 0.00 |
| 9 to 8 | 4848.3 | 0.44 | -0.41 | 0.066 | 0.00 | 0.00 |
| 8 to 7 | 4886.7 | -0.41 | -1.81 | 0.000 | 0.00 | 3.48 |
| 7 to 6 | 4925.3 | -1.81 | -3.13 | 0.005 | 0.00 | 0.02 |
| 6 to 5 | 4963.7 | -3.13 | -5.03 | 0.000 | 0.00 | 0.00 |
| 5 to 4 | 5002.1 | -5.03 | -6.80 | 0.001 | 0.00 | 0.00 |
| 4 to 3 | 5040.6 | -6.80 | -9.46 | 0.002 | 0.00 | 2.22 |
| 3 to 2 | 5079.0 | -9.46 | -13.05 | 0.000 | 0.00 | 0.00 |
| 2 to 1 | 5117.5 | -13.05 | -19.40 | 0.002 | 0.00 | 0.00 |

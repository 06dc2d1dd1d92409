# Whole-circuit ramp run

This record steps the whole circuit through a keyed burst with the ramp sequencer acting. The sequencer's RTL runs in Icarus, and its outputs drive the control pins of the whole-circuit deck as PWL sources through 1 kohm with 100 ps edges, while the carrier runs from the start. You can repeat it with `make ramp`, which writes this folder again from the new record. RAMP_TARGET, RAMP_CORNER and RAMP_RECORD set the target code, the corner and the folder.

## Run

| Item | Value |
|---|---|
| Bench | ramp (benches/ramp.sp), `signoff sim signoff/kensa.toml ramp --corner fast_cold --samples 0` |
| Corner | fast_cold: ff transistors, vdd 1.32 V, vpa 1.6 V, -40 C |
| Commit | 1958f77 |
| Stimulus | reset, tx_en rising at 10 ns with range_in high, target 63, prescale 0, held for 3 ticks after code 63 is reached, then released |
| Active | rises at 79.0 ns and falls at 5194.4 ns |
| Code 63 | held from 2579.0 ns to 2771.2 ns |
| Record | 5232.8 ns |
| CPU time | 2418 s on one core (2831 s wall) for the whole signoff sim command |

| Block | View |
|---|---|
| preamp | schematic |
| buffer_chain | schematic |
| segment_enable | schematic |
| segment_driver | schematic |
| park_reference | schematic |
| output_array | extracted layout, capacitance only |
| drain_tank | schematic |
| mirror_bias | schematic |

## Definitions

The envelope is the power delivered into the 100 ohm load at the carrier's fundamental, taken over a window of one carrier period that slides by an eighth of a period. The settled level of a code is the mean envelope over the last 4 carrier periods before the next code step, leaving out the last half period, whose windows reach into the next code. The depth of a step's dip is how far the envelope falls below the lower of the two settled levels, between the step and the next one, in dB. It is 0 when the envelope never falls below that level. The length is the time that the envelope spends more than 0.5 dB below it. The overshoot is how far the envelope rises above the higher of the two settled levels in the same time. A step's level moves against the code when the settled level after a step up is below the one before it, or above it after a step down. Steps to and from code 0 have no dip, because code 0 delivers no power to fall below. The energy outside an offset from the carrier is taken from the spectrum of the complex envelope (the fundamental's phasor on the same sliding windows) over the whole record, from active rising to the end of the burst, against the envelope's whole energy. The one-period window is itself a filter with nulls at multiples of the carrier, under 0.01 dB down at 12.5 MHz, so it hides nothing near the carrier.

## Results

| Figure | Value |
|---|---|
| Deepest dip stepping up | 0.479 dB over 0.00 ns, code 31 to 32 |
| Deepest dip stepping down | 0.344 dB over 0.00 ns, code 4 to 3 |
| Step 31 to 32 | 0.479 dB over 0.00 ns, from 8.95 dBm to 9.26 dBm |
| Step 32 to 31 | 0.253 dB over 0.00 ns, from 9.26 dBm to 8.96 dBm |
| Steps whose settled level moves against the code | none |
| Largest overshoot | 0.13 dB, code 2 to 3 |
| Burst energy more than 5 MHz from the carrier | -41.7 dB against the whole |
| Burst energy more than 12.5 MHz from the carrier | -42.2 dB against the whole |
| Drain peak over the whole record | 2.858 V on vdp at 2771.5 ns, code 62 |

The drain peak is taken over the whole record, from the start with active low, and the sources of the output array are at ground, so it is the drain-source peak.

![Delivered power envelope and code against time](ramp.png)

The figure shows the envelope and the code of this record (ramp bench, fast_cold corner, commit 1958f77, output_array from its extracted layout, other blocks schematics).

## Every step

| Step | Time (ns) | Before (dBm) | After (dBm) | Depth (dB) | Length (ns) | Overshoot (dB) |
|---|---|---|---|---|---|---|
| 1 to 2 | 233.0 | -22.08 | -15.72 | 0.078 | 0.00 | 0.00 |
| 2 to 3 | 271.4 | -15.72 | -12.00 | 0.025 | 0.00 | 0.13 |
| 3 to 4 | 309.9 | -12.00 | -9.46 | 0.042 | 0.00 | 0.00 |
| 4 to 5 | 348.3 | -9.46 | -7.54 | 0.016 | 0.00 | 0.09 |
| 5 to 6 | 386.7 | -7.54 | -5.63 | 0.004 | 0.00 | 0.00 |
| 6 to 7 | 425.3 | -5.63 | -4.23 | 0.000 | 0.00 | 0.10 |
| 7 to 8 | 463.7 | -4.23 | -2.89 | 0.243 | 0.00 | 0.00 |
| 8 to 9 | 502.1 | -2.89 | -1.98 | 0.001 | 0.00 | 0.02 |
| 9 to 10 | 540.6 | -1.98 | -1.13 | 0.000 | 0.00 | 0.00 |
| 10 to 11 | 579.0 | -1.13 | -0.24 | 0.012 | 0.00 | 0.09 |
| 11 to 12 | 617.6 | -0.24 | 0.79 | 0.002 | 0.00 | 0.00 |
| 12 to 13 | 656.0 | 0.79 | 1.44 | 0.000 | 0.00 | 0.03 |
| 13 to 14 | 694.4 | 1.44 | 2.15 | 0.014 | 0.00 | 0.00 |
| 14 to 15 | 733.0 | 2.15 | 2.70 | 0.002 | 0.00 | 0.02 |
| 15 to 16 | 771.4 | 2.70 | 3.48 | 0.371 | 0.00 | 0.00 |
| 16 to 17 | 809.9 | 3.48 | 3.90 | 0.010 | 0.00 | 0.01 |
| 17 to 18 | 848.3 | 3.90 | 4.34 | 0.001 | 0.00 | 0.00 |
| 18 to 19 | 886.7 | 4.34 | 4.76 | 0.000 | 0.00 | 0.02 |
| 19 to 20 | 925.3 | 4.76 | 5.16 | 0.012 | 0.00 | 0.00 |
| 20 to 21 | 963.7 | 5.16 | 5.53 | 0.000 | 0.00 | 0.02 |
| 21 to 22 | 1002.1 | 5.53 | 5.97 | 0.000 | 0.00 | 0.00 |
| 22 to 23 | 1040.6 | 5.97 | 6.35 | 0.006 | 0.00 | 0.03 |
| 23 to 24 | 1079.0 | 6.35 | 6.80 | 0.046 | 0.00 | 0.00 |
| 24 to 25 | 1117.6 | 6.80 | 7.09 | 0.000 | 0.00 | 0.00 |
| 25 to 26 | 1156.0 | 7.09 | 7.39 | 0.005 | 0.00 | 0.00 |
| 26 to 27 | 1194.4 | 7.39 | 7.71 | 0.000 | 0.00 | 0.03 |
| 27 to 28 | 1233.0 | 7.71 | 8.12 | 0.010 | 0.00 | 0.00 |
| 28 to 29 | 1271.4 | 8.12 | 8.39 | 0.003 | 0.00 | 0.01 |
| 29 to 30 | 1309.9 | 8.39 | 8.70 | 0.002 | 0.00 | 0.00 |
| 30 to 31 | 1348.3 | 8.70 | 8.95 | 0.003 | 0.00 | 0.04 |
| 31 to 32 (called out) | 1386.7 | 8.95 | 9.26 | 0.479 | 0.00 | 0.00 |
| 32 to 33 | 1425.3 | 9.26 | 9.47 | 0.000 | 0.00 | 0.00 |
| 33 to 34 | 1463.7 | 9.47 | 9.69 | 0.006 | 0.00 | 0.00 |
| 34 to 35 | 1502.1 | 9.69 | 9.90 | 0.002 | 0.00 | 0.01 |
| 35 to 36 | 1540.6 | 9.90 | 10.12 | 0.005 | 0.00 | 0.00 |
| 36 to 37 | 1579.0 | 10.12 | 10.31 | 0.004 | 0.00 | 0.01 |
| 37 to 38 | 1617.6 | 10.31 | 10.56 | 0.001 | 0.00 | 0.00 |
| 38 to 39 | 1656.0 | 10.56 | 10.77 | 0.000 | 0.00 | 0.03 |
| 39 to 40 | 1694.4 | 10.77 | 11.11 | 0.025 | 0.00 | 0.00 |
| 40 to 41 | 1733.0 | 11.11 | 11.28 | 0.002 | 0.00 | 0.00 |
| 41 to 42 | 1771.4 | 11.28 | 11.45 | 0.000 | 0.00 | 0.00 |
| 42 to 43 | 1809.9 | 11.45 | 11.63 | 0.005 | 0.00 | 0.02 |
| 43 to 44 | 1848.3 | 11.63 | 11.88 | 0.002 | 0.00 | 0.00 |
| 44 to 45 | 1886.7 | 11.88 | 12.04 | 0.000 | 0.00 | 0.01 |
| 45 to 46 | 1925.3 | 12.04 | 12.23 | 0.006 | 0.00 | 0.00 |
| 46 to 47 | 1963.7 | 12.23 | 12.39 | 0.002 | 0.00 | 0.03 |
| 47 to 48 | 2002.1 | 12.39 | 12.64 | 0.105 | 0.00 | 0.00 |
| 48 to 49 | 2040.6 | 12.64 | 12.77 | 0.004 | 0.00 | 0.00 |
| 49 to 50 | 2079.0 | 12.77 | 12.91 | 0.001 | 0.00 | 0.00 |
| 50 to 51 | 2117.6 | 12.91 | 13.03 | 0.000 | 0.00 | 0.00 |
| 51 to 52 | 2156.0 | 13.03 | 13.17 | 0.007 | 0.00 | 0.00 |
| 52 to 53 | 2194.4 | 13.17 | 13.29 | 0.001 | 0.00 | 0.01 |
| 53 to 54 | 2233.0 | 13.29 | 13.44 | 0.000 | 0.00 | 0.00 |
| 54 to 55 | 2271.4 | 13.44 | 13.57 | 0.004 | 0.00 | 0.02 |
| 55 to 56 | 2309.9 | 13.57 | 13.80 | 0.011 | 0.00 | 0.00 |
| 56 to 57 | 2348.3 | 13.80 | 13.90 | 0.002 | 0.00 | 0.00 |
| 57 to 58 | 2386.7 | 13.90 | 14.00 | 0.004 | 0.00 | 0.00 |
| 58 to 59 | 2425.3 | 14.00 | 14.11 | 0.000 | 0.00 | 0.01 |
| 59 to 60 | 2463.7 | 14.11 | 14.26 | 0.006 | 0.00 | 0.00 |
| 60 to 61 | 2502.1 | 14.26 | 14.35 | 0.003 | 0.00 | 0.00 |
| 61 to 62 | 2540.6 | 14.35 | 14.46 | 0.000 | 0.00 | 0.00 |
| 62 to 63 | 2579.0 | 14.46 | 14.55 | 0.003 | 0.00 | 0.00 |
| 63 to 62 | 2771.4 | 14.55 | 14.46 | 0.000 | 0.00 | 0.00 |
| 62 to 61 | 2809.9 | 14.46 | 14.35 | 0.014 | 0.00 | 0.00 |
| 61 to 60 | 2848.3 | 14.35 | 14.26 | 0.000 | 0.00 | 0.00 |
| 60 to 59 | 2886.7 | 14.26 | 14.10 | 0.035 | 0.00 | 0.00 |
| 59 to 58 | 2925.3 | 14.10 | 14.00 | 0.000 | 0.00 | 0.00 |
| 58 to 57 | 2963.7 | 14.00 | 13.90 | 0.005 | 0.00 | 0.00 |
| 57 to 56 | 3002.1 | 13.90 | 13.80 | 0.000 | 0.00 | 0.00 |
| 56 to 55 | 3040.6 | 13.80 | 13.56 | 0.069 | 0.00 | 0.00 |
| 55 to 54 | 3079.0 | 13.56 | 13.44 | 0.000 | 0.00 | 0.00 |
| 54 to 53 | 3117.6 | 13.44 | 13.28 | 0.017 | 0.00 | 0.00 |
| 53 to 52 | 3156.0 | 13.28 | 13.17 | 0.000 | 0.00 | 0.00 |
| 52 to 51 | 3194.4 | 13.17 | 13.03 | 0.016 | 0.00 | 0.00 |
| 51 to 50 | 3233.0 | 13.03 | 12.91 | 0.000 | 0.00 | 0.00 |
| 50 to 49 | 3271.4 | 12.91 | 12.77 | 0.004 | 0.00 | 0.00 |
| 49 to 48 | 3309.9 | 12.77 | 12.64 | 0.001 | 0.00 | 0.00 |
| 48 to 47 | 3348.3 | 12.64 | 12.39 | 0.094 | 0.00 | 0.00 |
| 47 to 46 | 3386.7 | 12.39 | 12.23 | 0.000 | 0.00 | 0.00 |
| 46 to 45 | 3425.3 | 12.23 | 12.03 | 0.022 | 0.00 | 0.00 |
| 45 to 44 | 3463.7 | 12.03 | 11.89 | 0.000 | 0.00 | 0.00 |
| 44 to 43 | 3502.1 | 11.89 | 11.62 | 0.051 | 0.00 | 0.00 |
| 43 to 42 | 3540.6 | 11.62 | 11.45 | 0.000 | 0.00 | 0.00 |
| 42 to 41 | 3579.0 | 11.45 | 11.28 | 0.009 | 0.00 | 0.00 |
| 41 to 40 | 3617.6 | 11.28 | 11.12 | 0.000 | 0.00 | 0.00 |
| 40 to 39 | 3656.0 | 11.12 | 10.75 | 0.098 | 0.00 | 0.00 |
| 39 to 38 | 3694.4 | 10.75 | 10.56 | 0.000 | 0.00 | 0.00 |
| 38 to 37 | 3733.0 | 10.56 | 10.31 | 0.024 | 0.00 | 0.00 |
| 37 to 36 | 3771.4 | 10.31 | 10.13 | 0.000 | 0.00 | 0.00 |
| 36 to 35 | 3809.9 | 10.13 | 9.90 | 0.028 | 0.00 | 0.00 |
| 35 to 34 | 3848.3 | 9.90 | 9.69 | 0.000 | 0.00 | 0.00 |
| 34 to 33 | 3886.7 | 9.69 | 9.47 | 0.008 | 0.00 | 0.00 |
| 33 to 32 | 3925.3 | 9.47 | 9.26 | 0.001 | 0.00 | 0.00 |
| 32 to 31 (called out) | 3963.7 | 9.26 | 8.96 | 0.253 | 0.00 | 0.00 |
| 31 to 30 | 4002.1 | 8.96 | 8.70 | 0.002 | 0.00 | 0.00 |
| 30 to 29 | 4040.6 | 8.70 | 8.38 | 0.032 | 0.00 | 0.01 |
| 29 to 28 | 4079.0 | 8.38 | 8.13 | 0.002 | 0.00 | 0.00 |
| 28 to 27 | 4117.6 | 8.13 | 7.69 | 0.091 | 0.00 | 0.00 |
| 27 to 26 | 4156.0 | 7.69 | 7.39 | 0.001 | 0.00 | 0.00 |
| 26 to 25 | 4194.4 | 7.39 | 7.09 | 0.010 | 0.00 | 0.00 |
| 25 to 24 | 4233.0 | 7.09 | 6.81 | 0.002 | 0.00 | 0.00 |
| 24 to 23 | 4271.4 | 6.81 | 6.33 | 0.106 | 0.00 | 0.02 |
| 23 to 22 | 4309.9 | 6.33 | 5.97 | 0.003 | 0.00 | 0.00 |
| 22 to 21 | 4348.3 | 5.97 | 5.52 | 0.043 | 0.00 | 0.00 |
| 21 to 20 | 4386.7 | 5.52 | 5.17 | 0.001 | 0.00 | 0.00 |
| 20 to 19 | 4425.3 | 5.17 | 4.76 | 0.047 | 0.00 | 0.00 |
| 19 to 18 | 4463.7 | 4.76 | 4.34 | 0.000 | 0.00 | 0.00 |
| 18 to 17 | 4502.1 | 4.34 | 3.90 | 0.011 | 0.00 | 0.01 |
| 17 to 16 | 4540.6 | 3.90 | 3.46 | 0.000 | 0.00 | 0.00 |
| 16 to 15 | 4579.0 | 3.46 | 2.73 | 0.119 | 0.00 | 0.00 |
| 15 to 14 | 4617.6 | 2.73 | 2.15 | 0.000 | 0.00 | 0.00 |
| 14 to 13 | 4656.0 | 2.15 | 1.41 | 0.079 | 0.00 | 0.00 |
| 13 to 12 | 4694.4 | 1.41 | 0.81 | 0.000 | 0.00 | 0.01 |
| 12 to 11 | 4733.0 | 0.81 | -0.31 | 0.207 | 0.00 | 0.00 |
| 11 to 10 | 4771.4 | -0.31 | -1.13 | 0.002 | 0.00 | 0.00 |
| 10 to 9 | 4809.9 | -1.13 | -1.98 | 0.033 | 0.00 | 0.01 |
| 9 to 8 | 4848.3 | -1.98 | -2.84 | 0.002 | 0.00 | 0.00 |
| 8 to 7 | 4886.7 | -2.84 | -4.28 | 0.330 | 0.00 | 0.00 |
| 7 to 6 | 4925.3 | -4.28 | -5.63 | 0.000 | 0.00 | 0.02 |
| 6 to 5 | 4963.7 | -5.63 | -7.60 | 0.193 | 0.00 | 0.00 |
| 5 to 4 | 5002.2 | -7.60 | -9.41 | 0.000 | 0.00 | 0.00 |
| 4 to 3 | 5040.6 | -9.41 | -12.06 | 0.344 | 0.00 | 0.07 |
| 3 to 2 | 5079.0 | -12.06 | -15.72 | 0.001 | 0.00 | 0.00 |
| 2 to 1 | 5117.6 | -15.72 | -22.13 | 0.271 | 0.00 | 0.00 |

# Whole-circuit ramp run

This record steps the whole circuit through a keyed burst with the ramp sequencer acting. The sequencer's RTL runs in Icarus, and its outputs drive the control pins of the whole-circuit deck as PWL sources through 1 kohm with 100 ps edges, while the carrier runs from the start. You can repeat it with `make ramp`, which writes this folder again from the new record. RAMP_TARGET, RAMP_CORNER and RAMP_RECORD set the target code, the corner and the folder.

## Run

| Item | Value |
|---|---|
| Bench | ramp (benches/ramp.sp), `signoff sim signoff/kensa.toml ramp --corner typical --samples 0` |
| Corner | typical: tt transistors, vdd 1.2 V, vpa 1.5 V, 27 C |
| Commit | 1958f77 |
| Stimulus | reset, tx_en rising at 10 ns with range_in high, target 33, prescale 0, held for 3 ticks after code 33 is reached, then released |
| Active | rises at 79.0 ns and falls at 2886.7 ns |
| Code 33 | held from 1425.3 ns to 1617.5 ns |
| Record | 2925.1 ns |
| CPU time | 1412 s on one core (1477 s wall) for the whole signoff sim command |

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
| Deepest dip stepping up | 0.378 dB over 0.00 ns, code 31 to 32 |
| Deepest dip stepping down | 0.181 dB over 0.00 ns, code 12 to 11 |
| Step 31 to 32 | 0.378 dB over 0.00 ns, from 9.40 dBm to 9.76 dBm |
| Step 32 to 31 | 0.002 dB over 0.00 ns, from 9.72 dBm to 9.45 dBm |
| Steps whose settled level moves against the code | none |
| Largest overshoot | 0.15 dB, code 32 to 31 |
| Burst energy more than 5 MHz from the carrier | -36.2 dB against the whole |
| Burst energy more than 12.5 MHz from the carrier | -37.0 dB against the whole |
| Drain peak over the whole record | 2.225 V on vdp at 1656.3 ns, code 31 |

The drain peak is taken over the whole record, from the start with active low, and the sources of the output array are at ground, so it is the drain-source peak.

![Delivered power envelope and code against time](ramp.png)

The figure shows the envelope and the code of this record (ramp bench, typical corner, commit 1958f77, output_array from its extracted layout, other blocks schematics).

## Every step

| Step | Time (ns) | Before (dBm) | After (dBm) | Depth (dB) | Length (ns) | Overshoot (dB) |
|---|---|---|---|---|---|---|
| 1 to 2 | 233.0 | -20.88 | -14.70 | 0.002 | 0.00 | 0.09 |
| 2 to 3 | 271.4 | -14.70 | -10.94 | 0.000 | 0.00 | 0.03 |
| 3 to 4 | 309.9 | -10.94 | -8.61 | 0.011 | 0.00 | 0.00 |
| 4 to 5 | 348.3 | -8.61 | -6.54 | 0.000 | 0.00 | 0.01 |
| 5 to 6 | 386.7 | -6.54 | -4.84 | 0.003 | 0.00 | 0.03 |
| 6 to 7 | 425.3 | -4.84 | -3.36 | 0.001 | 0.00 | 0.02 |
| 7 to 8 | 463.7 | -3.36 | -2.24 | 0.118 | 0.00 | 0.00 |
| 8 to 9 | 502.1 | -2.24 | -1.29 | 0.002 | 0.00 | 0.01 |
| 9 to 10 | 540.6 | -1.29 | -0.41 | 0.001 | 0.00 | 0.02 |
| 10 to 11 | 579.0 | -0.41 | 0.59 | 0.000 | 0.00 | 0.01 |
| 11 to 12 | 617.6 | 0.59 | 1.40 | 0.003 | 0.00 | 0.00 |
| 12 to 13 | 656.0 | 1.40 | 2.10 | 0.000 | 0.00 | 0.00 |
| 13 to 14 | 694.4 | 2.10 | 2.75 | 0.000 | 0.00 | 0.01 |
| 14 to 15 | 733.0 | 2.75 | 3.23 | 0.003 | 0.00 | 0.05 |
| 15 to 16 | 771.4 | 3.23 | 3.98 | 0.141 | 0.00 | 0.10 |
| 16 to 17 | 809.9 | 3.98 | 4.44 | 0.000 | 0.00 | 0.01 |
| 17 to 18 | 848.3 | 4.44 | 4.89 | 0.002 | 0.00 | 0.01 |
| 18 to 19 | 886.7 | 4.89 | 5.34 | 0.001 | 0.00 | 0.01 |
| 19 to 20 | 925.3 | 5.34 | 5.72 | 0.006 | 0.00 | 0.00 |
| 20 to 21 | 963.7 | 5.72 | 6.14 | 0.001 | 0.00 | 0.00 |
| 21 to 22 | 1002.1 | 6.14 | 6.54 | 0.000 | 0.00 | 0.01 |
| 22 to 23 | 1040.6 | 6.54 | 6.94 | 0.002 | 0.00 | 0.01 |
| 23 to 24 | 1079.0 | 6.94 | 7.32 | 0.002 | 0.00 | 0.00 |
| 24 to 25 | 1117.6 | 7.32 | 7.62 | 0.000 | 0.00 | 0.00 |
| 25 to 26 | 1156.0 | 7.62 | 7.93 | 0.001 | 0.00 | 0.01 |
| 26 to 27 | 1194.4 | 7.93 | 8.30 | 0.001 | 0.00 | 0.00 |
| 27 to 28 | 1233.0 | 8.30 | 8.62 | 0.000 | 0.00 | 0.00 |
| 28 to 29 | 1271.4 | 8.62 | 8.91 | 0.001 | 0.00 | 0.00 |
| 29 to 30 | 1309.9 | 8.91 | 9.20 | 0.002 | 0.00 | 0.00 |
| 30 to 31 | 1348.3 | 9.20 | 9.40 | 0.000 | 0.00 | 0.06 |
| 31 to 32 (called out) | 1386.7 | 9.40 | 9.76 | 0.378 | 0.00 | 0.00 |
| 32 to 33 | 1425.3 | 9.76 | 9.98 | 0.000 | 0.00 | 0.00 |
| 33 to 32 | 1617.6 | 9.98 | 9.72 | 0.001 | 0.00 | 0.00 |
| 32 to 31 (called out) | 1656.0 | 9.72 | 9.45 | 0.002 | 0.00 | 0.15 |
| 31 to 30 | 1694.4 | 9.45 | 9.20 | 0.000 | 0.00 | 0.00 |
| 30 to 29 | 1733.0 | 9.20 | 8.88 | 0.030 | 0.00 | 0.00 |
| 29 to 28 | 1771.4 | 8.88 | 8.64 | 0.009 | 0.00 | 0.00 |
| 28 to 27 | 1809.9 | 8.64 | 8.22 | 0.066 | 0.00 | 0.00 |
| 27 to 26 | 1848.3 | 8.22 | 7.93 | 0.000 | 0.00 | 0.00 |
| 26 to 25 | 1886.7 | 7.93 | 7.62 | 0.004 | 0.00 | 0.00 |
| 25 to 24 | 1925.3 | 7.62 | 7.35 | 0.020 | 0.00 | 0.00 |
| 24 to 23 | 1963.7 | 7.35 | 6.89 | 0.037 | 0.00 | 0.00 |
| 23 to 22 | 2002.1 | 6.89 | 6.54 | 0.001 | 0.00 | 0.00 |
| 22 to 21 | 2040.6 | 6.54 | 6.10 | 0.036 | 0.00 | 0.00 |
| 21 to 20 | 2079.0 | 6.10 | 5.75 | 0.009 | 0.00 | 0.00 |
| 20 to 19 | 2117.6 | 5.75 | 5.31 | 0.018 | 0.00 | 0.00 |
| 19 to 18 | 2156.0 | 5.31 | 4.89 | 0.001 | 0.00 | 0.00 |
| 18 to 17 | 2194.4 | 4.89 | 4.43 | 0.004 | 0.00 | 0.00 |
| 17 to 16 | 2233.0 | 4.43 | 3.91 | 0.000 | 0.00 | 0.00 |
| 16 to 15 | 2271.4 | 3.91 | 3.31 | 0.000 | 0.00 | 0.02 |
| 15 to 14 | 2309.9 | 3.31 | 2.75 | 0.001 | 0.00 | 0.00 |
| 14 to 13 | 2348.3 | 2.75 | 2.02 | 0.067 | 0.00 | 0.00 |
| 13 to 12 | 2386.7 | 2.02 | 1.45 | 0.013 | 0.00 | 0.00 |
| 12 to 11 | 2425.3 | 1.45 | 0.38 | 0.181 | 0.00 | 0.00 |
| 11 to 10 | 2463.7 | 0.38 | -0.41 | 0.000 | 0.00 | 0.00 |
| 10 to 9 | 2502.1 | -0.41 | -1.31 | 0.012 | 0.00 | 0.00 |
| 9 to 8 | 2540.6 | -1.31 | -2.08 | 0.036 | 0.00 | 0.00 |
| 8 to 7 | 2579.0 | -2.08 | -3.53 | 0.083 | 0.00 | 0.00 |
| 7 to 6 | 2617.6 | -3.53 | -4.84 | 0.000 | 0.00 | 0.00 |
| 6 to 5 | 2656.0 | -4.84 | -6.74 | 0.177 | 0.00 | 0.00 |
| 5 to 4 | 2694.4 | -6.74 | -8.43 | 0.031 | 0.00 | 0.00 |
| 4 to 3 | 2733.0 | -8.43 | -11.18 | 0.087 | 0.00 | 0.04 |
| 3 to 2 | 2771.4 | -11.18 | -14.70 | 0.002 | 0.00 | 0.00 |
| 2 to 1 | 2809.9 | -14.70 | -21.10 | 0.098 | 0.00 | 0.00 |

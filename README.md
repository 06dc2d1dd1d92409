# KENSA

KENSA is a digitally stepped, two-range differential power-amplifier driver on IHP SG13G2 for an 824 to 849 MHz FSK transmitter. A 0.5 Vpp differential carrier at 836.5 MHz is amplified, squared and fanned out to six binary-weighted switched segments of a common-source sg13_hv output array on each side. A 6-bit code enables the segments and a range bit moves every enabled unit between a class-AB and a reduced bias point, so a radio can budget its transmit power for every link mode. At full code it is built to deliver 12 dBm into a 100 ohm differential load through an off-core balun and L-match.

```
            coil_p/n (off-core, Q 10)                            vbias          out_p/n
                 |                                                 |               |
 rf_in_p/n --> preamp --> buffer_chain --> segment_driver x6 --> output_array --> balun + L-match --> 100 ohm
 (100 ohm)                                  per side, bit k        63 units    |     (off-core, centre
                                                                   per side   drain_tank     tap at vpa)
 code[5:0], bias_en[5:0], range_hi, active ----> segment drivers and mirror_bias
 ibias --------------------------------------------------------> mirror_bias --> vbias
```

## Results

Figures from the sign-off run of commit 1f48cc9 (`.ci/run` in a clean clone, 2026-12-23), all from the schematic netlists, since no layout is drawn yet. Each cell is the worst value at that corner over the row's conditions and samples. The table is printed by `scripts/results_table.py` from that run's `spec/values.csv`, and the whole run's table is kept in `runs/signoff-1f48cc9.md`. The corners are typical (tt, 1.2 V, vpa 1.5 V, 27 C), slow_hot (ss, 1.08 V, vpa 1.4 V, 85 C), slow_cold (ss, 1.08 V, vpa 1.4 V, -40 C) and fast_cold (ff, 1.32 V, vpa 1.6 V, -40 C). Rows below the specification's own (preamp_swing to vbias_buffer_margin) are the project's.

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| main_typical | >= 12 | dBm | 13.13 |  |  |  |
| pout | >= 12 | dBm | 13.13 | 12.05 | 12.43 | 13.72 |
| pout_stretch | >= 14 (stretch) | dBm | 13.13 |  |  |  |
| drain_efficiency | >= 25 | % | 35.16 | 33.03 | 36.29 | 33.46 |
| dc_power_total | <= 150 | mW | 72.31 |  |  |  |
| third_harmonic (range_hi=0) | <= -25 | dBc | -33.71 | -37.87 | -39.32 | -30.29 |
| third_harmonic (range_hi=1) | <= -25 | dBc | -31.59 | -34.53 | -35.66 | -29.56 |
| drain_peak (range_hi=0) | <= 3.3 | V | 2.558 | 2.161 | 2.241 | 3.009 |
| drain_peak (range_hi=1) | <= 3.3 | V | 2.808 | 2.387 | 2.501 | 3.21 |
| span | >= 40 | dB | 41.21 | 40.73 | 41.24 | 41.48 |
| span_stretch | >= 50 (stretch) | dB | 41.21 |  |  |  |
| backoff_dc_ratio | <= 0.5 |  | 0.9739 | 0.9584 | 0.9661 | 0.9755 |
| stability_k | >= 1 |  | 1.959 | 1.548 | 1.704 | 1.702 |
| stability_delta | <= 1 |  | 0.7988 | 0.8218 | 0.8133 | 0.7679 |
| monotonic_step (range_hi=0) | >= 0 | dB | 0.3137 |  |  |  |
| monotonic_step (range_hi=1) | >= 0 | dB | 0.2732 |  |  |  |
| preamp_swing | >= 0.8 | V | 1.154 | 1.032 | 1.024 | 1.192 |
| preamp_gain | >= 12 | dB | 13.71 | 12.72 | 12.66 | 13.97 |
| frontend_start | <= 38 | ns | 22.71 | 27.5 | 32.28 | 19.13 |
| vbias_settle | <= 25 | ns | 17.29 | 18.6 | 18.87 | 18.11 |
| vbias_dip | <= 50 | mV | 30.19 | 44.35 | 29.47 | 17.23 |
| vbias_buffer_margin | >= 45 | deg | 74.07 | 85.23 | 82.39 | 67.95 |

Every binding row that is built is met except backoff_dc_ratio, which stands in `signoff/pending` with its figure. The stretch rows (14 dBm and a 50 dB span at typical) are missed. pout at slow_hot is met by 0.05 dB only. The drain_peak figures are the highest drain voltage over the whole transient, start-up included, re-measured with the present `kensa.full` from the records of the same run (that run's own table took the settled window only, 2.84 V at fast_cold). The highest, 3.21 V at fast_cold, comes 2.8 ns after the carrier starts from the bench's carrier-less operating point, and leaves 0.09 V of margin. The specification holds pout, drain_efficiency, stability_k and stability_delta on the extracted output array; they are met here on the schematic only, because the drawn array is not built yet. One whole-circuit transient (the full bench at typical, 42 ns) takes 27.3 s of CPU on one thread, and the whole CI run took 907 s of wall time on 8 cores.

## Commands

Two commands set up and check a fresh machine from the project's root:

| Command | What it does |
|---|---|
| `make full` | Installs the Python packages, builds the netlists and runs the main job, the whole circuit at code 63 in the high range at the typical corner (`CORNER=slow_hot` and so on for another corner). |
| `make test` | Installs the Python packages, builds the netlists and runs the measurement tests with pytest. |

`.ci/run` installs the Python packages in `requirements.txt`, builds the netlists, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the open items.

## Sign-off

The project needs the `signoff` command of this machine, which judges the benches against the specification's locked limits in `signoff/kensa.limits.toml` (`signoff run signoff/kensa.toml`). Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing items, and each of them stands in `signoff/pending` with its reason and the figure reached. Parts that are not built yet (the real-number model, the ramp sequencer and its flow, the drawn output array) are listed there too.

The tools used are ngspice 45 with the kit's OSDI models, xschem for the leaf schematics, and Python with numpy and scikit-rf for the measurements.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols: preamp, buffer_chain, segment_driver, output_array, drain_tank, mirror_bias |
| `spice/kensa.spice` | Hand-written top level |
| `benches/` | ngspice decks and the off-core networks (`network.spice`) |
| `python/` | Measurement code and its tests |
| `scripts/` | Netlisting and a corner runner for block benches |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `tests/` | Test cases (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design review and design notes |
| `runs/` | Recorded runs |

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

RESULTS_TABLE

## Commands

Two commands set up and check a fresh machine from the project's root:

| Command | What it does |
|---|---|
| `make full` | Builds the netlists and runs the main job, the whole circuit at code 63 in the high range at the typical corner (`CORNER=slow_hot` and so on for another corner). |
| `make test` | Builds the netlists and runs the measurement tests with pytest. |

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

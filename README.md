# KENSA

KENSA is a digitally stepped, two-range differential power-amplifier driver on IHP SG13G2 for an 824 to 849 MHz FSK transmitter. A 0.5 Vpp differential carrier at 836.5 MHz is amplified, squared and fanned out to six binary-weighted switched segments of a common-source sg13_hv output array on each side. A 6-bit code enables the segments and a range bit moves every enabled unit between a class-AB and a reduced bias point, so a radio can budget its transmit power for every link mode. At full code it delivers 12 dBm or more into a 100 ohm differential load through an off-core balun and L-match at every corner, with more than 40 dB of power control. A ramp sequencer in sg13g2_stdcell steps the code up and down around each burst, and a real-number SystemVerilog model, calibrated at each corner from block runs, gives the power and current of every setting. The datasheet (`doc/datasheet.rst`) is the user guide.

```
            coil_p/n (off-core, Q 10)                             vbias            out_p/n
                 |                                                  |                 |
 rf_in_p/n --> preamp --> buffer_chain --> segment_driver x6 --> output_array ----> balun + L-match --> 100 ohm
 (100 ohm)                                  per side, bit k      63 units per side  |  (off-core, centre
                                                 ^               and gate holds  drain_tank  tap at vpa)
 clk, rst_n, tx_en, target, range_in,            |
 prescale --> ramp_sequencer --> code[5:0], bias_en[5:0], range_hi, active
 ibias ---------------------------------------------------------> mirror_bias --> vbias
```

The output array is drawn (`layout/output_array.tcl`), and every bench that places it simulates its extraction. The other analog blocks are simulated as schematics, the sequencer as RTL in Icarus and as a routed block in OpenROAD, and the model in Icarus.

![Drawn output array](layout/output_array.png)

## Results

Figures from the sign-off run of commit 1e33b85 (`.ci/run` in a clean clone with an empty HOME, 2026-12-23). Each cell is the worst value at that corner over the row's conditions and samples. The View column says what was simulated. Rows whose bench places the output array (full, span, backoff, stability, stability_cm, step, mirror_bias, start) simulate the drawn array from its extraction, with each group of parallel fingers joined as m copies of one drawn finger (`python/kensa/merge.py`, within 0.1% a unit of Magic's unmerged netlist, `runs/merge/`), and every other block as its schematic. The rows with mismatch samples that place the array (monotonic_step and second_harmonic) therefore give each joined group one mismatch draw, which the kit scales to the group's whole area. The model's rows come from the model calibrated at that corner on block runs and compared with whole-circuit runs, all with the extracted array. The sequencer's rows come from its RTL in Icarus and its routed layout. signoff's own table calls the transistor rows "met on the schematic", because some blocks are still schematics. The table is printed by `scripts/results_table.py` from that run's `spec/values.csv`, and the run's whole table is kept in `runs/signoff-1e33b85.md`. The corners are typical (tt, 1.2 V, vpa 1.5 V, 27 C), slow_hot (ss, 1.08 V, vpa 1.4 V, 85 C), slow_cold (ss, 1.08 V, vpa 1.4 V, -40 C) and fast_cold (ff, 1.32 V, vpa 1.6 V, -40 C). Rows after array_area are the project's own.

| Row | Limit | Unit | View | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|
| main_typical | >= 12 | dBm | extracted array | 14.49 |  |  |  |
| pout | >= 12 | dBm | extracted array | 14.49 | 13.71 | 14.2 | 14.49 |
| pout_stretch | >= 14 (stretch) | dBm | extracted array | 14.49 |  |  |  |
| drain_efficiency | >= 25 | % | extracted array | 37.16 | 36.66 | 41.06 | 33.41 |
| dc_power_total | <= 150 | mW | extracted array | 96.33 |  |  |  |
| third_harmonic (range_hi=0) | <= -25 | dBc | extracted array | -36.58 | -43.12 | -45.39 | -32.35 |
| third_harmonic (range_hi=1) | <= -25 | dBc | extracted array | -32.23 | -34.8 | -35.24 | -30.99 |
| drain_peak (range_hi=0) | <= 3.3 | V | extracted array | 1.794 | 1.7 | 1.677 | 1.904 |
| drain_peak (range_hi=1) | <= 3.3 | V | extracted array | 2.716 | 2.471 | 2.537 | 2.86 |
| span | >= 40 | dB | extracted array | 48.57 | 47.33 | 48.62 | 48.84 |
| span_stretch | >= 50 (stretch) | dB | extracted array | 48.57 |  |  |  |
| backoff_dc_ratio | <= 0.5 |  | extracted array | 0.9446 | 0.9049 | 0.9233 | 0.9651 |
| stability_k | >= 1 |  | extracted array | 1.955 | 1.536 | 1.7 | 1.7 |
| stability_delta | <= 1 |  | extracted array | 0.822 | 0.8266 | 0.8178 | 0.8601 |
| monotonic_step (range_hi=0) | >= 0 | dB | extracted array | 0.006889 |  |  |  |
| monotonic_step (range_hi=1) | >= 0 | dB | extracted array | 0.1332 |  |  |  |
| model_monotonic | <= 0 |  | model, and extracted-array runs | 0 | 0 | 0 | 0 |
| model_overlap | >= 0 | dB | model, and extracted-array runs | 22.19 | 23.23 | 22.3 | 22.7 |
| model_agreement | <= 1.0 | dB | model, and extracted-array runs | 0.0991 | 0.2493 | 0.2687 | 0.1092 |
| sequencer_bench | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_reset | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_routed | <= 0 |  | routed layout | 0 |  |  |  |
| sequencer_setup | >= 0 | ns | routed layout | 20.15 |  |  |  |
| sequencer_hold | >= 0 | ns | routed layout | 0.1152 |  |  |  |
| array_area | reported (stretch) | um2 | layout | 2.789e+04 |  |  |  |
| preamp_swing | >= 0.8 | V | schematic | 1.153 | 1.032 | 1.025 | 1.192 |
| preamp_gain | >= 12 | dB | schematic | 13.75 | 12.76 | 12.69 | 14.02 |
| frontend_start | <= 38 | ns | schematic | 23.91 | 27.5 | 32.28 | 19.13 |
| vbias_settle | <= 25 | ns | extracted array | 13.3 | 18.4 | 20.75 | 11.71 |
| vbias_buffer_margin | >= 45 | deg | extracted array | 49.46 | 52.62 | 47.8 | 45.65 |
| park_start_error | >= -20 <= 20 | mV | schematic | 10.83 | 7.729 | -2.561 | -1.137 |
| vbias_offset | <= 20 | mV | schematic | 8.29 |  |  |  |
| vbias_offset_corners | <= 20 | mV | schematic | 4.757 | 8.333 | 1.181 | 4.511 |
| stability_cm_k | >= 1 |  | extracted array | 25.76 | 23.6 | 20.92 | 35.42 |
| stability_cm_delta | <= 1 |  | extracted array | 0.7882 | 0.7454 | 0.761 | 0.8253 |
| stability_cm_preamp | <= 1 |  | extracted array | 0.9427 | 0.9352 | 0.9377 | 0.953 |
| idle_current | <= 10 | uA | schematic | 0.1038 | 0.1228 | 0.003692 | 0.158 |
| carrier_duty | >= 45 <= 55 | % | schematic | 49.21 |  |  |  |
| second_harmonic | <= -25 | dBc | extracted array | -44.85 |  |  |  |
| segment_gain_spread | <= 1.15 |  | extracted array | 1.053 | 1.051 | 1.069 | 1.068 |
| model_monotonic_typical | <= 0 |  | model, and extracted-array runs | 0 |  |  |  |
| start_overshoot | <= 0.5 | dB | extracted array | 0.4679 | 0.3236 | 0.01401 | 0.2627 |
| start_dip | <= 0.5 | dB | extracted array | 0.7476 | 0.5813 | 2.767 | 0.5955 |
| lv_peak | <= 1.5 | V | extracted array | 1.236 | 1.353 | 1.267 | 1.084 |
| vbias_dip | <= 50 | mV | extracted array | 26.74 | 46.38 | 27.84 | 19.34 |
| drain_peak_kit | <= 3.0 | V | extracted array | 2.716 | 2.471 | 2.537 | 2.86 |

Every binding row is met at every locked corner except backoff_dc_ratio, which stands in `signoff/pending` with its figure after three recorded attempts (`runs/backoff/`). pout, drain_efficiency, stability_k and stability_delta are met on the extracted array, the least delivered power being 13.71 dBm at slow_hot. The model is monotonic at every corner and agrees with the whole circuit within 0.27 dB, its low-range gains solved with a condition number of 1.17 to 1.18. The sequencer routes with no violation and 20.15 ns of setup and 0.115 ns of hold slack at the slow and fast corners with a 5% derate. The stretch row of 14 dBm at typical is met (14.49 dBm), and the stretch span of 50 dB at typical is missed (48.57 dB). The drawn array takes 27,893 um2 and passes DRC, LVS and the array_step row (`signoff/output_array.toml`, SIGNOFF PASS in the same run). At the crossings of `signoff/crossings.toml` SIGNOFF PASS in the same run. Every planted fault was caught in that run (4 of 4 in `signoff/kensa.toml`, 1 of 1 in `signoff/output_array.toml`). The project row start_dip is not met (2.77 dB at slow_cold in the low range, and 0.58 dB at slow_cold in the high range) and stands in `signoff/pending`. Margins to watch: the low range's 31 to 32 step rises only 0.007 dB in its worst mismatch sample at typical, the start overshoot is 0.47 dB at typical in the low range against 0.5 dB, vbias moves 46.4 mV at slow_hot against 50 mV, and the vbias buffer's phase margin is 45.65 degrees at fast_cold against 45. The preamplifier's common-mode Rollett K is 0.42 to 0.44, below 1, so the row stability_cm_preamp holds its common-mode input reflection with the coil pins open (0.94 to 0.95) instead. The layout was not checked for antenna rules or metal current density. The ramp records in `runs/ramp/` are from earlier revisions and were not made again.

### CI's cost

The same run took 1435 s of wall time and 131.1 minutes of CPU (user and system, as `times` prints it) on 8 cores, within the 150 CPU-minutes that keep a two-core machine inside CI's 120 minutes. The ledger below is printed by `scripts/cpu_ledger.py`, which CI runs after the sign-off, from that run's folders. Each line adds the time from a simulation's start to the last file that it wrote, which is its CPU time on one thread; the model's line holds its block and whole-circuit runs, which it makes one at a time, and a fault's line the runs of the row that it reruns. The simulations add up to 130.4 minutes, and installing, netlisting, the tests, the layout, its extraction, DRC and LVS make the rest.

| Configuration | Bench or fault | Runs | CPU minutes | Share |
|---|---|---|---|---|
| kensa | step | 20 | 25.6 | 20% |
| kensa | model | 4 | 23.2 | 18% |
| kensa | start | 8 | 21.9 | 17% |
| kensa | full | 18 | 11.6 | 9% |
| kensa | backoff | 4 | 10.9 | 8% |
| kensa | fault segment3_driver_weight4 | 1 | 5.8 | 4% |
| crossings | full | 6 | 5.4 | 4% |
| kensa | span | 4 | 4.4 | 3% |
| kensa | mirror_bias | 4 | 3.5 | 3% |
| kensa | frontend | 14 | 3.0 | 2% |
| kensa | bias_offset | 14 | 2.3 | 2% |
| kensa | segment_driver | 4 | 1.9 | 1% |
| kensa | sequencer_flow | 1 | 1.8 | 1% |
| kensa | fault park_switch_swapped | 4 | 1.7 | 1% |
| kensa | frontend_startup | 4 | 1.6 | 1% |
| kensa | idle | 16 | 1.5 | 1% |
| kensa | stability_cm | 32 | 1.3 | 1% |
| kensa | stability | 32 | 1.3 | 1% |
| kensa | fault segment5_same_phase | 1 | 0.9 | 1% |
| output_array | array | 10 | 0.5 | 0% |
| output_array | fault switches_on_side_p | 1 | 0.1 | 0% |
| kensa | sequencer | 1 | 0.0 | 0% |
| kensa | fault bias_en_present_only | 1 | 0.0 | 0% |
| kensa | sequencer_reset | 1 | 0.0 | 0% |
| all | simulations | 205 | 130.4 | 100% |
| all | CI as `times` gives it | | 131.1 | |

One whole-circuit transient (the full bench at code 63, 150 ns from active rising, extracted array) takes 50 to 53 s of CPU on one thread at typical. Against the 294 CPU-minutes of the previous revision's clean-clone run, the stability benches measure one four-port at a time (an eight-port sp analysis took 13 times as long), the model runs ten output-stage calibration runs at the default tolerance and its planted fault reruns it at typical alone, the span, step and backoff benches, the model's whole-circuit runs and the second harmonic's samples start settled, the backoff search brackets 0 dBm in 4 to 5 runs a corner, and the mirror-bias bench ends where its settle window ends. No row, corner, sample count, compared code or planted fault was dropped.

## Commands

Two commands set up and check a fresh machine from the project's root:

| Command | What it does |
|---|---|
| `make full` | Installs the Python packages, builds the netlists, draws and extracts the output array, and runs the main job, the whole circuit at code 63 in the high range at the typical corner (`CORNER=slow_hot` and so on for another corner). |
| `make test` | Installs the Python packages, builds the netlists and runs the measurement tests with pytest. |

`.ci/run` installs the Python packages in `requirements.txt`, checks that the tools below are on the machine, builds the netlists, runs `make test`, draws and extracts the output array, runs `signoff run` on every configuration in `signoff/` and prints the open items. These make targets record what is too long for CI:

| Target | Record |
|---|---|
| `make ramp` | The whole circuit through one keyed burst with the sequencer acting (`RAMP_TARGET`, `RAMP_CORNER`, `RAMP_RECORD`), in `runs/ramp/` |
| `make layout-plot` | `layout/output_array.png` from the built GDS |

`tb/run` runs the sequencer's testbench and reset test, `flow/run` takes the sequencer through the OpenROAD flow, and `scripts/plot_datasheet.py`, `scripts/results_table.py` and `scripts/model_table.py` make the datasheet's plots and tables from a sign-off run's records.

## Sign-off

The project needs the `signoff` command of this machine, which judges the benches against the specification's locked limits. `signoff/kensa.toml` holds the whole circuit, the model, the sequencer's benches and its flow at the locked corners, `signoff/output_array.toml` the drawn array alone (DRC, LVS, extraction and the array_step row), and `signoff/crossings.toml` the crossings of transistor, passive, supply and temperature ends that the locked corners leave out. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing items, each of which stands in `signoff/pending` with its reason and the figure reached. Every part of the specification is built. The open items are the row backoff_dc_ratio, out of reach on this output stage after three recorded attempts, and the project's row start_dip, with six recorded attempts in `runs/start/`.

Each planted fault is a patch that `signoff` applies to a copy of the tree, and the row that it names must go from pass to fail:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/segment5_same_phase.patch` | Segment 5 of side n fed from side p's carrier | main_typical |
| `tests/faults/segment3_driver_weight4.patch` | Segment 3's drivers at weight 4, copied from segment 2 | model_monotonic_typical |
| `tests/faults/bias_en_present_only.patch` | The sequencer's bias_en from the present code only | sequencer_bench |
| `tests/faults/park_switch_swapped.patch` | The park switch's gates wired to en and en_b the wrong way round | park_start_error |
| `tests/faults/switches_on_side_p.patch` | Every gate-to-ground switch run to side p's gate bus | LVS of `signoff/output_array.toml` |

The tools used are ngspice 45 with the kit's OSDI models, xschem for the leaf schematics, Magic for the layout and its extraction, KLayout for DRC and Netgen for LVS (both run by `signoff`), Icarus Verilog for the model, the sequencer's benches and its stimulus, the kit's stock OpenROAD flow (Yosys with slang, OpenROAD) for the sequencer, and Python with numpy and scikit-rf for the measurements.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols: preamp, buffer_chain, segment_enable, segment_driver, park_reference, output_array, drain_tank, mirror_bias |
| `spice/` | Hand-written levels above the leaves: `output_stage.spice` (segment drivers, array and tank) and `kensa.spice`, the top level |
| `layout/` | `output_array.tcl`, the Magic script that draws the array, its plot script and PNG |
| `model/` | `kensa_model.sv`, the real-number model, and its sweep over every setting |
| `rtl/` | `ramp_sequencer.sv` |
| `tb/` | The sequencer's testbench, reset test, ramp stimulus and their runner |
| `flow/` | The sequencer's OpenROAD configuration, constraints and script |
| `benches/` | ngspice decks, the shared control pins (`controls.spice`) and the off-core networks (`network.spice`) |
| `python/` | Measurement code, the model's calibration, the extraction merge and their tests |
| `scripts/` | Netlisting, the ramp's control pins, the results and model tables, the datasheet plots, the array's gate wiring per unit (`gate_wiring.py`), the CI's CPU ledger (`cpu_ledger.py`) and the comparison of merged and unmerged extractions (`merge_compare.py`) |
| `signoff/` | Sign-off configurations, the locked limits, the crossings' own limits and the open items |
| `tests/` | Test cases (`cases/`) and planted faults (`faults/`) |
| `doc/` | Datasheet, design review, design notes and plots |
| `runs/` | Recorded runs: sign-off tables, the ramp runs, the load-line trials, the crossings, the 0 dBm row's window and attempts (`backoff/`), the segment-start attempts (`start/`) and the merged extraction against the unmerged one (`merge/`) |

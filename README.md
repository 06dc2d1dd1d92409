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

Figures from the sign-off run of commit 7c4b259 (`.ci/run` in a clean clone with an empty HOME, 2026-12-24). Each cell is the worst value at that corner over the row's conditions and samples. The View column says what was simulated. Rows whose bench places the output array (full, span, backoff, stability, stability_cm, step, mirror_bias, start, quiet, idle) simulate the drawn array from its extraction, with each group of parallel fingers joined as m copies of one drawn finger (`python/kensa/merge.py`, within 0.1% a unit of Magic's unmerged netlist, `runs/merge/`), and every other block as its schematic. The rows with mismatch samples that place the array (monotonic_step and second_harmonic) therefore give each joined group one mismatch draw, which the kit scales to the group's whole area. The model's rows come from the model calibrated at that corner on block runs and compared with whole-circuit runs, all with the extracted array. The sequencer's rows come from its RTL in Icarus and its routed layout. signoff's own table calls the transistor rows "met on the schematic", because some blocks are still schematics. The table is printed by `scripts/results_table.py` from that run's `spec/values.csv`, and the run's whole table is kept in `runs/signoff-7c4b259.md`. The corners are typical (tt, 1.2 V, vpa 1.5 V, 27 C), slow_hot (ss, 1.08 V, vpa 1.4 V, 85 C), slow_cold (ss, 1.08 V, vpa 1.4 V, -40 C) and fast_cold (ff, 1.32 V, vpa 1.6 V, -40 C). Rows after array_area are the project's own.

| Row | Limit | Unit | View | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|
| main_typical | >= 12 | dBm | extracted array | 14.48 |  |  |  |
| pout | >= 12 | dBm | extracted array | 14.48 | 13.64 | 14.14 | 14.51 |
| pout_stretch | >= 14 (stretch) | dBm | extracted array | 14.48 |  |  |  |
| drain_efficiency | >= 25 | % | extracted array | 37.13 | 36.54 | 40.9 | 33.48 |
| dc_power_total | <= 150 | mW | extracted array | 96.44 |  |  |  |
| third_harmonic (range_hi=0) | <= -25 | dBc | extracted array | -36.58 | -43.12 | -45.35 | -32.32 |
| third_harmonic (range_hi=1) | <= -25 | dBc | extracted array | -32.27 | -34.99 | -35.48 | -30.97 |
| drain_peak (range_hi=0) | <= 3.3 | V | extracted array | 1.794 | 1.701 | 1.68 | 1.903 |
| drain_peak (range_hi=1) | <= 3.3 | V | extracted array | 2.714 | 2.462 | 2.527 | 2.863 |
| span | >= 40 | dB | extracted array | 48.54 | 47.22 | 48.47 | 48.88 |
| span_stretch | >= 50 (stretch) | dB | extracted array | 48.54 |  |  |  |
| backoff_dc_ratio | <= 0.5 |  | extracted array | 0.9451 | 0.9071 | 0.9244 | 0.9652 |
| stability_k | >= 1 |  | extracted array | 1.95 | 1.534 | 1.701 | 1.688 |
| stability_delta | <= 1 |  | extracted array | 0.822 | 0.828 | 0.8203 | 0.8601 |
| monotonic_step (range_hi=0) | >= 0 | dB | extracted array | 0.09656 |  |  |  |
| monotonic_step (range_hi=1) | >= 0 | dB | extracted array | 0.1705 |  |  |  |
| model_monotonic | <= 0 |  | model, and extracted-array runs | 0 | 0 | 0 | 0 |
| model_overlap | >= 0 | dB | model, and extracted-array runs | 22.24 | 23.41 | 22.52 | 22.65 |
| model_agreement | <= 1.0 | dB | model, and extracted-array runs | 0.09855 | 0.2494 | 0.2767 | 0.1118 |
| sequencer_bench | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_reset | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_routed | <= 0 |  | routed layout | 0 |  |  |  |
| sequencer_setup | >= 0 | ns | routed layout | 20.15 |  |  |  |
| sequencer_hold | >= 0 | ns | routed layout | 0.1152 |  |  |  |
| array_area | reported (stretch) | um2 | layout | 2.789e+04 |  |  |  |
| preamp_swing | >= 0.8 | V | schematic | 1.153 | 1.032 | 1.025 | 1.192 |
| preamp_gain | >= 12 | dB | schematic | 13.75 | 12.76 | 12.69 | 14.02 |
| frontend_start | <= 38 | ns | schematic | 23.91 | 27.5 | 32.28 | 19.13 |
| vbias_settle | <= 25 | ns | extracted array | 14.85 | 19.6 | 19.48 | 11.11 |
| vbias_buffer_margin | >= 45 | deg | extracted array | 49.43 | 52.38 | 47.62 | 45.56 |
| park_start_error | >= -20 <= 20 | mV | schematic | 10.83 | 7.729 | -2.561 | -1.137 |
| vbias_offset | <= 20 | mV | schematic | 8.198 |  |  |  |
| vbias_offset_corners | <= 20 | mV | schematic | 4.676 | 6.4 | 1.591 | 4.555 |
| stability_cm_k | >= 1 |  | extracted array | 25.82 | 23.69 | 20.95 | 35.36 |
| stability_cm_delta | <= 1 |  | extracted array | 0.7882 | 0.7454 | 0.761 | 0.8253 |
| stability_cm_preamp | <= 1 |  | extracted array | 0.943 | 0.9347 | 0.9368 | 0.9538 |
| idle_current | <= 10 | uA | extracted array | 0.1074 | 0.1335 | 0.003718 | 0.1589 |
| carrier_duty | >= 45 <= 55 | % | schematic | 49.21 |  |  |  |
| second_harmonic | <= -25 | dBc | extracted array | -43.85 |  |  |  |
| segment_gain_spread | <= 1.15 |  | extracted array | 1.053 | 1.051 | 1.069 | 1.068 |
| model_monotonic_typical | <= 0 |  | model, and extracted-array runs | 0 |  |  |  |
| start_overshoot | <= 0.5 | dB | extracted array | 0.4679 | 0.3218 | 0.01373 | 0.2637 |
| start_dip | <= 0.5 | dB | extracted array | 0.7473 | 0.5773 | 2.712 | 0.596 |
| lv_peak | <= 1.5 | V | extracted array | 1.234 | 1.348 | 1.263 | 1.085 |
| vbias_dip | <= 50 | mV | extracted array | 27.01 | 45.96 | 28.58 | 19.23 |
| drain_peak_kit | <= 3.0 | V | extracted array | 2.714 | 2.462 | 2.527 | 2.863 |
| quiet_no_carrier | <= 10 | mV | extracted array | 0.01666 | 0.02543 | 0.03967 | 0.0003915 |

Every binding row is met at every locked corner except backoff_dc_ratio, which stands in `signoff/pending` with its figure after three recorded attempts (`runs/backoff/`). pout, drain_efficiency, stability_k and stability_delta are met on the extracted array, the least delivered power being 13.64 dBm at slow_hot. The model is monotonic at every corner and agrees with the whole circuit within 0.28 dB, its low-range gains solved with a condition number of 1.17 to 1.18. The sequencer routes with no violation and 20.15 ns of setup and 0.115 ns of hold slack at the slow and fast corners with a 5% derate. The stretch row of 14 dBm at typical is met (14.48 dBm), and the stretch span of 50 dB at typical is missed (48.54 dB). The drawn array takes 27,893 um2 and passes DRC, LVS and the array_step row (`signoff/output_array.toml`, SIGNOFF PASS in the same run). At the crossings of `signoff/crossings.toml` SIGNOFF PASS in the same run. Every planted fault was caught in that run (4 of 4 in `signoff/kensa.toml`, 1 of 1 in `signoff/output_array.toml`). The project row start_dip is not met (2.71 dB at slow_cold in the low range, and 0.58 dB at slow_cold in the high range) and stands in `signoff/pending`. With active high and no carrier the whole circuit stays quiet after a common-mode kick (row quiet_no_carrier, at most 0.04 mV of buffer-output swing against 10 mV, codes 0 and 63 in both ranges). Margins to watch: the start overshoot is 0.47 dB at typical in the low range against 0.5 dB, vbias moves 46.0 mV at slow_hot against 50 mV, and the vbias buffer's phase margin is 45.56 degrees at fast_cold against 45. The preamplifier's common-mode Rollett K is 0.42 to 0.44, below 1, so the row stability_cm_preamp holds its common-mode input reflection with the coil pins open (0.93 to 0.95) instead. The layout was not checked for antenna rules or metal current density. The ramp records in `runs/ramp/` are from earlier revisions and were not made again.

### CI's cost

The same run took 2986 s of wall time and 285.1 minutes of CPU (283 m 18 s user and 1 m 49 s system, as `times` prints it) on 8 cores. That is over the 150 CPU-minutes that keep a two-core machine inside CI's 120 minutes, and it stands in `signoff/pending`. The machine of this run was slower a thread than the one of the previous sign-off run: the full bench at code 63 in the high range at typical (that run's deck, extracted array, other blocks as schematics, run alone outside CI) took 78.6 s of CPU with the new mirror bias and 90.0 s with the previous one, against 50 to 53 s before, and the front-end benches, whose circuit did not change, took 5.5 CPU-minutes against 3.0. The ledger below is printed by `scripts/cpu_ledger.py`, which CI runs after the sign-off, from that run's folders. Each line adds the time from a simulation's start to the last file that it wrote, which is its CPU time on one thread; the model's line holds its block and whole-circuit runs, which it makes one at a time, and a fault's line the runs of the row that it reruns. The simulations add up to 285.5 minutes by that measure, within 0.5 minutes of the CPU time that `times` gives for the whole of CI; installing, netlisting, the tests, the layout, its extraction, DRC and LVS make the rest.

| Configuration | Bench or fault | Runs | CPU minutes | Share |
|---|---|---|---|---|
| kensa | model | 4 | 54.9 | 19% |
| kensa | start | 8 | 52.3 | 18% |
| kensa | step | 20 | 49.6 | 17% |
| kensa | full | 18 | 26.8 | 9% |
| kensa | backoff | 4 | 21.5 | 8% |
| kensa | fault segment3_driver_weight4 | 1 | 10.8 | 4% |
| kensa | mirror_bias | 4 | 9.7 | 3% |
| crossings | full | 6 | 9.1 | 3% |
| kensa | span | 4 | 8.8 | 3% |
| kensa | bias_offset | 14 | 5.5 | 2% |
| kensa | frontend | 14 | 5.5 | 2% |
| kensa | segment_driver | 4 | 4.8 | 2% |
| kensa | quiet | 16 | 4.5 | 2% |
| kensa | sequencer_flow | 1 | 4.3 | 2% |
| kensa | frontend_startup | 4 | 3.3 | 1% |
| kensa | idle | 16 | 3.2 | 1% |
| kensa | fault park_switch_swapped | 4 | 3.1 | 1% |
| kensa | stability_cm | 32 | 2.7 | 1% |
| kensa | stability | 32 | 2.0 | 1% |
| kensa | fault segment5_same_phase | 1 | 1.8 | 1% |
| output_array | array | 10 | 1.0 | 0% |
| output_array | fault switches_on_side_p | 1 | 0.1 | 0% |
| kensa | sequencer | 1 | 0.1 | 0% |
| kensa | fault bias_en_present_only | 1 | 0.1 | 0% |
| kensa | sequencer_reset | 1 | 0.0 | 0% |
| all | simulations | 221 | 285.5 | 100% |
| all | CI as `times` gives it | | 285.1 | |

One whole-circuit transient (the full bench at code 63, 150 ns from active rising, extracted array) took 50 to 53 s of CPU on one thread at typical on the machine of the sign-off run of commit 1e33b85, and 78.6 s on the machine of this run (run alone outside CI, as above). The stability benches measure one four-port at a time (an eight-port sp analysis took 13 times as long), the model runs ten output-stage calibration runs at the default tolerance and its planted fault reruns it at typical alone, the span, step and backoff benches, the model's whole-circuit runs and the second harmonic's samples start settled, the backoff search brackets 0 dBm in 4 to 5 runs a corner, and the mirror-bias bench ends where its settle window ends. The quiet bench adds 16 runs (4.5 CPU-minutes here).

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

The project needs the `signoff` command of this machine, which judges the benches against the specification's locked limits. `signoff/kensa.toml` holds the whole circuit, the model, the sequencer's benches and its flow at the locked corners, `signoff/output_array.toml` the drawn array alone (DRC, LVS, extraction and the array_step row), and `signoff/crossings.toml` the crossings of transistor, passive, supply and temperature ends that the locked corners leave out. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing items, each of which stands in `signoff/pending` with its reason and the figure reached. Every part of the specification is built. The open items are the row backoff_dc_ratio, out of reach on this output stage after three recorded attempts, the project's row start_dip, with six recorded attempts in `runs/start/`, and CI's CPU time, over its 150 minutes on the machine of the last sign-off run.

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

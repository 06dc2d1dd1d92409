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

The table below is from the sign-off run of commit d7a5aed, before the parked drivers, the shared enables, the replica pair, the redrawn gate path and the 32-finger merge. This revision has no complete sign-off run yet. Its last clean-clone run before the final commits (commit e2c479c, `.ci/run` with an empty HOME) took 2002 s of wall time and 13,244 s of CPU (about 221 minutes, over the 200-minute budget) in the first of its two runs, with a ramp record running beside it. In those runs the new rows start_overshoot (0.07 to 0.42 dB), lv_peak (at most 1.35 V), vbias_dip (at most 47 mV), park_start_error (-11.6 to 4.7 mV), vbias_offset_corners, segment_gain_spread and drain_peak_kit were met in design runs or in the clean-clone run, start_dip was not met in the low range (up to 2.73 dB at slow_cold), vbias_settle was missed at slow_hot (25.37 ns against 25 ns), and the model's calibration at slow_cold stopped as unsettled, which the final commit addresses by a longer output-stage run. Both open rows stand in `signoff/pending`.

Figures from the sign-off run of commit d7a5aed (`.ci/run` in a clean clone with an empty HOME, 2026-12-23). Each cell is the worst value at that corner over the row's conditions and samples. The View column says what was simulated. Rows whose bench places the output array (full, span, backoff, stability, stability_cm, step, mirror_bias) simulate the drawn array from its extraction, with parallel fingers merged (`python/kensa/merge.py`), and every other block as its schematic. The model's rows come from the model calibrated at that corner on block runs and compared with whole-circuit runs, all with the extracted array. The sequencer's rows come from its RTL in Icarus and its routed layout. signoff's own table calls the transistor rows "met on the schematic", because some blocks are still schematics. The table is printed by `scripts/results_table.py` from that run's `spec/values.csv`, and the run's whole table is kept in `runs/signoff-d7a5aed.md`. The corners are typical (tt, 1.2 V, vpa 1.5 V, 27 C), slow_hot (ss, 1.08 V, vpa 1.4 V, 85 C), slow_cold (ss, 1.08 V, vpa 1.4 V, -40 C) and fast_cold (ff, 1.32 V, vpa 1.6 V, -40 C). Rows after array_area are the project's own.

| Row | Limit | Unit | View | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|
| main_typical | >= 12 | dBm | extracted array | 14.84 |  |  |  |
| pout | >= 12 | dBm | extracted array | 14.84 | 13.55 | 14.24 | 15.79 |
| pout_stretch | >= 14 (stretch) | dBm | extracted array | 14.84 |  |  |  |
| drain_efficiency | >= 25 | % | extracted array | 37.92 | 36.22 | 40.82 | 37.34 |
| dc_power_total | <= 150 | mW | extracted array | 96.13 |  |  |  |
| third_harmonic (range_hi=0) | <= -25 | dBc | extracted array | -36.09 | -41.6 | -42.94 | -32.25 |
| third_harmonic (range_hi=1) | <= -25 | dBc | extracted array | -31.17 | -34.73 | -34.62 | -28.7 |
| drain_peak (range_hi=0) | <= 3.3 | V | extracted array | 1.938 | 1.776 | 1.765 | 2.372 |
| drain_peak (range_hi=1) | <= 3.3 | V | extracted array | 2.757 | 2.442 | 2.532 | 3.072 |
| span | >= 40 | dB | extracted array | 49.51 | 48.09 | 49.6 | 50.67 |
| span_stretch | >= 50 (stretch) | dB | extracted array | 49.51 |  |  |  |
| backoff_dc_ratio | <= 0.5 |  | extracted array | 0.9589 | 0.9328 | 0.9482 | 0.9732 |
| stability_k | >= 1 |  | extracted array | 1.955 | 1.536 | 1.7 | 1.7 |
| stability_delta | <= 1 |  | extracted array | 0.8053 | 0.8266 | 0.8178 | 0.7765 |
| monotonic_step (range_hi=0) | >= 0 | dB | extracted array | 1.331 |  |  |  |
| monotonic_step (range_hi=1) | >= 0 | dB | extracted array | 0.2889 |  |  |  |
| model_monotonic | <= 0 |  | model, and extracted-array runs | 0 | 0 | 0 | 0 |
| model_overlap | >= 0 | dB | model, and extracted-array runs | 24.72 | 25.96 | 25.4 | 25.14 |
| model_agreement | <= 1.0 | dB | model, and extracted-array runs | 0.4312 | 0.437 | 0.2641 | 0.2514 |
| sequencer_bench | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_reset | <= 0 |  | RTL | 0 |  |  |  |
| sequencer_routed | <= 0 |  | routed layout | 0 |  |  |  |
| sequencer_setup | >= 0 | ns | routed layout | 20.15 |  |  |  |
| sequencer_hold | >= 0 | ns | routed layout | 0.1152 |  |  |  |
| array_area | reported (stretch) | um2 | layout | 3.741e+04 |  |  |  |
| preamp_swing | >= 0.8 | V | schematic | 1.153 | 1.032 | 1.025 | 1.192 |
| preamp_gain | >= 12 | dB | schematic | 13.75 | 12.76 | 12.69 | 14.02 |
| frontend_start | <= 38 | ns | schematic | 23.91 | 27.5 | 32.28 | 19.13 |
| vbias_settle | <= 25 | ns | extracted array | 18.24 | 21.85 | 24.22 | 18.74 |
| vbias_dip | <= 50 | mV | extracted array | 31.32 | 41.89 | 34.62 | 26.93 |
| vbias_buffer_margin | >= 45 | deg | extracted array | 51.79 | 55.12 | 50.5 | 47.91 |
| vbias_offset | <= 20 | mV | schematic | 19.09 |  |  |  |
| stability_cm_k | >= 1 |  | extracted array | 28.95 | 26.75 | 24.15 | 38.27 |
| stability_cm_delta | <= 1 |  | extracted array | 0.6964 | 0.6446 | 0.6677 | 0.7269 |
| stability_cm_preamp | <= 1 |  | extracted array | 0.9427 | 0.9352 | 0.9377 | 0.953 |
| idle_current | <= 10 | uA | schematic | 0.07469 | 0.0963 | 0.002494 | 0.1034 |
| carrier_duty | >= 45 <= 55 | % | schematic | 49.21 |  |  |  |
| second_harmonic | <= -25 | dBc | extracted array | -47.26 |  |  |  |

Every binding row is met at every locked corner except backoff_dc_ratio, which stands in `signoff/pending` with its figure after three recorded attempts (`runs/backoff/`). pout, drain_efficiency, stability_k and stability_delta are met on the extracted array, the least delivered power being 13.55 dBm at slow_hot. The model agrees with the whole circuit within 0.44 dB at every corner, and the sequencer routes with no violation and 20.15 ns of setup and 0.115 ns of hold slack at the slow and fast corners with a 5% derate. The stretch row of 14 dBm at typical is met (14.84 dBm), and the stretch span of 50 dB at typical is missed by 0.5 dB (49.51 dB). The drawn array takes 37,407 um2 (159 by 235 um) and passes DRC, LVS and the array_step row (`signoff/output_array.toml`, SIGNOFF PASS in the same run). At the crossings of `signoff/crossings.toml` delivered power is at least 13.16 dBm and the drain peak at most 3.04 V, SIGNOFF PASS in the same run. Every planted fault was caught in that run. The vbias buffer's offset (19.09 mV against 20 mV) and the vbias settling at slow_cold (24.22 ns against 25 ns) are met with little margin. The preamplifier's common-mode Rollett K is 0.42 to 0.44, below 1, so the row stability_cm_preamp holds its common-mode input reflection with the coil pins open (0.94 to 0.95) instead. The layout was not checked for antenna rules or metal current density. The recorded ramp run (`runs/ramp/`) shows no power dip above 0.32 dB, but a short overshoot of 3.3 to 5.3 dB at each step that starts a large segment, which is not fixed.

One whole-circuit transient (the full bench at typical, 140 ns from active rising) takes about 52 to 60 s of CPU on one thread with the extracted array, over the plan's 45 s, because the record waits two 26 MHz ticks before the code and 50 ns after it. The model bench adds six such runs, started settled, and twelve block runs at each corner (two mirror-bias runs and ten output-stage runs), one at a time. The whole CI run took 1481 s of wall time on 8 cores. A second clean-clone run on commit 7d87f06, which changed only documents, the layout plot script, the test-case generators (with byte-identical cases) and a make target after d7a5aed, gave the same figures in 1520 s.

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

The project needs the `signoff` command of this machine, which judges the benches against the specification's locked limits. `signoff/kensa.toml` holds the whole circuit, the model, the sequencer's benches and its flow at the locked corners, `signoff/output_array.toml` the drawn array alone (DRC, LVS, extraction and the array_step row), and `signoff/crossings.toml` the crossings of transistor, passive, supply and temperature ends that the locked corners leave out. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing items, each of which stands in `signoff/pending` with its reason and the figure reached. Every part of the specification is built, and the one open item is the row backoff_dc_ratio.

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
| `scripts/` | Netlisting, the ramp's control pins, the results and model tables, the datasheet plots and the array's gate wiring per unit (`gate_wiring.py`) |
| `signoff/` | Sign-off configurations, the locked limits, the crossings' own limits and the open items |
| `tests/` | Test cases (`cases/`) and planted faults (`faults/`) |
| `doc/` | Datasheet, design review, design notes and plots |
| `runs/` | Recorded runs: sign-off tables, the ramp runs, the load-line trials, the crossings, the 0 dBm row's window and attempts (`backoff/`) and the segment-start attempts (`start/`) |

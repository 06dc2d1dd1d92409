# Segment starts: attempts on start_overshoot, start_dip, lv_peak and vbias_dip

These are the recorded attempts at the rows of the start bench (`benches/start.sp`, `python/kensa/start.py`). Each deck runs the whole circuit in the sequencer's order: active and the carrier first, bias_en one 26 MHz tick ahead of each rising code bit and dropped with the code, through codes 15, 16, 32 and 31. The figures are taken from each bias_en leading edge on. Every run simulated the output array from its merged extraction and the other blocks as schematics, with `signoff sim signoff/kensa.toml start --corner C --samples 0 --at range_hi=R` outside CI. The limits are 0.5 dB for the overshoot and the dip, 1.5 V for the gate nodes and 50 mV for vbias.

## Attempt 1: drive held at vss (the design before this work)

A disabled driver held its drive at vss while bias_en biased its gates, so the coupling capacitor charged to vbias, and a starting segment's gate mean began about 0.39 V above vbias.

| Corner, range | Overshoot (dB) | Dip (dB) | vbias (mV) | Gate peak (V) |
|---|---|---|---|---|
| typical, high | 4.72 | 0.67 | 57.0 | 1.615 |
| typical, low | 10.37 | 0.44 | 30.1 | 1.284 |

Run on commit 77747be with the start bench added; the other corners were not run.

## Attempt 2: each driver parked from its own carrier, enables on the code pin

Each driver floated when disabled and held its drive, through a transmission gate, at the output of a quarter-size copy of its own gated inverter filtered by 7.5 kohm and one coupling-capacitor unit. The overshoot went, but every step that stopped some segments and started others left a gap of 0.2 to 0.4 ns, because the code pins' load grew with the weight through the 1 kohm logic driver, and the output network turned it into a dip of about 2 ns.

| Corner, range | Overshoot (dB) | Dip (dB) | vbias (mV) | Gate peak (V) |
|---|---|---|---|---|
| typical, high | 0.18 | 2.10 | 50.9 | 1.273 |
| typical, low | 0.10 | 2.31 | 25.9 | 0.939 |

A first tuning of the same circuit (a weak en_b pull-up and a slow hold) brought the dip to 0.79 and 0.26 dB and showed the parked segments' carrier ripple taking up to 0.78 dB from the load during the leading tick.

## Attempt 3: one enable a segment, one park reference a side, replica pair

Every code pin drives one 16u and 8u inverter, one enable block per segment drives both sides' drivers and lags a stopping segment by about 100 ps, the park reference of each side averages inverters on both carriers (so the ripple cancels), segments 0 to 4 have spread 3, and the mirror bias is the cascoded replica pair. Run on commit 1958f77.

| Corner, range | Overshoot (dB) | Dip (dB) | vbias (mV) | Gate peak (V) |
|---|---|---|---|---|
| typical, high | 0.124 | 0.278 | 26.8 | 1.227 |
| slow_hot, high | 0.423 | 0.315 | 46.7 | 1.347 |
| slow_cold, high | 0.204 | 0.486 | 27.7 | 1.265 |
| fast_cold, high | 0.073 | 0.388 | 17.2 | 1.074 |
| typical, low | 0.381 | 0.660 | 20.7 | 0.891 |
| slow_hot, low | 0.179 | 0.494 | 22.4 | 0.982 |
| slow_cold, low | 0.125 | 3.187 | 20.3 | 0.960 |
| fast_cold, low | 0.191 | 0.470 | 19.3 | 0.815 |

Every figure is met except the dip in the low range at typical and slow_cold. At slow_cold in the low range a starting segment's gate mean begins 22 to 59 mV below its running mean (gate offsets from vbias of -44 mV parked, -22 mV over the first three periods, +37 mV running, segment 5). The running gate mean sits above vbias because the bias feed's transmission gate carries part of the gate's swing and rectifies it, and near threshold in the low range 12 mV is about 0.5 dB.

## Attempts 4 to 6: the bias feed and the park switch at slow_cold

Three variants of attempt 3's driver were run at the corners where its dip was worst, each from a trial copy of the output stage outside the repository:

| Variant | Corner, range | Overshoot (dB) | Dip (dB) | vbias (mV) |
|---|---|---|---|---|
| 4: 100 fF MIM a unit from the feed node to vss | slow_cold, low | 0.045 | 1.766 | 60.6 |
| 5: feed transmission gate three times wider (4.5u and 12u a unit) | slow_cold, low | 0.080 | 1.339 | 28.8 |
| 5 | typical, low | 0.425 | 0.532 | 27.2 |
| 5 | slow_hot, high | 0.488 | 0.361 | 54.8 |
| 6: variant 5 with the park switch twice as wide (3u and 6u a unit) | slow_cold, low | 0.068 | 1.138 | 29.2 |

The feed capacitor removes the running offset (gate means 1 to 5 mV from vbias when driven, against 37 to 44 mV) but adds its own enable charge, so vbias moves 60.6 mV. The wider feed gate halves the dip at slow_cold but moves vbias 54.8 mV at slow_hot. What remains at slow_cold is the parked gate's slow approach to vbias: the park switch, with its gates at the rails and its channel at mid-supply (about 0.54 V at vdd 1.08 V), is near threshold at ss and -40 C, so the drive node follows the gate up when bias_en rises and comes back slowly, and segment 5's gate is still 37 mV below vbias one tick after bias_en (start bench, slow_cold, high range). None of these variants meets every row, so the product keeps attempt 3, and start_dip stands in `signoff/pending` with attempt 3's figures. A park switch with more overdrive at mid-supply, such as a bootstrapped gate or a pair of switches parked from both rails, is the next step.

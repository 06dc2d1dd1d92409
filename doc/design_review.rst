Design review
=============

The plan was reviewed twice before design work, by hand calculation only. The first review gave R1 to R12 and the plan was changed as their fixes say. The second review gave S1 to S4, which were then checked against the first-cut circuit with the shortest simulation that shows each one. After the first cut landed, the revised output stage's plan was reviewed by hand once more (V1 to V5), and the first cut itself was reviewed by reading every netlist and rerunning its benches with extra probes (C1 to C14). The landed design was reviewed a third time (W1 to W12), and the plan for the next step once more (Y1 to Y5). W1 to W7 and Y1 to Y3 are answered below, W8 to W12 and Y5 are not answered yet, and Y4, the CPU ledger, is kept in the README. The fourth review (Z1 to Z9) and the review of the next step's plan (X1 to X5) followed. Z5, Z6, Z8, Z9, X3 and X5 are answered below, and Z1 to Z4, Z7, X1, X2 and X4 are not answered yet. Q1 is a whole-circuit case found after that, answered below. Every row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal for one row
     - At 0 dBm the DC-power ratio of the two ranges equals the high range's fundamental-to-DC current ratio over the low range's. The efficiency row needs at least 0.91 in the high range at slow, and an ideal impulse gives the low range at most 2.
     - The bound that this gives is 0.91 / 2 = 0.455, below the limit of 0.5, so the row is not shown out of reach (see S1). It stays pending and is measured at every corner.
     - ``backoff`` bench
   * - R2
     - serious
     - At slow_hot a 630 um array reaches only 0.91 V of drain swing per side, 11.6 dBm delivered.
     - Array of 63 units of 16 um per side, sized at slow_hot, with coupling capacitors and drivers scaled to it.
     - ``full`` bench, pout at slow_hot and vds_peak at fast_cold
   * - R3
     - serious
     - A fixed low-range gate bias moves code 63 of the low range by 12.5 dB over the corners, so the range offset leaves the 6 to 11 dB window.
     - Driven replica in ``mirror_bias`` that holds each unit's mean current in each range.
     - ``span`` and ``backoff`` benches, ``benches/mirror_bias.sp``
   * - R4
     - serious
     - A driver output starting at a rail leaves the gate's mean 0.5 V off, still 43 mV off after 30 ns with a 10 ns bias time constant.
     - Bias time constant at most 3 ns, measurement after settling, and a run whose output-stage DC current moves more than 1% between its last two five-period windows fails.
     - ``kensa.waveform.settled`` and its tests, ``benches/segment_driver.sp``
   * - R5
     - serious
     - A Rollett K taken from the carrier input to the load linearises the buffer chain, whose small-signal gain is arbitrary.
     - K and abs(delta) are taken on the preamplifier and on the output stage as differential two-ports at their real bias, and the worse is printed.
     - ``stability`` bench
   * - R6
     - serious
     - A model calibrated at single-segment codes agrees at the compared codes while being 4.5 dB low at code 31.
     - Never calibrate at the compared codes 8, 32 and 63, so that code 63, which sums every segment, tests the model's sum. The first calibration codes (1, 3, 12, 24, 48 and 56) made an ill-conditioned solve, so each range now has its own: 1, 2, 4, 9, 16 and 33 in the low range, and 1, 12, 48 and 56 in the high range.
     - ``model`` bench at every corner (its fit refuses a compared code, tested in ``python/tests/test_model.py``), and the planted fault ``tests/faults/segment3_driver_weight4.patch``, which the row model_monotonic_typical catches
   * - R7
     - serious
     - At the 31 to 32 step, segment 5's gates start from ground when its drive starts.
     - bias_en leads the drive by one tick, and a recorded whole-circuit run through 31 to 32 reports the dip.
     - ``sequencer`` bench (bias_en lead and OR checks), the planted fault ``tests/faults/bias_en_present_only.patch``, and the recorded ramp run ``runs/ramp/``
   * - R8
     - serious
     - tx_en returns during a ramp-down with another range_in.
     - Resume only with the same range, otherwise finish the ramp-down, switch, settle and ramp up.
     - ``sequencer`` bench, directed at every prescale and in its random keying cases
   * - R9
     - serious
     - At slow_cold the two thresholds of a self-biased inverter exceed vdd = 1.08 V, and the preamplifier gives 0.2 Vpp a side.
     - Split-gate preamplifier with its NMOS current set from a replica of the bias current, and an AC-coupled, self-biased first buffer stage.
     - ``benches/frontend.sp`` at slow_cold, ``full`` bench
   * - R10
     - minor
     - The transient count of a whole check was challenged at 270.
     - Samples run at the typical corner only, and both codes of a sample share a deck.
     - CI wall time in the README
   * - R11
     - minor
     - A high-pass L-match gives only 15 to 18 dB at the third harmonic.
     - Low-pass L-match and a decoupled centre tap.
     - ``full`` bench, hd3 and vds_peak
   * - R12
     - minor
     - The network passes about 70%, not 72%.
     - The budget uses 70%.
     - ``benches/output_stage.sp``, network_eff_pct
   * - S1
     - serious
     - The plan wrote the 0 dBm DC-power row off as out of reach on 0.91 / 2, which is 0.455 and under the limit of 0.5. A 50% square drive also caps a unit's fundamental-to-DC ratio near 4/pi, so bias sweeps alone cannot reach the 1.82 that the low range needs, where a pulse of about 24% duty can.
     - The bound is corrected and the row is not declared out of reach. It stays pending with its measured figure. The low-range pulse width is a design variable for the next version of the drivers; the first cut drives both ranges with the 50% square wave.
     - ``backoff`` bench; still open
   * - S2
     - serious
     - No configuration checks the drawn array, so a layout that swaps two gate buses or adds drain-to-gate capacitance would still pass on the schematic.
     - A configuration of kind analog for ``output_array`` with DRC, LVS and extraction, and the full and stability benches on the extracted array for the rows that need it.
     - ``signoff/output_array.toml``, and the extracted array in ``signoff/kensa.toml``
   * - S3
     - serious
     - Nothing in the plan's output stage brings Rollett K above 1; by hand K is about 0.3 at the carrier.
     - Cross-coupled neutralising capacitors per segment in ``output_array``, each equal to its segment's Cgd, so neutralisation follows the enabled segments. Simulated from the drive port the first cut gave K of at least 45 even without them, because the drivers' output resistance loads that port, so the hand figure was not reproduced. The same check found the preamplifier at K = 0.17, which is now neutralised too (see the design notes).
     - ``stability`` bench at codes 0, 21, 42 and 63 in both ranges, every corner
   * - S4
     - serious
     - vbias cannot be both stiff and settled in 20 ns, an NMOS follower lacks headroom at 1.08 V, and every row starts from settled capacitors at a steady code.
     - vbias is driven by a unity-gain buffer (OTA, PMOS pass device and NMOS sink) that works from vdd = 1.08 V, with 6 pF on vbias. It settles within 0.5% in 17 to 19 ns after the carrier starts, and the dip on enabling segment 5 is 17 to 44 mV. The sequencer's settle count must cover the slowest start-up of the chain, and a transistor run from active low into the first code steps comes with the sequencer.
     - rows vbias_settle, vbias_dip, vbias_buffer_margin and frontend_start, the sequencer's settle count of two ticks, and the recorded ramp run ``runs/ramp/`` from active low into the first code steps
   * - V1
     - fatal for one row
     - A standing current of a fifth of the peak under the 0.9 Vpp square gate swing needs vbias of 1.2 to 1.7 V, above the 0.9 V that the bias path reaches from vdd, so the high range's fundamental-to-DC ratio stays near 1.35 and the 0 dBm ratio near 0.73.
     - A class-AB standing current is tried as one of three recorded attempts, with a reduced high-range gate swing.
     - ``runs/backoff/``, ``backoff`` bench
   * - V2
     - fatal for two rows
     - The replica holds each unit's mean current, not its shape, so the high range's ratio moves with the gate swing and the device strength over the corners, against a window of a few percent.
     - The window's quantities are measured at every corner and at both supply ends before any attempt, and a closed-loop shape is one of the attempts.
     - ``runs/backoff/window.md``, ``runs/backoff/``
   * - V3
     - fatal for the span as budgeted
     - A replica biased from its own drain goes into triode at the top of a narrow AC-coupled pulse, so the array carries up to 1.8 times the share and the span at fast_cold falls to about 39 dB.
     - The square drive is kept in both ranges. The narrow low-range pulse is recorded as an attempt only.
     - ``span`` bench at every corner, ``runs/backoff/``
   * - V4
     - serious
     - A pulse made from sg13_lv gate delay moves by 1.7 to 1.8 times over the corners, more than the band of duty that the 0 dBm row allows.
     - The pulse attempt is recorded with its corner spread.
     - ``runs/backoff/``
   * - V5
     - serious
     - A wider array's two weight-32 segments hold 10 to 24 pF of gate and coupling capacitance, and the full bench, which enables all 63 units at once, measures before vbias recovers.
     - The two largest segments have three times the bias-feed resistance, the vbias buffer is sized for the enable charge, and the whole-circuit benches apply the code after the sequencer's settle count and measure once the output-stage current has settled.
     - rows vbias_dip and vbias_settle in the sequencer's order, settledness check of every whole-circuit bench
   * - C1
     - serious
     - Delivered power was 12.05 dBm at slow_hot on the schematic, 0.05 dB over the limit, before the drawn array's wiring capacitance.
     - Units of 20 um, the load line moved to about 73 ohm by the L-match, a wider high-range share in the reference's finger width, and the drain tank retuned for the extracted drain capacitance.
     - rows pout and drain_efficiency on the extracted array, pout_crossing at the crossings, ``runs/load_line.md``
   * - C2
     - fatal for one row
     - The 0 dBm DC-power ratio stood at 0.958 to 0.976, and the window that it shares with the efficiency row had not been measured.
     - The window is measured and three different attempts are recorded at every corner. The row stays open with its best figure.
     - ``runs/backoff/``, row backoff_dc_ratio in ``signoff/pending``
   * - C3
     - serious
     - With bias_en one tick ahead of the drive, as the sequencer drives it, enabling segment 5 dipped vbias 63 mV at slow_hot in the first cut, and 88 to 100 mV with the whole revised output stage on vbias.
     - Slower bias feed on the two largest segments and a vbias buffer with a reservoir, an input stage with headroom at the low range's bias, and a faster tail.
     - row vbias_dip, ``benches/start.sp`` in the sequencer's order
   * - C4
     - serious
     - The whole-circuit benches applied the code at the instant the carrier started, so vbias slewed by up to 0.4 V during the measurement, and one crossing took about 35 ns to settle.
     - The benches raise active with the carrier running, apply the code and bias_en after the sequencer's settle count of two 26 MHz ticks, and measure 36 ns later. The drain peak is still taken over the whole record.
     - ``benches/controls.spice``, settledness check of the full, span, backoff and step benches
   * - C5
     - minor
     - The step and stability benches repeated the top level's segment drivers and array, so they could drift from the product.
     - The output stage is one subcircuit, ``spice/output_stage.spice``, which the top level and every bench include.
     - every bench that places the output stage
   * - C6
     - serious
     - The buffer chain had no enable and drew 2.8 to 6.4 mA of crowbar current with no carrier, the pins carried no pad capacitance, and the second harmonic at the load was not printed.
     - An active input that parks every stage at a rail, 150 fF of pad load at the carrier and coil pins with the preamplifier tank retuned, and hd2 printed by the full bench.
     - rows idle_current, preamp_swing, preamp_gain and frontend_start, ``full`` bench hd2_dbc
   * - C7
     - minor
     - A corner runner of the project's own built its own corner header, which could drift from the sign-off's.
     - The runner is removed and the block benches are benches of the sign-off configurations, run with ``signoff sim``.
     - ``signoff/kensa.toml``, ``signoff/crossings.toml``
   * - C8
     - serious
     - No block had been run at the crossings that the specification's ranges allow.
     - Each block's shortest bench was run at fast transistors hot at the low supply ends, slow transistors with bcs passives, and fast transistors with wcs passives. Delivered power and the drain peak are rows there.
     - ``signoff/crossings.toml``, ``runs/crossings.md``
   * - C9
     - serious
     - Common-mode stability of the output stage and the preamplifier had not been shown, and the neutralising capacitors add to the gate-drain capacitance in common mode.
     - Common-mode two-ports of both stages. The output stage's common-mode K and delta are rows. The preamplifier's common-mode K is below 1, so its common-mode input reflection with the coil pins open is the row.
     - rows stability_cm_k, stability_cm_delta and stability_cm_preamp
   * - C10
     - serious
     - Mismatch had been run on the 31-to-32 step only.
     - Ten fixed-seed samples at typical of the carrier's duty cycle, the second harmonic at the load, the vbias buffer's offset against the replica with what it does to the range offset, and the step on the revised stage.
     - rows carrier_duty, second_harmonic, vbias_offset and monotonic_step
   * - C11
     - minor
     - The gate-to-ground switches sat in the segment drivers, outside the cell that is drawn with the array.
     - The twelve switches are in ``output_array``, beside their segments' gate buses.
     - ``signoff/output_array.toml`` LVS
   * - C12
     - serious
     - No drawn array existed, so a layout that swaps two gate buses or adds drain-to-gate capacitance would have passed.
     - ``layout/output_array.tcl`` draws the common-centroid array, and ``signoff/output_array.toml`` checks DRC, LVS, extraction and the array_step row on the extracted array with mismatch.
     - ``signoff/output_array.toml``
   * - C13
     - serious
     - pout, drain_efficiency, stability_k and stability_delta were judged on the schematic.
     - The array has its layout key in ``signoff/kensa.toml`` and loses its estimated wire loads, so every bench that places it simulates its extraction, with parallel fingers merged for speed.
     - rows pout, drain_efficiency, stability_k and stability_delta
   * - C14
     - minor
     - No planted fault tested the layout.
     - A patch to the layout script wires every gate-to-ground switch to side p's gate buses, which LVS catches.
     - ``tests/faults/switches_on_side_p.patch``, a [[fault]] of ``signoff/output_array.toml``
   * - W1
     - serious
     - A disabled driver held at vss left the coupling capacitor at vbias, so each starting segment's gate mean began about 0.39 V above vbias: 3.7 dB of overshoot for about 20 ns at every step that started a large segment.
     - A disabled driver floats and its drive is held at park, the running mean of a driver from a per-side reference on both carriers. Enables are shared per segment with one pin load for every weight, and a stopping segment lags the starting one by about 100 ps.
     - rows start_overshoot and start_dip (start bench, both ranges, every corner), park_start_error with the planted fault ``tests/faults/park_switch_swapped.patch``, ``runs/ramp``
   * - W2
     - serious
     - A starting segment's gate node peaked at 1.61 to 1.79 V, above the 1.6 V at which the kit flags the sg13_lv hold switch on it.
     - W1's park: the gate starts at its settled bias.
     - row lv_peak (start bench)
   * - W3
     - serious
     - The drain peak of 3.07 V at fast_cold was above the kit's 3.0 V hv flag, while off segments and dummies hold their gates at 0 V.
     - With the replica pair (W7) the units are no longer over-biased at fast_cold, which brings the peak under 3.0 V without trading delivered power at slow_hot.
     - rows drain_peak_kit (full bench) and drain_peak_kit_crossing (``signoff/crossings.toml``)
   * - W4
     - serious
     - The model's fitted per-unit gains rose from 1 (segment 0) to 1.5 and 1.9 (segment 5) in the low range.
     - Traced with a direct probe of each segment's drain current: much of it was the merged extraction (devices of 64 and 128 fingers carried 6 to 21% more per unit than the drawn units), the rest the small segments' heavier per-unit gate wiring and their shorter bias feed. Merged devices held at most 32 fingers, which still read segments 3 to 5 about 6% high in the low range (Z6); each group of fingers is now joined as m copies of one drawn finger. Every segment but segment 5 has spread 3 (segment 5 has 4), and the gate wiring is evened in the layout (W5). On the true merge the largest over the smallest per-unit current is 1.019 to 1.027 in the high range and 1.051 to 1.069 in the low range at the four corners (sign-off run of commit 1e33b85).
     - row segment_gain_spread (full bench), causes in ``doc/design_notes.rst``
   * - W5
     - serious
     - Gate buses of one width whatever the weight, single cuts on the gate path, side n's gate nets carrying 1.8 to 2.4 times side p's Metal1 and the shield stopping at the array's edge.
     - See the layout's entries in ``doc/design_notes.rst``.
     - ``signoff/output_array.toml`` (DRC, LVS, array_step), rows stability_k, stability_delta and segment_gain_spread
   * - W6
     - minor
     - The neutralising capacitors cancelled the device's gate-drain capacitance only, not the 9 to 12.5% that the gate tracks beside the drain stacks add.
     - See the layout's entries in ``doc/design_notes.rst``.
     - rows stability_k and stability_delta
   * - W7
     - serious
     - The replica's drain carried 0.37 to 0.41 Vpp of carrier ripple, which the buffer rectified (37.0 mV offset at fast_cold) and which dipped the replica toward triode.
     - A replica pair on the two carriers into one drain node, where their carrier currents cancel, behind a PMOS cascode that holds that node near vdd; the buffer follows the node that biases the pair's gates.
     - rows vbias_offset (10 samples, typical) and vbias_offset_corners (every corner), bias_offset bench's unit-over-replica figures
   * - Y1
     - serious
     - A driver parked at its mean only while bias_en leads would push charge into vbias wherever vbias is below about 0.5 V, lifting the running segments one tick before the code.
     - The drive is parked whenever the segment is disabled, so bias_en only charges the gate from ground to vbias. vbias's excursion either way from the leading edge on replaces the old dip.
     - row vbias_dip, now start.vbias_move_mv in both ranges
   * - Y2
     - serious
     - A spread of the model's fitted gains measures the fit, which solves six gains from six codes.
     - The spread is measured directly, as the largest over the smallest per-unit fundamental drain current of the six segments in one run at code 63.
     - row segment_gain_spread
   * - Y3
     - serious
     - Order: each of the replica, the park, the gate path, the weights and the drain peak changes what the next one measures.
     - The replica, the park and the gate path were designed side by side and judged together on the merged design, the weights and the drain peak after them, and every row is rerun in the final sign-off run.
     - the sign-off run named in the README
   * - Z5
     - serious
     - The model's low range was solved exactly from codes 1, 3, 12, 24, 48 and 56 (condition number 59), so 0.1 dB in one block run moved a segment gain 21%. The model fell at 1 to 5 code steps at every corner and agreed within 1.73 dB at slow_cold.
     - Each range is calibrated from its own block runs: the low range from codes 1, 2, 4, 9, 16 and 33 (condition number 1.17 to 1.18, so an error in one run moves a gain by at most 1.12 times as much), the high range from codes 1, 12, 48 and 56, with a joint fit of all ten parameters. The block runs hold vbias through 10 ohm instead of 1 kohm, whose slow recovery read the low range 0.05 to 0.4 dB low at slow_cold. On transistors the low range fell 0.06 dB from code 31 to 32 at slow_cold, so segment 5's bias feed went from spread 5 to 4.
     - rows model_monotonic, model_overlap and model_agreement at every corner, and model_monotonic_typical with the planted fault ``tests/faults/segment3_driver_weight4.patch``, in the sign-off run named in the README
   * - Z6
     - serious
     - The merge of the extraction into devices of up to 32 fingers read the low range 0.46 dB high at fast_cold and 0.20 dB high at typical, with segments 3 to 5 5.7 to 5.9% high a unit.
     - Each group of parallel fingers is joined as m copies of one drawn finger, within 0.1% a unit and 0.006 dB of Magic's unmerged netlist in both ranges at typical and fast_cold. ``python/kensa/merge.py`` writes the full bench's segment probes from the groups it joins and refuses a segment whose finger count is not four a unit. A joined segment takes one mismatch draw, which the kit scales to its whole area.
     - ``runs/merge/``, row segment_gain_spread
   * - Z8
     - serious
     - A clean-clone CI run took 294 CPU-minutes on 8 cores, which a two-core machine could not finish within CI's 120 minutes.
     - The stability benches measure one four-port at a time (an eight-port sp analysis took 13 times as long), the model runs one simulation at a time on ten output-stage runs at the default tolerance and its planted fault reruns it at typical alone, the span, step and backoff benches and the model's and the second harmonic's whole-circuit runs start settled, the backoff search brackets 0 dBm in 4 to 5 runs, and the mirror-bias bench ends where its settle window ends. No row, corner, sample count, compared code or planted fault was dropped.
     - CI's CPU time and the ledger by bench in the README
   * - Z9
     - minor
     - The open items and the README's table did not carry the last sign-off run's figures, and several margins moved without a note.
     - The open items and the README's and datasheet's tables come from the sign-off run named in the README, and ``doc/design_notes.rst`` gives the moved margins with their causes.
     - the sign-off run named in the README
   * - X3
     - serious
     - Taking the knee from the low range's well-conditioned codes (up to 16 and 33) would let a 0.05 dB error in one block run move the high range's code 63 by up to 3.9 dB.
     - The knee, which both ranges share, still comes from the high range's codes 48 and 56. The bench prints the knee's sensitivity, the largest move of the high range's code 63 for 0.05 dB in any one block run: 0.105 to 0.108 dB.
     - ``model`` bench (model_knee_sensitivity_db), ``python/tests/test_model.py``
   * - X5
     - serious
     - What the next steps keep at the least was already near 150 CPU-minutes.
     - As Z8. The README's ledger gives CPU-minutes by bench and by planted fault from the sign-off run's folders (``scripts/cpu_ledger.py``).
     - CI's CPU time and the ledger in the README
   * - Q1
     - serious
     - With active high and no carrier the circuit oscillated in common mode: the replicas' current reached the preamplifier's bias through pbias.
     - The preamplifier's own mirror leg; the legs that carry the replicas' ripple two mirrors off it.
     - row quiet_no_carrier

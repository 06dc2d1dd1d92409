Design review
=============

The plan was reviewed twice before design work, by hand calculation only. The first review gave R1 to R12 and the plan was changed as their fixes say. The second review gave S1 to S4, which were then checked against the first-cut circuit with the shortest simulation that shows each one. Every row names the test or run that covers it. A row whose part is not built yet says so, and its part stands in ``signoff/pending``.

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
     - Calibrate from block runs at codes 1, 3, 12, 24, 48 and 56, never at the compared codes.
     - not built yet (model)
   * - R7
     - serious
     - At the 31 to 32 step, segment 5's gates start from ground when its drive starts.
     - bias_en leads the drive by one tick, and a recorded whole-circuit run through 31 to 32 reports the dip.
     - not built yet (sequencer)
   * - R8
     - serious
     - tx_en returns during a ramp-down with another range_in.
     - Resume only with the same range, otherwise finish the ramp-down, switch, settle and ramp up.
     - not built yet (sequencer)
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
     - not built yet (drawn output array)
   * - S3
     - serious
     - Nothing in the plan's output stage brings Rollett K above 1; by hand K is about 0.3 at the carrier.
     - Cross-coupled neutralising capacitors per segment in ``output_array``, each equal to its segment's Cgd, so neutralisation follows the enabled segments. Simulated from the drive port the first cut gave K of at least 45 even without them, because the drivers' output resistance loads that port, so the hand figure was not reproduced. The same check found the preamplifier at K = 0.17, which is now neutralised too (see the design notes).
     - ``stability`` bench at codes 0, 21, 42 and 63 in both ranges, every corner
   * - S4
     - serious
     - vbias cannot be both stiff and settled in 20 ns, an NMOS follower lacks headroom at 1.08 V, and every row starts from settled capacitors at a steady code.
     - vbias is driven by a unity-gain buffer (OTA, PMOS pass device and NMOS sink) that works from vdd = 1.08 V, with 6 pF on vbias. It settles within 0.5% in 17 to 19 ns after the carrier starts, and the dip on enabling segment 5 is 17 to 44 mV. The sequencer's settle count must cover the slowest start-up of the chain, and a transistor run from active low into the first code steps comes with the sequencer.
     - rows vbias_settle, vbias_dip, vbias_buffer_margin and frontend_start; the sequencer part is not built yet

KENSA datasheet
===============

KENSA drives a 100 ohm differential antenna load at 824 to 849 MHz from a 0.5 Vpp differential carrier. Its output stage is a drawn common-source sg13_hv array of 63 units of 20 um per side, split into six binary-weighted segments. A 6-bit code selects the segments and a range bit selects the bias that the mirror bias gives every enabled unit, so you step the delivered power by code within a range and by about 10 dB between ranges. The output drains feed an off-core balun, resonated on chip by the drain tank, and a low-pass L-match that presents about 73 ohm differential at the drains. A ramp sequencer in sg13g2_stdcell steps the code up and down around each burst, so that keying does not splatter, and a real-number SystemVerilog model gives the delivered power and the output-stage current of every code for your link budget.

Every figure on this page names its run and says what it was simulated on: the real-number model, the schematics, or the extracted output array with the other blocks as schematics.

Block diagram
-------------

::

               coil_p/n (off-core, Q 10)                            vbias            out_p/n
                    |                                                 |                 |
    rf_in_p/n --> preamp --> buffer_chain --> segment_driver x6 --> output_array ----> balun + L-match --> 100 ohm
    (100 ohm)                                  per side, bit k      63 units per side  |  (off-core, centre
                                                    ^               and gate holds  drain_tank  tap at vpa)
    clk, rst_n, tx_en, target, range_in,            |
    prescale --> ramp_sequencer --> code, bias_en, range_hi, active
    ibias ---------------------------------------------------------> mirror_bias --> vbias

Pins
----

The core's pins are listed below. The sequencer's own pins follow in its section.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in_p, rf_in_n
     - input
     - AC
     - Carrier, 0.5 Vpp differential at 836.5 MHz from 100 ohm, coupled on chip
   * - coil_p, coil_n
     - inout
     - vdd
     - Preamplifier tank coil, off-core, 30 nH with Q 10
   * - out_p, out_n
     - output
     - vpa
     - Open drains to the balun primary, whose centre tap is at vpa and decoupled off-core
   * - code0 to code5
     - input
     - vdd
     - Enables the drive of the segment of weight 2^k
   * - bias_en0 to bias_en5
     - input
     - vdd
     - Releases the gates of segment k to vbias; tie to the code for a steady code
   * - range_hi
     - input
     - vdd
     - 1 selects the high range
   * - active
     - input
     - vdd
     - Powers the preamplifier, the buffer chain and the mirror bias. With active low the core draws at most 0.16 uA at the four signed-off corners (row idle_current, sign-off run of commit 7c4b259, extracted array with the other blocks as schematics), and more than that at fast transistors and 85 C, which those corners leave out
   * - ibias
     - input
     - analog
     - 100 uA into the pin
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - Preamplifier, buffer chain, drivers and bias
   * - vpa
     - supply
     - 1.5 V (1.4 to 1.6 V)
     - Output stage, through the balun's centre tap only


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - vdd
     - 1.2 V, 1.08 to 1.32 V
   * - vpa
     - 1.5 V, 1.4 to 1.6 V, through the balun's centre tap
   * - Temperature
     - -40 to 85 C
   * - Carrier
     - 0.5 Vpp differential sinusoid, 824 to 849 MHz (836.5 MHz in every bench), from 100 ohm
   * - ibias
     - 100 uA into the pin
   * - Clock
     - 26 MHz, for the sequencer
   * - Supply ramp
     - vdd and vpa rise in 1 us or longer. A ramp of 10 ns or less with the code high was reported to take a drain above 3.3 V at fast_cold, because the balun primary and the drain capacitance ring as vpa steps. No bench of the project ramps the supplies, so no row covers the ramp
   * - Load
     - 100 ohm differential through the off-core balun (loaded Q near 3) and L-match (3.0 nH series, 2.5 pF shunt), coils of Q 10
   * - Corners signed off
     - typical (tt, 1.2 V, vpa 1.5 V, 27 C), slow_hot (ss, 1.08 V, vpa 1.4 V, 85 C), slow_cold (ss, 1.08 V, vpa 1.4 V, -40 C), fast_cold (ff, 1.32 V, vpa 1.6 V, -40 C), each with the kit's corners of resistors, capacitors and bipolars that the locked limits name

Operation
---------

The carrier is amplified by a neutralised split-gate inverter preamplifier tuned by its off-core coil, squared by a three-stage buffer chain and fanned out to the twelve segment drivers. Each segment driver is a gated inverter that couples the square carrier through cap_cmim onto its segment's gates. The gates are biased from vbias through rppd with a time constant near 6 ns, and 10 ns on the largest segment, so that the enable charge does not pull vbias far. When bias_en is low, a switch in the output array holds the segment's gates at vss. A disabled driver floats, and a transmission gate holds its drive at park, the running mean of a driver, which a reference on each side takes from both carriers. The coupling capacitor then already holds vbias less that mean when the drive starts, so a segment starts at its settled gate bias and a code step neither overshoots nor leaves the gates above the sg13_lv devices' limits. One enable block per segment switches both sides' drivers through the same delay whatever the weight, and a stopping segment hands over about 100 ps after the starting one, so a code step leaves no gap in the output. The mirror bias holds the mean current of a pair of driven replica units, one on each carrier, at a share of ibias. A cascode holds the replicas' shared drain near vdd, so they stay saturated and their carrier currents cancel there, and a unity-gain buffer with a 25 pF reservoir copies the node that biases their gates to vbias. Cross-coupled neutralising capacitors in the preamplifier and in every output segment keep both stages stable. The preamplifier takes its 100 uA from a mirror leg of its own, away from the mirror legs whose drains carry the replicas' carrier current, so the buffer chain, which idles at mid-supply with high gain when no carrier runs, cannot close a common-mode loop through the bias. With active high and no carrier the core stays quiet (row quiet_no_carrier).

Drive the control pins as the ramp sequencer does. Raise active with the carrier running, and apply the code two 26 MHz ticks (76.9 ns) later, with each bias_en one step ahead of its code bit. Keep the carrier running from before active rises until after it falls, through the ramp-down: the sequencer steps the code down after tx_en falls and drops active one tick after code 0, for up to 310 us at prescale 7, and the output follows the code only while the carrier runs. If you key the synthesiser with tx_en, the output stops at once, with the splatter that the ramp exists to avoid. In the block benches of the sign-off run of commit 7c4b259, whose preamplifier is fed from an ideal 100 uA and whose replicas are driven from before active, the front end starts within 32.3 ns (schematics) and vbias settles within 19.6 ns of active (extracted array, other blocks as schematics) at every corner. In the whole circuit both take longer, because the preamplifier's bias comes from the mirror bias and the replicas see the carrier only once the front end runs, so do not apply the code sooner than two ticks after active. The output-stage current settles within 1% in 45 ns of a code step (slow_hot and slow_cold, extracted array, sign-off run of commit a1d96c5). If you drive the pins yourself for a steady code, tie each bias_en to its code bit.

Ramp sequencer
--------------

The ramp sequencer (``rtl/ramp_sequencer.sv``) drives the core's control pins from the transceiver's logic. It runs on the 26 MHz clock, and every input must be synchronous to it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 26 MHz clock
   * - rst_n
     - input
     - Active-low reset. It clears every output at once and is released on the clock through a two-flop synchroniser
   * - tx_en
     - input
     - Keys the burst. A rising edge takes range_in, and a falling edge starts the ramp-down
   * - target[5:0]
     - input
     - Code to ramp to while tx_en is high. A change is followed one step at a time
   * - range_in
     - input
     - Range of the next burst, taken on the rising edge of tx_en
   * - prescale[2:0]
     - input
     - One code step every 2^prescale clock ticks (38.5 ns to 4.92 us)
   * - code[5:0], bias_en[5:0], range_hi, active
     - output
     - To the core's pins of the same names

When tx_en rises from idle, the sequencer takes range_in onto range_hi and raises active. After the settle count of two ticks it raises bias_en for code 1, and one step later code 1 follows. The code then climbs by one every 2^prescale ticks until it reaches target. bias_en is the OR of the present code and the next one, and the next code is fixed one whole step ahead, so a segment's gates are always released to vbias one step before its drive starts. On the way down a segment's bias opens on the same tick as its drive stops, and its gates are then held at vss. When tx_en falls, the code steps down to 0 and active falls on the following tick.

If tx_en rises again during the ramp-down with the same range_in, the code turns and climbs from where it is. With the other range_in the sequencer finishes the ramp-down, switches range_hi with active held high, waits the settle count again and ramps up in the new range. A change of range_in while tx_en stays high is ignored. The outputs respond on the third clock edge after rst_n is released.

Verification
~~~~~~~~~~~~

``tb/ramp_sequencer_tb.sv`` runs the sequencer around the real-number model in Icarus and compares every output on every clock tick with a reference written from the behaviour above. It runs directed cases at every prescale and then 6000 random actions at prescales 0 to 3, from fixed seeds, and counts every failed check. The counts in the table below are what the bench printed in the sign-off run of commit 1e33b85. ``tb/ramp_sequencer_reset_tb.sv`` holds rst_n low from time 0, releases it, resets again mid-ramp, and counts every output bit that is unknown. ``tb/run`` runs both.

.. list-table::
   :header-rows: 1

   * - Case or check
     - Coverage
   * - Keying and release
     - Directed at every prescale, and 570 keys and 1038 releases in the random run
   * - Keying again during the ramp-down, same range and other range
     - Directed at every prescale, and 354 and 342 random events
   * - Range switch after a finished ramp-down
     - 200 switches
   * - Target raised and lowered mid-ramp
     - Directed, and 419 raised and 41 lowered
   * - Every prescale 0 to 7
     - Target reached at each
   * - Range change while keyed, ignored
     - Directed
   * - Reset mid-ramp, between clock edges
     - Directed at every prescale, 40 in all
   * - Code steps by one, only on the 2^prescale grid from the end of the settle count
     - Every tick
   * - Code and bias_en stay 0 for the settle count after active rises or the range switches
     - Every key and switch
   * - Every bit of a new code was in bias_en for at least one whole step, and bias_en is present OR next
     - Every tick, and the model's flag of a driven segment without bias
   * - active falls only after code 0, and range_hi changes only at code 0
     - Every tick
   * - The model's power never falls on an up-step or rises on a down-step within a range
     - Every step

Implementation
~~~~~~~~~~~~~~

``flow/run`` takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2, repairs it at the slow and fast corners, and times the routed block one corner at a time with a 5% derate on every cell and net delay. Its inputs are budgeted 15 ns of the 38.5 ns period outside the block and its outputs 10 ns, against the clock's mean arrival. The flow's ``make lvs`` fails as installed, so the script does not run LVS, nor KLayout's DRC on the GDS. Antenna nets are printed and not judged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, without fill
     - 350 (37 flip-flops, 44 buffers from timing repair, 12 in the clock tree)
   * - Cell area
     - 4,806 um2, 38.7% of a 12,418 um2 core, on a 22,121 um2 die
   * - Routing violations
     - 0
   * - Setup slack, worst of slow and fast
     - 20.15 ns
   * - Hold slack, worst of slow and fast
     - 0.115 ns

Every figure in the table is from the flow run of the sign-off run of commit 1e33b85. The hold margin at the fast corner is small because repair stops at the flow's 0.1 ns margin.

Real-number model
-----------------

``model/kensa_model.sv`` gives the delivered power (pout_dbm) and the output-stage DC current (idc_ma) for any code, bias_en, range_hi and active. A segment adds to the output only when both its code bit and its bias_en bit are set, and its ``unbiased`` output flags a segment driven while its gates are held at vss. For range r and the set of driven and biased segments k, the model computes

::

    L = sum over k of 2^k * A_r * g_k^(p_r)            linear delivered amplitude, sqrt(mW)
    A = L / (1 + (L / S)^(2 n))^(1 / (2 n))            knee compression
    pout_dbm = 20 log10(A)
    idc_ma = (sum over k of 2^k * Q_r * g_k^(q_r)) * (A / L)^m

.. list-table::
   :header-rows: 1

   * - Symbol
     - Parameter
     - Meaning
   * - g_k
     - SEGMENT_GAIN_k
     - Low-range fundamental of one unit of segment k over one of segment 0 (g_0 = 1)
   * - A_r
     - UNIT_AMPLITUDE_LO, _HI
     - Delivered amplitude of one unit of segment 0, the range bias
   * - p_r
     - AMPLITUDE_POWER_LO (1), _HI
     - How strongly the range follows the segment gains
   * - S, n
     - SATURATED_AMPLITUDE, KNEE_SHARPNESS
     - Knee of the drain swing, shared by both ranges
   * - Q_r, q_r
     - UNIT_CURRENT_LO, _HI, CURRENT_POWER_LO, _HI
     - Output-stage DC current of one unit of segment 0, and its power of the segment gain
   * - m
     - CURRENT_COMPRESSION
     - Fall of the DC current with the knee's compression

The spread of the units is also measured directly: the full bench probes each segment's drain current at code 63, and the row segment_gain_spread holds the largest over the smallest per-unit fundamental current at 1.15. Earlier fits gave segment 5 up to 1.9 times segment 0's gain in the low range. Most of that came from merging the extraction into devices of 128 fingers, whose body the kit's models treat as one unit's (devices of 32 fingers still read segments 3 to 5 about 6% high a unit in the low range), some from the small segments' heavier gate wiring and shorter bias feed, all since removed (see the design notes), and the rest from a fit that solved the gains from codes that mixed many segments. The whole-circuit benches now simulate the extraction with each group of parallel fingers joined as m copies of one drawn finger, within 0.1% a unit of Magic's unmerged netlist (``runs/merge/``).

The model bench (``python/kensa/model.py``) calibrates the model at each corner from block runs that CI makes at that corner, one simulation at a time. A mirror-bias run in each range (``benches/model_bias.sp``) gives vbias with the carrier running. Output-stage runs (``benches/model_stage.sp``, segment drivers, array, tank and network, driven from 60 ps edges through inverters sized as the buffer chain's last stage, gate bias at that vbias through 10 ohm) give the rest, each range from its own codes:

.. list-table::
   :header-rows: 1

   * - Range
     - Codes
     - Periods
     - Parameters
   * - low
     - 1, 2, 4, 9, 16, 33
     - 40
     - g_1 to g_5 and A_lo
   * - high
     - 1, 12, 48, 56
     - 24
     - A_hi (code 1), p_hi (code 12), S and n (codes 48 and 56)

Each low-range code holds one segment alone, or segment 3 or 5 beside segment 0, so an error in one run moves a segment gain by about 1.1 times as much (the bench prints model_gain_condition, the condition number of that solve in relative terms, about 1.17). The knee, shared by both ranges, comes from the high range's runs near full power, and the bench prints model_knee_sensitivity_db, the largest change of the model's code 63 in the high range for a 0.05 dB error in any one run (about 0.11 dB). A last fit of all ten power parameters to the ten runs matches every run. The current parameters are a least-squares fit to the ten runs' currents. The compared codes 8, 32 and 63 never enter the fit. Icarus then sweeps all 128 settings for mono_falls (steps within a range where the power falls) and overlap_db (code 63 in the low range over code 1 in the high range), and six whole-circuit runs (``benches/full.sp``, started settled) at codes 8, 32 and 63 in both ranges give agree_db, the largest difference from the model. The defaults in ``model/kensa_model.sv`` are the typical fit of a model bench run on commit 3c3f665, outside CI.

The parameters at each corner, printed by ``scripts/model_table.py`` from the sign-off run of commit 7c4b259, are listed below. The block runs and the whole-circuit runs simulate the extracted array with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - segment_gain_1
     - 1.021
     - 1.019
     - 1.026
     - 1.028
   * - segment_gain_2
     - 1.054
     - 1.045
     - 1.063
     - 1.075
   * - segment_gain_3
     - 1.063
     - 1.05
     - 1.071
     - 1.09
   * - segment_gain_4
     - 1.042
     - 1.034
     - 1.049
     - 1.063
   * - segment_gain_5
     - 1.036
     - 1.032
     - 1.027
     - 1.058
   * - unit_amplitude_lo
     - 0.01981
     - 0.02074
     - 0.01905
     - 0.01924
   * - unit_amplitude_hi
     - 0.1002
     - 0.09099
     - 0.09328
     - 0.09458
   * - amplitude_power_hi
     - 0.2495
     - 0.3425
     - 0.2836
     - 0.3227
   * - saturated_amplitude
     - 7.009
     - 6.392
     - 6.733
     - 9.575
   * - knee_sharpness
     - 1.51
     - 1.458
     - 1.575
     - 1.149
   * - unit_current_lo
     - 0.1687
     - 0.1661
     - 0.1504
     - 0.1793
   * - unit_current_hi
     - 0.906
     - 0.8117
     - 0.8005
     - 0.9088
   * - current_power_lo
     - 1.233
     - 1.453
     - 1.309
     - 1.056
   * - current_power_hi
     - 0.4028
     - 0.5188
     - 0.486
     - 0.4139
   * - current_compression
     - 0.7864
     - 0.7249
     - 0.7389
     - 0.861
   * - power_fit_rms_db
     - 6.795e-15
     - 1.974e-15
     - 3.731e-15
     - 3.353e-15
   * - current_fit_rms_pct
     - 0.1472
     - 0.2499
     - 0.3104
     - 0.03262
   * - gain_condition
     - 1.175
     - 1.177
     - 1.173
     - 1.17
   * - knee_sensitivity_db
     - 0.1061
     - 0.1054
     - 0.1083
     - 0.1075
   * - vbias_range0_v
     - 0.4011
     - 0.5369
     - 0.4825
     - 0.2863
   * - vbias_range1_v
     - 0.7595
     - 0.9079
     - 0.8313
     - 0.5777
   * - mono_falls
     - 0
     - 0
     - 0
     - 0
   * - overlap_db
     - 22.24
     - 23.41
     - 22.52
     - 22.65
   * - agree_db
     - 0.09855
     - 0.2494
     - 0.2767
     - 0.1118

At every corner the model's largest difference from the whole circuit is 0.10 to 0.28 dB, against the specification's 1.0 dB. It is monotonic in both ranges at every corner, and its ranges overlap by 22.2 to 23.4 dB. The low-range gains are solved with a condition number of 1.17 to 1.18, and a 0.05 dB error in one block run moves the high range's code 63 by at most 0.105 to 0.108 dB. Records too long for CI, such as every code in both ranges on transistors, use the model.

Results
-------

The figures come from the sign-off run of commit 7c4b259 at the four locked corners (``.ci/run`` in a clean clone with an empty HOME). Each cell is the worst value at that corner over the row's conditions and samples, as printed by ``scripts/results_table.py``. The View column says what the row's bench simulates: the extracted array with the other blocks as schematics, the schematics only, the model with its block and whole-circuit runs on the extracted array, the sequencer's RTL, or its routed layout. Rows after array_area are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - View
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - main_typical
     - >= 12
     - dBm
     - extracted array
     - 14.48
     - 
     - 
     - 
   * - pout
     - >= 12
     - dBm
     - extracted array
     - 14.48
     - 13.64
     - 14.14
     - 14.51
   * - pout_stretch
     - >= 14 (stretch)
     - dBm
     - extracted array
     - 14.48
     - 
     - 
     - 
   * - drain_efficiency
     - >= 25
     - %
     - extracted array
     - 37.13
     - 36.54
     - 40.9
     - 33.48
   * - dc_power_total
     - <= 150
     - mW
     - extracted array
     - 96.44
     - 
     - 
     - 
   * - third_harmonic (range_hi=0)
     - <= -25
     - dBc
     - extracted array
     - -36.58
     - -43.12
     - -45.35
     - -32.32
   * - third_harmonic (range_hi=1)
     - <= -25
     - dBc
     - extracted array
     - -32.27
     - -34.99
     - -35.48
     - -30.97
   * - drain_peak (range_hi=0)
     - <= 3.3
     - V
     - extracted array
     - 1.794
     - 1.701
     - 1.68
     - 1.903
   * - drain_peak (range_hi=1)
     - <= 3.3
     - V
     - extracted array
     - 2.714
     - 2.462
     - 2.527
     - 2.863
   * - span
     - >= 40
     - dB
     - extracted array
     - 48.54
     - 47.22
     - 48.47
     - 48.88
   * - span_stretch
     - >= 50 (stretch)
     - dB
     - extracted array
     - 48.54
     - 
     - 
     - 
   * - backoff_dc_ratio
     - <= 0.5
     - 
     - extracted array
     - 0.9451
     - 0.9071
     - 0.9244
     - 0.9652
   * - stability_k
     - >= 1
     - 
     - extracted array
     - 1.95
     - 1.534
     - 1.701
     - 1.688
   * - stability_delta
     - <= 1
     - 
     - extracted array
     - 0.822
     - 0.828
     - 0.8203
     - 0.8601
   * - monotonic_step (range_hi=0)
     - >= 0
     - dB
     - extracted array
     - 0.09656
     - 
     - 
     - 
   * - monotonic_step (range_hi=1)
     - >= 0
     - dB
     - extracted array
     - 0.1705
     - 
     - 
     - 
   * - model_monotonic
     - <= 0
     - 
     - model, and extracted-array runs
     - 0
     - 0
     - 0
     - 0
   * - model_overlap
     - >= 0
     - dB
     - model, and extracted-array runs
     - 22.24
     - 23.41
     - 22.52
     - 22.65
   * - model_agreement
     - <= 1.0
     - dB
     - model, and extracted-array runs
     - 0.09855
     - 0.2494
     - 0.2767
     - 0.1118
   * - sequencer_bench
     - <= 0
     - 
     - RTL
     - 0
     - 
     - 
     - 
   * - sequencer_reset
     - <= 0
     - 
     - RTL
     - 0
     - 
     - 
     - 
   * - sequencer_routed
     - <= 0
     - 
     - routed layout
     - 0
     - 
     - 
     - 
   * - sequencer_setup
     - >= 0
     - ns
     - routed layout
     - 20.15
     - 
     - 
     - 
   * - sequencer_hold
     - >= 0
     - ns
     - routed layout
     - 0.1152
     - 
     - 
     - 
   * - array_area
     - reported (stretch)
     - um2
     - layout
     - 2.789e+04
     - 
     - 
     - 
   * - preamp_swing
     - >= 0.8
     - V
     - schematic
     - 1.153
     - 1.032
     - 1.025
     - 1.192
   * - preamp_gain
     - >= 12
     - dB
     - schematic
     - 13.75
     - 12.76
     - 12.69
     - 14.02
   * - frontend_start
     - <= 38
     - ns
     - schematic
     - 23.91
     - 27.5
     - 32.28
     - 19.13
   * - vbias_settle
     - <= 25
     - ns
     - extracted array
     - 14.85
     - 19.6
     - 19.48
     - 11.11
   * - vbias_buffer_margin
     - >= 45
     - deg
     - extracted array
     - 49.43
     - 52.38
     - 47.62
     - 45.56
   * - park_start_error
     - >= -20 <= 20
     - mV
     - schematic
     - 10.83
     - 7.729
     - -2.561
     - -1.137
   * - vbias_offset
     - <= 20
     - mV
     - schematic
     - 8.198
     - 
     - 
     - 
   * - vbias_offset_corners
     - <= 20
     - mV
     - schematic
     - 4.676
     - 6.4
     - 1.591
     - 4.555
   * - stability_cm_k
     - >= 1
     - 
     - extracted array
     - 25.82
     - 23.69
     - 20.95
     - 35.36
   * - stability_cm_delta
     - <= 1
     - 
     - extracted array
     - 0.7882
     - 0.7454
     - 0.761
     - 0.8253
   * - stability_cm_preamp
     - <= 1
     - 
     - extracted array
     - 0.943
     - 0.9347
     - 0.9368
     - 0.9538
   * - idle_current
     - <= 10
     - uA
     - extracted array
     - 0.1074
     - 0.1335
     - 0.003718
     - 0.1589
   * - carrier_duty
     - >= 45 <= 55
     - %
     - schematic
     - 49.21
     - 
     - 
     - 
   * - second_harmonic
     - <= -25
     - dBc
     - extracted array
     - -43.85
     - 
     - 
     - 
   * - segment_gain_spread
     - <= 1.15
     - 
     - extracted array
     - 1.053
     - 1.051
     - 1.069
     - 1.068
   * - model_monotonic_typical
     - <= 0
     - 
     - model, and extracted-array runs
     - 0
     - 
     - 
     - 
   * - start_overshoot
     - <= 0.5
     - dB
     - extracted array
     - 0.4679
     - 0.3218
     - 0.01373
     - 0.2637
   * - start_dip
     - <= 0.5
     - dB
     - extracted array
     - 0.7473
     - 0.5773
     - 2.712
     - 0.596
   * - lv_peak
     - <= 1.5
     - V
     - extracted array
     - 1.234
     - 1.348
     - 1.263
     - 1.085
   * - vbias_dip
     - <= 50
     - mV
     - extracted array
     - 27.01
     - 45.96
     - 28.58
     - 19.23
   * - drain_peak_kit
     - <= 3.0
     - V
     - extracted array
     - 2.714
     - 2.462
     - 2.527
     - 2.863
   * - quiet_no_carrier
     - <= 10
     - mV
     - extracted array
     - 0.01666
     - 0.02543
     - 0.03967
     - 0.0003915

Every binding row is met at every locked corner except backoff_dc_ratio, and every project row except start_dip (see Open items). The model agrees with the whole circuit within 0.28 dB and is monotonic at every corner, and the sequencer's bench, reset test and flow rows are met. The stretch goal of 14 dBm at typical is met (14.48 dBm) and the 50 dB span at typical is missed (48.54 dB). The drain peak covers the whole record, from active rising through the code step. Margins to watch are the start overshoot at typical in the low range (0.47 dB against 0.5 dB), vbias's excursion at slow_hot (46.0 mV against 50 mV) and the vbias buffer's phase margin at fast_cold (45.56 degrees against 45). The preamplifier's common-mode Rollett K is 0.42 to 0.44, below 1, so the row stability_cm_preamp holds its common-mode input reflection with the coil pins open instead. That two-port leaves out the loop from the buffer chain through the replicas into the preamplifier's bias, which the row quiet_no_carrier judges on the whole circuit with active high and no carrier (at most 0.04 mV of buffer-output swing against 10 mV). The drawn array takes 27,893 um2 and passes DRC, LVS and its array_step row in ``signoff/output_array.toml``. Every planted fault was caught in the same run: the segment-phase slip (main_typical), the segment-weight slip that the model catches (model_monotonic_typical), the park switch's swapped gates (park_start_error), the bias_en slip in the sequencer (sequencer_bench) and the layout's switch slip (LVS of the array).

Curves
------

.. image:: model_power.png

Delivered power and output-stage DC current against code in both ranges at typical. The lines are the model and the points are its block runs (circles) and whole-circuit runs (squares).

.. image:: model_efficiency.png

Drain efficiency (delivered power over output-stage DC power) against delivered power in both ranges at typical, from the model and the same runs. At equal delivered power the two ranges draw nearly the same output-stage power, which is why the row backoff_dc_ratio is not met.

.. image:: output_typical.png

Drain and load voltages and the load's harmonics at code 63 in the high range at typical.

.. image:: stability_typical.png

Rollett K and \|delta\| of the preamplifier and the output stage from 0.1 to 3 GHz at code 63 in the high range at typical.

Every curve is drawn by ``scripts/plot_datasheet.py`` from the records of the sign-off run of commit 7c4b259, with the extracted array and the other blocks as schematics.

Layout
------

.. image:: ../layout/output_array.png

The output array is drawn by ``layout/output_array.tcl`` as a common-centroid unit array. Each side's 63 units and one dummy sit in an 8 by 8 block, the two sides are interleaved column by column, and a ring of 52 dummy units surrounds the core. The gate buses run down both edges as mirror images, ordered p0 to p5, vss, array, vss, n5 to n0, each 0.0625 um wide a unit (0.4 um at least), fed at mid-height and shielded by vss in every gap, and every via of the gate path has two cuts or more. Segments 0 to 3 sit in the two middle rows beside their buses, so every unit carries 6.1 to 10.0 fF of gate wiring whatever its segment. Each segment's gate-to-ground switch and neutralising capacitor sit beside its bus, the drains are strapped on TopMetal1, and the sources return through the ring columns on Metal3 to TopMetal1. The array is 173.7 by 160.6 um (27,893 um2), and its extraction adds about 465 fF to drain_p and 450 fF to drain_n. It passes the kit's DRC and LVS in ``signoff/output_array.toml``. Antenna rules and metal current density were checked only by hand for the gate path's vias. The plot is drawn by ``layout/plot.py`` (``make layout-plot``) from the GDS that the Magic script writes.

.. image:: plots/sequencer_layout.png

The routed sequencer, drawn by ``layout/plot.py`` from the GDS that ``flow/run`` wrote in the sign-off run of commit d7a5aed (``make sequencer-plot`` routes it again and redraws it).

Recorded runs
-------------

Runs too long for CI are make targets, and their records are kept under ``runs/``.

``make ramp`` runs the sequencer's RTL in Icarus with one keyed burst (range_in high, target 33, prescale 0), writes its outputs as PWL control pins, steps the whole circuit through the burst with ``benches/ramp.sp`` and measures the delivered-power envelope (``python/kensa/ramp.py``), with the burst's energy more than 5 and 12.5 MHz from the carrier taken from the spectrum of its complex envelope. ``runs/ramp/README.md`` keeps the run at typical, and ``runs/ramp/fast_cold_63/`` a ramp to code 63 at fast_cold, both on commit 1958f77 (parked drivers and the replica pair, the array before its gate path was redrawn, extracted, other blocks schematics). At typical the largest overshoot is 0.15 dB, the deepest dip 0.38 dB (31 to 32), no step's level moves against the code, and the burst's energy is 36.2 dB below its whole more than 5 MHz from the carrier and 37.0 dB below beyond 12.5 MHz. At fast_cold to code 63 the largest overshoot is 0.13 dB, the deepest dip 0.48 dB (31 to 32), the drain peak over the whole record 2.858 V, and the energy more than 5 and 12.5 MHz from the carrier is 41.7 and 42.2 dB below the whole. The earlier design, whose disabled drivers held their outputs at vss, overshot by 3.3 to 5.3 dB at each step that started a large segment.

The start bench (``benches/start.sp``) runs the same order in CI at every corner in both ranges, through 15 to 16, 16 to 32 and 32 to 31, and holds its overshoot, dip, gate-node peak and vbias movement as rows. ``runs/start/README.md`` keeps its recorded attempts.

``runs/crossings.md`` keeps each block's shortest bench at the crossings beyond the locked corners (ff with bcs passives at low supply and 85 C, ss with bcs passives, ff with wcs passives at -40 C). Delivered power is at least 13.16 dBm and the drain peak at most 3.04 V there, and both are rows of ``signoff/crossings.toml`` that CI runs.

``runs/backoff/`` keeps the measured window of the 0 dBm row and its three attempts.

Open items
----------

The row backoff_dc_ratio is not met. At 0 dBm the low range draws nearly the same output-stage DC power as the high range, against a limit of 0.5 of it, because both ranges drive every unit with the same square wave. The measured window and three recorded attempts (``runs/backoff/``) leave it unmet, and it stands in ``signoff/pending`` with its best figure. The closed-loop shape that the plan names as one attempt was not built.

The row start_dip is not met: a starting segment's power falls below the lower of its two levels by up to 2.71 dB at slow_cold, 0.75 dB at typical and about 0.6 dB at the other corners in the low range, and by 0.58 dB at slow_cold in the high range (sign-off run of commit 7c4b259). In the low range the bias feed's switch rectifies part of the gate swing and the park switch is near threshold at mid-supply at ss and -40 C, so the gate starts below its running mean. The high range's figure at slow_cold was not traced. The row stands in ``signoff/pending`` with the six recorded attempts of ``runs/start/README.md``.

Antenna rules and metal current density of the output array were not checked beyond a hand count of the gate path's via cuts.

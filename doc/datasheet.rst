KENSA datasheet
===============

KENSA drives a 100 ohm differential antenna load at 824 to 849 MHz from a 0.5 Vpp differential carrier. Its output stage is a drawn common-source sg13_hv array of 63 units of 20 um per side, split into six binary-weighted segments. A 6-bit code selects the segments and a range bit selects the bias that the mirror bias gives every enabled unit, so you step the delivered power by code within a range and by about 9 dB between ranges. The output drains feed an off-core balun, resonated on chip by the drain tank, and a low-pass L-match that presents about 73 ohm differential at the drains.

Every figure on this page names its run. The rows that place the output array come from its extracted layout with the other blocks as schematics, and the rest come from the schematics, all simulated in ngspice with the kit's models.

Pins
----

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
     - Powers the preamplifier, the buffer chain and the mirror bias. With active low the core draws under 0.1 uA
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

Operation
---------

The carrier is amplified by a neutralised split-gate inverter preamplifier tuned by its off-core coil, squared by a three-stage buffer chain and fanned out to the twelve segment drivers. Each segment driver is a gated inverter that couples the square carrier through cap_cmim onto its segment's gates. The gates are biased from vbias through rppd with a time constant near 2 ns, and the two largest segments have three and five times that, so that their enable charge does not dip vbias. When bias_en is low, a switch in the output array holds the segment's gates at vss. The mirror bias holds the mean current of a driven replica unit at a share of ibias (about 420 uA in the high range and 100 uA in the low range at slow_hot), and a unity-gain buffer with a 25 pF reservoir copies the replica's drain to vbias. Cross-coupled neutralising capacitors in the preamplifier and in every output segment keep both stages stable.

Drive the control pins as the ramp sequencer will. Raise active with the carrier running, and apply the code two 26 MHz ticks (76.9 ns) later, with each bias_en one tick ahead of its code bit when you step the code. In the sign-off run of commit a1d96c5 the front end starts within 32.3 ns and vbias settles within 24.2 ns of active at every corner, and the output-stage current settles within 1% in 45 ns of a code step (slow_hot and slow_cold, extracted array).

Layout
------

.. image:: ../layout/output_array.png

The output array is drawn by ``layout/output_array.tcl`` as a common-centroid unit array. Each side's 63 units and one dummy sit in an 8 by 8 block, the two sides are interleaved column by column, and a ring of 52 dummy units surrounds the core. Each segment's gate bus runs to its gate-to-ground switch and neutralising capacitor at the array edge, the drains are strapped on TopMetal1, and the sources return on a Metal1 to Metal5 mesh. The array is 159 by 235 um (37,400 um2). It passes the kit's DRC and LVS in ``signoff/output_array.toml``, and its extraction adds about 420 fF to each drain (an AC run of Magic's extracted netlist at typical and 836.5 MHz, outside CI). Antenna rules and metal current density were not checked.

Results
-------

The figures come from the sign-off run of commit a1d96c5 at the four locked corners (see the README for their conditions). Each cell is the worst value at that corner over the row's conditions and samples, as printed by ``scripts/results_table.py``. The View column says what the row's bench simulates: the extracted array with the other blocks as schematics, or schematics only.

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
     - 14.84
     -  
     -  
     -  
   * - pout
     - >= 12
     - dBm
     - extracted array
     - 14.84
     - 13.55
     - 14.24
     - 15.79
   * - pout_stretch
     - >= 14 (stretch)
     - dBm
     - extracted array
     - 14.84
     -  
     -  
     -  
   * - drain_efficiency
     - >= 25
     - %
     - extracted array
     - 37.92
     - 36.22
     - 40.82
     - 37.34
   * - dc_power_total
     - <= 150
     - mW
     - extracted array
     - 96.13
     -  
     -  
     -  
   * - third_harmonic (range_hi=0)
     - <= -25
     - dBc
     - extracted array
     - -36.09
     - -41.6
     - -42.94
     - -32.25
   * - third_harmonic (range_hi=1)
     - <= -25
     - dBc
     - extracted array
     - -31.17
     - -34.73
     - -34.62
     - -28.7
   * - drain_peak (range_hi=0)
     - <= 3.3
     - V
     - extracted array
     - 1.938
     - 1.776
     - 1.765
     - 2.372
   * - drain_peak (range_hi=1)
     - <= 3.3
     - V
     - extracted array
     - 2.757
     - 2.442
     - 2.532
     - 3.072
   * - span
     - >= 40
     - dB
     - extracted array
     - 49.51
     - 48.09
     - 49.6
     - 50.67
   * - span_stretch
     - >= 50 (stretch)
     - dB
     - extracted array
     - 49.51
     -  
     -  
     -  
   * - backoff_dc_ratio
     - <= 0.5
     -  
     - extracted array
     - 0.9589
     - 0.9328
     - 0.9482
     - 0.9732
   * - stability_k
     - >= 1
     -  
     - extracted array
     - 1.955
     - 1.536
     - 1.7
     - 1.7
   * - stability_delta
     - <= 1
     -  
     - extracted array
     - 0.8053
     - 0.8266
     - 0.8178
     - 0.7765
   * - monotonic_step (range_hi=0)
     - >= 0
     - dB
     - extracted array
     - 1.331
     -  
     -  
     -  
   * - monotonic_step (range_hi=1)
     - >= 0
     - dB
     - extracted array
     - 0.2896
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
     - 18.24
     - 21.85
     - 24.22
     - 18.74
   * - vbias_dip
     - <= 50
     - mV
     - extracted array
     - 31.32
     - 41.89
     - 34.62
     - 26.93
   * - vbias_buffer_margin
     - >= 45
     - deg
     - extracted array
     - 51.79
     - 55.12
     - 50.5
     - 47.91
   * - vbias_offset
     - <= 20
     - mV
     - schematic
     - 19.09
     -  
     -  
     -  
   * - stability_cm_k
     - >= 1
     -  
     - extracted array
     - 28.95
     - 26.75
     - 24.15
     - 38.27
   * - stability_cm_delta
     - <= 1
     -  
     - extracted array
     - 0.6964
     - 0.6446
     - 0.6677
     - 0.7269
   * - stability_cm_preamp
     - <= 1
     -  
     - extracted array
     - 0.9427
     - 0.9352
     - 0.9377
     - 0.953
   * - idle_current
     - <= 10
     - uA
     - schematic
     - 0.07469
     - 0.0963
     - 0.002494
     - 0.1034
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
     - -47.26
     -  
     -  
     -  


Every built row is met except backoff_dc_ratio. At 0 dBm the low range draws 0.93 to 0.97 of the high range's output-stage DC power, against a limit of 0.5, because both ranges drive every unit with the same square wave. Three recorded attempts and the measured window (``runs/backoff/``) leave it unmet, and it stands open in ``signoff/pending``. The stretch goal of 14 dBm at typical is met and the 50 dB span at typical is missed by 0.5 dB. The drain peak covers the whole record, from active rising through the code step. The array takes 37,407 um2.

Plots
-----

.. image:: output_typical.png

.. image:: stability_typical.png

Both plots are drawn by ``scripts/plot_datasheet.py`` from the records of the sign-off run of commit a1d96c5, with the extracted array and the other blocks as schematics. The layout plot above is drawn by ``layout/plot.py`` (``make layout-plot``) from the GDS that ``layout/output_array.tcl`` writes.

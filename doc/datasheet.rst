KENSA datasheet
===============

KENSA drives a 100 ohm differential antenna load at 824 to 849 MHz from a 0.5 Vpp differential carrier. Its output stage is a common-source sg13_hv array of 63 units of 16 um per side, split into six binary-weighted segments. A 6-bit code selects the segments and a range bit selects the bias that the mirror bias gives every enabled unit, so you step the delivered power by code within a range and by about 8 dB between ranges. The output drains feed an off-core balun, resonated on chip by the drain tank, and a low-pass L-match.

Every figure on this page comes from the schematic netlists (no layout is drawn yet), simulated in ngspice with the kit's models, and names its run.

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
     - Powers the preamplifier and the mirror bias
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

The carrier is amplified by a neutralised split-gate inverter preamplifier tuned by its off-core coil, squared by a three-stage buffer chain and fanned out to the twelve segment drivers. Each segment driver is a gated inverter that couples the square carrier through cap_cmim onto its segment's gates. Its gates are biased from vbias through rppd with a time constant under 2.2 ns, and when bias_en is low they are held at vss. The mirror bias holds the mean current of a driven replica unit at a share of ibias (about 300 uA in the high range and 150 uA in the low range, set at slow_hot), and a unity-gain buffer copies the replica's drain to vbias. Cross-coupled neutralising capacitors in the preamplifier and in every output segment keep both stages unconditionally stable.

RESULTS

Plots
-----

.. image:: output_typical.png

.. image:: stability_typical.png

Both plots are drawn by ``scripts/plot_datasheet.py`` from the records of a sign-off run.

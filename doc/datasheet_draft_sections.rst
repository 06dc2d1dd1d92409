Ramp sequencer
--------------

The ramp sequencer (``rtl/ramp_sequencer.sv``) drives the core's control pins from the transceiver's logic. It runs on the 26 MHz clock, and every input is taken as synchronous to it.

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
     - Range for the next burst, taken on the rising edge of tx_en
   * - prescale[2:0]
     - input
     - One code step every 2^prescale clock ticks (38.5 ns to 4.92 us)
   * - code[5:0], bias_en[5:0], range_hi, active
     - output
     - To the core's pins of the same names

When tx_en rises from idle, the sequencer takes range_in onto range_hi and raises active. After the settle count of two ticks (76.9 ns) it raises bias_en for code 1, and one step later code 1 follows. The code then climbs by one every 2^prescale ticks until it reaches target. bias_en is the OR of the present code and the next one, and the next code is fixed one whole step ahead, so a segment's gates are always released to vbias one step before its drive starts. When tx_en falls, the code steps down to 0 and active falls on the following tick. On the way down a segment's bias is released on the same tick as its drive stops.

If tx_en rises again during the ramp-down with the same range_in, the code turns and climbs again from where it is. With the other range_in the sequencer finishes the ramp-down, switches range_hi with active held high, waits the settle count again and ramps up in the new range. A change of range_in while tx_en stays high is ignored.

The settle count covers the front end's start (at most 32.3 ns, slow_cold) and the mirror bias's settling after active rises (at most 24.2 ns, slow_cold) in the sign-off run of commit a1d96c5, which simulated the extracted array.

Design notes
============

Each entry is a failure met while designing KENSA, with its cause and its fix. Figures come from the schematic netlists, simulated in ngspice with the kit's models, and name the bench and corner where they were seen. Block-bench runs were made outside CI and their folders are not kept.

Preamplifier tank across the outputs skewed the duty cycle
   A single cap_cmim across the preamplifier outputs tuned the differential mode only, so each side's second harmonic went unfiltered and the buffer chain's duty cycle moved between 48.0% and 52.9% over the corners. The tank is now two capacitors of 2.29 pF from each output to vss, which hold the duty cycle within 49.6% to 50.8% at typical, slow_cold, fast_cold and slow_hot (``benches/frontend.sp``). It costs about 2,300 um2 of MIM more.

Floating balun secondary
   The balun secondary and the L-match had no DC path to ground, which leaves the operating point singular. The 100 ohm load is now two 50 ohm resistors with the midpoint at ground, as a differential antenna port is terminated.

Whole-circuit transient over its CPU budget
   With Gear integration at reltol = 1e-4 one whole-circuit transient of 36 ns took 48 s of CPU, over the 45 s budget. At reltol = 1e-3 it takes 25 s, and delivered power, drain efficiency and peak drain voltage move by less than 0.02 dB, 0.1 point and 2 mV (full bench, typical corner, code 63, high range). Both runs used a fixed-voltage stand-in for mirror_bias, which did not exist yet; the final circuit's transient of 42 ns takes 27.3 s. The benches use Gear at the default reltol.

Preamplifier unstable above 0.5 GHz
   The first-cut preamplifier, taken as a differential two-port from the 100 ohm carrier port into its coil and the buffer chain, gave Rollett K of 0.35 at 0.9 GHz falling to 0.17 at 3 GHz (typical). The Miller capacitance of its large inverter devices and the PMOS self-bias resistor fed the outputs back to the gates. Cross-coupled neutralising capacitors (about 30 fF to the NMOS gates and 75 fF to the PMOS gates, each equal to the overlap it cancels) and a 50 ohm rppd in series with each input now give K of at least 1.55 and abs(delta) of at most 0.82 from 0.1 to 3 GHz at typical, slow_hot, slow_cold and fast_cold (``benches/preamp_sp.sp``, and the stability bench in the sign-off run of commit 1f48cc9). Neutralisation alone left K at 0.87 at slow_hot, because the kit's MIM capacitors move by 10% apart from the transistors' overlap.

Output network retuned for fast_cold
   With the drains loaded by 80 ohm at a loaded Q near 2.8, the output stage gave only 11.8 dBm at fast_cold. The balun and L-match now present about 85 ohm at a loaded Q near 2.6, with a 5.2 pF drain tank, which gives 12.85 dBm at typical, 12.36 dBm at slow_hot and 12.47 dBm at fast_cold with an ideal gate bias (``benches/output_stage.sp``).

Mirror bias too slow for the whole-circuit transients
   Every transient starts from the DC operating point, where the carrier is absent, and the replica then needs about 0.3 V more gate bias than when it is driven. In the first cut the vbias buffer's 200 uA sink slewed 20 pF at about 14 mV/ns, and the replica loop's 2 ns gate pole sat inside the loop, so the output-stage current took 48 ns to settle at code 63 in the high range (full bench, typical) and still moved 1.5% after 60 ns at code 1 in the low range (span bench, typical). The settledness check of the whole-circuit benches failed those runs, as it should. The sink is now 600 uA idle, vbias carries 6 pF, the replica's drain node 1 pF, and an rppd of 2 kohm with 1 pF adds a zero to the replica loop. vbias now settles within 0.5% in 17 to 19 ns after the carrier starts, at typical, slow_cold, fast_cold and slow_hot (``benches/mirror_bias.sp``, row vbias_settle), and the benches measure after 30 ns.

Netlisting failed with another kit named in PDK
   The kit's xschemrc reads the PDK variable, and with another kit's name there it stopped before the project's symbols were on the library path, so every cell that places another cell's symbol failed to netlist. ``scripts/netlist_cell`` now sets PDK to ihp-sg13g2 for xschem, and keeps only the cell's own subcircuit, so a cell below another is defined once, from its own netlist.

Ring of dummy units merged into one device
   The 52 dummy units around the array, all terminals on vss, are one device of 832 um in the schematic. As 52 devices they added about 23% to the CPU time of a transient and changed no figure. The drawn ring will need device merging in LVS, or the schematic expanded to match it.

Delivered power short at slow_hot
   The first whole-circuit sign-off run (commit 781bffa) gave 11.92 dBm at slow_hot (code 63, high range), 0.08 dB under the specification's 12 dBm, while the output stage alone with an ideal gate bias had given 12.36 dBm. The high-range share PMOS of the mirror bias (M14) was widened from 89.5 um to 100 um, about 6% more mean current per unit, which gives 12.05 dBm at slow_hot and 13.72 dBm at fast_cold (full bench, confirmed in the sign-off run of commit 1f48cc9). A further step to 115 um gave 11.93 dBm at slow_hot, so more share does not buy power there, and the margin stays thin.

No follower could hold vbias at 1.08 V
   The plan had the mirror bias hold vbias by decoupling alone or with a follower, and no feedback amplifier. Decoupling alone recovered too slowly from a segment enable, an NMOS follower ran out of headroom at slow_hot and a PMOS follower at fast_cold in the low range, since vbias spans 0.40 to 0.88 V over the corners and ranges. vbias is therefore a unity-gain buffer's copy of the replica's drain. Its phase margin at the operating point is 68 to 85 degrees over the corners (``benches/mirror_bias.sp`` in the sign-off run of commit 1f48cc9), held by the row vbias_buffer_margin.

Drain peak taken after settling only
   The full bench first took the drain peak over the measured window only, which gave 2.84 V at fast_cold in the high range. Each transient starts from the carrier-less operating point, where vbias sits about 0.3 V above its driven value, so the first periods run hot, and over the whole record the drain reaches 3.21 V at 2.8 ns (fast_cold, records of the sign-off run of commit 1f48cc9). The measurement now takes the peak over the whole record. The margin to 3.3 V is 0.09 V, and a power-up through the sequencer's ramp is still to be shown.

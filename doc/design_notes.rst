Design notes
============

Each entry is a failure met while designing KENSA, with its cause and its fix. Figures come from ngspice with the kit's models and name the bench and corner where they were seen. They come from the schematic netlists unless the entry says that the drawn array was simulated from its extraction, with the other blocks as schematics. Block-bench runs were made outside CI and their folders are not kept.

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

Array widened for the drawn layout's margin
   With 16 um units the whole circuit gave 12.05 dBm at slow_hot, 0.05 dB over the specification's limit, before any layout parasitics. The units were widened to 20 um (63 a side, 1260 um per side), the drivers and coupling capacitors were scaled by 1.25 and the bias feed rppd shortened by the same factor, so the bias time constant stays near 2 ns (``benches/segment_driver.sp``, 1.81 ns at typical). With the high-range share scaled too, the schematic gave 12.98 dBm at slow_hot (full bench, code 63, high range).

Share devices of another finger width than their reference
   Widening the high-range share device M14 from 145u in 8 fingers to 170u gave less replica current, not more: 289 uA in 8 fingers and 177 uA in 6 fingers, against 324 uA before (``benches/bias_offset.sp``, slow_hot). The reference diode M10 has fingers of 12.5 um, and in these models a mirror whose fingers are wider than its reference's carries up to 45% less than its width ratio. Both share devices are now drawn in 12.5 um fingers (M13 = 50u in 4, M14 = 200u in 16), and the share rises with width again (366 uA at 150u, 423 uA at 200u).

Load line moved to about 73 ohm
   The drawn array's extraction cost 0.45 dB at slow_hot (12.79 dBm on the schematic, 12.34 dBm extracted), and ss transistors with bcs capacitors gave about 0.5 dB less again. A higher drain resistance gave less power, since the stage is at its knee at slow_hot. The L-match now has a 3.0 nH series coil and a 2.5 pF shunt capacitor, so the drains see about 73 ohm in place of 85 ohm, and the high-range share is about 420 uA a unit at slow_hot. The drain tank was retuned for the extracted drain capacitance to four units of 26.75 um (4.3 pF). Extracted, this gives 13.55 dBm at slow_hot and 13.16 dBm at slow_bcs, with 3.05 V of drain peak at fast_cold. The trials are recorded in ``runs/load_line.md``.

Lower low-range share slowed the replica loop's start
   The low-range share was lowered to widen the range offset, from about 150 uA to about 105 uA a unit at slow_hot. The replica loop then took 38 ns from active rising to settle within 1% in the low range (slow_hot), because the smaller share charges the loop capacitors more slowly. The loop's two 1 pF capacitors were halved and the zero resistor R2 doubled, which keeps the zero at 2 ns and brings the start back to 20 ns within 1% (design runs at slow_hot, not kept).

Whole output stage on vbias in the sequencer's order
   The mirror-bias bench loaded vbias with side p's segments only, and enabled bias and drive of segment 5 together. With both sides' output stage and each bias_en one 26 MHz tick ahead of its drive_en, as the ramp sequencer drives them, vbias dipped 88 to 100 mV (typical, slow_hot), against the 50 mV limit of the row vbias_dip. Enabling segment 5's bias pulls vbias down as the gates charge, and starting its drive one tick later pushes vbias up as the drive's mean steps through the coupling capacitors. The two largest segments now have three times the bias-feed resistance (spread = 3), which spreads their charge over about 5 ns.

Stability bench at code 0
   Once the control pins of the benches became ramps in the product's order, they started at 0 V, so the stability bench's operating point had active low and code 0. The S-parameters were then of a dead stage. A bench that needs the final operating point now sets steady = 1, which holds every pin at its final level from t = 0.

Mirror-bias bench over ten minutes a corner
   With the whole output stage in the bench, a 10 ps print step and reltol = 1e-4, one corner of the mirror-bias bench ran for more than 11 minutes. It now samples 60 points a carrier period (20 ps) at the default reltol and takes 4.5 to 6 minutes a corner on a shared machine.

Extracted array four times slower to simulate
   Magic extracts every finger as a device, 846 MOS in the array against 141 in the schematic, and one whole-circuit transient took 3 minutes 42 seconds. ``python/kensa/merge.py`` merges parallel fingers of equal nets and size into one device each (27 devices), and keeps every extracted capacitor, so the transient takes 51 seconds. At typical the merged netlist gave 13.58 dBm against 13.71 dBm for Magic's own netlist (full bench, code 63, high range, before the load line was moved), so it is 0.13 dB pessimistic. The kit scales MOS mismatch with the device area, so a merged segment keeps the spread of its units.

Buffer chain drew crowbar current with no carrier
   With no carrier the self-biased first stage of the buffer chain rests at its trip point, so the chain and the segment-driver inputs conducted 2.8 mA at typical and 6.4 mA at fast_cold (``benches/frontend_startup.sp``). The chain now has an active input. With active low, transmission gates open the self-bias and small pull-downs hold the first gates at vss, so every stage rests at a rail, and the whole core draws 2.3 to 100 nA (``benches/idle.sp``, row idle_current).

Self-bias switch nearly off at slow_cold
   A transmission gate of 2 um and 4 um in the self-bias path measured 46 kohm at mid-supply at slow_cold, against the 50 kohm resistor that it switches. It is now 4 um and 8 um, 0.5 to 23 kohm over the corners, and the front-end rows did not move.

Preamplifier tank detuned by the pin loads
   150 fF of pad and ESD capacitance at the carrier and coil pins, with the 30 fF coil line, moved the tank's peak down by 3.0 to 3.5% (typical 881 to 849 MHz, slow_hot 844 to 814 MHz), and preamp_gain fell to 12.57 dB at slow_cold. The tank capacitors C4 and C8 went from 1.95 pF to 1.77 pF, which brings the peaks back to 881, 846, 848 and 920 MHz (typical, slow_hot, slow_cold, fast_cold).

Preamplifier common-mode K below 1
   The cross-coupled neutralising capacitors add to the gate-drain capacitance in common mode, and the common-mode input has little loss, so the preamplifier's common-mode Rollett K is 0.42 to 0.44 at every corner (``benches/stability_cm.sp``). The off-core coil leaves the preamplifier's outputs open in common mode, and with them open the common-mode reflection at the carrier pins stays at 0.94 to 0.95, which the row stability_cm_preamp holds. That two-port does not include the path from the buffer chain through the replicas back into the preamplifier's bias, which the row quiet_no_carrier covers in the whole circuit. A common-mode network at the inputs raised K to 1.3 in design runs but cost 1.4 to 1.6 dB of differential gain, which slow_cold cannot spare.

Capacitor generator refused small sides
   Magic's cap_cmim generator refuses sides under 2 um and would have drawn 2 um capacitors for the neutralisation of the small segments, which fails LVS on size. The layout script passes the rule's minimum of 1.14 um to the generator.

Contacts at the ends of the tap rows
   Contacts painted to the end of each substrate-tap diffusion broke rules Cnt.c and Cnt.g2. The tap diffusion now runs 0.3 um past its last contact.

Gate switches fed through the substrate
   The gate-to-ground switches' sources and bulk reached vss only through the substrate, which LVS takes as open. A Metal1 strap joins the switch taps to the array's tap rows.

Small Metal2 pads
   The Metal2 landing pads of the hold vias were 0.09 um2, under the 0.144 um2 minimum of rule M2.d. They are now 0.44 um squares.

Antiphase gate tracks side by side
   The first extraction gave 113 fF between gate_p5 and gate_n5, because the two sides' gate tracks ran next to each other in every row. The tracks are now ordered by side with a vss shield track between them, and no gate-to-gate coupling is among the largest extracted pairs, which are all above 17 fF.

vbias buffer dead at 0.3 V
   In the low range at fast_cold vbias sits near 0.32 V, where the buffer's NMOS input pair had no headroom, and vbias stayed at 0 V for 18 ns after active rose (``benches/mirror_bias.sp``, settle 35.4 ns). A PMOS input pair beside the NMOS pair now folds its currents into the same load mirror, and the settling there is 18.7 ns. These runs simulated the drawn array from its extraction.

Slow starts of the mirror bias's references
   At slow_cold the share gates (pbias) took about 8 ns to fall from vdd through M9 alone, the gate-line switch M6 and M7 was nearly off and made nmir take about 10 ns, and the wider high-range share M14 charged its gate through the range switch in 30 ns, so vbias took 40 ns to settle. A capacitor from pbias to a node that falls when active rises now pulls pbias most of the way, half of the replica loop's integrating capacitor is lifted by a node that rises with active, and the gate-line and range switches are wider. The settling at slow_cold is now 24.2 ns (sign-off run of commit a1d96c5), 0.8 ns inside the row's limit. Lifting all of the integrating capacitor overshot rdrain to 0.57 V against the 0.33 V it needs at fast_cold, so only half is lifted. These runs simulated the drawn array from its extraction.

vbias dip on enabling segment 5
   The vbias buffer first sourced the gates' charge through a class-A path and a 6 pF reservoir. It now has a 25 pF reservoir and a 600 uA tail for slew at the pass gate. A boost sink that turned on when the pass device starved was tried and removed, because its delay made vbias undershoot 45 to 64 mV after the drive started. With segment 5's bias feed at spread = 3 the dip at slow_hot was 56.3 mV, at spread = 4 it was 47.8 mV, with spread = 4 and a 33 pF reservoir 44.4 mV, and at spread = 5 41.9 mV (design runs of ``benches/mirror_bias.sp``). spread = 5 was kept, since it costs no area, and the dip is 26.9 to 41.9 mV over the locked corners and 49.6 mV at ss with bcs capacitors (``runs/crossings.md``). These runs simulated the drawn array from its extraction.

Buffer loop gain taken at the carrier-less operating point
   The bench took the vbias buffer's loop gain at the DC operating point, where the carrier is absent and the replica needs about 0.3 V more gate bias. With the wider high-range share rdrain sat at 1.007 V on the 1.08 V supply at slow_hot, the pass device had 78 mV across it, the loop gain never reached 0 dB and no phase margin was printed. The buffer runs at the driven level, so the bench now holds rdrain at the level that its transient settled to while it takes the loop gain. The phase margin is 47.9 to 55.1 degrees over the locked corners. These runs simulated the drawn array from its extraction.

Segment 5 settling after the code step
   With spread = 5 on segment 5, the backoff bench's runs at code 32 in the high range were refused at slow_hot and slow_cold, because the output-stage current still moved 1.2 to 1.4% between the last two five-period windows 36 ns after the code step. The whole-circuit benches now measure 50 ns after the code step. In the sign-off run of commit a1d96c5 the output-stage current was within 1% of its final value 45 ns after the code step at the slowest (slow_hot and slow_cold) and 22 to 31 ns at typical and fast_cold. These runs simulated the drawn array from its extraction.

Settle count and run length for the sequencer
   The whole-circuit benches raise active with the carrier running, apply the code and bias_en two 26 MHz ticks (76.9 ns) later, and end 50 ns and ten carrier periods after the code step, 140 ns in all. In the block benches the front end starts within 32.3 ns (slow_cold, schematics) and the mirror bias settles within 19.6 ns (slow_hot, extracted array) of active (sign-off run of commit 7c4b259), and the crossings (``runs/crossings.md``) stay within them. Those benches feed the preamplifier from an ideal 100 uA and drive the replicas from before active. In the whole circuit the preamplifier's bias comes from the mirror bias and the replicas see the carrier only once the front end runs, so the whole chain takes longer than either figure. The whole-circuit benches, which apply the code two ticks after active, meet their rows at every corner, but the whole chain's start is not timed by any row. The ramp sequencer should use the same settle count.

Planted fault lost with the top level's driver lines
   Moving the segment drivers into ``spice/output_stage.spice`` left the segment-phase fault patch pointing at lines that were no longer in ``spice/kensa.spice``, so the patch did not apply and the fault check failed in a clean-clone run. The patch now changes the same driver line in ``spice/output_stage.spice``, and it drops delivered power at typical from 14.83 to 9.59 dBm, which the row main_typical catches. These runs simulated the drawn array from its extraction.

Model fitted jointly on every block run
   The first fit took all ten of the model's power parameters at once from the twelve block runs. It matched them within 0.07 dB, but the segment gains came out as 1, 1.16, 0.32, 1.89, 1.44 and 2.20, so the model fell at every step onto a multiple of 4 (mono_falls 16) and was 3.0 dB off the whole circuit at code 8 in the high range (model bench at typical). The calibration codes mix segments, and the knee traded against the gains. A later joint fit with a separate power of the segment gain for the high range agreed within 0.39 dB at typical, but at slow_hot it settled on a soft knee (sharpness 0.65) that compressed the low range and put the model 1.06 dB above the whole circuit at code 8 in the low range. The fit now solves the low range, which lies 8 dB or more below the knee, as linear for the six segment gains, takes the high range's unit amplitude and power of the gain from codes 1 to 24 and the knee from codes 48 and 56. Refitted on the same block runs, the largest difference from the whole circuit is 0.25 to 0.45 dB at typical, slow_hot and fast_cold, and a model bench run at slow_cold with the final fit gives 0.26 dB. These runs simulated the drawn array from its extraction.

Mirror-bias calibration run left unsettled at slow_cold
   The model's mirror-bias run first started with active high at the operating point, where the replica is undriven and vbias sits about 0.3 V high, and ended at 36 ns. At slow_cold vbias still moved 1.0% between its last two five-period windows, against the 0.2% that the calibration allows, and the model bench stopped. The run now raises active at 1 ns with the carrier running, as the sequencer does, and ends at 45 ns (vbias 0.558 V and 0.841 V in the two ranges at slow_cold, settled).

Range switch planned from the old range
   If tx_en returned with the other range_in on a step edge, the sequencer planned one more step up in the range it was leaving before it finished the ramp-down (codes 6, 5, 6, 5, 4), because the goal and the end of the ramp-down read the registered switch flag, which changes only after that edge. The sequencer bench counted 8455 failed checks. A combinational switch decision on the key's own edge now drives the goal and the end of the ramp-down, and a switch on that edge takes range_in directly.

Planted model fault that left a run unsettled
   The first planted fault for the model gave segment 5's drivers weight 16. The model then fell at the 31-to-32 step (mono_falls 2) at typical, slow_hot and fast_cold, but at slow_cold the doubled bias resistance on the slowest feed left a run's output-stage current moving 1.09% between its last two five-period windows, so the model bench stopped there and the fault did not count as caught (clean-clone run of commit 5d2e888). The planted slip is now segment 3's drivers at weight 4, whose feed has no spread, and the model falls at every step onto bit 3 (mono_falls 8 at typical and slow_cold in design runs).

Power overshoot when a segment's drive starts
   A disabled segment driver held its output at vss while bias_en biased the gates to vbias a step ahead. When the drive started, the gates swung upward from vbias, so their mean started about 0.3 V high and decayed through the bias feed. The start bench in the sequencer's order gave overshoots of 4.7 dB (typical, high range) and 10.4 dB (typical, low range), a gate node at 1.61 V, above the sg13_lv flag of 1.6 V, and the ramp runs had shown 3.3 to 5.3 dB at each step that started a large segment. A disabled driver now floats and a transmission gate holds its drive at park, the running mean of a driver, so the coupling capacitor already holds vbias less that mean when the drive starts. The overshoot is 0.12 to 0.42 dB and the highest gate node 1.35 V over the locked corners in the high range (start bench, extracted array, other blocks schematics, design runs before the final sign-off run).

Hand-over gap at a code step
   The first parked driver took its park from its own carrier through one RC and switched through a weight-scaled inverter on its code pin. The start bench then showed a dip of 2.1 to 2.3 dB lasting about 2 ns at every step that stopped some segments and started others (typical, both ranges). The code pins' load grew with the weight, so through the 1 kohm logic driver a large segment started up to 0.3 ns after the small ones stopped, and the output network, whose envelope answers in about 1 ns, passed that gap to the load. Every code pin now sees one fixed 16u and 8u inverter, a shared enable per segment drives both sides' drivers, the stopping segment lags the starting one by about 100 ps through a weak pull-down on en, and the hold switches close over about 2 ns. A stopping drive is left at a rail, and the park switch is 1.5u and 3u per unit so that this kick ends within about 30 ps. On the output stage alone with an ideal vbias the three steps of the start bench then gave dips and overshoots of 0.01 to 0.33 dB at typical and slow_hot.

Parked segments' ripple reached the load
   With its park taken from one carrier through a 2 ns filter, a parked gate carried about 80 mVpp of carrier ripple while bias_en was ahead, and that current, behind the running segments' in phase, took power from the load during the leading tick. The park reference now averages inverters on both carriers, whose fundamentals cancel. What remains during the leading tick in the high range is the output conductance and the quiescent current of the biased but undriven units, about 0.2 dB at slow_cold for the steps 15 to 16 and 16 to 32, in which as many units are parked as run. It is part of the start_dip figure.

Per-driver park and enable doubled the run time
   Each driver with its own enable chain and two park inverters held 24 MOS devices against 10 before, and one whole-circuit transient took 96 s against 55 s (full bench, typical, high range). The enable chain and hold inverter are now one block per segment for both sides (segment_enable), and the park one block per side (park_reference), which leaves 8 MOS devices a driver. The same run takes 51 s.

vbias pulled down by segments 0 to 4 starting together
   On the step from 32 to 31, bias_en raises segments 0 to 4 together, and with segments 0 to 3 on spread 1 the enable charge pulled vbias 51 mV below its settled value at typical and 67 mV at slow_hot. Segments 0 to 3 now have spread 3 like segment 4, which gave 53.6 mV at slow_hot with the earlier mirror bias, and the cascoded replica pair of the mirror bias (below) brings the worst to 46.7 mV (start bench, high range).

Replica's drain carried the carrier
   The replica unit's drain, which biased its own gate and fed the vbias buffer, carried 0.37 to 0.41 Vpp of carrier ripple. The buffer rectified it, so vbias sat 37.0 mV from the replica at fast_cold, and the ripple dipped the replica toward triode, so a unit with its drain at vpa carried 1.84 dB (high range) and 2.88 dB (low range) more than the replica at fast_cold. One replica behind a cascode still left 0.2 to 0.78 Vpp. The replica is now a pair, one on each carrier, into one drain node where their carrier currents cancel, behind a PMOS cascode that holds that node about 0.18 V below vdd. The node that biases the pair's gates (rbias) carries 3 to 13 mVpp and feeds the buffer. The offset is at most 7.8 mV and a unit carries 0.53 to 1.32 dB more than the replica at the locked corners (bias_offset bench, schematic). The remaining excess is mostly the unit's output conductance between the replica's drain (0.90 to 1.15 V) and vpa, which only a vpa pin in the core would remove. With units no longer over-biased at fast_cold, delivered power there fell from 15.79 to 14.58 dBm and the drain peak from 3.07 to 2.86 V (full bench, extracted array).

Cascode of the replica pair
   A 25 uA standing current let the cascode cut off in the low range, so rbias could only fall at the sink's 21 uA and had not settled by 45 ns; it is 50 uA. The cascode's gate bias through 6 kohm settled with a 7 ns time constant and took the start to 30 to 34 ns; it is 3 kohm with a kick capacitor. The doubled shares doubled the load on pbias and slowed the start to 29 to 36 ns, so the reference is 200 uA. The lift on the loop capacitor overshot the low range, whose rbias is now lower, so it was removed and the loop capacitors retuned. vbias settles in 15.3 to 23.1 ns (mirror_bias bench).

Merged array devices ran hot
   The extraction's fingers were merged into one device per segment, up to 128 fingers. The kit's hv card scales the body resistance with the finger count over the width, so such a device had the body of one 4-finger unit, its body pumped at the carrier, and at equal terminal voltages it carried 6 to 10% (64 fingers) and 15 to 21% (128 fingers) more current per finger than a unit. Low-range power at code 63 read 1.0 dB high at typical and 1.6 dB high at fast_cold, and segments 4 and 5 looked stronger per unit than the small ones, which explains much of the model's fitted gains of 1.5 and 1.9. Merged devices then held at most 32 fingers, which later proved still 6% high a unit in the low range (see Merge of 32 fingers read the low range high), and the full bench summed the parts of segments 4 and 5. With that, spread 3 on segments 0 to 4 and the redrawn gate path, the largest over the smallest per-unit fundamental drain current of the six segments is 1.02 to 1.04 in the high range and 1.05 to 1.12 in the low range at the locked corners, against 1.11 to 1.21 and 1.32 to 1.64 before the gate path was redrawn (full bench, extracted array, design runs on commit d6101fa).

Gate path of the drawn array
   Every gate bus was 0.6 um Metal3 and every track 0.3 um Metal2 whatever the weight, every via of the gate path was a single cut (201 on Via1, 70 on Via2, 12 each on Via3 and TopVia1), side n's gate nets carried 1.8 to 2.4 times side p's Metal1, and segment 0 had 22.7 fF (p) and 29.7 fF (n) of gate wiring against 8.0 to 8.4 fF a unit on segment 5. The buses are now 0.0625 um a unit wide (0.4 um at least) and fed at mid-height, every gate-path via has two cuts or more (three on tracks that carry 8 units), the sides are mirror images ordered p0 to p5, vss, array, vss, n5 to n0 with a vss shield in every gap, and segments 0 to 3 sit in the two middle rows beside their buses. The array shrank from 37,407 to 27,893 um2. Segments 2 to 5 now carry 6.1 to 7.1 fF a unit and segments 0 and 1 8.8 to 10.0 fF. Segment 1's two units must keep their centroid at the array centre, so their shared track reaches it, and segment 0 carries its switch, capacitor connection and bus alone. The drains gained about 40 fF (465 and 450 fF). The table below is printed by ``scripts/gate_wiring.py --rst`` from Magic's unmerged extraction of the final layout (capacitance only).

   .. list-table:: Gate wiring capacitance per unit (fF)
      :header-rows: 1
   
      * - segment
        - units
        - side
        - vss
        - own_drain
        - other_drain
        - gates
        - other
        - total
      * - 0
        - 1
        - p
        - 6.07
        - 0.74
        - 0.40
        - 2.04
        - 0.71
        - 9.97
      * - 0
        - 1
        - n
        - 5.90
        - 0.73
        - 0.42
        - 1.94
        - 0.80
        - 9.79
      * - 1
        - 2
        - p
        - 4.93
        - 0.80
        - 0.27
        - 2.47
        - 0.42
        - 8.90
      * - 1
        - 2
        - n
        - 4.90
        - 0.80
        - 0.27
        - 2.41
        - 0.43
        - 8.81
      * - 2
        - 4
        - p
        - 3.78
        - 0.78
        - 0.18
        - 2.05
        - 0.21
        - 7.00
      * - 2
        - 4
        - n
        - 3.80
        - 0.79
        - 0.18
        - 2.08
        - 0.21
        - 7.05
      * - 3
        - 8
        - p
        - 3.63
        - 1.02
        - 0.39
        - 1.09
        - 0.17
        - 6.31
      * - 3
        - 8
        - n
        - 3.61
        - 1.04
        - 0.37
        - 1.02
        - 0.17
        - 6.21
      * - 4
        - 16
        - p
        - 4.48
        - 0.78
        - 0.12
        - 1.48
        - 0.10
        - 6.97
      * - 4
        - 16
        - n
        - 4.47
        - 0.79
        - 0.12
        - 1.47
        - 0.10
        - 6.94
      * - 5
        - 32
        - p
        - 4.10
        - 0.92
        - 0.25
        - 0.78
        - 0.09
        - 6.14
      * - 5
        - 32
        - n
        - 4.08
        - 0.93
        - 0.24
        - 0.78
        - 0.10
        - 6.12
   
   spread_p = 1.625  (segment 0 over segment 5)
   spread_n = 1.599  (segment 0 over segment 5)

Neutralisation of the drawn residual
   Sizing each neutralising capacitor for the schematic's 5.25 fF a unit plus the drawn gate-to-own-drain residual (0.33 to 21.7 fF from segment 0 to 5) over-neutralised the stage, and the output stage's least K fell from 40.5 to 24.8 at slow_hot. The device's effective gate-drain capacitance at the bench's bias is 3.5 to 4.2 fF, and the stage's reverse transmission is least near 3.5 to 3.75 fF a unit at slow_hot and above 4.0 fF at fast_cold. Each capacitor is now 3.9 fF a unit plus its segment's residual (4.25 to 146.5 fF), which gives an output-stage K of 90.0 at slow_hot and 93.7 at fast_cold (stability bench, extracted array).

Shorts and spacing in the redrawn gate path
   Risers of the two middle rows in the same column overlapped on Metal1 and shorted gate_p0 to gate_p1 to gate_p3, which LVS found; each riser now sits 0.6 um off the unit centre. Track centres on a 0.005 um grid left 0.19 um of Metal2 after rounding (M2.a), so slot heights snap to 0.01 um. A switch's Metal2 line came within 0.07 um of a track's landing pad (M2.b) and now joins its capacitor's Metal4 connection outside the buses. The capacitor generator drew small plates under 1.64 um of TopMetal1 and a hold stack 1.4 um from the next plate (TM1.a, TM1.b), so the connection now covers the plate and each slot is taller.

Code 31 below code 30 during the ramp up
   At typical the level after the 30-to-31 step ended its tick 0.040 dB below code 30 (9.92 against 9.965 dBm), while segment 5's gates charged toward vbias with their drive held low. With the park and the replica pair, the ramp at typical has no step whose level moves against the code, and its deepest dip is 0.38 dB, at 31 to 32 (``runs/ramp``, ramp bench on commit 1958f77, extracted array before the gate path was redrawn, other blocks schematics).

Merge of 32 fingers read the low range high
   Devices of 32 fingers still carried more current per finger than the drawn fingers, because the kit's hv card scales the body resistance with the finger count over the width. In the low range, where the bias sits near threshold, code 63 read 2.559 dBm at fast_cold against 2.099 dBm on Magic's 846 unmerged fingers, and 0.20 dB high at typical, with segments 3 to 5 5.7 to 5.9% high a unit. Each group of parallel fingers is now joined as m copies of one drawn finger, which costs nothing more to simulate. Against the unmerged netlist every segment's per-unit current agrees within 0.1% and delivered power within 0.006 dB in both ranges at typical and fast_cold (full bench, code 63, ``runs/merge/``). ``python/kensa/merge.py`` also writes the full bench's segment probes from the groups it joins, and refuses a segment whose finger count is not four a unit.

Stability benches slowed by eight ports in one analysis
   ngspice's sp analysis of the stability benches took 18.6 s with the preamplifier's and the output stage's four ports in one run of eight, and 1.4 s for either four-port alone, though the circuit was the same. The two four-ports share no node but the supplies and ground, so each bench now measures one four-port at a time, with the other's ports left as plain 0 V sources. K, abs(delta) and the common-mode figures are the same to the printed digits (typical, code 42, low range), and a setting of both benches takes 10.6 s against 45.7 s.

Second-harmonic samples run from active rising
   The ten mismatch samples of the second harmonic ran the full bench in the product's order, 150 ns from active rising, although the row judges only the settled window. They now start settled (steady = 1), which ends the record 82 ns after the start and halves each sample's CPU (99 s against 198 s for three runs, typical, high range). On the first two samples the figure moved from -51.95 to -50.93 dBc and from -44.73 to -44.86 dBc, and delivered power by 0.003 dB (full bench, extracted array). The rows that judge the whole record, drain_peak and drain_peak_kit, keep the product's order.

Runs that spent their first ticks waiting for the bias
   The span, step and backoff benches and the model's whole-circuit runs started from active rising and waited two 26 MHz ticks (one in the step bench) before the code, which none of their rows judge. They now start settled (steady = 1, every pin at its final level from the operating point) and end once delivered power is within 0.005 dB of its final value: 70 ns in the high range and 100 ns in the low range (60 and 90 ns in the step bench). Against the product's order the span moved by at most 0.008 dB and took 63 to 83 s against 117 to 179 s a corner (span bench, extracted array). At slow_hot and slow_cold the product-order record of the low range ends 0.03 and 0.05 dB short of its settled power, because 60 ns after the code step is not enough there, although the settledness check (1% of DC current) passes. The step bench showed the same thing: at slow_cold in the low range the 31 to 32 step read -0.006 dB in the product's order, 0.095 dB with 150 ns of settling and 0.097 dB from a settled start.

Backoff search stepping away from 0 dBm
   The backoff search stepped up whenever its guess landed on a code already run, even with the target below, and its first guesses assumed 20 dB a decade down from code 63, which sits at the knee. The next code now always lies between the codes that bracket 0 dBm, the high range starts at code 10 and the low range at 4.8 times the high range's code at 0 dBm. It takes 4 runs at typical (7 before) and 5 at slow_hot (6 before).

vbias_settle missed at slow_hot
   With the replica pair and the parked drivers, vbias settled in 25.37 ns at slow_hot in the low range, where the loop gain is lowest, because C6 still charged through R2 with a zero slower than the replica gates' bias pole. At slow_cold the feed's transmission gate is weak, the gate mean builds up 42 mV above rbias slowly, and a faster zero overshot (25.6 ns with R2 at 2.0 kohm). C1 is now 0.3 pF and R2 an rhigh resistor, whose temperature coefficient gives 2.8 kohm at slow_cold and 2.1 kohm at slow_hot, so vbias settles in 11.7 to 20.8 ns over the corners (18.3 ns at slow_hot, mirror_bias bench). The choice is narrow: R2 7% lower gave 23.0 ns at slow_hot, and 7% higher 24.2 ns at slow_cold. The mirror-bias bench now ends at 55 ns, where the settle window ends, and takes 59 to 90 s a corner instead of 197 to 245 s; the dip on enabling segment 5 is judged by the start bench.

Model's segment gains solved from codes that mix segments
   The low range's six segment gains were solved exactly from the block runs at codes 1, 3, 12, 24, 48 and 56, whose solve has a condition number of 59 (23 in relative terms), so 0.1 dB of error in one run moved segment 2's gain 21%. At typical the gains came out as 1.04, 1.28, 1.00, 1.11 and 1.03 (segments 1 to 5), and the model fell at 5 steps, while the block runs at every code rise at every step (model bench at typical on commit 7d7c248). Each range now has its own codes. The low range takes 1, 2, 4, 9, 16 and 33, each one segment alone or segment 3 or 5 beside segment 0, whose solve amplifies a run's error by 1.11 at most (condition number 1.17 in relative terms). Before the array was joined with m, the gains at typical came out as 1.022, 1.061, 1.100, 1.079 and 1.063, and the model fitted to them agreed within 0.2 dB with block runs at all 126 settings of both ranges (design runs at typical, before the calibration's gate bias was changed as the next entry says). With the array joined with m they are 1.021, 1.054, 1.063, 1.042 and 1.028, the model rises at every step at typical, slow_hot and fast_cold, and it agrees with the whole circuit within 0.10, 0.24, 0.29 and 0.11 dB at typical, slow_hot, slow_cold and fast_cold (model bench on commit 3c3f665, outside CI). The high range takes its unit amplitude from code 1, its power of the segment gain from code 12 and the knee from 48 and 56, four runs instead of six. Taking the power from code 2, 4 or 33 instead put the high range's code 8 0.06 to 0.5 dB off the same block runs. The knee still comes from the top two codes. Taken from the low range's codes up to 33, it put the high range's code 63 0.8 to 1.1 dB above the block runs at typical and slow_cold. From 48 and 56 a 0.05 dB error in one run moves that code by 0.11 dB at most, which the bench prints as model_knee_sensitivity_db. A last fit of all ten power parameters to the ten runs then matches every run exactly, with the knee's small share of the low range included. These runs simulated the drawn array from its extraction.

Calibration's gate bias recovered through 1 kohm
   The output-stage calibration fed vbias through 1 kohm onto 10 pF, so vbias took 10 ns to recover from the enable charge. At slow_cold the low range read 0.05 dB low at code 9 and 0.42 dB low at code 63 (1.19 against 1.61 dBm) after 40 carrier periods, though the supply current passed the settledness check, and the block runs fell 0.16 dB at the 31-to-32 step. The resistor is now 10 ohm, and the settled gate bias is the same. The gates then settle with their own bias feed, about 7 ns, toward a mean that the feed's transmission gate lifts about 40 mV above vbias at slow_cold in the low range. The high range's runs come within 0.01 dB by 24 periods at every corner, and the low range's within 0.03 dB by 40 periods at slow_cold, so the bench runs them for 24 and 40 periods. The mirror-bias run keeps its 45 ns, because at slow_cold vbias still moves 0.18 mV in the low range between 40 and 45 ns, about 0.04 dB there.

Segment 5 weak in the low range at slow_cold
   At slow_cold the low range falls at the 31-to-32 step: the whole circuit reads -4.038 dBm at code 31 and -4.100 dBm at code 32 (full bench started settled), and settled 60-period block runs -4.261 and -4.310 dBm, so the model calibrated there falls 0.21 dB at that step (mono_falls 1). The feed's transmission gate in ``segment_driver`` rectifies the carrier ripple that reaches it through the feed resistor and lifts each gate's mean above vbias. Segment 5 has the longer feed (spread 5), which passes less ripple, so its gates sit at +36.4 mV against +39.6 to +40.2 mV for segments 0 to 4. Near threshold that leaves segment 5 about 4.5% weaker a unit than the mean of the others, which is more than the step's margin. With spread 3 on segment 5 the same block runs step up 0.31 dB. Spread 5 was chosen so that the vbias buffer follows segment 5's enable charge, so the fix is not yet made: either segment 5 takes spread 3 and the start bench's rows are rerun, or the feed stops rectifying (a pass gate that conducts well at 0.48 V at slow_cold), which also bears on the open start_dip row. These runs simulated the drawn array from its extraction, joined with m.

Margins that moved with the replica pair and the merges
   Between the sign-off runs of commits d7a5aed and 7d7c248 several figures moved without a note. At fast_cold delivered power fell from 15.79 to 14.58 dBm and drain efficiency from 37.3 to 33.5%, because the replica pair removed the carrier ripple that the single replica rectified, which had left the units at fast_cold 1.8 dB over their intended bias. The low range fell 2.0 to 2.8 dB at codes 17 to 50 and the model's overlap from 25.4 to 22.0 dB mostly because the merge of up to 128 fingers had read segments 4 and 5 6 to 21% high a unit, which the low range's near-threshold bias magnifies; the 32-finger merge took most of that out and the m-joined merge the rest. The span at slow_hot fell from 48.1 to 47.3 dB; its cause was not traced apart from these. In the sign-off run of commit 1e33b85 the low range's 31 to 32 step rose only 0.007 dB in its worst of ten mismatch samples at typical (1.33 dB in the run of d7a5aed), because the earlier merges read segment 5 high a unit, which flattered exactly that step; on the nominal circuit the step is 0.26 dB at typical. The start overshoot at typical in the low range is 0.47 dB against 0.43 dB in the landing's design runs, with segment 5 on spread 5 or 4 alike; its cause was not traced. The start rows are not run at the crossings, so the low-range start overshoot of 0.75 dB and dip of 0.58 dB that a crossing gave in a design run are not judged there.


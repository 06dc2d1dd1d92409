Design notes
============

Each entry is a failure met while designing KENSA, with its cause and its fix. Figures come from the schematic netlists, simulated in ngspice with the kit's models, and name the corner where they were seen.

Preamplifier tank across the outputs skewed the duty cycle
   A single cap_cmim across the preamplifier outputs tuned the differential mode only, so each side's second harmonic went unfiltered and the buffer chain's duty cycle moved between 48.0% and 52.9% over the corners. The tank is now two capacitors of 2.29 pF from each output to vss, which hold the duty cycle within 49.6% to 50.8% at typical, slow_cold, fast_cold and slow_hot. It costs about 2,300 um2 of MIM more.

Floating balun secondary
   The balun secondary and the L-match had no DC path to ground, which leaves the operating point singular. The 100 ohm load is now two 50 ohm resistors with the midpoint at ground, as a differential antenna port is terminated.

Whole-circuit transient over its CPU budget
   With Gear integration at reltol = 1e-4 one whole-circuit transient of 36 ns took 48 s of CPU, over the 45 s budget. At reltol = 1e-3 it takes 25 s, and delivered power, drain efficiency and peak drain voltage move by less than 0.02 dB, 0.1 point and 2 mV (typical corner, code 63, high range). The benches use Gear at the default reltol.

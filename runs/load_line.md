# Load line trials on the revised output stage

Whole-circuit full bench at code 63, high range, with the drawn array simulated from its extraction (parallel fingers merged) and every other block as schematic. Each trial changed only what its row says, against main at commit 6456a24 with the 20 um units, M13 = 55u and M14 = 145u in the mirror bias. The L-match is the off-core network of benches/network.spice, and the drain resistance is its differential input at 836.5 MHz in parallel form, from a small-signal run of the network alone. Runs were made with `signoff sim` outside CI, and their folders are not kept.

| Trial | Drain resistance | Tank (4 MIM units) | slow_hot pout | slow_bcs pout | fast_cold pout | fast_cold drain peak |
|---|---|---|---|---|---|---|
| network as drawn (series 2.5 nH, shunt 2.0 pF) | 84.7 ohm | 29.39 um | 12.34 dBm | | 14.56 dBm | 2.93 V |
| as drawn | 84.7 ohm | 28.5 um | 12.51 dBm | | 14.46 dBm | 2.94 V |
| as drawn | 84.7 ohm | 27.6 um | 12.59 dBm | 12.12 dBm | 14.32 dBm | 2.94 V |
| as drawn | 84.7 ohm | 26.8 um | 12.58 dBm | 11.93 dBm | | |
| shunt 1.6 pF | 91.2 ohm | 28.4 um | 12.50 dBm | 12.02 dBm | 14.16 dBm | 2.98 V |
| shunt 1.4 pF | 94.3 ohm | 28.8 um | 12.42 dBm | 11.95 dBm | 14.06 dBm | 3.00 V |
| series 3.0 nH, shunt 2.5 pF, M14 = 205u | 72.8 ohm | 28.4 um | 10.45 dBm | | 11.30 dBm | 2.54 V |
| series 3.0 nH, shunt 2.5 pF, M14 = 205u | 72.8 ohm | 27.6 um | 10.31 dBm | | 11.39 dBm | 2.54 V |
| as drawn, M14 = 170u | 84.7 ohm | 27.6 um | 12.08 dBm | 11.58 dBm | 13.48 dBm | 2.81 V |

A higher drain resistance gives less power, so the stage is at its knee at slow_hot. A lower one needs more mean current per unit, and a wider high-range share did not give it: the output-stage DC power fell from 51 mW to 41 mW with M14 = 205u and the lower resistance, and to 47 mW with M14 = 170u alone. The bias-offset bench at slow_hot showed the replica's mean current at 324 uA with M14 = 145u in 8 fingers, 289 uA with 170u in 8 fingers, 177 uA with 170u in 6 fingers and 351 uA with 200u in 10 fingers, so the high-range share does not scale with the width of M14 in this mirror. The network therefore stays as drawn, with the tank at 27.6 um.

## Share devices in the reference's finger width

Both share devices were then redrawn in 12.5 um fingers, the finger width of the reference diode M10 (M13 = 50u in 4 fingers, M14 in fingers of 12.5 um), and the bias-offset bench at slow_hot gave a replica current that rises with M14 again: 366 uA at 150u, 397 uA at 175u, 423 uA at 200u and 446 uA at 225u. The same trials at code 63, high range, with the drawn array extracted:

| Trial | Drain resistance | Tank | slow_hot pout | slow_bcs pout | typical pout | fast_cold pout | fast_cold drain peak | typical total DC power |
|---|---|---|---|---|---|---|---|---|
| as drawn, M14 = 150u | 84.7 ohm | 27.6 um | 12.97 dBm | 12.53 dBm | 14.01 dBm | 14.82 dBm | 3.03 V | 82.7 mW |
| series 2.8 nH, shunt 2.3 pF, M14 = 175u | about 77 ohm | 27.2 um | 13.31 dBm | 12.92 dBm | 14.48 dBm | 15.32 dBm | 3.04 V | 89.4 mW |
| series 3.0 nH, shunt 2.5 pF, M14 = 200u, kept | 72.8 ohm | 26.75 um | 13.55 dBm | 13.16 dBm | 14.85 dBm | 15.68 dBm | 3.05 V | 95.7 mW |

The last line is the product: the L-match moves the load line to about 73 ohm and the wider share gives the current that it needs.

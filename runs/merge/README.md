# Merged against unmerged extraction

The whole-circuit benches simulate the drawn output array from Magic's extraction with each group of parallel fingers joined as m copies of one drawn finger (`python/kensa/merge.py`). This record compares that netlist with Magic's own netlist of 846 single fingers, on the full bench at code 63, in both ranges, at typical and fast_cold. Every other block is simulated as its schematic.

The per-unit fundamental drain current of every segment on both sides agrees within 0.1% (the limit set for the merge is 0.5%), and delivered power within 0.006 dB. The 32-finger merge that it replaces read the low range 0.46 dB high at fast_cold (2.559 dBm against 2.099 dBm unmerged) and 0.20 dB high at typical, with segments 3 to 5 5.7 to 5.9% high a unit.

| Corner | Range | pout, merged | pout, unmerged | Largest per-unit difference | Table |
|---|---|---|---|---|---|
| typical | low | 2.189 dBm | 2.195 dBm | -0.084% (segment 4, side n) | [typical_0.md](typical_0.md) |
| typical | high | 14.490 dBm | 14.491 dBm | -0.059% (segment 4, side p) | [typical_1.md](typical_1.md) |
| fast_cold | low | 2.102 dBm | 2.099 dBm | +0.013% (segment 5, side n) | [fast_cold_0.md](fast_cold_0.md) |
| fast_cold | high | 14.478 dBm | 14.478 dBm | -0.013% (segment 0, side p) | [fast_cold_1.md](fast_cold_1.md) |

One whole-circuit run took 65 to 92 s of CPU on the merged netlist and 275 to 358 s on the unmerged one, on one thread of a loaded machine.

## Commands

The runs were made outside CI on commit 2510003, the merged ones in the project's tree and the unmerged ones in a copy of it whose merged netlist was replaced by Magic's own, with the probes of every finger:

```
make netlists layout extracted
signoff sim signoff/kensa.toml full --corner typical --samples 0 --at range_hi=0 --out build/signoff/merged_typical_0 -j 1

# in the copy
PYTHONPATH=python python3 -m kensa.merge --keep build/extracted/output_array.spice build/extracted/output_array.merged.spice --probes build/extracted/full_probes
signoff sim signoff/kensa.toml full --corner typical --samples 0 --at range_hi=0 --out build/signoff/unmerged_typical_0 -j 1

scripts/merge_compare.py build/signoff/merged_typical_0 COPY/build/signoff/unmerged_typical_0 > runs/merge/typical_0.md
```

and likewise for range_hi=1 and for fast_cold. The four tables are printed by `scripts/merge_compare.py`.

The joined devices share one mismatch draw a group, whose spread the kit scales with the group's whole area (m times the finger's), so a segment's sampled current spreads as the sum of its fingers' would; the spread among the units of one segment is not simulated.

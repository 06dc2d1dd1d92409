#!/usr/bin/env python3
"""Draw the datasheet's plots from the records of a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kensa import full, stability, table, waveform  # noqa: E402


def output_plot(record, out, title):
    columns = table.read(record, full.COLUMNS)
    time = columns["time"]
    grid, load = waveform.window(time, columns["vload"], full.CARRIER_HZ, 4)
    _, drain_p = waveform.window(time, columns["vdp"], full.CARRIER_HZ, 4)
    _, drain_n = waveform.window(time, columns["vdn"], full.CARRIER_HZ, 4)
    tones = waveform.harmonics(time, columns["vload"], full.CARRIER_HZ, full.PERIODS, 5)
    levels = [waveform.dbm(tone, full.LOAD_OHMS) for tone in tones[1:]]

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    nanoseconds = (grid - grid[0]) * 1e9
    left.plot(nanoseconds, drain_p, label="out_p")
    left.plot(nanoseconds, drain_n, label="out_n")
    left.plot(nanoseconds, load, label="load, differential")
    left.set_xlabel("time (ns)")
    left.set_ylabel("voltage (V)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.bar(np.arange(1, 6), np.array(levels) + 80, bottom=-80, color="tab:blue")
    right.set_ylim(-80, 20)
    right.set_xlabel("harmonic of 836.5 MHz")
    right.set_ylabel("power into 100 ohm (dBm)")
    right.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_datasheet: wrote {out}")


def stability_plot(folder, out, title):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for name, label in (("preamp_sp.dat", "preamplifier"), ("output_sp.dat", "output stage")):
        frequency, matrix = stability.read(folder / name)
        k, delta = stability.rollett(stability.differential(frequency, matrix))
        axis.semilogy(frequency / 1e9, k, label=f"K, {label}")
        axis.semilogy(frequency / 1e9, delta, "--", label=f"|delta|, {label}")
    axis.axhline(1, color="black", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("K and |delta|")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_datasheet: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kensa", help="folder of the sign-off run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = ROOT / args.run, ROOT / args.out
    output_plot(run / "spec/full/typical_range_hi_1/full.dat", out / "output_typical.png",
                "Code 63, high range, typical corner (extracted array, sign-off run)")
    stability_plot(run / "spec/stability/typical_code_63_range_hi_1", out / "stability_typical.png",
                   "Code 63, high range, typical corner (extracted array, sign-off run)")


if __name__ == "__main__":
    main()

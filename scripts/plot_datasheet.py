#!/usr/bin/env python3
"""Draw the datasheet's plots from the records of a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kensa import full, model, stability, table, waveform  # noqa: E402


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


def model_records(folder):
    """The model's sweep {(range_hi, code): (pout_dbm, idc_ma)}, its VPA and the transistor points of one corner."""
    rows, _ = model.sweep_table((folder / "sweep" / "sweep.log").read_text())
    vpa = float(re.search(r"\.VPA\(([^)]+)\)", (folder / "sweep" / "kensa_parameters.svh").read_text())[1])
    points = [line.split(",") for line in (folder / "points.csv").read_text().splitlines()[1:] if line.strip()]
    points = [(view, int(range_hi), int(code), float(power), float(current)) for view, range_hi, code, power, current in points]
    return rows, vpa, points


RANGE_STYLE = {1: ("tab:red", "high range"), 0: ("tab:blue", "low range")}
VIEW_MARK = {"block": ("o", "block run"), "whole": ("s", "whole circuit")}


def model_plot(folder, out, title):
    rows, _, points = model_records(folder)
    codes = np.arange(1, 64)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for range_hi, (color, label) in RANGE_STYLE.items():
        left.plot(codes, [rows[range_hi, code][0] for code in codes], color=color, label=f"model, {label}")
        right.semilogy(codes, [rows[range_hi, code][1] for code in codes], color=color, label=f"model, {label}")
        for view, (mark, name) in VIEW_MARK.items():
            chosen = [point for point in points if point[0] == view and point[1] == range_hi]
            left.plot([p[2] for p in chosen], [p[3] for p in chosen], mark, color=color, fillstyle="none", label=f"{name}, {label}")
            right.semilogy([p[2] for p in chosen], [p[4] for p in chosen], mark, color=color, fillstyle="none")
    left.set_xlabel("code")
    left.set_ylabel("delivered power (dBm)")
    left.legend(fontsize=6)
    right.set_xlabel("code")
    right.set_ylabel("output-stage DC current (mA)")
    for axis in (left, right):
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_datasheet: wrote {out}")


def efficiency_plot(folder, out, title):
    rows, vpa, points = model_records(folder)
    codes = np.arange(1, 64)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for range_hi, (color, label) in RANGE_STYLE.items():
        power = np.array([rows[range_hi, code][0] for code in codes])
        supply = vpa * np.array([rows[range_hi, code][1] for code in codes])
        axis.plot(power, 100 * 10 ** (power / 10) / supply, color=color, label=f"model, {label}")
        for view, (mark, name) in VIEW_MARK.items():
            chosen = [point for point in points if point[0] == view and point[1] == range_hi]
            axis.plot([p[3] for p in chosen], [100 * 10 ** (p[3] / 10) / (vpa * p[4]) for p in chosen], mark,
                      color=color, fillstyle="none", label=f"{name}, {label}")
    axis.set_xlabel("delivered power (dBm)")
    axis.set_ylabel("drain efficiency (%)")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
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
    model_plot(run / "spec/model/typical", out / "model_power.png",
               "Typical corner: model calibrated on block runs, and transistor points (extracted array, sign-off run)")
    efficiency_plot(run / "spec/model/typical", out / "model_efficiency.png",
                    "Drain efficiency, typical corner (model and extracted-array runs of the sign-off run)")


if __name__ == "__main__":
    main()

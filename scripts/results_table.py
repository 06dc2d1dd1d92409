#!/usr/bin/env python3
"""Print the results table of a sign-off run, one column a corner, as Markdown."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]

# Benches that place the output array, which they simulate from its extraction
EXTRACTED = {"full", "span", "backoff", "stability", "stability_cm", "step", "mirror_bias", "array", "start", "quiet", "idle"}
VIEWS = {"model": "model, and extracted-array runs", "sequencer": "RTL", "sequencer_reset": "RTL",
         "sequencer_flow": "routed layout", "output_array": "layout"}


def limits(config):
    """Each row's limit as text and the view that its bench simulates, from the locked limits and the project's own rows."""
    found, views = {}, {}
    for path in (ROOT / "signoff/kensa.limits.toml", ROOT / config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = " ".join(part for part in (f">= {row['min']}" if "min" in row else "",
                                               f"<= {row['max']}" if "max" in row else "") if part)
            found[row["name"]] = (bound or "reported") + (" (stretch)" if row.get("stretch") else "")
            bench = row["figure"].split(".")[0]
            views[row["name"]] = "extracted array" if bench in EXTRACTED else VIEWS.get(bench, "schematic")
    return found, views


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kensa")
    parser.add_argument("--config", default="signoff/kensa.toml")
    parser.add_argument("--rst", action="store_true", help="print an RST list-table instead of Markdown")
    args = parser.parse_args()
    values = ROOT / args.run / "spec/values.csv"
    if not values.is_file():
        sys.exit(f"results_table: {values} is missing")
    bounds, views = limits(args.config)
    table, units, order = {}, {}, []
    with values.open() as stream:
        for entry in csv.DictReader(stream):
            row = entry["row"]
            corner = re.split(r"[ ,]", entry["where"])[0]
            # Take a figure of no corner, such as the array's area, into the first column
            corner = corner if corner in CORNERS else CORNERS[0]
            conditions = " ".join(re.findall(r"range_hi=\S+|code=\S+", entry["where"]))
            key = row + (f" ({conditions.replace('.0', '')})" if conditions and row in ("third_harmonic", "drain_peak", "monotonic_step") else "")
            if key not in table:
                order.append(key)
                table[key] = {}
            units[key] = entry["unit"]
            value = float(entry["value"])
            previous = table[key].get(corner)
            low = bounds.get(row, "").startswith(">=")
            if previous is None or (value < previous if low else value > previous):
                table[key][corner] = value
    header = ["Row", "Limit", "Unit", "View"] + CORNERS
    lines = []
    for key in order:
        row = key.split(" ")[0]
        cells = [f"{table[key][corner]:.4g}" if corner in table[key] else "" for corner in CORNERS]
        lines.append([key, bounds.get(row, ""), units[key], views.get(row, "")] + cells)
    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header] + lines:
            print("\n".join(f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(line)))
    else:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in lines:
            print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()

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


def limits(config):
    """Each row's limit as text, from the locked limits and the project's own rows."""
    found = {}
    for path in (ROOT / "signoff/kensa.limits.toml", ROOT / config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = " ".join(part for part in (f">= {row['min']}" if "min" in row else "",
                                               f"<= {row['max']}" if "max" in row else "") if part)
            found[row["name"]] = (bound or "reported") + (" (stretch)" if row.get("stretch") else "")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kensa")
    parser.add_argument("--config", default="signoff/kensa.toml")
    args = parser.parse_args()
    values = ROOT / args.run / "spec/values.csv"
    if not values.is_file():
        sys.exit(f"results_table: {values} is missing")
    bounds = limits(args.config)
    table, units, order = {}, {}, []
    with values.open() as stream:
        for entry in csv.DictReader(stream):
            row = entry["row"]
            corner = re.split(r"[ ,]", entry["where"])[0]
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
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for key in order:
        row = key.split(" ")[0]
        cells = [f"{table[key][corner]:.4g}" if corner in table[key] else "" for corner in CORNERS]
        print(f"| {key} | {bounds.get(row, '')} | {units[key]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()

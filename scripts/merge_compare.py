#!/usr/bin/env python3
"""Compare the full bench's figures on the merged extraction with those on the unmerged one, as Markdown."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEGMENTS = [f"segment_unit_ma_{side}{k}" for side in "pn" for k in range(6)]


class CompareError(Exception):
    pass


def figures(folder):
    """The figures printed by the full bench's post step in one signoff sim folder, which must hold exactly one run."""
    logs = sorted(Path(folder).glob("spec/full/*/post.log"))
    if len(logs) != 1:
        raise CompareError(f"{folder}: {len(logs)} full-bench runs, not one")
    found = {}
    for line in logs[0].read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CompareError(f"{logs[0]}: garbled figure '{line.strip()}'") from None
    missing = [name for name in ["pout_dbm", "pdc_output_mw"] + SEGMENTS if name not in found]
    if missing:
        raise CompareError(f"{logs[0]}: no {', '.join(missing)}")
    return found


def compare(merged, unmerged):
    """Rows (name, merged, unmerged, difference) and the largest per-unit difference in percent, either sign."""
    rows = [("pout_dbm", merged["pout_dbm"], unmerged["pout_dbm"], merged["pout_dbm"] - unmerged["pout_dbm"])]
    for name in ["pdc_output_mw"] + SEGMENTS:
        rows.append((name, merged[name], unmerged[name], 100 * (merged[name] / unmerged[name] - 1)))
    worst = max((row for row in rows if row[0] in SEGMENTS), key=lambda row: abs(row[3]))
    return rows, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("merged")
    parser.add_argument("unmerged")
    args = parser.parse_args()
    print(f"merge compare: {args.merged} against {args.unmerged}", file=sys.stderr)
    try:
        rows, worst = compare(figures(args.merged), figures(args.unmerged))
    except CompareError as error:
        print(f"merge compare: {error}", file=sys.stderr)
        return 1
    print("| Figure | Merged | Unmerged | Difference |")
    print("|---|---|---|---|")
    for name, merged, unmerged, difference in rows:
        unit = "dB" if name == "pout_dbm" else "%"
        print(f"| {name} | {merged:.5g} | {unmerged:.5g} | {difference:+.3f} {unit} |")
    print(f"\nLargest per-unit difference: {worst[3]:+.3f}% ({worst[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

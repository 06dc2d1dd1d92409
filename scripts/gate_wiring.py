#!/usr/bin/env python3
"""Gate wiring capacitance per unit of the drawn output array"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kensa.merge import number  # noqa: E402
from kensa.table import MeasureError  # noqa: E402

SEGMENTS = 6
SIDES = ("p", "n")
DRAINS = {"p": "drain_p", "n": "drain_n"}
GROUPS = ("vss", "own_drain", "other_drain", "gates", "other")


def gate_nets():
    """Every gate net with its side and segment."""
    return [(f"gate_{side}{k}", side, k) for side in SIDES for k in range(SEGMENTS)]


def couplings(lines):
    """Parasitic capacitors of a netlist as (net, net, farads), from its C lines."""
    found = []
    inside = False
    for number_of_line, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) != 4:
            raise MeasureError(f"line {number_of_line}: a capacitor needs two nets and a value: {line.strip()!r}")
        value = number(fields[3])
        if value < 0:
            raise MeasureError(f"line {number_of_line}: negative capacitance {fields[3]}")
        found.append((fields[1], fields[2], value))
    if not found:
        raise MeasureError("no parasitic capacitor in the netlist")
    return found


def group_of(net, other):
    """The group that a capacitor from a gate net to another net belongs to."""
    side = net[len("gate_")]
    if other == "vss":
        return "vss"
    if other == DRAINS[side]:
        return "own_drain"
    if other in DRAINS.values():
        return "other_drain"
    if other.startswith("gate_"):
        return "gates"
    return "other"


def per_unit(capacitors):
    """Wiring capacitance of each gate net per unit of its segment, by group, in fF."""
    table = {}
    for net, side, k in gate_nets():
        sums = dict.fromkeys(GROUPS, 0.0)
        touched = False
        for first, second, value in capacitors:
            if net not in (first, second) or first == second:
                continue
            touched = True
            other = second if first == net else first
            sums[group_of(net, other)] += value
        if not touched:
            raise MeasureError(f"{net} has no parasitic capacitor in the netlist")
        units = 1 << k
        row = {group: total / units * 1e15 for group, total in sums.items()}
        row["total"] = sum(sums.values()) / units * 1e15
        table[net] = row
    return table


def spreads(table):
    """Largest over smallest total per unit of each side, with the segments that set it."""
    found = {}
    for side in SIDES:
        totals = {k: table[f"gate_{side}{k}"]["total"] for k in range(SEGMENTS)}
        high = max(totals, key=totals.get)
        low = min(totals, key=totals.get)
        found[side] = (totals[high] / totals[low], high, low)
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    return per_unit(couplings(path.read_text(errors="replace").splitlines()))


def print_table(table, rst):
    columns = ("segment", "units", "side") + GROUPS + ("total",)
    rows = []
    for k in range(SEGMENTS):
        for side in SIDES:
            row = table[f"gate_{side}{k}"]
            rows.append([str(k), str(1 << k), side] + [f"{row[group]:.2f}" for group in GROUPS + ("total",)])
    if rst:
        print(".. list-table:: Gate wiring capacitance per unit (fF)")
        print("   :header-rows: 1\n")
        for cells in [list(columns)] + rows:
            print("   * - " + "\n     - ".join(cells))
        return
    widths = [max(len(column), 6) for column in columns]
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    for cells in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(cells, widths)))


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/output_array.spice")
    parser.add_argument("--rst", action="store_true", help="print an RST list-table")
    args = parser.parse_args(argv)
    print(f"gate_wiring: reading {args.netlist}", file=sys.stderr)
    try:
        table = read(args.netlist)
    except MeasureError as error:
        print(f"gate_wiring: {error}", file=sys.stderr)
        return 1
    print_table(table, args.rst)
    print()
    for side, (ratio, high, low) in spreads(table).items():
        print(f"spread_{side} = {ratio:.3f}  (segment {high} over segment {low})")
    return 0


if __name__ == "__main__":
    sys.exit(main_with(sys.argv[1:]))

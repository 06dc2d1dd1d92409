"""Parallel fingers of an extracted netlist merged into one device each"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from .table import MeasureError

MOS_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_lv_pmos")
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNSAFE = re.compile(r"[^A-Za-z0-9_]")

# Keep merged devices at 32 fingers or fewer. The kit's hv card scales the body resistance with the finger
# count over the width, so a 128-finger device has the body of a 4-finger unit, its body pumps at the
# carrier, and it carries up to 21% more current per unit than the drawn units; at 32 fingers the excess is 0.4%.
MOST_FINGERS = 32


def number(text):
    match = SIZE.match(text)
    if not match or match[2].lower() not in SCALE:
        raise MeasureError(f"unreadable size {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def parse_mos(fields):
    """Terminals, model and sizes of one MOS line; None if the line is not a kit MOS."""
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    drain, gate, source, bulk = fields[1:5]
    sizes = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise MeasureError(f"unreadable parameter {field!r} on {fields[0]}")
        sizes[key] = value
    for key in ("w", "l"):
        if key not in sizes:
            raise MeasureError(f"{fields[0]} has no {key}")
    if sizes.get("ng", "1") != "1" or sizes.get("m", "1") != "1":
        raise MeasureError(f"{fields[0]} is already merged (ng or m above 1)")
    return drain, gate, source, bulk, fields[5], sizes


def names(keys):
    """Instance names from each group's gate and channel nets, the same whatever the order of the fingers."""
    bases = {}
    for key in keys:
        model, gate, bulk, first, second = key[:5]
        bases.setdefault("X" + UNSAFE.sub("_", f"{gate}_{first}_{second}"), []).append(key)
    # Suffix every group of a shared name, so that a probe of the bare name finds no part of a split device
    named = {}
    for base, group in bases.items():
        if len(group) == 1:
            named[group[0]] = base
            continue
        for index, key in enumerate(sorted(group)):
            named[key] = f"{base}_{index}"
    return named


def merge(lines, most=MOST_FINGERS):
    """Netlist lines with every group of parallel MOS fingers merged into devices of at most most fingers,
    in first-seen order."""
    if most < 1:
        raise MeasureError(f"a merged device needs at least one finger, not {most}")
    groups = OrderedDict()
    seen = {}
    out = []
    for line in lines:
        fields = line.split()
        mos = parse_mos(fields) if fields and fields[0][0] in "xX" else None
        if mos is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, sizes = mos
        # Take the lower-named of drain and source as the group's drain, since Magic names them per finger
        first, second = sorted((drain, source))
        rest = tuple(sorted((name, value) for name, value in sizes.items() if name not in ("w", "l", "ad", "as", "pd", "ps")))
        shared = (model, gate, bulk, first, second, sizes["l"], sizes["w"], rest)
        seen[shared] = seen.get(shared, 0) + 1
        key = shared + ((seen[shared] - 1) // most,)
        if key not in groups:
            groups[key] = {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        swapped = drain != first
        for side, other in (("d", "s"), ("s", "d")):
            taken = other if swapped else side
            group[f"a{side}"] += number(sizes.get(f"a{taken}", "0"))
            group[f"p{side}"] += number(sizes.get(f"p{taken}", "0"))

    # Refuse a merged name that another instance already has
    named = names(groups)
    instances = {line.split()[0].lower() for line in out if line is not None and line.strip()}
    clashes = sorted(name for name in named.values() if name.lower() in instances)
    if clashes:
        raise MeasureError(f"merged device names {', '.join(clashes)} are already instances in the netlist")
    for key, group in groups.items():
        model, gate, bulk, first, second, length, width, rest, _ = key
        total = group["count"] * number(width)
        others = "".join(f" {name}={value}" for name, value in rest)
        out[group["at"]] = (f"{named[key]} {first} {gate} {second} {bulk} {model} w={total:.6g} l={length} ng={group['count']} "
                            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}{others}")
    if not groups:
        raise MeasureError("no kit MOS in the netlist")
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise MeasureError(f"{args.source}: no subcircuit")
        lines, fingers, devices = merge(text.splitlines())
    except (OSError, MeasureError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("* merged from " + args.source + " by python/kensa/merge.py\n" + "\n".join(lines) + "\n")
    print(f"merge: {fingers} fingers into {devices} devices, {args.target}")
    return 0


def main():
    return main_with(sys.argv[1:])


if __name__ == "__main__":
    sys.exit(main())

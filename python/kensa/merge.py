"""Parallel fingers of an extracted netlist joined into one device each"""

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
SIDES = ("p", "n")
SEGMENTS = 6
UNIT_FINGERS = 4

# Join parallel fingers as one finger with m copies, not as one device of many fingers. The kit's hv card
# scales the body resistance with the finger count over the width, so a merged device of 32 or more fingers
# carries several percent more current per unit than the drawn fingers (5.7 to 5.9% for segments 3 to 5 in the
# low range), while m copies of the drawn finger carry exactly what the fingers do.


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
        number(sizes[key])
    if sizes.get("ng", "1") != "1" or sizes.get("m", "1") != "1":
        raise MeasureError(f"{fields[0]} is already merged (ng or m above 1)")
    return drain, gate, source, bulk, fields[5], sizes


def names(keys):
    """Instance names from each group's gate and channel nets, the same whatever the order of the fingers."""
    bases = {}
    for key in keys:
        model, gate, bulk, first, second = key[:5]
        bases.setdefault("X" + UNSAFE.sub("_", f"{gate}_{first}_{second}"), []).append(key)

    # Suffix every group of a shared name, so that a probe of the bare name finds no part of another device
    named = {}
    for base, group in bases.items():
        if len(group) == 1:
            named[group[0]] = base
            continue
        for index, key in enumerate(sorted(group)):
            named[key] = f"{base}_{index}"
    return named


def group(lines):
    """Output lines with a None where each group of parallel fingers stands, and the groups by their shared nets and sizes."""
    groups = OrderedDict()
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
        key = (model, gate, bulk, first, second, sizes["l"], sizes["w"], rest)
        if key not in groups:
            groups[key] = {"fingers": [], "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            out.append(None)
        entry = groups[key]
        entry["fingers"].append(fields[0])
        swapped = drain != first
        for side, other in (("d", "s"), ("s", "d")):
            taken = other if swapped else side
            entry[f"a{side}"] += number(sizes.get(f"a{taken}", "0"))
            entry[f"p{side}"] += number(sizes.get(f"p{taken}", "0"))
    if not groups:
        raise MeasureError("no kit MOS in the netlist")
    return out, groups


def merge(lines):
    """Netlist lines with every group of parallel MOS fingers joined as m copies of one finger, in first-seen order,
    and the device names of each group's fingers after the join."""
    out, groups = group(lines)

    # Refuse a joined name that another instance already has
    named = names(groups)
    instances = {line.split()[0].lower() for line in out if line is not None and line.strip()}
    clashes = sorted(name for name in named.values() if name.lower() in instances)
    if clashes:
        raise MeasureError(f"merged device names {', '.join(clashes)} are already instances in the netlist")
    members = {}
    for key, entry in groups.items():
        model, gate, bulk, first, second, length, width, rest = key
        count = len(entry["fingers"])
        others = "".join(f" {name}={value}" for name, value in rest)
        share = {name: entry[name] / count for name in ("ad", "as", "pd", "ps")}
        out[entry["at"]] = (f"{named[key]} {first} {gate} {second} {bulk} {model} w={width} l={length} ng=1 m={count} "
                            f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g}{others}")
        members[key] = ([named[key]], count)
    return out, members


def keep(lines):
    """The netlist lines as they are, and each group's own finger names, for runs on the extraction unmerged."""
    _, groups = group(lines)
    return list(lines), {key: (entry["fingers"], len(entry["fingers"])) for key, entry in groups.items()}


def segments(members):
    """Device names of each segment's output devices by side and weight, with a check of its finger count."""
    found = {}
    for key, (devices, fingers) in members.items():
        model, gate, bulk, first, second = key[:5]
        match = re.fullmatch(r"gate_([pn])([0-9])", gate)
        if model != "sg13_hv_nmos" or not match or {first, second} != {f"drain_{match[1]}", bulk}:
            continue
        side, weight = match[1], int(match[2])
        entry = found.setdefault((side, weight), ([], 0))
        found[side, weight] = (entry[0] + devices, entry[1] + fingers)
    for side in SIDES:
        for weight in range(SEGMENTS):
            if (side, weight) not in found:
                raise MeasureError(f"no output device of segment {weight} on side {side}")
            expected = UNIT_FINGERS * 2 ** weight
            if found[side, weight][1] != expected:
                raise MeasureError(f"segment {weight} of side {side} has {found[side, weight][1]} fingers, not {expected}")
    return {key: devices for key, (devices, _) in found.items()}


def probes(segment_devices, instance):
    """Two ngspice control blocks: the saves before the run, and each segment's summed drain current after it."""
    def current(device):
        return f"@n.{instance}.{device.lower()}.nsg13_hv_nmos[ids]"

    ordered = [(side, weight) for side in SIDES for weight in range(SEGMENTS)]
    save = ["* Segment drain currents to save, written by python/kensa/merge.py", ".control"]
    total = ["* Segment drain currents summed, written by python/kensa/merge.py", ".control"]
    for side, weight in ordered:
        devices = segment_devices[side, weight]
        save.append("save " + " ".join(current(device) for device in devices))
        total.append(f"let id_{side}{weight} = " + " + ".join(current(device) for device in devices))
    return "\n".join(save + [".endc", ""]), "\n".join(total + [".endc", ""])


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--probes", help="stem of the two probe includes, STEM.save.spice and STEM.sum.spice")
    parser.add_argument("--instance", default="xdut.xstage.xarray", help="the array's instance path in the probing bench")
    parser.add_argument("--keep", action="store_true", help="leave the fingers unmerged and write only the probes")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise MeasureError(f"{args.source}: no subcircuit")
        lines, members = (keep if args.keep else merge)(text.splitlines())
        segment_devices = segments(members) if args.probes else None
    except (OSError, MeasureError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    fingers = sum(count for _, count in members.values())
    Path(args.target).write_text("* merged from " + args.source + " by python/kensa/merge.py\n" + "\n".join(lines) + "\n")
    print(f"merge: {fingers} fingers in {len(members)} groups, {'kept unmerged' if args.keep else 'joined with m'}, {args.target}")
    if args.probes:
        save, total = probes(segment_devices, args.instance)
        Path(args.probes + ".save.spice").write_text(save)
        Path(args.probes + ".sum.spice").write_text(total)
        print(f"merge: segment probes in {args.probes}.save.spice and {args.probes}.sum.spice")
    return 0


def main():
    return main_with(sys.argv[1:])


if __name__ == "__main__":
    sys.exit(main())

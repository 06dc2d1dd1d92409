#!/usr/bin/env python3
"""Ramp control pins from the sequencer's events"""

import argparse
import sys
from pathlib import Path

EDGE_NS = 0.1
PINS = ["active", "range_hi"] + [f"code{bit}" for bit in range(6)] + [f"bias_en{bit}" for bit in range(6)]


def fail(message):
    print(f"ramp_controls: {message}", file=sys.stderr)
    sys.exit(1)


def read_events(path):
    """Pin levels at each logged time, and the end of the run, in ns."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["time_ns", "active", "range_hi", "code", "bias_en"]:
        fail(f"{path}: not an events file of the ramp stimulus")
    levels = {}
    end = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if fields[1:] == ["end"]:
            end = float(fields[0])
            break
        if len(fields) != 5 or any(set(field) - {"0", "1"} for field in fields[1:]):
            fail(f"{path}, line {number}: an output is unknown or the row is broken ({line.strip()})")
        time, active, range_hi, code, bias_en = fields
        bits = [active, range_hi] + list(reversed(code)) + list(reversed(bias_en))
        levels[float(time)] = [int(bit) for bit in bits]
    if end is None:
        fail(f"{path}: the run has no end line, so the stimulus did not finish")
    times = sorted(levels)
    if not times or times[-1] > end:
        fail(f"{path}: no events before the end at {end} ns")
    return [(time, levels[time]) for time in times], end


def source(pin, changes):
    """A PWL source holding the first level from time zero, with a 100 ps edge at each change."""
    level = changes[0][1]
    points = [f"0 {volts(level)}"]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.6f}n {volts(level)} {time + EDGE_NS:.6f}n {volts(new)}")
        level = new
    body = "\n+ ".join(" ".join(points[start:start + 4]) for start in range(0, len(points), 4))
    return f"v{pin} {pin}_src 0 pwl(\n+ {body})\nr{pin} {pin}_src {pin} 1k\n"


def volts(level):
    return "{vdd}" if level else "0"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("events")
    parser.add_argument("controls")
    args = parser.parse_args()

    events, end = read_events(args.events)
    text = ["* KENSA ramp control pins from the sequencer's Icarus run, 1 kohm and 100 ps edges",
            f".param tstop={end:.6f}n", ""]
    for index, pin in enumerate(PINS):
        text.append(source(pin, [(time, levels[index]) for time, levels in events]))
    Path(args.controls).write_text("\n".join(text))
    steps = sum(1 for before, after in zip(events, events[1:]) if before[1][2:8] != after[1][2:8])
    print(f"ramp_controls: {len(events)} events, {steps} code steps, end at {end:.3f} ns, wrote {args.controls}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Overshoot, dip and vbias movement of segment starts"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import waveform
from .ramp import HOPS_PER_PERIOD, envelope
from .table import MeasureError, read

CARRIER_HZ = 836.5e6
GATES = [f"gate_{side}{bit}" for side in "pn" for bit in range(6)]
COLUMNS = ["time", "vload", "vbias", "code", "bias"] + GATES
SETTLED_PERIODS = 10
SETTLED_DB = 0.1
HANDOVER_PERIODS = 3
SHORTEST_S = 1e-9


def sliding_mean(time, values, frequency=CARRIER_HZ):
    """Window centres and the mean of values over one carrier period, on the envelope's grid."""
    time = np.asarray(time, dtype=float)
    samples = waveform.SAMPLES_PER_PERIOD
    count = int(np.floor((time[-1] - time[0]) * frequency * samples))
    grid = time[0] + np.arange(count + 1) / (frequency * samples)
    sums = np.concatenate([[0], np.cumsum(np.interp(grid, time, np.asarray(values, dtype=float)))])
    starts = np.arange(0, grid.size - samples + 1, samples // HOPS_PER_PERIOD)
    return grid[starts] + 0.5 / frequency, (sums[starts + samples] - sums[starts]) / samples


def decoded(values, what):
    values = np.asarray(values, dtype=float)
    if np.any(np.abs(values - np.round(values)) > 1e-6) or np.any(values < 0) or np.any(values > 63):
        raise MeasureError(f"the {what} column holds a value that is not a code from 0 to 63")
    return np.round(values).astype(int)


def changes(time, values, shortest=SHORTEST_S):
    """(time, old, new) of every change of a decoded column, passing over values held shorter than shortest
    (the bit skew of one change)."""
    index = np.flatnonzero(np.diff(values)) + 1
    bounds = np.concatenate([[0], index, [values.size]])
    held = [(float(time[first]), int(values[first])) for first, end in zip(bounds[:-1], bounds[1:])
            if end == values.size or time[end] - time[first] >= shortest]
    found = []
    for (_, old), (when, new) in zip(held, held[1:]):
        if new != old:
            found.append((when, old, new))
    return found


def step_times(time, code, bias):
    """Each code step after the first: (leading edge, code edge, from, to), the leading edge being the bias_en change
    that raised a bit ahead of the code, or the code edge where none did."""
    code_changes = changes(time, decoded(code, "code"))
    bias_changes = changes(time, decoded(bias, "bias_en"))
    if len(code_changes) < 2:
        raise MeasureError("the record holds fewer than two code steps")
    found = []
    for (previous, _, _), (edge, old, new) in zip(code_changes, code_changes[1:]):
        leads = [when for when, before, after in bias_changes
                 if previous < when <= edge and after & ~before & ~old]
        found.append((min(leads) if leads else edge, edge, old, new))
    return found


def level(centres, power_dbm, end, frequency=CARRIER_HZ):
    """Settled power (dBm) of the last periods before end; raises if its two halves differ."""
    span = SETTLED_PERIODS / frequency
    inside = (centres >= end - span + 0.5 / frequency) & (centres <= end - 0.5 / frequency)
    halves = np.array_split(10 ** (power_dbm[inside] / 10), 2)
    if min(len(half) for half in halves) < HOPS_PER_PERIOD:
        raise MeasureError(f"fewer than {SETTLED_PERIODS} carrier periods before {1e9 * end:.2f} ns")
    early, late = (10 * np.log10(np.mean(half)) for half in halves)
    if abs(late - early) > SETTLED_DB:
        raise MeasureError(f"the level before {1e9 * end:.2f} ns moved {late - early:+.3f} dB between the halves of "
                           f"its {SETTLED_PERIODS}-period window (limit {SETTLED_DB} dB): not settled")
    return 10 * np.log10(np.mean(np.concatenate(halves)))


def settled_mean(centres, values, end, frequency=CARRIER_HZ):
    span = SETTLED_PERIODS / frequency
    inside = (centres >= end - span + 0.5 / frequency) & (centres <= end - 0.5 / frequency)
    return float(np.mean(values[inside]))


def measure(columns, frequency=CARRIER_HZ):
    """Per step: settled levels, overshoot, dip and vbias movement from its leading edge; and the gate peak."""
    time = columns["time"]
    centres, power = envelope(time, columns["vload"], frequency)
    vbias_centres, vbias = sliding_mean(time, columns["vbias"], frequency)
    period = 1 / frequency
    found = step_times(time, columns["code"], columns["bias"])
    ends = [lead for lead, _, _, _ in found[1:]] + [float(time[-1])]
    steps = []
    for (lead, edge, old, new), end in zip(found, ends):
        before = level(centres, power, lead, frequency)
        after = level(centres, power, end, frequency)

        # Hold the leading tick to the old level, the hand-over to the higher one, the rest to the new level
        window = (centres >= lead) & (centres < end)
        handover = (centres >= edge - 0.5 * period) & (centres < edge + HANDOVER_PERIODS * period)
        reference = np.where(centres < edge - 0.5 * period, before,
                             np.where(handover, max(before, after), after))
        overshoot = max(0.0, float(np.max(power[window] - reference[window])))
        dip = max(0.0, min(before, after) - float(np.min(power[window])))

        # Take vbias's excursion outside the band between its settled values
        low, high = sorted((settled_mean(vbias_centres, vbias, lead, frequency),
                            settled_mean(vbias_centres, vbias, end, frequency)))
        inside = (vbias_centres >= lead) & (vbias_centres < end)
        away = np.maximum(vbias[inside] - high, low - vbias[inside])
        steps.append({
            "from": old,
            "to": new,
            "lead_ns": 1e9 * lead,
            "code_ns": 1e9 * edge,
            "before_dbm": before,
            "after_dbm": after,
            "overshoot_db": overshoot,
            "dip_db": dip,
            "vbias_move_mv": 1e3 * max(0.0, float(np.max(away))),
        })
    peaks = {name: float(np.max(columns[name])) for name in GATES}
    gate = max(peaks, key=peaks.get)
    return {"steps": steps, "lv_peak_v": peaks[gate], "lv_peak_gate": gate}


def figures(result):
    """The worst of every step, then each step's own figures."""
    steps = result["steps"]
    values = {
        "overshoot_db": max(step["overshoot_db"] for step in steps),
        "dip_db": max(step["dip_db"] for step in steps),
        "vbias_move_mv": max(step["vbias_move_mv"] for step in steps),
        "lv_peak_v": result["lv_peak_v"],
    }
    for step in steps:
        name = f"step_{step['from']}_{step['to']}"
        for key in ("before_dbm", "after_dbm", "overshoot_db", "dip_db", "vbias_move_mv"):
            values[f"{name}_{key}"] = step[key]
    return values


def record(path):
    return measure(read(path, COLUMNS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="start.dat")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        result = record(Path(args.dir) / args.record)
    except MeasureError as error:
        print(f"start: {error}", file=sys.stderr)
        return 1
    print(f"start: highest gate node {result['lv_peak_gate']}")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

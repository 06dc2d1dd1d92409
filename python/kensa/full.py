"""Figures of a whole-circuit transient at one code"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import deck, waveform
from .table import MeasureError, read

CARRIER_HZ = 836.5e6
PERIODS = 10
LOAD_OHMS = 100.0
COLUMNS = ["time", "vload", "ipa", "idd", "vdp", "vdn"]
SIDES = ("p", "n")
UNITS = (1, 2, 4, 8, 16, 32)
SEGMENT_COLUMNS = (["time"] + [f"id_{side}{k}" for side in SIDES for k in range(len(UNITS))]
                   + [f"vg_{side}{k}" for side in SIDES for k in range(len(UNITS))])


def figures(columns, vpa, vdd, frequency=CARRIER_HZ, periods=PERIODS, load=LOAD_OHMS):
    """pout_dbm, drain_eff_pct, pdc_total_mw, hd2_dbc, hd3_dbc and vds_peak_v of one settled record; the peak spans the whole record."""
    time = columns["time"]
    waveform.settled(time, columns["ipa"], frequency)
    tones = waveform.harmonics(time, columns["vload"], frequency, periods, 3)
    pout = abs(tones[1]) ** 2 / (2 * load)
    output_stage = vpa * waveform.mean(time, columns["ipa"], frequency, periods)
    drivers = vdd * waveform.mean(time, columns["idd"], frequency, periods)
    if output_stage <= 0 or drivers <= 0:
        raise MeasureError("a supply delivers no power: check the sign of ipa and idd")
    # Take the drain peak over the whole record, start-up included, since the invariant holds at all times
    peak = max(np.max(columns["vdp"]), np.max(columns["vdn"]))
    return {
        "pout_dbm": waveform.dbm(tones[1], load),
        "drain_eff_pct": 100 * pout / output_stage,
        "pdc_total_mw": 1e3 * (output_stage + drivers),
        "pdc_output_mw": 1e3 * output_stage,
        "hd2_dbc": 20 * np.log10(abs(tones[2]) / abs(tones[1])),
        "hd3_dbc": 20 * np.log10(abs(tones[3]) / abs(tones[1])),
        "vds_peak_v": peak,
    }


def record(path, vpa, vdd):
    return figures(read(path, COLUMNS), vpa, vdd)


def segments(columns, frequency=CARRIER_HZ, periods=PERIODS):
    """Each segment's per-unit fundamental drain current, gate swing and gate mean, and segment_spread: the largest over
    the smallest unit current of a side, on the worse side."""
    time = columns["time"]
    values = {}
    spreads = {}
    for side in SIDES:
        units = []
        for k, count in enumerate(UNITS):
            current = waveform.harmonics(time, columns[f"id_{side}{k}"], frequency, periods, 1)
            if np.real(current[0]) <= 0:
                raise MeasureError(f"segment {k} of side {side} carries no mean drain current: "
                                   f"check its probe's sign and that the segment is on")
            unit = abs(current[1]) / count
            if unit <= 0:
                raise MeasureError(f"segment {k} of side {side} has no fundamental drain current")
            units.append(unit)
            _, gate = waveform.window(time, columns[f"vg_{side}{k}"], frequency, periods)
            values[f"segment_unit_ma_{side}{k}"] = 1e3 * unit
            values[f"segment_gate_vpp_{side}{k}"] = float(np.max(gate) - np.min(gate))
            values[f"segment_gate_mean_{side}{k}"] = waveform.mean(time, columns[f"vg_{side}{k}"], frequency, periods)
        spreads[side] = max(units) / min(units)
    result = {"segment_spread": max(spreads.values())}
    result.update({f"segment_spread_{side}": spreads[side] for side in SIDES})
    result.update(values)
    return result


def segment_record(path):
    return segments(read(path, SEGMENT_COLUMNS))


def whole_circuit(template, code, range_hi, folder, vpa, vdd):
    """One whole-circuit run of the full bench at a code and range from a settled start: (pout_dbm, output-stage DC
    power in mW)."""
    # Start from the operating point with every pin at its final level, since no caller judges the start
    deck.run(template, folder, {"code": code, "range_hi": range_hi, "steady": 1})
    values = record(Path(folder) / "full.dat", vpa, vdd)
    return values["pout_dbm"], values["pdc_output_mw"]


def supplies(args):
    """vpa and vdd from the command line, else from the corner that signoff sets."""
    try:
        vpa = float(args.vpa if args.vpa is not None else os.environ["SIGNOFF_VPA"])
        vdd = float(args.vdd if args.vdd is not None else os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("vpa and vdd are needed, as options or as SIGNOFF_VPA and SIGNOFF_VDD") from None
    return vpa, vdd


def arguments(description, default):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("records", nargs="*", default=default)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vpa", default=None)
    parser.add_argument("--vdd", default=None)
    return parser.parse_args()


def show(values, prefix=""):
    for name, value in values.items():
        print(f"{prefix}{name} = {value:.6g}")


def main():
    args = arguments(__doc__, ["full.dat", "segments.dat"])
    if len(args.records) != 2:
        print("full: give the whole-circuit record and the segment record", file=sys.stderr)
        return 1
    try:
        vpa, vdd = supplies(args)
        values = record(Path(args.dir) / args.records[0], vpa, vdd)
    except MeasureError as error:
        print(f"full: {error}", file=sys.stderr)
        return 1
    show(values)

    # Measure the segments from their own record, which only this bench writes
    try:
        values = segment_record(Path(args.dir) / args.records[1])
    except MeasureError as error:
        print(f"full: {error}", file=sys.stderr)
        return 1
    show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Drain swing, current shape and network efficiency of the output stage"""

import sys
from pathlib import Path

import numpy as np

from . import full, waveform
from .table import MeasureError, read

CARRIER_HZ = 836.5e6
PERIODS = 10
LOAD_OHMS = 100.0
COLUMNS = ["time", "vload", "ipa", "idp", "idn", "vdp", "vdn"]
SIDES = ("p", "n")


def side(time, drain_volts, drain_amps, vpa, frequency=CARRIER_HZ, periods=PERIODS):
    """Swing over vpa, current shape and fundamental power of one side, from its drain voltage and the current into its drains.

    The shape s is the fundamental current in phase with the drain swing over the mean current, so that the
    side's fundamental power is exactly 0.5 v s vpa times its DC current. The network's reactive current
    at the sense point then drops out.
    """
    volts = waveform.harmonics(time, drain_volts, frequency, periods, 1)
    amps = waveform.harmonics(time, drain_amps, frequency, periods, 1)
    mean_amps = float(np.real(amps[0]))
    if mean_amps <= 0:
        raise MeasureError("a side draws no mean drain current: check the sense source's direction")
    if abs(volts[1]) <= 0:
        raise MeasureError("a drain has no swing at the carrier")

    # Take the power that the drain gives to the network, so the current into it is in antiphase
    power = -0.5 * float(np.real(volts[1] * np.conj(amps[1])))
    return {
        "v": abs(volts[1]) / vpa,
        "s": 2 * power / (abs(volts[1]) * mean_amps),
        "fundamental_mw": 1e3 * power,
        "dc_mw": 1e3 * vpa * mean_amps,
    }


def figures(columns, vpa, frequency=CARRIER_HZ, periods=PERIODS, load=LOAD_OHMS):
    """v, s and eta_net of one settled record, per side and for the pair, with the efficiency that they predict."""
    time = columns["time"]
    waveform.settled(time, columns["ipa"], frequency)
    sides = {name: side(time, columns[f"vd{name}"], columns[f"id{name}"], vpa, frequency, periods) for name in SIDES}
    fundamental = sum(values["fundamental_mw"] for values in sides.values())
    drain_dc = sum(values["dc_mw"] for values in sides.values())
    if fundamental <= 0:
        raise MeasureError("the drains give no fundamental power to the network")

    # Check the sense sources against the supply, since both must carry the same mean current
    supply_mw = 1e3 * vpa * waveform.mean(time, columns["ipa"], frequency, periods)
    if abs(supply_mw - drain_dc) > 0.02 * abs(supply_mw):
        raise MeasureError(f"the drains draw {drain_dc:.4g} mW and vpa gives {supply_mw:.4g} mW: a sense source is "
                           f"missing or reversed")

    tones = waveform.harmonics(time, columns["vload"], frequency, periods, 1)
    pout_mw = 1e3 * abs(tones[1]) ** 2 / (2 * load)
    v = sum(values["v"] * values["dc_mw"] for values in sides.values()) / drain_dc
    s = 2 * fundamental / (v * drain_dc)
    values = {
        "v": v,
        "s": s,
        "eta_net": pout_mw / fundamental,
        "pout_dbm": waveform.dbm(tones[1], load),
        "pdc_output_mw": supply_mw,
        "drain_eff_pct": 100 * pout_mw / supply_mw,
        "window_eff_pct": 100 * 0.5 * v * s * pout_mw / fundamental,
    }
    for name, numbers in sides.items():
        values[f"v_{name}"] = numbers["v"]
        values[f"s_{name}"] = numbers["s"]
    return values


def record(path, vpa):
    return figures(read(path, COLUMNS), vpa)


def main():
    args = full.arguments(__doc__, ["window.dat"])
    try:
        vpa, _ = full.supplies(args)
        values = record(Path(args.dir) / args.records[0], vpa)
    except MeasureError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    full.show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Rollett K and |delta| of the differential two-ports"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from .table import MeasureError, grid

BAND_HZ = (0.1e9, 3e9)


def read(path, ports=4):
    """Frequencies and the S-matrix of a wrdata file of S_i_j columns, each written as real and imaginary parts.

    The ports may be numbered from any first port (S_5_5 to S_8_8 is the second four-port of a deck)."""
    header, data = grid(path)
    header = [name.lower() for name in header]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: the first column is not frequency")
    numbers = sorted({int(part) for word in header[1:] if re.fullmatch(r"s_\d+_\d+", word) for part in word.split("_")[1:]})
    if len(numbers) != ports or numbers != list(range(numbers[0], numbers[0] + ports)):
        raise MeasureError(f"{path}: ports {numbers} are not {ports} consecutive ports")
    matrix = np.zeros((data.shape[0], ports, ports), dtype=complex)
    for row, first in enumerate(numbers):
        for column, second in enumerate(numbers):
            name = f"s_{first}_{second}"
            where = [index for index, word in enumerate(header) if word == name]
            if len(where) != 2:
                raise MeasureError(f"{path}: {name} is not there as a real and an imaginary column")
            matrix[:, row, column] = data[:, where[0]] + 1j * data[:, where[1]]
    return data[:, 0], matrix


def mixed(frequency, matrix, z0=50.0):
    """Mixed-mode S-matrix of a four-port whose ports are in+, in-, out+, out-, ordered as d1, d2, c1, c2."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=z0)
    network.se2gmm(p=2)
    return network.s


def differential(frequency, matrix, z0=50.0):
    """The differential-mode two-port of a four-port whose ports are in+, in-, out+, out-."""
    return mixed(frequency, matrix, z0)[:, :2, :2]


def common(frequency, matrix, z0=50.0):
    """The common-mode two-port, as both sides of each pair driven 1:1 in phase."""
    return mixed(frequency, matrix, z0)[:, 2:, 2:]


MODES = {"differential": differential, "common": common}


def rollett(two_port):
    """K and |delta| at each frequency."""
    s11, s12, s21, s22 = two_port[:, 0, 0], two_port[:, 0, 1], two_port[:, 1, 0], two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 x S21 is zero, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def open_input(two_port):
    """|S11| seen with port 2 open, for a port that nothing outside the core terminates (reflection +1)."""
    s11, s12, s21, s22 = two_port[:, 0, 0], two_port[:, 0, 1], two_port[:, 1, 0], two_port[:, 1, 1]
    if np.any(np.isclose(s22, 1)):
        raise MeasureError("S22 is 1, so the input with port 2 open is undefined")
    return np.abs(s11 + s12 * s21 / (1 - s22))


def modal(path, band, mode):
    """Frequencies inside the band and the two-port of one mode, from one record."""
    if mode not in MODES:
        raise MeasureError(f"no mode {mode!r}; the modes are {', '.join(MODES)}")
    frequency, matrix = read(path)
    if frequency.min() > band[0] * 1.001 or frequency.max() < band[1] * 0.999:
        raise MeasureError(f"{path}: covers {frequency.min():.3g} to {frequency.max():.3g} Hz, not the whole band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return frequency[inside], MODES[mode](frequency, matrix)[inside]


def worst_open(records, band=BAND_HZ, mode="differential"):
    """Largest input reflection with port 2 open over the band, across every record."""
    largest = -np.inf
    for path in records:
        _, two_port = modal(path, band, mode)
        largest = max(largest, float(open_input(two_port).max()))
    return largest


def worst(records, band=BAND_HZ, mode="differential"):
    """Least K and largest |delta| over the band, across every record, in one mode."""
    k_min, delta_max = np.inf, -np.inf
    for path in records:
        _, two_port = modal(path, band, mode)
        k, delta = rollett(two_port)
        k_min, delta_max = min(k_min, float(k.min())), max(delta_max, float(delta.max()))
    return k_min, delta_max


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", default=["preamp_sp.dat", "output_sp.dat"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--mode", default="differential", help="differential or common")
    parser.add_argument("--open", action="store_true", help="also print the worst input reflection with port 2 open")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args()
    try:
        if not args.records:
            raise MeasureError("no record given")
        records = [Path(args.dir) / record for record in args.records]
        k_min, delta_max = worst(records, mode=args.mode)
        reflection = worst_open(records, mode=args.mode) if args.open else None
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}k_min = {k_min:.6g}")
    print(f"{args.prefix}delta_max = {delta_max:.6g}")
    if reflection is not None:
        print(f"{args.prefix}input_open_max = {reflection:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

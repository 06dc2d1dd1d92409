#!/usr/bin/env python3
"""Write the ramp measurement's test cases in this folder (generated files; rerun this script to remake them)."""

import numpy as np

from make_cases import CARRIER_HZ, garble, write

HEADER = ["time", "vload", "vdp", "vdn", "code", "on"]
TICK_S = 20e-9
ACTIVE_S = 5e-9
STOP_S = 135e-9
LEVELS_DBM = {0: -40.0, 1: 0.0, 2: 3.0, 3: 5.0}
CODES = [0, 1, 2, 3, 2, 1, 0]


def times(seed=13):
    """An uneven time grid of 20 to 40 ps steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(20e-12, 40e-12, size=int(STOP_S / 20e-12))
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    return grid[grid <= STOP_S]


def trapezoid(elapsed, depth, width):
    """A dip of depth dB with quarter-width edges, flat for half its width."""
    edge = width / 4
    shape = np.clip(np.minimum(elapsed, width - elapsed) / edge, 0, 1)
    return np.where((elapsed >= 0) & (elapsed <= width), depth * shape, 0.0)


def ramp_record(dips, glitch=True, overshoot=True):
    """Codes 0, 1, 2, 3, 2, 1, 0 a tick each, with the given (depth dB, width s) after each step between codes above zero."""
    time = times()
    index = np.clip(np.floor((time - ACTIVE_S) / TICK_S).astype(int), -1, len(CODES) - 1)
    code = np.where(index < 0, 0, np.array(CODES)[np.maximum(index, 0)]).astype(float)
    level = np.array([LEVELS_DBM[int(value)] for value in code])
    for step, (depth, width) in enumerate(dips, start=1):
        start = ACTIVE_S + (step + 1) * TICK_S
        lower = min(LEVELS_DBM[CODES[step]], LEVELS_DBM[CODES[step + 1]])
        inside = (time >= start) & (time <= start + width)
        level = np.where(inside, lower - trapezoid(time - start, depth, width), level)

    # Overshoot the step from 2 to 3 by 1 dB for 4 ns after its dip
    if overshoot:
        start = ACTIVE_S + 3 * TICK_S + dips[1][1]
        level = level + trapezoid(time - start, 1.0, 4e-9)

    # Skew the bits of the step from 2 to 1 by 60 ps, as code 0
    if glitch:
        skew = ACTIVE_S + 5 * TICK_S
        code[(time >= skew) & (time < skew + 60e-12)] = 0
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
    phase = 2 * np.pi * CARRIER_HZ * time
    vload = amplitude * np.sin(phase)
    vdp = 1.5 + 0.5 * vload
    vdn = 1.5 - 0.5 * vload
    on = (time >= ACTIVE_S / 2).astype(float)
    return time, vload, vdp, vdn, code, on


def main():
    dips = [(3.0, 8e-9), (1.0, 6e-9), (1.5, 10e-9), (2.0, 6e-9)]
    time, vload, vdp, vdn, code, on = ramp_record(dips)

    # Put a 3.2 V spike on vdn at 60 ns
    spike = np.argmin(np.abs(time - 60e-9))
    vdn[spike] = 3.2
    write("ramp_dips.dat", HEADER, [time, vload, vdp, vdn, code, on],
          "levels 0, 3 and 5 dBm at codes 1 to 3; dips 3 dB over 7.333 ns (1 to 2), 1 dB over 4.5 ns (2 to 3), "
          "1.5 dB over 8.333 ns (3 to 2), 2 dB over 5.25 ns (2 to 1); 1 dB overshoot at 2 to 3; vdn peaks at 3.2 V at 60 ns")

    swapped = [(1.0, 6e-9), (3.0, 8e-9), (2.0, 6e-9), (1.5, 10e-9)]
    write("ramp_swapped.dat", HEADER, list(ramp_record(swapped)),
          "the dips of ramp_dips.dat exchanged within each direction")

    garble("ramp_garbled.dat", "ramp_dips.dat", 300, "x")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write the start measurement's test cases in this folder (generated files; rerun this script to remake them)."""

import numpy as np

from make_cases import CARRIER_HZ, garble, write

GATES = [f"gate_{side}{bit}" for side in "pn" for bit in range(6)]
HEADER = ["time", "vload", "vbias", "code", "bias"] + GATES
TICK_S = 15e-9
ACTIVE_S = 5e-9
STOP_S = ACTIVE_S + 13 * TICK_S
CODES = [(2, 15), (5, 16), (8, 32), (11, 31)]
BIASES = [(1, 15), (4, 31), (5, 16), (7, 48), (8, 32), (10, 63), (11, 31)]
LEVELS_DBM = {0: -40.0, 15: 2.0, 16: 2.3, 32: 5.3, 31: 5.0}


def times(seed=17):
    """An uneven time grid of 20 to 35 ps steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(20e-12, 35e-12, size=int(STOP_S / 20e-12))
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    return grid[grid <= STOP_S]


def held(time, changes):
    """A column that takes each value from its tick on."""
    column = np.zeros_like(time)
    for tick, value in changes:
        column[time >= ACTIVE_S + tick * TICK_S] = value
    return column


def bump(time, start, height, width):
    """A trapezoid of the given height, quarter-width edges, from start."""
    elapsed = time - start
    edge = width / 4
    shape = np.clip(np.minimum(elapsed, width - elapsed) / edge, 0, 1)
    return np.where((elapsed >= 0) & (elapsed <= width), height * shape, 0.0)


def start_record(overshoot_up, overshoot_lead, vbias_down, vbias_up, peak_gate, tail_db=0.0):
    """Codes 15, 16, 32, 31 with a 0.8 dB dip after 15 to 16, an overshoot after 16 to 32, a rise in the lead
    tick of 32 to 31 and a 0.3 dB dip after it; vbias pulled down in the lead of 16 to 32 and up in that of 32 to 31."""
    time = times()
    code = held(time, CODES)
    bias = held(time, BIASES)
    level = np.array([LEVELS_DBM[int(value)] for value in code])
    edge = {new: ACTIVE_S + tick * TICK_S for tick, new in CODES}
    level = level - bump(time, edge[16] + 1e-9, 1.1, 4e-9)
    level = level + bump(time, edge[32] + 1e-9, overshoot_up, 6e-9)
    level = level + bump(time, ACTIVE_S + 10 * TICK_S + 2e-9, overshoot_lead, 8e-9)
    level = level - bump(time, edge[31] + 1e-9, 0.3, 5e-9)

    # Leave a slow tail on code 32 where asked
    if tail_db:
        level = level + np.where(time >= edge[32], tail_db * np.exp(-(time - edge[32]) / 40e-9), 0.0)
    amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (level / 10))
    phase = 2 * np.pi * CARRIER_HZ * time
    vload = amplitude * np.sin(phase)
    vbias = 0.70 + 0.02 * np.sin(phase)
    vbias = vbias - bump(time, ACTIVE_S + 7 * TICK_S + 1e-9, vbias_down, 10e-9)
    vbias = vbias + bump(time, ACTIVE_S + 10 * TICK_S + 1e-9, vbias_up, 10e-9)
    gates = [0.7 + 0.45 * np.sin(phase) for _ in GATES]
    gates[GATES.index(peak_gate)] = 0.7 + 0.67 * np.sin(phase)
    return [time, vload, vbias, code, bias] + gates


def main():
    write("start_steps.dat", HEADER, start_record(1.5, 0.4, 0.045, 0.030, "gate_n3"),
          "levels 2.0, 2.3, 5.3 and 5.0 dBm; 15 to 16 dips 0.8 dB below 2.0; 16 to 32 overshoots 1.5 dB, vbias "
          "45 mV down; 32 to 31 rises 0.4 dB in its lead tick, dips 0.3 dB, vbias 30 mV up; gate_n3 peaks at 1.37 V", digits=6)
    write("start_swapped.dat", HEADER, start_record(0.4, 1.5, 0.030, 0.045, "gate_p5"),
          "start_steps.dat with the overshoots and the vbias movements exchanged, gate_p5 peaking", digits=6)
    write("start_unsettled.dat", HEADER, start_record(1.5, 0.4, 0.045, 0.030, "gate_n3", tail_db=3.0),
          "start_steps.dat with a 3 dB tail of 40 ns on code 32, still moving at its settled window", digits=6)
    garble("start_garbled.dat", "start_steps.dat", 500, "x")


if __name__ == "__main__":
    main()

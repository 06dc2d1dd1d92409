#!/usr/bin/env python3
"""Write the measurement test cases in this folder (generated files; rerun this script to remake them)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CARRIER_HZ = 836.5e6
STOP_S = 30e-9


def times(seed=7):
    """An uneven time grid, as a simulator's adaptive step gives."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(8e-12, 20e-12, size=int(STOP_S / 8e-12))
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    return grid[grid <= STOP_S]


def write(name, header, columns, note, digits=9):
    rows = np.column_stack(columns)
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.{digits}e}" for value in row) for row in rows) + "\n"
    (HERE / name).write_text(text)
    print(f"wrote {name}: {note}")


def garble(name, source, row, letter):
    """A copy of a written case with one number of a row broken by a letter."""
    text = (HERE / source).read_text().split("\n")
    text[row] = text[row].replace("e", letter, 1)
    (HERE / name).write_text("\n".join(text))
    print(f"wrote {name}: row {row} has a broken number")


def full_cases():
    time = times()
    phase = 2 * np.pi * CARRIER_HZ * time

    # Settled record: 2.0 V peak at the load, third harmonic 30 dB down, 40 mA from vpa, 10 mA from vdd
    vload = 2.0 * np.sin(phase) + 2.0 * 10 ** (-30 / 20) * np.sin(3 * phase + 0.4)
    ipa = 0.040 + 0.030 * np.sin(2 * phase)
    idd = 0.010 + 0.002 * np.sin(phase)
    vdp = 1.5 + 1.2 * np.sin(phase)
    vdn = 1.5 - 1.1 * np.sin(phase)
    header = ["time", "vload", "ipa", "idd", "vdp", "vdn"]
    write("full_settled.dat", header, [time, vload, ipa, idd, vdp, vdn],
          "pout 13.0103 dBm, hd3 -30 dBc, output stage 60 mW at vpa 1.5, 72 mW in all at vdd 1.2, peak 2.7 V on vdp")

    # Same, with the supply current still settling on a 10 ns time constant
    settling = 0.040 * (1 + 0.2 * np.exp(-time / 10e-9))
    write("full_unsettled.dat", header, [time, vload, settling, idd, vdp, vdn], "vpa current 20% high, tau 10 ns")

    # Half the load amplitude, for a known 6.02 dB step
    write("full_half.dat", header, [time, vload / 2, ipa, idd, vdp, vdn], "1.0 V peak at the load: pout 6.9897 dBm")

    # Second harmonic 36 dB and third 30 dB down, at unequal phases
    distorted = (2.0 * np.sin(phase) + 2.0 * 10 ** (-36 / 20) * np.sin(2 * phase + 1.1)
                 + 2.0 * 10 ** (-30 / 20) * np.sin(3 * phase + 0.4))
    write("full_hd2.dat", header, [time, distorted, ipa, idd, vdp, vdn], "hd2 -36 dBc and hd3 -30 dBc at the load")

    garble("full_garbled.dat", "full_settled.dat", 40, "x")


def segment_cases():
    time = times()
    phase = 2 * np.pi * CARRIER_HZ * time
    units = (1, 2, 4, 8, 16, 32)

    # Unit currents of 1.0 to 1.15 mA (side p, largest at segment 3) and 1.0 to 1.08 mA (side n), with a mean and a third harmonic
    unit_ma = {"p": (1.00, 1.02, 1.05, 1.15, 1.12, 1.10), "n": (1.08, 1.06, 1.04, 1.02, 1.01, 1.00)}
    header, columns = ["time"], [time]
    for side, sign in (("p", 1), ("n", -1)):
        for k, count in enumerate(units):
            peak = 1e-3 * unit_ma[side][k] * count
            header.append(f"id_{side}{k}")
            columns.append(0.8 * peak + sign * peak * np.sin(phase) + 0.3 * peak * np.sin(3 * phase + 0.5))
    for side, sign in (("p", 1), ("n", -1)):
        for k in range(len(units)):
            header.append(f"vg_{side}{k}")
            columns.append(0.70 + 0.01 * k + sign * (0.40 + 0.02 * k) * np.sin(phase))
    write("segments_spread.dat", header, columns,
          "spread 1.15 on side p (segment 3 over 0), 1.08 on side n (segment 0 over 5); "
          "gate k swings 0.8 + 0.04 k Vpp about 0.70 + 0.01 k V")

    garble("segments_garbled.dat", "segments_spread.dat", 40, "x")


def pad(attenuation_db):
    """S-matrix of a matched resistive pad."""
    through = 10 ** (-attenuation_db / 20)
    return np.array([[0, through], [through, 0]], dtype=complex)


def four_port(two_port):
    """Two equal single-ended two-ports side by side, as ports in+, in-, out+, out-."""
    matrix = np.zeros((4, 4), dtype=complex)
    pairs = {(0, 0): (0, 0), (0, 2): (0, 1), (2, 0): (1, 0), (2, 2): (1, 1)}
    for (row, column), (i, j) in pairs.items():
        matrix[row, column] = two_port[i, j]
        matrix[row + 1, column + 1] = two_port[i, j]
    return matrix


def write_sparams(name, matrices, frequency, note):
    names = [f"S_{row + 1}_{column + 1}" for row in range(4) for column in range(4)]
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    lines = [" ".join(header)]
    for index, f in enumerate(frequency):
        values = [f]
        for row in range(4):
            for column in range(4):
                values += [matrices[index][row, column].real, matrices[index][row, column].imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {note}")


def stability_cases():
    frequency = np.linspace(0.1e9, 3e9, 30)
    write_sparams("sp_pad3db.dat", [four_port(pad(3.0))] * frequency.size, frequency,
                  "3 dB pads: K = (1 + |S21|^4) / (2 |S21|^2) = 1.24822, |delta| = 0.501187")

    # An amplifier with feedback, K below 1 at every frequency
    amplifier = np.array([[0.8, 0.2], [4.0, 0.7]], dtype=complex)
    write_sparams("sp_unstable.dat", [four_port(amplifier)] * frequency.size, frequency,
                  "S11 0.8, S12 0.2, S21 4, S22 0.7: K = -0.04525, |delta| = 0.24")

    narrow = np.linspace(0.5e9, 2e9, 10)
    write_sparams("sp_narrow.dat", [four_port(pad(3.0))] * narrow.size, narrow, "3 dB pads from 0.5 to 2 GHz only")


def mixed_four_port(differential, common):
    """Single-ended four-port (in+, in-, out+, out-) of given differential and common-mode two-ports, modes uncoupled."""
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[:2, :2] = differential
    mixed[2:, 2:] = common
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)
    return transform.T @ mixed @ transform


def common_mode_cases():
    frequency = np.linspace(0.1e9, 3e9, 30)
    amplifier = np.array([[0.8, 0.2], [4.0, 0.7]], dtype=complex)
    write_sparams("sp_cm_unstable.dat", [mixed_four_port(pad(3.0), amplifier)] * frequency.size, frequency,
                  "differential mode 3 dB pads, common mode the amplifier of sp_unstable.dat (K = -0.04525)")
    write_sparams("sp_dm_unstable.dat", [mixed_four_port(amplifier, pad(6.0))] * frequency.size, frequency,
                  "differential mode the amplifier, common mode 6 dB pads: K = 2.11613, |delta| = 0.251189")


if __name__ == "__main__":
    full_cases()
    segment_cases()
    stability_cases()
    common_mode_cases()

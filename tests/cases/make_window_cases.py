#!/usr/bin/env python3
"""Write the window measurement's test cases in this folder (generated files; rerun this script to remake them)."""

import numpy as np

from make_cases import CARRIER_HZ, garble, times, write

HEADER = ["time", "vload", "ipa", "idp", "idn", "vdp", "vdn"]


def main():
    time = times(seed=11)
    phase = 2 * np.pi * CARRIER_HZ * time

    # Drains swing 1.125 V on vpa 1.5 V, take 20 mA mean and 26 mA in antiphase, plus 30 mA of reactive current
    swing = 1.125 * np.sin(phase)
    vdp, vdn = 1.5 + swing, 1.5 - swing
    idp = 0.020 - 0.026 * np.sin(phase) + 0.030 * np.cos(phase) + 0.004 * np.sin(2 * phase)
    idn = 0.020 + 0.026 * np.sin(phase) - 0.030 * np.cos(phase) + 0.004 * np.sin(2 * phase)
    ipa = idp + idn

    # Load gets 69% of the 29.25 mW that the drains give
    vload = np.sqrt(2 * 100 * 0.69 * 29.25e-3) * np.sin(phase + 0.7)
    write("window_settled.dat", HEADER, [time, vload, ipa, idp, idn, vdp, vdn],
          "v 0.75, s 1.3, eta_net 0.69, output stage 60 mW, drain efficiency 33.64%")

    write("window_reversed.dat", HEADER, [time, vload, ipa, idp, -idn, vdp, vdn], "sense source of side n reversed")

    garble("window_garbled.dat", "window_settled.dat", 50, "q")


if __name__ == "__main__":
    main()

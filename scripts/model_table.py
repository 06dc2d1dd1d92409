#!/usr/bin/env python3
"""Print the model's parameters and its agreement at each corner of a sign-off run, as an RST list-table."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
SHOWN = ["segment_gain_1", "segment_gain_2", "segment_gain_3", "segment_gain_4", "segment_gain_5",
         "unit_amplitude_lo", "unit_amplitude_hi", "amplitude_power_hi", "saturated_amplitude", "knee_sharpness",
         "unit_current_lo", "unit_current_hi", "current_power_lo", "current_power_hi", "current_compression",
         "power_fit_rms_db", "current_fit_rms_pct", "gain_condition", "knee_sensitivity_db", "vbias_range0_v", "vbias_range1_v",
         "mono_falls", "overlap_db", "agree_db"]
FIGURE = re.compile(r"^(?:model_)?([a-z0-9_]+) = (\S+)$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kensa")
    args = parser.parse_args()
    table = {}
    for corner in CORNERS:
        log = ROOT / args.run / "spec/model" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"model_table: {log} is missing")
        table[corner] = figures(log)
        missing = [name for name in SHOWN if name not in table[corner]]
        if missing:
            sys.exit(f"model_table: {log} has no {', '.join(missing)}")
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Parameter\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for name in SHOWN:
        print(f"   * - {name}\n" + "".join(f"     - {table[corner][name]:.4g}\n" for corner in CORNERS), end="")


if __name__ == "__main__":
    main()

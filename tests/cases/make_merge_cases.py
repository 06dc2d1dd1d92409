#!/usr/bin/env python3
"""Write the extraction cases of the merge tests in this folder (generated files; rerun this script to remake them)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = "drain_p drain_n " + " ".join(f"gate_{side}{k}" for side in "pn" for k in range(6)) + " vss"


def array_lines(short=None):
    """Four fingers a unit and 2^k units in segment k on each side, every third finger written source first,
    a hold switch a unit and a ring of dummies; short=(side, k) leaves one finger of that segment out."""
    lines = [f".subckt array {PORTS}"]
    index = 0
    for side in "pn":
        for k in range(6):
            fingers = 4 * 2 ** k - (1 if short == (side, k) else 0)
            for finger in range(fingers):
                drain, source = (f"drain_{side}", "vss") if finger % 3 else ("vss", f"drain_{side}")
                ad, as_ = ("0.95p", "1.7p") if finger % 3 else ("1.7p", "0.95p")
                lines.append(f"X{index} {drain} gate_{side}{k} {source} vss sg13_hv_nmos ad={ad} pd=5.38u as={as_} ps=10.68u "
                             f"w=5u l=0.45u pre_layout=0")
                index += 1
            for unit in range(2 ** k):
                lines.append(f"X{index} gate_{side}{k} hold{k} vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u "
                             f"w=1u l=0.13u pre_layout=0")
                index += 1
    for dummy in range(8):
        lines.append(f"X{index} vss vss vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.45u pre_layout=0")
        index += 1
    lines.append("Cw0 drain_p vss 2e-14")
    lines.append(".ends array")
    return lines


def write(name, lines, note):
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {note}")


if __name__ == "__main__":
    write("merge_array.spice", ["* twelve segments of 4 to 128 fingers, a third written source first, hold switches and dummies"]
          + array_lines(), "the whole array, 504 output fingers")
    write("merge_array_short.spice", ["* the same array with one finger of segment 3 of side n left out"]
          + array_lines(short=("n", 3)), "31 fingers in segment 3 of side n")

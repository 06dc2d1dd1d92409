"""Power dips of a whole-circuit ramp record"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import waveform
from .table import MeasureError, read

CARRIER_HZ = 836.5e6
LOAD_OHMS = 100.0
COLUMNS = ["time", "vload", "vdp", "vdn", "code", "on"]
HOPS_PER_PERIOD = 8
SETTLED_PERIODS = 4
STRADDLING = HOPS_PER_PERIOD // 2 + 1
SHORTEST_CODE_S = 2e-9
BELOW_DB = 0.5
FLOOR_W = 1e-30
SPLATTER_OFFSETS_HZ = (5e6, 12.5e6)


def phasors(time, vload, frequency=CARRIER_HZ):
    """Window centres and the complex peak amplitude at the fundamental, over one carrier period sliding by an eighth."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise steadily")
    samples = waveform.SAMPLES_PER_PERIOD
    count = int(np.floor((time[-1] - time[0]) * frequency * samples))
    if count < samples:
        raise MeasureError("the record is shorter than one carrier period")
    grid = time[0] + np.arange(count + 1) / (frequency * samples)
    rotated = np.interp(grid, time, np.asarray(vload, dtype=float)) * np.exp(-2j * np.pi * frequency * grid)
    sums = np.concatenate([[0], np.cumsum(rotated)])
    starts = np.arange(0, grid.size - samples + 1, samples // HOPS_PER_PERIOD)
    return grid[starts] + 0.5 / frequency, 2 * (sums[starts + samples] - sums[starts]) / samples


def envelope(time, vload, frequency=CARRIER_HZ, load=LOAD_OHMS):
    """Window centres and delivered power (dBm) at the fundamental, over one carrier period sliding by an eighth."""
    centres, amplitude = phasors(time, vload, frequency)
    power = np.maximum(np.abs(amplitude) ** 2 / (2 * load), FLOOR_W)
    return centres, 10 * np.log10(power / 1e-3)


def outside(centres, amplitude, offsets_hz):
    """Energy of the complex envelope beyond each offset from the carrier, in dB against its whole energy."""
    spacing = centres[1] - centres[0]
    if np.any(np.abs(np.diff(centres) - spacing) > 1e-3 * spacing):
        raise MeasureError("the envelope is not evenly spaced")
    for offset in offsets_hz:
        if offset <= 1 / (amplitude.size * spacing):
            raise MeasureError(f"the record is too short to resolve {offset / 1e6:g} MHz")
    energy = np.abs(np.fft.fft(amplitude)) ** 2
    frequency = np.abs(np.fft.fftfreq(amplitude.size, spacing))
    total = np.sum(energy)
    if total <= 0:
        raise MeasureError("the envelope holds no energy")
    return {offset: 10 * np.log10(max(np.sum(energy[frequency > offset]) / total, 1e-30)) for offset in offsets_hz}


def codes_at(time, code, when):
    """The decoded code in force at each of the given times."""
    code = np.asarray(code, dtype=float)
    if np.any(np.abs(code - np.round(code)) > 1e-6) or np.any(code < 0) or np.any(code > 63):
        raise MeasureError("the code column holds a value that is not a code from 0 to 63")
    index = np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 1)
    return np.round(code[index]).astype(int)


def runs(centres, codes, shortest=SHORTEST_CODE_S):
    """Stretches of windows at one code as (first, end, code), skipping the bit skew at a code change."""
    edges = np.flatnonzero(np.diff(codes)) + 1
    bounds = np.concatenate([[0], edges, [codes.size]])
    hop = centres[1] - centres[0]
    kept = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        if (end - first) * hop < shortest:
            continue
        if kept and kept[-1][2] == codes[first]:
            kept[-1] = (kept[-1][0], end, codes[first])
        else:
            kept.append((first, end, codes[first]))
    return kept


def level(power_dbm, end, windows):
    """Settled level (dBm) as the mean power of the last windows before end."""
    linear = 10 ** (power_dbm[end - windows:end] / 10)
    return 10 * np.log10(np.mean(linear))


def steps(centres, power_dbm, codes):
    """Every step between two codes above zero, with its settled levels and its dip."""
    hop = centres[1] - centres[0]
    windows = SETTLED_PERIODS * HOPS_PER_PERIOD
    stretches = runs(centres, codes)
    found = []
    for (first_a, end_a, code_a), (first_b, end_b, code_b) in zip(stretches, stretches[1:]):
        if code_a == 0 or code_b == 0:
            continue

        # Drop the last half period of each code, whose windows reach into the next one
        end_a -= STRADDLING
        end_b -= STRADDLING
        if end_a - first_a < windows or end_b - first_b < windows:
            raise MeasureError(f"code {code_a} or {code_b} is held for less than {SETTLED_PERIODS} carrier periods")
        before = level(power_dbm, end_a, windows)
        after = level(power_dbm, end_b, windows)
        lower = min(before, after)
        during = power_dbm[end_a:end_b]
        found.append({
            "from": int(code_a),
            "to": int(code_b),
            "time_ns": 1e9 * centres[first_b],
            "before_dbm": before,
            "after_dbm": after,
            "depth_db": max(0.0, lower - float(np.min(during))),
            "overshoot_db": max(0.0, float(np.max(during)) - max(before, after)),
            "length_ns": 1e9 * hop * np.count_nonzero(during < lower - BELOW_DB),
        })
    if not found:
        raise MeasureError("the record holds no step between two codes above zero")
    return found


def worst(found, rising):
    """The deepest dip among the steps up (rising) or down, the longer one on a tie."""
    picked = [step for step in found if (step["to"] > step["from"]) == rising]
    if not picked:
        return None
    return max(picked, key=lambda step: (round(step["depth_db"], 6), step["length_ns"]))


def against(found):
    """Steps whose settled level moves against the code, with the change in dB."""
    moved = []
    for step in found:
        change = step["after_dbm"] - step["before_dbm"]
        if change * (step["to"] - step["from"]) < 0:
            moved.append((step, change))
    return moved


def drain_peak(columns):
    """Highest drain voltage over the whole record, its time (ns) and drain."""
    time = columns["time"]
    peaks = {name: int(np.argmax(columns[name])) for name in ("vdp", "vdn")}
    drain = max(peaks, key=lambda name: columns[name][peaks[name]])
    index = peaks[drain]
    return float(columns[drain][index]), 1e9 * float(time[index]), drain


def measure(columns):
    """Steps, envelope and drain peak of one ramp record."""
    time = columns["time"]
    on = columns["on"]
    if np.any((on != 0) & (on != 1)):
        raise MeasureError("the active column is not 0 or 1")
    if on[0] != 0 or not np.any(on == 1):
        raise MeasureError("the record must start with active low and then raise it")
    centres, amplitude = phasors(time, columns["vload"])
    power_dbm = 10 * np.log10(np.maximum(np.abs(amplitude) ** 2 / (2 * LOAD_OHMS), FLOOR_W) / 1e-3)
    codes = codes_at(time, columns["code"], centres)
    peak, peak_ns, drain = drain_peak(columns)
    rises = time[np.flatnonzero(np.diff(on) > 0) + 1]
    falls = time[np.flatnonzero(np.diff(on) < 0) + 1]
    return {
        "centres": centres,
        "power_dbm": power_dbm,
        "codes": codes,
        "steps": steps(centres, power_dbm, codes),
        "vds_peak_v": peak,
        "vds_peak_ns": peak_ns,
        "vds_peak_drain": drain,
        "active_rise_ns": 1e9 * rises[0],
        "active_fall_ns": 1e9 * falls[-1] if falls.size else None,
        "record_ns": 1e9 * (time[-1] - time[0]),
        "amplitude": amplitude,
    }


def record(path):
    return measure(read(path, COLUMNS))


def splatter(result):
    """The burst's energy beyond 5 and 12.5 MHz of the carrier, in dB against its whole energy."""
    return outside(result["centres"], result["amplitude"], SPLATTER_OFFSETS_HZ)


def find(found, start, stop):
    for step in found:
        if step["from"] == start and step["to"] == stop:
            return step
    return None


def figures(result):
    """Named figures of a measured record."""
    found = result["steps"]
    values = {
        "steps_up": sum(1 for step in found if step["to"] > step["from"]),
        "steps_down": sum(1 for step in found if step["to"] < step["from"]),
    }
    for name, rising in (("up", True), ("down", False)):
        step = worst(found, rising)
        if step is not None:
            values[f"worst_{name}_dip_db"] = step["depth_db"]
            values[f"worst_{name}_length_ns"] = step["length_ns"]
            values[f"worst_{name}_from"] = step["from"]
    values["longest_dip_ns"] = max(step["length_ns"] for step in found)
    values["largest_overshoot_db"] = max(step["overshoot_db"] for step in found)
    values["steps_against_code"] = len(against(found))
    for start, stop in ((31, 32), (32, 31)):
        step = find(found, start, stop)
        if step is not None:
            values[f"dip_{start}_{stop}_db"] = step["depth_db"]
            values[f"length_{start}_{stop}_ns"] = step["length_ns"]
    values["vds_peak_v"] = result["vds_peak_v"]
    values["vds_peak_ns"] = result["vds_peak_ns"]
    values["record_ns"] = result["record_ns"]
    return values


def views(config):
    """The view each leaf cell is simulated from in a configuration."""
    settings = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("extracted")}
    return {name: "extracted layout, capacitance only" if name in drawn else "schematic"
            for name in settings["library"]["cells"]}


def corner(config, name):
    """The settings of a named corner in a configuration and the files it includes."""
    settings = tomllib.loads(Path(config).read_text())
    corners = list(settings.get("corner", []))
    for include in [settings["include"]] if isinstance(settings.get("include"), str) else settings.get("include", []):
        corners += tomllib.loads(Path(include).read_text()).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise MeasureError(f"{config}: no corner {name}")


def commit():
    """The checked-out commit, and whether tracked files outside runs/ differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def cpu_seconds(path):
    """Wall, user and system seconds as /usr/bin/time -f '%e %U %S' writes them."""
    try:
        fields = Path(path).read_text().split()[-3:]
        wall, user, system = (float(field) for field in fields)
    except (OSError, ValueError):
        raise MeasureError(f"{path}: no timing of the run") from None
    return wall, user + system


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centres, power, codes = result["centres"], result["power_dbm"], result["codes"]
    powered = power[codes > 0]
    bottom = np.floor(np.min(powered) / 10) * 10 - 10
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(1e6 * centres, np.maximum(power, bottom), color="tab:blue", linewidth=0.8)
    axis.set_ylim(bottom, np.ceil(np.max(power) / 5) * 5 + 2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("delivered power (dBm)", color="tab:blue")
    axis.grid(alpha=0.3)
    code_axis = axis.twinx()
    held = np.zeros_like(codes)
    for first, _, code in runs(centres, codes):
        held[first:] = code
    code_axis.step(1e6 * centres, held, where="post", color="tab:gray", linewidth=0.7)
    code_axis.set_ylabel("code", color="tab:gray")
    code_axis.set_ylim(0, 64)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(result, folder, run):
    """Write README.md and ramp.png of a measured record into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = result["steps"]
    settings = run["corner"]
    view_of = run["views"]
    drawn = [name for name, view in view_of.items() if view != "schematic"]
    title = (f"ramp bench, {run['corner_name']} corner, commit {run['commit']}\n"
             f"{', '.join(drawn)} from its extracted layout, other blocks schematics")
    plot(result, folder / "ramp.png", title)

    codes = result["codes"]
    target = int(np.max(codes))
    held = result["centres"][codes == target]
    up_worst, down_worst = worst(found, True), worst(found, False)
    called = [(31, 32), (32, 31)]
    supplies = ", ".join(f"{name} {value} V" for name, value in settings.get("params", {}).items())

    lines = [
        "# Whole-circuit ramp run",
        "",
        "This record steps the whole circuit through a keyed burst with the ramp sequencer acting. "
        "The sequencer's RTL runs in Icarus, and its outputs drive the control pins of the whole-circuit deck "
        "as PWL sources through 1 kohm with 100 ps edges, while the carrier runs from the start. "
        "You can repeat it with `make ramp`, which writes this folder again from the new record. "
        "RAMP_TARGET, RAMP_CORNER and RAMP_RECORD set the target code, the corner and the folder.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Bench | ramp (benches/ramp.sp), `signoff sim signoff/kensa.toml ramp --corner {run['corner_name']} --samples 0` |",
        f"| Corner | {run['corner_name']}: {settings['process']} transistors, vdd {settings['vdd']} V, {supplies}, "
        f"{settings['temp']} C |",
        f"| Commit | {run['commit']} |",
        f"| Stimulus | reset, tx_en rising at 10 ns with range_in high, target {target}, prescale 0, "
        f"held for 3 ticks after code {target} is reached, then released |",
        f"| Active | rises at {result['active_rise_ns']:.1f} ns and falls at {result['active_fall_ns']:.1f} ns |",
        f"| Code {target} | held from {1e9 * held[0]:.1f} ns to {1e9 * held[-1]:.1f} ns |",
        f"| Record | {result['record_ns']:.1f} ns |",
        f"| CPU time | {run['cpu_s']:.0f} s on one core ({run['wall_s']:.0f} s wall) for the whole signoff sim command |",
        "",
        "| Block | View |",
        "|---|---|",
    ]
    lines += [f"| {name} | {view} |" for name, view in view_of.items()]
    lines += [
        "",
        "## Definitions",
        "",
        "The envelope is the power delivered into the 100 ohm load at the carrier's fundamental, "
        "taken over a window of one carrier period that slides by an eighth of a period. "
        f"The settled level of a code is the mean envelope over the last {SETTLED_PERIODS} carrier periods "
        "before the next code step, leaving out the last half period, whose windows reach into the next code. "
        "The depth of a step's dip is how far the envelope falls below the lower of the two settled levels, "
        "between the step and the next one, in dB. It is 0 when the envelope never falls below that level. "
        f"The length is the time that the envelope spends more than {BELOW_DB} dB below it. "
        "The overshoot is how far the envelope rises above the higher of the two settled levels in the same time. "
        "A step's level moves against the code when the settled level after a step up is below the one before it, "
        "or above it after a step down. "
        "Steps to and from code 0 have no dip, because code 0 delivers no power to fall below. "
        "The energy outside an offset from the carrier is taken from the spectrum of the complex envelope "
        "(the fundamental's phasor on the same sliding windows) over the whole record, from active rising to the end "
        "of the burst, against the envelope's whole energy. The one-period window is itself a filter "
        "with nulls at multiples of the carrier, under 0.01 dB down at 12.5 MHz, so it hides nothing near the carrier.",
        "",
        "## Results",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, step in (("Deepest dip stepping up", up_worst), ("Deepest dip stepping down", down_worst)):
        if step is not None:
            lines.append(f"| {name} | {step['depth_db']:.3f} dB over {step['length_ns']:.2f} ns, "
                         f"code {step['from']} to {step['to']} |")
    for start, stop in called:
        step = find(found, start, stop)
        text = (f"{step['depth_db']:.3f} dB over {step['length_ns']:.2f} ns, from {step['before_dbm']:.2f} dBm "
                f"to {step['after_dbm']:.2f} dBm" if step else "not in this record")
        lines.append(f"| Step {start} to {stop} | {text} |")
    moved = ", ".join(f"{step['from']} to {step['to']} ({change:+.3f} dB)" for step, change in against(found))
    lines.append(f"| Steps whose settled level moves against the code | {moved or 'none'} |")
    rise = max(found, key=lambda step: step["overshoot_db"])
    lines.append(f"| Largest overshoot | {rise['overshoot_db']:.2f} dB, code {rise['from']} to {rise['to']} |")
    for offset, share in splatter(result).items():
        lines.append(f"| Burst energy more than {offset / 1e6:g} MHz from the carrier | {share:.1f} dB against the whole |")
    code = int(codes[np.argmin(np.abs(result["centres"] - 1e-9 * result["vds_peak_ns"]))])
    lines += [
        f"| Drain peak over the whole record | {result['vds_peak_v']:.3f} V on {result['vds_peak_drain']} "
        f"at {result['vds_peak_ns']:.1f} ns, code {code} |",
        "",
        "The drain peak is taken over the whole record, from the start with active low, "
        "and the sources of the output array are at ground, so it is the drain-source peak.",
        "",
        "![Delivered power envelope and code against time](ramp.png)",
        "",
        f"The figure shows the envelope and the code of this record ({title.replace(chr(10), ', ')}).",
        "",
        "## Every step",
        "",
        "| Step | Time (ns) | Before (dBm) | After (dBm) | Depth (dB) | Length (ns) | Overshoot (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for step in found:
        mark = " (called out)" if (step["from"], step["to"]) in called else ""
        lines.append(f"| {step['from']} to {step['to']}{mark} | {step['time_ns']:.1f} | {step['before_dbm']:.2f} | "
                     f"{step['after_dbm']:.2f} | {step['depth_db']:.3f} | {step['length_ns']:.2f} | "
                     f"{step['overshoot_db']:.2f} |")
    (folder / "README.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="ramp.dat")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--report", default=None, help="folder for README.md and ramp.png")
    parser.add_argument("--config", default="signoff/kensa.toml")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--timing", default="build/ramp/time.txt")
    parser.add_argument("--commit", default=None, help="the commit the record was simulated at, if not the checked-out one")
    args = parser.parse_args()
    try:
        result = record(Path(args.dir) / args.record)
        values = figures(result)
        for offset, share in splatter(result).items():
            values[f"outside_{offset / 1e6:g}mhz_db".replace(".", "p")] = share
        if args.report:
            wall, cpu = cpu_seconds(args.timing)
            run = {"corner_name": args.corner, "corner": corner(args.config, args.corner), "commit": args.commit or commit(),
                   "views": views(args.config), "cpu_s": cpu, "wall_s": wall}
            report(result, args.report, run)
            print(f"ramp: wrote {args.report}/README.md and {args.report}/ramp.png")
    except MeasureError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Real-number model: calibration from block runs, the sweep of every setting, and agreement with the whole circuit"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck, full, waveform
from .table import MeasureError, read

CALIBRATION_CODES = (1, 3, 12, 24, 48, 56)
COMPARED_CODES = (8, 32, 63)
RANGES = (0, 1)
SEGMENTS = 6
CARRIER_HZ = full.CARRIER_HZ

# Fitted current parameters, in the order of the fit's vector
CURRENT_FITTED = ["UNIT_CURRENT_LO", "UNIT_CURRENT_HI", "CURRENT_POWER_LO", "CURRENT_POWER_HI", "CURRENT_COMPRESSION"]
ROW = re.compile(r"^setting\s+range\s+(\d)\s+code\s+(\d+)\s+pout_dbm\s+(\S+)\s+idc_ma\s+(\S+)\s*$")
FIGURE = re.compile(r"^(mono_falls|overlap_db)\s*=\s*(\S+)\s*$")


def bits(code):
    if not 0 <= code < 2 ** SEGMENTS:
        raise MeasureError(f"code {code} is outside 0 to 63")
    return [k for k in range(SEGMENTS) if code >> k & 1]


def gain(k, parameters):
    return 1.0 if k == 0 else parameters[f"SEGMENT_GAIN_{k}"]


def amplitude(code, range_hi, parameters):
    """Delivered amplitude in sqrt(mW) and its compression, as model/kensa_model.sv computes them."""
    suffix = "HI" if range_hi else "LO"
    power = parameters.get(f"AMPLITUDE_POWER_{suffix}", 1.0)
    linear = sum(2 ** k * parameters[f"UNIT_AMPLITUDE_{suffix}"] * gain(k, parameters) ** power for k in bits(code))
    order = 2 * parameters["KNEE_SHARPNESS"]
    compressed = linear / (1 + (linear / parameters["SATURATED_AMPLITUDE"]) ** order) ** (1 / order)
    return compressed, (compressed / linear if linear > 0 else 1.0)


def power_dbm(code, range_hi, parameters):
    return 20 * np.log10(amplitude(code, range_hi, parameters)[0])


def current_ma(code, range_hi, parameters):
    """Output-stage DC current in mA, as model/kensa_model.sv computes it."""
    suffix = "HI" if range_hi else "LO"
    linear = sum(2 ** k * parameters[f"UNIT_CURRENT_{suffix}"] * gain(k, parameters) ** parameters[f"CURRENT_POWER_{suffix}"]
                 for k in bits(code))
    return linear * amplitude(code, range_hi, parameters)[1] ** parameters["CURRENT_COMPRESSION"]


def least_squares(residual, start, iterations=300):
    """Damped Gauss-Newton from start; the solution and its residual."""
    vector = np.array(start, dtype=float)
    error = residual(vector)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, vector.size))
        for index in range(vector.size):
            shifted = vector.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = residual(vector + step)
        if np.all(np.isfinite(trial)) and np.sum(trial ** 2) < np.sum(error ** 2):
            vector, error, damping = vector + step, trial, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 5
            if damping > 1e12:
                break
    return vector, error


def check_points(points):
    for code, range_hi in points:
        if code in COMPARED_CODES:
            raise MeasureError(f"code {code} is a compared code and must not calibrate the model")
    if {range_hi for _, range_hi in points} != set(RANGES):
        raise MeasureError("the calibration needs both ranges")


def fit_power(points):
    """Segment gains, range bias and knee from {(code, range_hi): pout_dbm}.

    The low range lies 8 dB or more below the knee, so its six runs are solved as linear for the
    unit amplitudes of segments 0 to 5. The high range's runs at codes 1 to 24 then give its unit
    amplitude and its power of the segment gain, and its top runs (48 and 56) give the knee."""
    check_points(points)
    for range_hi in RANGES:
        if sorted(code for code, r in points if r == range_hi) != sorted(CALIBRATION_CODES):
            raise MeasureError(f"range_hi {range_hi} needs block runs at exactly codes {', '.join(map(str, CALIBRATION_CODES))}")

    # Solve the low range for each segment's unit amplitude
    weights = np.array([[2 ** k if code >> k & 1 else 0 for k in range(SEGMENTS)] for code in CALIBRATION_CODES], dtype=float)
    units = np.linalg.solve(weights, [10 ** (points[code, 0] / 20) for code in CALIBRATION_CODES])
    if np.any(units <= 0):
        raise MeasureError(f"the low-range block runs give a segment no gain: {np.round(units / units[0], 3)}")
    values = {f"SEGMENT_GAIN_{k}": units[k] / units[0] for k in range(SEGMENTS)}
    values.update(UNIT_AMPLITUDE_LO=units[0], AMPLITUDE_POWER_LO=1.0, SATURATED_AMPLITUDE=1e6, KNEE_SHARPNESS=2.0,
                  UNIT_AMPLITUDE_HI=10 ** (points[1, 1] / 20), AMPLITUDE_POWER_HI=0.5)

    def fit(names, codes):
        def residual(vector):
            trial = dict(values, **dict(zip(names, np.exp(vector))))
            return np.array([power_dbm(code, 1, trial) - points[code, 1] for code in codes])

        vector, _ = least_squares(residual, np.log([values[name] for name in names]))
        values.update(zip(names, np.exp(vector)))

    # Fit the high range below the knee, then the knee on its top runs
    fit(["UNIT_AMPLITUDE_HI", "AMPLITUDE_POWER_HI"], CALIBRATION_CODES[:4])
    values["SATURATED_AMPLITUDE"] = 2 * 10 ** (points[CALIBRATION_CODES[-1], 1] / 20)
    fit(["SATURATED_AMPLITUDE", "KNEE_SHARPNESS"], CALIBRATION_CODES[4:])

    error = np.array([power_dbm(code, range_hi, values) - power for (code, range_hi), power in points.items()])
    values = {name: float(value) for name, value in values.items()}
    values["power_fit_rms_db"] = float(np.sqrt(np.mean(error ** 2)))
    return values


def fit_current(points, parameters):
    """Unit DC currents, their powers of the segment gain and the current's compression from {(code, range_hi): idc_ma}."""
    check_points(points)
    keys = sorted(points)
    if any(points[key] <= 0 for key in keys):
        raise MeasureError("a block run draws no output-stage current")
    measured = np.log([points[key] for key in keys])
    start = {"CURRENT_POWER_LO": 1.0, "CURRENT_POWER_HI": 1.0, "CURRENT_COMPRESSION": 0.0}
    for range_hi, name in zip(RANGES, ("UNIT_CURRENT_LO", "UNIT_CURRENT_HI")):
        code, current = min((code, current) for (code, r), current in points.items() if r == range_hi)
        start[name] = current / code

    def unpack(vector):
        values = dict(parameters)
        values.update(zip(CURRENT_FITTED, vector))
        values["UNIT_CURRENT_LO"], values["UNIT_CURRENT_HI"] = np.exp(vector[:2])
        return values

    def residual(vector):
        values = unpack(vector)
        return np.log([current_ma(code, range_hi, values) for code, range_hi in keys]) - measured

    first = [np.log(start["UNIT_CURRENT_LO"]), np.log(start["UNIT_CURRENT_HI"])] + [start[name] for name in CURRENT_FITTED[2:]]
    vector, error = least_squares(residual, first)
    values = unpack(vector)
    result = {name: float(values[name]) for name in CURRENT_FITTED}
    result["current_fit_rms_pct"] = float(100 * np.sqrt(np.mean(error ** 2)))
    return result


def header(parameters):
    """The model's parameter list as a SystemVerilog macro."""
    names = [f"SEGMENT_GAIN_{k}" for k in range(SEGMENTS)] + [
        "UNIT_AMPLITUDE_LO", "UNIT_AMPLITUDE_HI", "UNIT_CURRENT_LO", "UNIT_CURRENT_HI",
        "AMPLITUDE_POWER_LO", "AMPLITUDE_POWER_HI", "CURRENT_POWER_LO", "CURRENT_POWER_HI",
        "SATURATED_AMPLITUDE", "KNEE_SHARPNESS", "CURRENT_COMPRESSION", "VPA"]
    items = [f"    .{name}({parameters[name]:.9g})" for name in names]
    return "// Generated by python/kensa/model.py from the block runs of one corner\n" \
        "`define KENSA_PARAMETERS \\\n" + ", \\\n".join(items) + "\n"


def sweep_table(text):
    """Rows {(range_hi, code): (pout_dbm, idc_ma)} and figures of the model's sweep; every setting must be there."""
    rows, figures = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if match := ROW.match(line):
            try:
                rows[int(match[1]), int(match[2])] = (float(match[3]), float(match[4]))
            except ValueError:
                raise MeasureError(f"sweep: garbled row '{line}'") from None
        elif match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"sweep: garbled figure '{line}'") from None
    missing = [(range_hi, code) for range_hi in RANGES for code in range(2 ** SEGMENTS) if (range_hi, code) not in rows]
    if missing:
        raise MeasureError(f"sweep: {len(missing)} of 128 settings missing, the first range {missing[0][0]} code {missing[0][1]}")
    for name in ("mono_falls", "overlap_db"):
        if name not in figures:
            raise MeasureError(f"sweep: no {name} line")
    return rows, figures


def agreement(model_dbm, whole_dbm):
    """Largest |model - whole circuit| in dB and the setting where it occurs."""
    if not whole_dbm:
        raise MeasureError("no whole-circuit run to compare")
    differences = {}
    for key, power in whole_dbm.items():
        if key not in model_dbm:
            raise MeasureError(f"the model has no setting {key}")
        differences[key] = abs(model_dbm[key] - power)
    worst = max(differences, key=differences.get)
    return differences[worst], worst


def bias_record(path):
    """vbias and the replica's current, means of the last ten periods of a settled mirror-bias run."""
    columns = read(path, ["time", "v(vbias)", "ireplica"])
    time = columns["time"]
    waveform.settled(time, columns["ireplica"], CARRIER_HZ, what="replica current")
    waveform.settled(time, columns["v(vbias)"], CARRIER_HZ, tolerance=0.002, what="vbias")
    return (waveform.mean(time, columns["v(vbias)"], CARRIER_HZ, 10),
            1e3 * waveform.mean(time, columns["ireplica"], CARRIER_HZ, 10))


def sweep(parameters, folder, root):
    """Compile the model with the parameters and run its sweep over all 128 settings in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kensa_parameters.svh").write_text(header(parameters))
    compiled = folder / "sweep.vvp"
    sources = [str(root / "model" / "kensa_model.sv"), str(root / "model" / "kensa_model_sweep.sv")]
    for command in (["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled)] + sources, ["vvp", "-n", str(compiled)]):
        try:
            done = subprocess.run(command, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        if done.returncode:
            raise MeasureError(f"{command[0]} failed:\n{done.stdout}")
    (folder / "sweep.log").write_text(done.stdout)
    return sweep_table(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    root = Path(__file__).resolve().parents[2]
    benches = root / "benches"
    work = Path(args.dir)
    try:
        vpa, vdd = float(os.environ["SIGNOFF_VPA"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("model: SIGNOFF_VPA and SIGNOFF_VDD are not set", file=sys.stderr)
        return 1

    def bias_run(range_hi):
        folder = deck.run(benches / "model_bias.sp", work / f"bias_range{range_hi}", {"range_hi": range_hi})
        return bias_record(folder / "model_bias.dat")

    def stage_run(code, range_hi, vbias):
        folder = deck.run(benches / "model_stage.sp", work / f"stage_range{range_hi}_code{code}", {"code": code, "vbias_set": f"{vbias:.6f}"})
        values = full.record(folder / "model_stage.dat", vpa, vdd)
        return values["pout_dbm"], values["pdc_output_mw"] / vpa

    def whole_run(code, range_hi):
        power, supply = full.whole_circuit(benches / "full.sp", code, range_hi, work / f"whole_range{range_hi}_code{code}", vpa, vdd)
        return power, supply / vpa

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            # Start the whole-circuit runs beside the calibration
            print("model: mirror-bias runs in both ranges, whole-circuit runs at codes 8, 32 and 63", flush=True)
            bias = {range_hi: pool.submit(bias_run, range_hi) for range_hi in RANGES}
            whole = {(range_hi, code): pool.submit(whole_run, code, range_hi) for range_hi in RANGES for code in COMPARED_CODES}
            range_bias = {range_hi: future.result() for range_hi, future in bias.items()}
            for range_hi, (vbias, replica) in range_bias.items():
                print(f"vbias_range{range_hi}_v = {vbias:.6g}")
                print(f"replica_range{range_hi}_ma = {replica:.6g}")

            print("model: output-stage runs at codes 1, 3, 12, 24, 48 and 56", flush=True)
            stage = {(code, range_hi): pool.submit(stage_run, code, range_hi, range_bias[range_hi][0])
                     for range_hi in RANGES for code in CALIBRATION_CODES}
            calibration = {key: future.result() for key, future in stage.items()}
            whole_runs = {key: future.result() for key, future in whole.items()}
            whole_dbm = {key: power for key, (power, _) in whole_runs.items()}

        # Fit the model to the block runs only
        parameters = fit_power({key: power for key, (power, _) in calibration.items()})
        parameters.update(fit_current({key: current for key, (_, current) in calibration.items()}, parameters))
        parameters["VPA"] = vpa
        for (code, range_hi), (power, current) in sorted(calibration.items()):
            print(f"model: block run range {range_hi} code {code}: {power:.3f} dBm, {current:.3f} mA; "
                  f"model {power_dbm(code, range_hi, parameters):.3f} dBm, {current_ma(code, range_hi, parameters):.3f} mA")
        for name in sorted(parameters):
            print(f"model_{name.lower()} = {parameters[name]:.6g}")

        # Sweep every setting, then compare with the whole circuit
        rows, figures = sweep(parameters, work / "sweep", root)
        model_dbm = {key: rows[key][0] for key in rows}
        for (range_hi, code), (power, current) in sorted(whole_runs.items()):
            print(f"model: range {range_hi} code {code}: whole circuit {power:.3f} dBm, {current:.3f} mA; "
                  f"model {model_dbm[range_hi, code]:.3f} dBm, {rows[range_hi, code][1]:.3f} mA")
            print(f"whole_range{range_hi}_code{code}_dbm = {power:.6g}")

        # Keep the transistor points beside the sweep for the datasheet's plots
        with open(work / "points.csv", "w") as handle:
            handle.write("view,range_hi,code,pout_dbm,idc_ma\n")
            for (code, range_hi), (power, current) in sorted(calibration.items()):
                handle.write(f"block,{range_hi},{code},{power:.6g},{current:.6g}\n")
            for (range_hi, code), (power, current) in sorted(whole_runs.items()):
                handle.write(f"whole,{range_hi},{code},{power:.6g},{current:.6g}\n")
        agree, worst = agreement(model_dbm, whole_dbm)
        print(f"model: largest difference at range {worst[0]} code {worst[1]}")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"mono_falls = {figures['mono_falls']:.0f}")
    print(f"overlap_db = {figures['overlap_db']:.6g}")
    print(f"agree_db = {agree:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

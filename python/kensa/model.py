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

# Each range is calibrated from its own block runs, never at the compared codes.
# The low range's six segment gains come from codes whose solve amplifies a block run's error by
# 1.125 at most: one segment alone, or segments 3 and 5 beside segment 0. The high range's unit
# amplitude comes from code 1, its power of the segment gain from code 12, where segments 2 and 3
# (the low range's strongest) run well below the knee, and the knee, which both ranges share,
# from codes 48 and 56, near full power, so that code 63 lies close to the runs that set it.
LOW_CODES = (1, 2, 4, 9, 16, 33)
HIGH_CODES = (1, 12, 48, 56)
CALIBRATION_CODES = {0: LOW_CODES, 1: HIGH_CODES}
COMPARED_CODES = (8, 32, 63)
KNEE_ERROR_DB = 0.05

# Carrier periods of each range's output-stage runs
# The high range's gates settle within 0.01 dB by 24 periods at every corner. The low range's are
# slowest at slow_cold, where 40 periods leave them within 0.03 dB.
STAGE_PERIODS = {0: 40, 1: 24}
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


def check_points(points, exact=False):
    """Raise unless the runs are finite, in both ranges and off the compared codes; with exact, at exactly each range's codes."""
    for (code, range_hi), value in points.items():
        if code in COMPARED_CODES:
            raise MeasureError(f"code {code} is a compared code and must not calibrate the model")
        if not np.isfinite(value):
            raise MeasureError(f"the block run at range_hi {range_hi} code {code} gives no number ({value})")
    if {range_hi for _, range_hi in points} != set(RANGES):
        raise MeasureError("the calibration needs both ranges")
    if exact:
        for range_hi in RANGES:
            codes = sorted(code for code, r in points if r == range_hi)
            if codes != sorted(CALIBRATION_CODES[range_hi]):
                raise MeasureError(f"range_hi {range_hi} needs block runs at exactly codes "
                                   f"{', '.join(map(str, CALIBRATION_CODES[range_hi]))}, not {', '.join(map(str, codes))}")


def weights(codes):
    """Each code's units in each segment, a row a code."""
    return np.array([[2 ** k if code >> k & 1 else 0 for k in range(SEGMENTS)] for code in codes], dtype=float)


# Fitted power parameters, and whether the fit takes each as a logarithm
POWER_FITTED = ["UNIT_AMPLITUDE_LO"] + [f"SEGMENT_GAIN_{k}" for k in range(1, SEGMENTS)] + [
    "UNIT_AMPLITUDE_HI", "AMPLITUDE_POWER_HI", "SATURATED_AMPLITUDE", "KNEE_SHARPNESS"]
POWER_LOGARITHMIC = [name != "AMPLITUDE_POWER_HI" for name in POWER_FITTED]


def fit_power(points):
    """Segment gains, range bias and knee from {(code, range_hi): pout_dbm} at each range's calibration codes.

    The low range's runs are first solved as linear for the six segments' unit amplitudes. Code 1 of
    the high range then gives its unit amplitude, its next code its power of the segment gain, and its
    top two codes the knee. A last fit of all ten parameters to the ten runs together takes the
    knee's small share of the low range into account, and matches every run."""
    check_points(points, exact=True)
    low, high = CALIBRATION_CODES[0], CALIBRATION_CODES[1]

    # Solve the low range for each segment's unit amplitude
    units = np.linalg.solve(weights(low), [10 ** (points[code, 0] / 20) for code in low])
    if np.any(units <= 0):
        raise MeasureError(f"the low-range block runs give a segment no gain: {np.round(units / units[0], 3)}")
    values = {f"SEGMENT_GAIN_{k}": units[k] / units[0] for k in range(SEGMENTS)}
    values.update(UNIT_AMPLITUDE_LO=units[0], AMPLITUDE_POWER_LO=1.0,
                  SATURATED_AMPLITUDE=2 * 10 ** (points[high[-1], 1] / 20), KNEE_SHARPNESS=2.0,
                  UNIT_AMPLITUDE_HI=10 ** (points[high[0], 1] / 20), AMPLITUDE_POWER_HI=0.5)

    def fit(names, keys):
        logarithmic = [POWER_LOGARITHMIC[POWER_FITTED.index(name)] for name in names]

        def unpack(vector):
            return dict(values, **{name: np.exp(x) if log else x for name, x, log in zip(names, vector, logarithmic)})

        def residual(vector):
            trial = unpack(vector)
            return np.array([power_dbm(code, range_hi, trial) - points[code, range_hi] for code, range_hi in keys])

        vector, _ = least_squares(residual, [np.log(values[name]) if log else values[name] for name, log in zip(names, logarithmic)])
        values.update(unpack(vector))

    # The high range below the knee, the knee on its top runs, then all ten parameters together
    fit(["UNIT_AMPLITUDE_HI", "AMPLITUDE_POWER_HI"], [(code, 1) for code in high[:-2]])
    fit(["SATURATED_AMPLITUDE", "KNEE_SHARPNESS"], [(code, 1) for code in high[-2:]])
    fit(POWER_FITTED, sorted(points))

    error = np.array([power_dbm(code, range_hi, values) - power for (code, range_hi), power in points.items()])
    values = {name: float(value) for name, value in values.items()}
    values["power_fit_rms_db"] = float(np.sqrt(np.mean(error ** 2)))
    return values


def gain_condition(parameters):
    """The low range's solve for its segments, in relative terms: the condition number of d ln(run amplitude) /
    d ln(segment unit amplitude), and the largest relative change of a segment gain for a relative change of
    one run's amplitude."""
    units = np.array([gain(k, parameters) for k in range(SEGMENTS)])
    matrix = weights(CALIBRATION_CODES[0]) * units
    matrix /= matrix.sum(axis=1, keepdims=True)
    inverse = np.linalg.inv(matrix)
    gains = inverse[1:] - inverse[0]
    return float(np.linalg.cond(matrix)), float(np.max(np.abs(gains)))


def knee_sensitivity(points, parameters, error_db=KNEE_ERROR_DB):
    """The largest change of the model's high-range code-63 power, in dB, for an error of error_db in any one
    calibration run, and that run."""
    reference = power_dbm(63, 1, parameters)
    worst, where = 0.0, None
    for key in sorted(points):
        for sign in (1, -1):
            moved = dict(points)
            moved[key] += sign * error_db
            change = abs(power_dbm(63, 1, fit_power(moved)) - reference)
            if change > worst:
                worst, where = change, key
    return worst, where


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
    # A command bench gets one sign-off slot, so it runs one simulation at a time unless told otherwise
    parser.add_argument("--jobs", type=int, default=1)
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
        settings = {"code": code, "vbias_set": f"{vbias:.6f}", "periods": STAGE_PERIODS[range_hi]}
        folder = deck.run(benches / "model_stage.sp", work / f"stage_range{range_hi}_code{code}", settings)
        values = full.record(folder / "model_stage.dat", vpa, vdd)
        return values["pout_dbm"], values["pdc_output_mw"] / vpa

    def whole_run(code, range_hi):
        power, supply = full.whole_circuit(benches / "full.sp", code, range_hi, work / f"whole_range{range_hi}_code{code}", vpa, vdd)
        return power, supply / vpa

    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        # The mirror bias first, since the output-stage runs take its vbias
        print("model: mirror-bias runs in both ranges", flush=True)
        bias = {range_hi: pool.submit(bias_run, range_hi) for range_hi in RANGES}
        range_bias = {range_hi: future.result() for range_hi, future in bias.items()}
        for range_hi, (vbias, replica) in range_bias.items():
            print(f"vbias_range{range_hi}_v = {vbias:.6g}")
            print(f"replica_range{range_hi}_ma = {replica:.6g}")

        # Then each range's output-stage runs, with the whole-circuit runs queued behind them
        for range_hi in RANGES:
            print(f"model: output-stage runs in range {range_hi} at codes {', '.join(map(str, CALIBRATION_CODES[range_hi]))}", flush=True)
        stage = {(code, range_hi): pool.submit(stage_run, code, range_hi, range_bias[range_hi][0])
                 for range_hi in RANGES for code in CALIBRATION_CODES[range_hi]}
        print(f"model: whole-circuit runs at codes {', '.join(map(str, COMPARED_CODES))} in both ranges", flush=True)
        whole = {(range_hi, code): pool.submit(whole_run, code, range_hi) for range_hi in RANGES for code in COMPARED_CODES}
        calibration = {key: future.result() for key, future in stage.items()}

        # Fit the model to the block runs only
        powers = {key: power for key, (power, _) in calibration.items()}
        parameters = fit_power(powers)
        parameters.update(fit_current({key: current for key, (_, current) in calibration.items()}, parameters))
        parameters["VPA"] = vpa
        for (code, range_hi), (power, current) in sorted(calibration.items()):
            print(f"model: block run range {range_hi} code {code}: {power:.3f} dBm, {current:.3f} mA; "
                  f"model {power_dbm(code, range_hi, parameters):.3f} dBm, {current_ma(code, range_hi, parameters):.3f} mA")
        for name in sorted(parameters):
            print(f"model_{name.lower()} = {parameters[name]:.6g}")

        # How far an error in one block run carries
        condition, amplification = gain_condition(parameters)
        knee, (knee_code, knee_range) = knee_sensitivity(powers, parameters)
        print(f"model: {KNEE_ERROR_DB} dB in one block run moves a segment gain by {100 * amplification * np.log(10) * KNEE_ERROR_DB / 20:.2f}% "
              f"at most, and the high range's code 63 by {knee:.3f} dB at most (range {knee_range} code {knee_code})")
        print(f"model_gain_condition = {condition:.6g}")
        print(f"model_gain_amplification = {amplification:.6g}")
        print(f"model_knee_sensitivity_db = {knee:.6g}")

        # Sweep every setting, then compare with the whole circuit
        rows, figures = sweep(parameters, work / "sweep", root)
        model_dbm = {key: rows[key][0] for key in rows}
        whole_runs = {key: future.result() for key, future in whole.items()}
        whole_dbm = {key: power for key, (power, _) in whole_runs.items()}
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
    finally:
        # Drop the runs still queued after a failure
        pool.shutdown(wait=True, cancel_futures=True)
    print(f"mono_falls = {figures['mono_falls']:.0f}")
    print(f"overlap_db = {figures['overlap_db']:.6g}")
    print(f"agree_db = {agree:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

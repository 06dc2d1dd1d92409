import numpy as np
import pytest

from conftest import ROOT
from kensa import model
from kensa.table import MeasureError

KNOWN = {
    "SEGMENT_GAIN_0": 1.0, "SEGMENT_GAIN_1": 1.15, "SEGMENT_GAIN_2": 1.38, "SEGMENT_GAIN_3": 1.22,
    "SEGMENT_GAIN_4": 1.43, "SEGMENT_GAIN_5": 1.55,
    "UNIT_AMPLITUDE_LO": 0.0184, "UNIT_AMPLITUDE_HI": 0.0966,
    "AMPLITUDE_POWER_LO": 1.0, "AMPLITUDE_POWER_HI": 0.33,
    "SATURATED_AMPLITUDE": 6.9, "KNEE_SHARPNESS": 3.0,
    "UNIT_CURRENT_LO": 0.154, "UNIT_CURRENT_HI": 0.864,
    "CURRENT_POWER_LO": 1.15, "CURRENT_POWER_HI": 0.41, "CURRENT_COMPRESSION": 0.84, "VPA": 1.5,
}


def calibration(parameters, codes=None):
    codes = codes or model.CALIBRATION_CODES
    return {(code, range_hi): (model.power_dbm(code, range_hi, parameters), model.current_ma(code, range_hi, parameters))
            for range_hi in model.RANGES for code in codes[range_hi]}


def powers(points):
    return {key: power for key, (power, _) in points.items()}


def fitted(points):
    parameters = model.fit_power(powers(points))
    parameters.update(model.fit_current({key: current for key, (_, current) in points.items()}, parameters))
    return parameters


def test_power_of_known_staircase():
    flat = dict(KNOWN, **{f"SEGMENT_GAIN_{k}": 1.0 for k in range(6)}, SATURATED_AMPLITUDE=1e9)
    assert model.power_dbm(2, 0, flat) - model.power_dbm(1, 0, flat) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert model.power_dbm(63, 1, flat) - model.power_dbm(63, 0, flat) == pytest.approx(20 * np.log10(0.0966 / 0.0184), abs=1e-6)


def test_calibration_codes_are_each_ranges_own_and_never_compared():
    for range_hi in model.RANGES:
        assert not set(model.CALIBRATION_CODES[range_hi]) & set(model.COMPARED_CODES)
    # The knee is taken near full power in the high range
    assert min(model.CALIBRATION_CODES[1][-2:]) >= 48


def test_fit_returns_known_parameters():
    parameters = model.fit_power(powers(calibration(KNOWN)))
    for name in model.POWER_FITTED:
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-5, abs=1e-6), name
    assert parameters["power_fit_rms_db"] < 1e-6


@pytest.mark.parametrize("run", [(code, range_hi) for range_hi in (0, 1) for code in model.CALIBRATION_CODES[range_hi]])
def test_fit_with_an_error_in_one_run_stays_close(run):
    # 0.02 dB in one block run moves a segment gain by about 1.125 times its 0.23% in amplitude at most
    points = powers(calibration(KNOWN))
    points[run] += 0.02
    parameters = model.fit_power(points)
    relative = 10 ** (0.02 / 20) - 1
    for k in range(1, 6):
        name = f"SEGMENT_GAIN_{k}"
        assert abs(parameters[name] / KNOWN[name] - 1) <= 1.2 * relative, name
    assert parameters["UNIT_AMPLITUDE_LO"] == pytest.approx(KNOWN["UNIT_AMPLITUDE_LO"], rel=1.2 * relative)
    assert parameters["UNIT_AMPLITUDE_HI"] == pytest.approx(KNOWN["UNIT_AMPLITUDE_HI"], rel=5 * relative)
    for code in model.COMPARED_CODES:
        for range_hi in model.RANGES:
            assert model.power_dbm(code, range_hi, parameters) == pytest.approx(model.power_dbm(code, range_hi, KNOWN), abs=0.1)


def test_gain_condition_of_the_low_range_codes():
    condition, amplification = model.gain_condition(KNOWN)
    assert condition < 1.3
    assert amplification <= 1.2
    # The codes of the first calibration were ill-conditioned
    old = {0: (1, 3, 12, 24, 48, 56), 1: model.CALIBRATION_CODES[1]}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model, "CALIBRATION_CODES", old)
        assert model.gain_condition(KNOWN)[0] > 10


def test_knee_sensitivity_bounds_code_63():
    points = powers(calibration(KNOWN))
    parameters = model.fit_power(points)
    sensitivity, run = model.knee_sensitivity(points, parameters)
    assert run in points
    assert 0 < sensitivity < 0.3
    reference = model.power_dbm(63, 1, parameters)
    for key in points:
        for error in (0.05, -0.05, 0.03):
            moved = dict(points)
            moved[key] += error
            change = abs(model.power_dbm(63, 1, model.fit_power(moved)) - reference)
            assert change <= sensitivity + 1e-9


def test_fit_recovers_the_compared_codes():
    parameters = fitted(calibration(KNOWN))
    for code in model.COMPARED_CODES:
        for range_hi in model.RANGES:
            assert model.power_dbm(code, range_hi, parameters) == pytest.approx(model.power_dbm(code, range_hi, KNOWN), abs=1e-4)
            assert model.current_ma(code, range_hi, parameters) == pytest.approx(model.current_ma(code, range_hi, KNOWN), rel=0.01)


def test_fit_refuses_a_compared_code():
    codes = {0: (1, 2, 4, 8, 16, 33), 1: model.CALIBRATION_CODES[1]}
    with pytest.raises(MeasureError, match="compared code"):
        model.fit_power(powers(calibration(KNOWN, codes)))
    with pytest.raises(MeasureError, match="compared code"):
        model.fit_current({key: current for key, (_, current) in calibration(KNOWN, codes).items()}, KNOWN)


def test_fit_needs_both_ranges():
    points = {key: power for key, power in powers(calibration(KNOWN)).items() if key[1] == 1}
    with pytest.raises(MeasureError, match="both ranges"):
        model.fit_power(points)


@pytest.mark.parametrize("damage", ["missing", "garbled", "extra", "other_range"])
def test_fit_fails_on_a_missing_or_garbled_run(damage):
    points = powers(calibration(KNOWN))
    if damage == "missing":
        del points[9, 0]
    elif damage == "garbled":
        points[16, 0] = float("nan")
    elif damage == "extra":
        points[3, 0] = -20.0
    else:
        # The high range's knee code in place of a low-range run
        del points[33, 0]
        points[56, 0] = points[56, 1]
    with pytest.raises(MeasureError):
        model.fit_power(points)


def test_agreement_picks_the_worst_in_either_order():
    whole = {(0, 8): -14.0, (1, 63): 14.8}
    assert model.agreement({(0, 8): -14.5, (1, 63): 13.8}, whole) == (pytest.approx(1.0), (1, 63))
    assert model.agreement({(0, 8): -15.0, (1, 63): 14.3}, whole) == (pytest.approx(1.0), (0, 8))


def test_agreement_needs_every_setting():
    with pytest.raises(MeasureError):
        model.agreement({(0, 8): -14.0}, {(0, 8): -14.0, (1, 8): -1.0})
    with pytest.raises(MeasureError):
        model.agreement({(0, 8): -14.0}, {})


def sweep_text(power):
    lines = [f"setting range {range_hi} code {code} pout_dbm {power(range_hi, code):.6f} idc_ma 1.0"
             for range_hi in model.RANGES for code in range(64)]
    return "\n".join(lines + ["mono_falls = 0", "overlap_db = 3.5"])


def test_sweep_table_reads_every_setting():
    rows, figures = model.sweep_table(sweep_text(lambda range_hi, code: code + 10 * range_hi))
    assert rows[1, 63] == (73.0, 1.0)
    assert figures == {"mono_falls": 0.0, "overlap_db": 3.5}


@pytest.mark.parametrize("damage", ["drop_row", "garble_row", "drop_figure"])
def test_sweep_table_fails_on_a_damaged_log(damage):
    lines = sweep_text(lambda range_hi, code: code).splitlines()
    if damage == "drop_row":
        del lines[70]
    elif damage == "garble_row":
        lines[70] = lines[70].replace("pout_dbm 6.000000", "pout_dbm nan?")
    else:
        del lines[-1]
    with pytest.raises(MeasureError):
        model.sweep_table("\n".join(lines))


def test_icarus_sweep_matches_the_equations(tmp_path):
    rows, figures = model.sweep(KNOWN, tmp_path, ROOT)
    for key in ((0, 1), (0, 31), (1, 32), (1, 63)):
        assert rows[key][0] == pytest.approx(model.power_dbm(key[1], key[0], KNOWN), abs=1e-4)
        assert rows[key][1] == pytest.approx(model.current_ma(key[1], key[0], KNOWN), rel=1e-4)
    assert figures["mono_falls"] == 0
    assert figures["overlap_db"] == pytest.approx(model.power_dbm(63, 0, KNOWN) - model.power_dbm(1, 1, KNOWN), abs=1e-4)


def test_icarus_sweep_counts_a_falling_step(tmp_path):
    # Segment 5 at 0.5 of its weight falls at 31 to 32 in both ranges
    weak = dict(KNOWN, SEGMENT_GAIN_5=0.5)
    _, figures = model.sweep(weak, tmp_path, ROOT)
    assert figures["mono_falls"] == 2


def bias_file(path, vbias, drift=0.0):
    time = np.arange(0, 36e-9, 1e-11)
    ripple = 0.01 * np.sin(2 * np.pi * 836.5e6 * time)
    with open(path, "w") as handle:
        handle.write("time v(vbias) ireplica\n")
        for t, r in zip(time, ripple):
            handle.write(f"{t:.6e} {vbias * (1 + drift * t / 36e-9) + r:.9e} {4.9e-4 * (1 + drift * t / 36e-9):.9e}\n")
    return path


def test_bias_record_of_a_known_level(tmp_path):
    vbias, replica = model.bias_record(bias_file(tmp_path / "bias.dat", 0.7868))
    assert vbias == pytest.approx(0.7868, abs=1e-4)
    assert replica == pytest.approx(0.49, rel=1e-3)


def test_bias_record_fails_unsettled_or_missing(tmp_path):
    with pytest.raises(MeasureError, match="unsettled"):
        model.bias_record(bias_file(tmp_path / "moving.dat", 0.7868, drift=0.05))
    with pytest.raises(MeasureError):
        model.bias_record(tmp_path / "absent.dat")
    (tmp_path / "short.dat").write_text("time v(vbias)\n0 0.7\n1e-9 0.7\n")
    with pytest.raises(MeasureError):
        model.bias_record(tmp_path / "short.dat")

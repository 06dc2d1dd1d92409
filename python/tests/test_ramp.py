import numpy as np
import pytest

from conftest import CASES
from kensa import ramp
from kensa.table import MeasureError, read


def by_step(result):
    return {(step["from"], step["to"]): step for step in result["steps"]}


def test_known_dips():
    steps = by_step(ramp.record(CASES / "ramp_dips.dat"))
    assert list(steps) == [(1, 2), (2, 3), (3, 2), (2, 1)]
    expected = {(1, 2): (3.0, 7.333), (2, 3): (1.0, 4.5), (3, 2): (1.5, 8.333), (2, 1): (2.0, 5.25)}
    for key, (depth, length) in expected.items():
        assert steps[key]["depth_db"] == pytest.approx(depth, abs=0.05), key
        assert steps[key]["length_ns"] == pytest.approx(length, abs=0.3), key


def test_dip_is_taken_below_the_lower_level():
    steps = by_step(ramp.record(CASES / "ramp_dips.dat"))
    assert steps[(1, 2)]["before_dbm"] == pytest.approx(0.0, abs=0.05)
    assert steps[(1, 2)]["after_dbm"] == pytest.approx(3.0, abs=0.05)
    assert steps[(3, 2)]["before_dbm"] == pytest.approx(5.0, abs=0.05)
    assert steps[(3, 2)]["after_dbm"] == pytest.approx(3.0, abs=0.05)


def test_overshoot_above_the_higher_level():
    steps = by_step(ramp.record(CASES / "ramp_dips.dat"))
    assert steps[(2, 3)]["overshoot_db"] == pytest.approx(1.0, abs=0.05)
    assert steps[(1, 2)]["overshoot_db"] == pytest.approx(0.0, abs=0.05)
    assert steps[(3, 2)]["overshoot_db"] == pytest.approx(0.0, abs=0.05)


def test_worst_in_either_order():
    first = ramp.figures(ramp.record(CASES / "ramp_dips.dat"))
    second = ramp.figures(ramp.record(CASES / "ramp_swapped.dat"))
    assert first["worst_up_from"] == 1 and second["worst_up_from"] == 2
    assert first["worst_up_dip_db"] == pytest.approx(3.0, abs=0.05)
    assert second["worst_up_dip_db"] == pytest.approx(3.0, abs=0.05)
    assert first["worst_down_from"] == 2 and second["worst_down_from"] == 3
    assert first["worst_down_dip_db"] == pytest.approx(2.0, abs=0.05)
    assert second["worst_down_dip_db"] == pytest.approx(2.0, abs=0.05)
    assert first["longest_dip_ns"] == pytest.approx(8.333, abs=0.3)
    assert second["longest_dip_ns"] == pytest.approx(8.333, abs=0.3)


def test_drain_peak_is_the_worse_drain_in_either_order():
    columns = read(CASES / "ramp_dips.dat", ramp.COLUMNS)
    swapped = dict(columns, vdp=columns["vdn"], vdn=columns["vdp"])
    for record, drain in ((columns, "vdn"), (swapped, "vdp")):
        result = ramp.measure(record)
        assert result["vds_peak_v"] == pytest.approx(3.2)
        assert result["vds_peak_ns"] == pytest.approx(60.0, abs=0.05)
        assert result["vds_peak_drain"] == drain


def test_envelope_of_a_steady_tone():
    time = np.linspace(0, 40e-9, 20001)
    centres, power = ramp.envelope(time, 2.0 * np.sin(2 * np.pi * ramp.CARRIER_HZ * time))
    assert np.all(np.abs(power - 13.0103) < 0.01)
    assert centres[0] == pytest.approx(0.5 / ramp.CARRIER_HZ)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        ramp.record(tmp_path / "ramp.dat")
    with pytest.raises(MeasureError):
        ramp.record(CASES / "ramp_garbled.dat")


def test_record_without_steps_fails():
    columns = read(CASES / "ramp_dips.dat", ramp.COLUMNS)
    with pytest.raises(MeasureError, match="no step"):
        ramp.measure(dict(columns, code=np.where(columns["code"] > 0, 1.0, 0.0)))


def test_broken_code_or_active_fails():
    columns = read(CASES / "ramp_dips.dat", ramp.COLUMNS)
    with pytest.raises(MeasureError, match="code"):
        ramp.measure(dict(columns, code=columns["code"] * 0.5))
    with pytest.raises(MeasureError, match="active"):
        ramp.measure(dict(columns, on=np.ones_like(columns["on"])))


def test_levels_against_the_code_in_either_direction():
    rising = {"from": 30, "to": 31, "before_dbm": 9.96, "after_dbm": 9.92}
    falling = {"from": 31, "to": 30, "before_dbm": 9.92, "after_dbm": 9.96}
    proper = {"from": 31, "to": 32, "before_dbm": 9.92, "after_dbm": 10.81}
    for found in ([rising, proper, falling], [falling, proper, rising]):
        moved = ramp.against(found)
        assert sorted((step["from"], round(change, 3)) for step, change in moved) == [(30, -0.04), (31, 0.04)]
    assert ramp.against([proper]) == []
    assert not ramp.against(ramp.record(CASES / "ramp_dips.dat")["steps"])


def gaussian_burst(sigma):
    time = np.arange(0, 8e-6, 20e-12)
    amplitude = np.exp(-((time - 4e-6) ** 2) / (2 * sigma ** 2))
    return time, amplitude * np.sin(2 * np.pi * ramp.CARRIER_HZ * time + 0.3)


@pytest.mark.parametrize("sigma, expected", [(50e-9, -15.80), (25e-9, -5.74)])
def test_energy_outside_a_gaussian_burst(sigma, expected):
    # The envelope's energy spectrum is Gaussian, so the share beyond f0 is erfc(2 pi sigma f0), here within the
    # 125 kHz bins of an 8 us record
    centres, amplitude = ramp.phasors(*gaussian_burst(sigma))
    shares = ramp.outside(centres, amplitude, (5e6, 12.5e6))
    assert shares[5e6] == pytest.approx(expected, abs=0.4)
    assert shares[12.5e6] < shares[5e6] - 10


def test_energy_outside_needs_an_even_long_envelope():
    centres, amplitude = ramp.phasors(*gaussian_burst(50e-9))
    with pytest.raises(MeasureError, match="too short"):
        ramp.outside(centres[:1000], amplitude[:1000], (5e6,))
    with pytest.raises(MeasureError, match="evenly"):
        ramp.outside(np.delete(centres, 10), np.delete(amplitude, 10), (5e6,))
    with pytest.raises(MeasureError, match="no energy"):
        ramp.outside(centres, 0 * amplitude, (5e6,))

import numpy as np
import pytest

from conftest import CASES
from kensa import start
from kensa.table import MeasureError, read


def by_step(result):
    return {(step["from"], step["to"]): step for step in result["steps"]}


def test_steps_found_from_their_lead_edges():
    steps = by_step(start.record(CASES / "start_steps.dat"))
    assert list(steps) == [(15, 16), (16, 32), (32, 31)]
    assert steps[(15, 16)]["lead_ns"] == pytest.approx(65.0, abs=0.05)
    assert steps[(15, 16)]["code_ns"] == pytest.approx(80.0, abs=0.05)
    assert steps[(32, 31)]["lead_ns"] == pytest.approx(155.0, abs=0.05)


def test_settled_levels():
    steps = by_step(start.record(CASES / "start_steps.dat"))
    assert steps[(15, 16)]["before_dbm"] == pytest.approx(2.0, abs=0.02)
    assert steps[(15, 16)]["after_dbm"] == pytest.approx(2.3, abs=0.02)
    assert steps[(32, 31)]["before_dbm"] == pytest.approx(5.3, abs=0.02)
    assert steps[(32, 31)]["after_dbm"] == pytest.approx(5.0, abs=0.02)


def test_known_overshoots_and_dips():
    steps = by_step(start.record(CASES / "start_steps.dat"))
    assert steps[(15, 16)]["dip_db"] == pytest.approx(0.8, abs=0.05)
    assert steps[(15, 16)]["overshoot_db"] == pytest.approx(0.0, abs=0.02)
    assert steps[(16, 32)]["overshoot_db"] == pytest.approx(1.5, abs=0.05)
    assert steps[(16, 32)]["dip_db"] == pytest.approx(0.0, abs=0.02)
    assert steps[(32, 31)]["overshoot_db"] == pytest.approx(0.4, abs=0.05)
    assert steps[(32, 31)]["dip_db"] == pytest.approx(0.3, abs=0.05)


def test_vbias_moves_either_way():
    steps = by_step(start.record(CASES / "start_steps.dat"))
    assert steps[(15, 16)]["vbias_move_mv"] == pytest.approx(0.0, abs=1.0)
    assert steps[(16, 32)]["vbias_move_mv"] == pytest.approx(45.0, abs=1.5)
    assert steps[(32, 31)]["vbias_move_mv"] == pytest.approx(30.0, abs=1.5)


def test_worst_in_either_order():
    first = start.figures(start.record(CASES / "start_steps.dat"))
    second = start.figures(start.record(CASES / "start_swapped.dat"))
    for values in (first, second):
        assert values["overshoot_db"] == pytest.approx(1.5, abs=0.05)
        assert values["dip_db"] == pytest.approx(0.8, abs=0.05)
        assert values["vbias_move_mv"] == pytest.approx(45.0, abs=1.5)
        assert values["lv_peak_v"] == pytest.approx(1.37, abs=0.005)
    assert first["step_16_32_overshoot_db"] > 1.4 and second["step_32_31_overshoot_db"] > 1.4


def test_gate_peak_names_its_gate():
    assert start.record(CASES / "start_steps.dat")["lv_peak_gate"] == "gate_n3"
    assert start.record(CASES / "start_swapped.dat")["lv_peak_gate"] == "gate_p5"


def test_unsettled_level_fails():
    with pytest.raises(MeasureError, match="not settled"):
        start.record(CASES / "start_unsettled.dat")


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        start.record(CASES / "start_garbled.dat")


def test_missing_column_or_record_fails(tmp_path):
    lines = (CASES / "start_steps.dat").read_text().splitlines()
    kept = [" ".join(fields[:4] + fields[5:]) for fields in (line.split() for line in lines)]
    (tmp_path / "start.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="no column bias"):
        start.record(tmp_path / "start.dat")
    with pytest.raises(MeasureError, match="no such record"):
        start.record(CASES / "no_such_start.dat")


def test_code_that_is_not_a_code_fails():
    columns = read(CASES / "start_steps.dat", start.COLUMNS)
    columns["code"] = columns["code"] + 0.5
    with pytest.raises(MeasureError, match="not a code"):
        start.measure(columns)


def test_bit_skew_is_passed_over():
    columns = read(CASES / "start_steps.dat", start.COLUMNS)
    edge = np.searchsorted(columns["time"], 80e-9)
    columns["code"][edge:edge + 2] = 0
    steps = by_step(start.measure(columns))
    assert list(steps) == [(15, 16), (16, 32), (32, 31)]

import importlib.util

import pytest
from conftest import CASES, ROOT

from kensa.table import MeasureError

spec = importlib.util.spec_from_file_location("gate_wiring", ROOT / "scripts" / "gate_wiring.py")
gate_wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_wiring)


def test_wiring_per_unit_by_group():
    table = gate_wiring.read(CASES / "gate_wiring.spice")
    assert table["gate_p0"]["total"] == pytest.approx(10.0)
    assert table["gate_p0"]["other"] == pytest.approx(1.0)
    assert table["gate_p5"]["vss"] == pytest.approx(3.15)
    assert table["gate_p5"]["own_drain"] == pytest.approx(0.5)
    assert table["gate_p5"]["other_drain"] == pytest.approx(0.25)
    assert table["gate_p5"]["gates"] == pytest.approx(0.1)
    assert table["gate_p4"]["gates"] == pytest.approx(0.2)
    assert table["gate_n5"]["total"] == pytest.approx(10.0)
    assert table["gate_n3"]["total"] == pytest.approx(4.5)


def test_cmim_devices_are_not_wiring():
    table = gate_wiring.read(CASES / "gate_wiring.spice")
    assert table["gate_p5"]["other_drain"] == pytest.approx(8.0 / 32)


def test_spread_picks_the_worst_in_either_order():
    spreads = gate_wiring.spreads(gate_wiring.read(CASES / "gate_wiring.spice"))
    assert spreads["p"] == pytest.approx((2.5, 0, 5))
    assert spreads["n"] == pytest.approx((2.5, 5, 0))


def test_missing_gate_net_fails():
    with pytest.raises(MeasureError, match="gate_n3"):
        gate_wiring.read(CASES / "gate_wiring_missing.spice")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        gate_wiring.read(CASES / "gate_wiring_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        gate_wiring.read(tmp_path / "none.spice")


def test_command_prints_table_or_fails(capsys):
    assert gate_wiring.main_with([str(CASES / "gate_wiring.spice")]) == 0
    assert "spread_n = 2.500" in capsys.readouterr().out
    assert gate_wiring.main_with([str(CASES / "gate_wiring_garbled.spice")]) == 1

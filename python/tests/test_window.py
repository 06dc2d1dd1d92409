import pytest

from conftest import CASES
from kensa import window
from kensa.table import MeasureError, read


def test_known_record():
    values = window.record(CASES / "window_settled.dat", vpa=1.5)
    assert values["v"] == pytest.approx(0.75, rel=1e-3)
    assert values["s"] == pytest.approx(1.3, rel=2e-3)
    assert values["eta_net"] == pytest.approx(0.69, rel=2e-3)
    assert values["pdc_output_mw"] == pytest.approx(60.0, rel=2e-3)
    assert values["drain_eff_pct"] == pytest.approx(100 * 0.5 * 0.75 * 1.3 * 0.69, rel=3e-3)
    assert values["window_eff_pct"] == pytest.approx(values["drain_eff_pct"], rel=1e-3)


def test_sides_give_the_same_figures_in_either_order():
    columns = read(CASES / "window_settled.dat", window.COLUMNS)
    swapped = dict(columns, vdp=columns["vdn"], vdn=columns["vdp"], idp=columns["idn"], idn=columns["idp"])
    straight, crossed = window.figures(columns, 1.5), window.figures(swapped, 1.5)
    assert crossed["s"] == pytest.approx(straight["s"], rel=1e-6)
    assert crossed["s_p"] == pytest.approx(straight["s_n"], rel=1e-6)


def test_current_in_phase_with_the_swing_fails():
    columns = read(CASES / "window_settled.dat", window.COLUMNS)
    with pytest.raises(MeasureError, match="no fundamental power"):
        window.figures(dict(columns, idp=0.04 - columns["idp"], idn=0.04 - columns["idn"]), 1.5)


def test_reversed_sense_source_fails():
    with pytest.raises(MeasureError):
        window.record(CASES / "window_reversed.dat", 1.5)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        window.record(CASES / "window_garbled.dat", 1.5)
    with pytest.raises(MeasureError):
        window.record(tmp_path / "window.dat", 1.5)

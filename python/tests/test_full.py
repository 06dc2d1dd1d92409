import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from kensa import deck, full, span
from kensa.table import MeasureError, read


def test_known_record():
    values = full.record(CASES / "full_settled.dat", vpa=1.5, vdd=1.2)
    assert values["pout_dbm"] == pytest.approx(13.0103, abs=0.01)
    assert values["hd3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert values["pdc_output_mw"] == pytest.approx(60.0, rel=2e-3)
    assert values["pdc_total_mw"] == pytest.approx(72.0, rel=2e-3)
    assert values["drain_eff_pct"] == pytest.approx(100 * 20.0 / 60.0, rel=3e-3)
    assert values["vds_peak_v"] == pytest.approx(2.7, abs=2e-3)


def test_peak_is_the_worse_drain_in_either_order():
    columns = read(CASES / "full_settled.dat", full.COLUMNS)
    swapped = dict(columns, vdp=columns["vdn"], vdn=columns["vdp"])
    assert full.figures(columns, 1.5, 1.2)["vds_peak_v"] == pytest.approx(2.7, abs=2e-3)
    assert full.figures(swapped, 1.5, 1.2)["vds_peak_v"] == pytest.approx(2.7, abs=2e-3)


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="unsettled"):
        full.record(CASES / "full_unsettled.dat", 1.5, 1.2)


def test_swapped_supply_sign_fails():
    columns = read(CASES / "full_settled.dat", full.COLUMNS)
    with pytest.raises(MeasureError, match="sign"):
        full.figures(dict(columns, ipa=-columns["ipa"]), 1.5, 1.2)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        full.record(CASES / "full_garbled.dat", 1.5, 1.2)
    with pytest.raises(MeasureError):
        full.record(tmp_path / "full.dat", 1.5, 1.2)


def test_span_difference_has_its_sign():
    low, high = CASES / "full_half.dat", CASES / "full_settled.dat"
    assert span.difference(low, high, 1.5, 1.2) == pytest.approx(6.0206, abs=0.01)
    assert span.difference(high, low, 1.5, 1.2) == pytest.approx(-6.0206, abs=0.01)


def test_supplies_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VPA", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)

    class Given:
        vpa = None
        vdd = "1.2"

    with pytest.raises(MeasureError):
        full.supplies(Given())
    monkeypatch.setenv("SIGNOFF_VPA", "1.4")
    assert full.supplies(Given()) == (1.4, 1.2)


def test_peak_during_start_up_counts():
    columns = read(CASES / "full_settled.dat", full.COLUMNS)
    early = columns["vdn"].copy()
    early[5] = 3.4
    assert full.figures(dict(columns, vdn=early), 1.5, 1.2)["vds_peak_v"] == pytest.approx(3.4)


def test_second_harmonic_is_its_own_tone():
    values = full.record(CASES / "full_hd2.dat", vpa=1.5, vdd=1.2)
    assert values["hd2_dbc"] == pytest.approx(-36.0, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert values["pout_dbm"] == pytest.approx(13.0103, abs=0.01)


def test_second_harmonic_tracks_its_amplitude():
    columns = read(CASES / "full_hd2.dat", full.COLUMNS)
    clean = read(CASES / "full_settled.dat", full.COLUMNS)["vload"]
    doubled = dict(columns, vload=clean + 2 * (columns["vload"] - clean))
    assert full.figures(doubled, 1.5, 1.2)["hd2_dbc"] == pytest.approx(-36.0 + 6.0206, abs=0.05)
    assert full.figures(doubled, 1.5, 1.2)["hd3_dbc"] == pytest.approx(-30.0, abs=0.05)


def segment_columns():
    return read(CASES / "segments_spread.dat", full.SEGMENT_COLUMNS)


def test_segment_known_record():
    print("checking segment unit currents, gates and spread of a known record")
    values = full.segment_record(CASES / "segments_spread.dat")
    assert values["segment_spread"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_spread_p"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_spread_n"] == pytest.approx(1.08, rel=1e-3)
    assert values["segment_unit_ma_p3"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_unit_ma_n5"] == pytest.approx(1.00, rel=1e-3)
    assert values["segment_gate_vpp_p5"] == pytest.approx(1.0, abs=2e-3)
    assert values["segment_gate_vpp_n0"] == pytest.approx(0.8, abs=2e-3)
    assert values["segment_gate_mean_n4"] == pytest.approx(0.74, abs=1e-3)


def test_segment_spread_takes_the_worse_side_in_either_order():
    print("checking that the worse side wins with the sides swapped")
    columns = segment_columns()
    swapped = dict(columns)
    for name in full.SEGMENT_COLUMNS[1:]:
        other = name.replace("_p", "_x").replace("_n", "_p").replace("_x", "_n")
        swapped[name] = columns[other]
    values = full.segments(swapped)
    assert values["segment_spread"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_spread_n"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_spread_p"] == pytest.approx(1.08, rel=1e-3)


def test_segment_spread_does_not_follow_the_segment_order():
    print("checking the spread with the unit currents in reversed segment order")
    columns = segment_columns()
    reversed_units = dict(columns)
    for side in full.SIDES:
        for k, count in enumerate(full.UNITS):
            mirror = len(full.UNITS) - 1 - k
            reversed_units[f"id_{side}{k}"] = columns[f"id_{side}{mirror}"] * count / full.UNITS[mirror]
    values = full.segments(reversed_units)
    assert values["segment_spread_p"] == pytest.approx(1.15, rel=1e-3)
    assert values["segment_spread_n"] == pytest.approx(1.08, rel=1e-3)
    assert values["segment_unit_ma_p2"] == pytest.approx(1.15, rel=1e-3)


def test_segment_unit_count_matters():
    print("checking that a segment at twice its share shows as a spread of 2")
    columns = segment_columns()
    doubled = dict(columns, id_n2=columns["id_n2"] * 2.0 / 1.04)
    assert full.segments(doubled)["segment_spread_n"] == pytest.approx(2.0, rel=1e-3)


def test_segment_current_of_the_wrong_sign_fails():
    print("checking that a negative segment current fails")
    columns = segment_columns()
    with pytest.raises(MeasureError, match="segment 4 of side n"):
        full.segments(dict(columns, id_n4=-columns["id_n4"]))


def test_segment_missing_and_garbled_records_fail(tmp_path):
    print("checking missing columns, garbled rows and a missing record")
    with pytest.raises(MeasureError, match="garbled|not all numbers"):
        full.segment_record(CASES / "segments_garbled.dat")
    text = (CASES / "segments_spread.dat").read_text().splitlines()
    dropped = [" ".join(line.split()[:8] + line.split()[9:]) for line in text]
    (tmp_path / "segments.dat").write_text("\n".join(dropped) + "\n")
    with pytest.raises(MeasureError, match="id_n1"):
        full.segment_record(tmp_path / "segments.dat")
    with pytest.raises(MeasureError):
        full.segment_record(tmp_path / "none.dat")


def test_whole_circuit_starts_settled(tmp_path, monkeypatch):
    print("checking that a whole-circuit run starts settled and reads its own record")
    given = {}

    def run(template, folder, parameters):
        given.update(parameters)
        shutil.copy(CASES / "full_settled.dat", Path(folder) / "full.dat")
        return folder

    monkeypatch.setattr(full.deck, "run", run)
    power, supply = full.whole_circuit(ROOT / "benches" / "full.sp", 12, 0, tmp_path, 1.5, 1.2)
    assert given == {"code": 12, "range_hi": 0, "steady": 1}
    assert power == pytest.approx(13.0103, abs=0.01)
    assert supply == pytest.approx(60.0, rel=2e-3)


def test_whole_circuit_fails_on_a_missing_record(tmp_path, monkeypatch):
    print("checking that a whole-circuit run without its record fails")
    monkeypatch.setattr(full.deck, "run", lambda template, folder, parameters: folder)
    with pytest.raises(MeasureError, match="no such record"):
        full.whole_circuit(ROOT / "benches" / "full.sp", 12, 1, tmp_path, 1.5, 1.2)


def record_length(folder, parameters):
    """tstop of the bench controls with parameters set after the deck's own, as deck.compose sets them."""
    template = folder / "length.sp"
    template.write_text(f"""KENSA record length
.param code=63 range_hi=1
.param fc=836.5e6 steady=0 vdd=1.2 vpa=1.5
.include "{ROOT / 'benches' / 'controls.spice'}"
ribias ibias 0 1k
vlength length 0 {{tstop}}
rlength length 0 1
.control
op
print v(length)
.endc
.end
""")
    (folder / "empty.spice").write_text("* nothing\n")
    (folder / "run.sp").write_text(deck.compose(template, parameters, folder / "empty.spice", folder / "empty.spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    found = re.search(r"v\(length\)\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout
    return float(found[1])


@pytest.mark.parametrize("steady, range_hi, length", [(0, 0, 149.8776e-9), (0, 1, 149.8776e-9),
                                                      (1, 0, 111.9541e-9), (1, 1, 81.9541e-9)])
def test_record_length_of_each_start(tmp_path, steady, range_hi, length):
    print(f"checking the record length with steady {steady} in range_hi {range_hi}")
    parameters = {"code": 12, "range_hi": range_hi, "steady": steady}
    assert record_length(tmp_path, parameters) == pytest.approx(length, abs=1e-12)

import pytest
from conftest import CASES

from kensa import merge
from kensa.table import MeasureError


def devices(name):
    lines, fingers, count = merge.merge((CASES / name).read_text().splitlines())
    return [line for line in lines if line.startswith("Xmerged")], lines, fingers, count


def sizes(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_device():
    merged, _, fingers, count = devices("merge_fingers.spice")
    assert (fingers, count) == (4, 2)
    first = merged[0].split()
    assert first[1:6] == ["drain", "gate_a", "vss", "vss", "sg13_hv_nmos"]
    assert sizes(merged[0])["ng"] == "3"
    assert float(sizes(merged[0])["w"]) == pytest.approx(15e-6)
    assert sizes(merged[0])["pre_layout"] == "0"


def test_swapped_finger_keeps_drain_and_source_areas_apart():
    merged, _, _, _ = devices("merge_fingers.spice")
    drain_first = sizes(merged[0])
    assert float(drain_first["ad"]) == pytest.approx(3e-12)
    assert float(drain_first["as"]) == pytest.approx(9e-12)
    assert float(drain_first["pd"]) == pytest.approx(6e-6)
    assert float(drain_first["ps"]) == pytest.approx(12e-6)


def test_other_gate_stays_its_own_device():
    merged, _, _, _ = devices("merge_fingers.spice")
    assert merged[1].split()[2] == "gate_b"
    assert sizes(merged[1])["ng"] == "1"
    assert float(sizes(merged[1])["w"]) == pytest.approx(5e-6)


def test_capacitors_and_wire_loads_are_kept():
    _, lines, _, _ = devices("merge_fingers.spice")
    assert "X4 gate_a drain cap_cmim l=2u w=2u" in lines
    assert "Cw0 drain vss 1.5e-14" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_width_fails():
    with pytest.raises(MeasureError):
        devices("merge_garbled.spice")


def test_netlist_without_mos_fails():
    with pytest.raises(MeasureError):
        devices("merge_no_mos.spice")


def test_missing_file_fails(tmp_path):
    assert merge.main_with([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

import pytest
from conftest import CASES

from kensa import merge
from kensa.table import MeasureError


def devices(name, reverse=False):
    source = (CASES / name).read_text().splitlines()
    if reverse:
        source = source[:2] + source[2:-1][::-1] + source[-1:]
    lines, fingers, count = merge.merge(source)
    return [line for line in lines if len(line.split()) > 5 and line.split()[5] in merge.MOS_MODELS], lines, fingers, count


def named(name, reverse=False):
    return {line.split()[0]: line for line in devices(name, reverse)[0]}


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


def test_devices_are_named_by_gate_and_channel_nets():
    print("checking merged names by terminals")
    assert [line.split()[0] for line in devices("merge_fingers.spice")[0]] == ["Xgate_a_drain_vss", "Xgate_b_drain_vss"]


def test_names_do_not_follow_the_finger_order():
    print("checking that reversed fingers keep their merged names and sizes")
    forward, backward = named("merge_fingers.spice"), named("merge_fingers.spice", reverse=True)
    assert set(forward) == set(backward)
    for name in forward:
        assert sizes(forward[name]) == sizes(backward[name])


def test_split_device_names_carry_a_suffix_in_either_order():
    print("checking the suffixes of groups that share nets")
    for reverse in (False, True):
        merged = named("merge_split.spice", reverse)
        assert set(merged) == {"Xgate_drain_vss_0", "Xgate_drain_vss_1", "Xbus_1__drain_vss"}
        assert float(sizes(merged["Xgate_drain_vss_0"])["w"]) == pytest.approx(2e-6)
        assert float(sizes(merged["Xgate_drain_vss_1"])["w"]) == pytest.approx(10e-6)


def test_name_taken_by_another_instance_fails():
    print("checking that a merged name may not repeat an instance")
    with pytest.raises(MeasureError, match="already"):
        devices("merge_clash.spice")


def test_large_groups_split_into_devices_of_at_most_the_limit():
    source = (CASES / "merge_fingers.spice").read_text().splitlines()
    lines, fingers, count = merge.merge(source, most=2)
    merged = [line for line in lines if len(line.split()) > 5 and line.split()[5] in merge.MOS_MODELS]
    assert (fingers, count) == (4, 3)
    parts = sorted((line.split()[0], sizes(line)["ng"], float(sizes(line)["w"])) for line in merged if line.split()[2] == "gate_a")
    assert parts == [("Xgate_a_drain_vss_0", "2", pytest.approx(10e-6)), ("Xgate_a_drain_vss_1", "1", pytest.approx(5e-6))]
    total = sum(float(sizes(line)["ad"]) + float(sizes(line)["as"]) for line in merged if line.split()[2] == "gate_a")
    assert total == pytest.approx(12e-12)


def test_limit_below_one_finger_fails():
    with pytest.raises(MeasureError, match="at least one finger"):
        merge.merge((CASES / "merge_fingers.spice").read_text().splitlines(), most=0)

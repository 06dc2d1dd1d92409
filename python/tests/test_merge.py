import pytest
from conftest import CASES

from kensa import merge
from kensa.merge import number
from kensa.table import MeasureError


def devices(name, reverse=False):
    source = (CASES / name).read_text().splitlines()
    if reverse:
        source = source[:2] + source[2:-1][::-1] + source[-1:]
    lines, members = merge.merge(source)
    fingers = sum(count for _, count in members.values())
    return [line for line in lines if len(line.split()) > 5 and line.split()[5] in merge.MOS_MODELS], lines, fingers, len(members)


def named(name, reverse=False):
    return {line.split()[0]: line for line in devices(name, reverse)[0]}


def sizes(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_copies_of_one_finger():
    print("checking that three fingers join as m=3 of one finger")
    merged, _, fingers, count = devices("merge_fingers.spice")
    assert (fingers, count) == (4, 2)
    first = merged[0].split()
    assert first[1:6] == ["drain", "gate_a", "vss", "vss", "sg13_hv_nmos"]
    assert (sizes(merged[0])["ng"], sizes(merged[0])["m"]) == ("1", "3")
    assert float(number(sizes(merged[0])["w"])) == pytest.approx(5e-6)
    assert sizes(merged[0])["pre_layout"] == "0"


def test_swapped_finger_keeps_drain_and_source_areas_apart():
    merged, _, _, _ = devices("merge_fingers.spice")
    drain_first = sizes(merged[0])
    assert float(drain_first["ad"]) == pytest.approx(1e-12)
    assert float(drain_first["as"]) == pytest.approx(3e-12)
    assert float(drain_first["pd"]) == pytest.approx(2e-6)
    assert float(drain_first["ps"]) == pytest.approx(4e-6)


def test_other_gate_stays_its_own_device():
    merged, _, _, _ = devices("merge_fingers.spice")
    assert merged[1].split()[2] == "gate_b"
    assert (sizes(merged[1])["ng"], sizes(merged[1])["m"]) == ("1", "1")
    assert float(number(sizes(merged[1])["w"])) == pytest.approx(5e-6)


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
        assert (number(sizes(merged["Xgate_drain_vss_0"])["w"]), sizes(merged["Xgate_drain_vss_0"])["m"]) == (pytest.approx(2e-6), "1")
        assert (number(sizes(merged["Xgate_drain_vss_1"])["w"]), sizes(merged["Xgate_drain_vss_1"])["m"]) == (pytest.approx(5e-6), "2")


def test_name_taken_by_another_instance_fails():
    print("checking that a merged name may not repeat an instance")
    with pytest.raises(MeasureError, match="already"):
        devices("merge_clash.spice")


def test_segments_are_listed_with_their_finger_counts():
    print("checking each segment's joined device and finger count on the whole array")
    lines = (CASES / "merge_array.spice").read_text().splitlines()
    _, members = merge.merge(lines)
    found = merge.segments(members)
    assert sorted(found) == sorted((side, k) for side in "pn" for k in range(6))
    assert found["n", 5] == ["Xgate_n5_drain_n_vss"]
    joined = {line.split()[0]: sizes(line) for line in merge.merge(lines)[0] if line.startswith("Xgate_")}
    assert joined["Xgate_p3_drain_p_vss"]["m"] == "32"
    assert joined["Xgate_n0_drain_n_vss"]["m"] == "4"


def test_kept_fingers_are_each_probed():
    print("checking that the unmerged probes name every finger of a segment")
    lines = (CASES / "merge_array.spice").read_text().splitlines()
    kept, members = merge.keep(lines)
    assert kept == lines
    found = merge.segments(members)
    assert len(found["p", 5]) == 128 and len(found["n", 0]) == 4
    assert len(set(sum(found.values(), []))) == 504


def test_probe_includes_sum_every_device_of_a_segment():
    print("checking the save and sum blocks")
    found = {(side, k): [f"Xa{side}{k}", f"Xb{side}{k}"] for side in "pn" for k in range(6)}
    save, total = merge.probes(found, "xdut.xarray")
    assert save.splitlines()[1] == ".control" and save.splitlines()[-1] == ".endc"
    assert "save @n.xdut.xarray.xap0.nsg13_hv_nmos[ids] @n.xdut.xarray.xbp0.nsg13_hv_nmos[ids]" in save
    assert "let id_n4 = @n.xdut.xarray.xan4.nsg13_hv_nmos[ids] + @n.xdut.xarray.xbn4.nsg13_hv_nmos[ids]" in total
    assert sum(line.startswith("let id_") for line in total.splitlines()) == 12


def test_segment_short_of_a_finger_fails():
    print("checking that a segment with a finger missing is refused")
    _, members = merge.merge((CASES / "merge_array_short.spice").read_text().splitlines())
    with pytest.raises(MeasureError, match="segment 3 of side n has 31 fingers"):
        merge.segments(members)


def test_netlist_without_a_segment_fails():
    print("checking that a netlist without the array's segments is refused for probes")
    _, members = merge.merge((CASES / "merge_fingers.spice").read_text().splitlines())
    with pytest.raises(MeasureError, match="no output device"):
        merge.segments(members)


def test_probes_are_written_beside_the_netlist(tmp_path):
    print("checking the command line writes the netlist and both includes")
    stem = tmp_path / "probes"
    assert merge.main_with([str(CASES / "merge_array.spice"), str(tmp_path / "out.spice"), "--probes", str(stem)]) == 0
    assert "m=128" in (tmp_path / "out.spice").read_text()
    assert (tmp_path / "probes.sum.spice").read_text().count("let id_") == 12
    assert merge.main_with([str(CASES / "merge_array_short.spice"), str(tmp_path / "out.spice"), "--probes", str(stem)]) == 1

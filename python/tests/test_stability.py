import re

import numpy as np
import pytest

from conftest import CASES
from kensa import stability
from kensa.table import MeasureError


def test_matched_pads_give_the_textbook_k():
    k_min, delta_max = stability.worst([CASES / "sp_pad3db.dat"])
    assert k_min == pytest.approx(1.24822, abs=1e-3)
    assert delta_max == pytest.approx(0.501187, abs=1e-3)


def test_feedback_amplifier_is_unstable():
    k_min, delta_max = stability.worst([CASES / "sp_unstable.dat"])
    assert k_min == pytest.approx(-0.04525, abs=1e-3)
    assert delta_max == pytest.approx(0.24, abs=1e-3)


def test_worst_of_two_in_either_order():
    pads, amplifier = CASES / "sp_pad3db.dat", CASES / "sp_unstable.dat"
    for order in ([pads, amplifier], [amplifier, pads]):
        k_min, delta_max = stability.worst(order)
        assert k_min == pytest.approx(-0.04525, abs=1e-3)
        assert delta_max == pytest.approx(0.501187, abs=1e-3)


def test_differential_mode_of_two_equal_halves_is_the_half():
    frequency, matrix = stability.read(CASES / "sp_unstable.dat")
    two_port = stability.differential(frequency, matrix)
    assert two_port[0] == pytest.approx(np.array([[0.8, 0.2], [4.0, 0.7]]), abs=1e-9)


def test_crossed_outputs_flip_the_sign_of_s21():
    frequency, matrix = stability.read(CASES / "sp_unstable.dat")
    crossed = matrix[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]]
    assert stability.differential(frequency, crossed)[0, 1, 0] == pytest.approx(-4.0, abs=1e-9)


def test_part_of_the_band_fails():
    with pytest.raises(MeasureError, match="band"):
        stability.worst([CASES / "sp_narrow.dat"])


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        stability.worst([tmp_path / "none.dat"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "sp_pad3db.dat").read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError):
        stability.worst([garbled])
    cut = tmp_path / "cut.dat"
    cut.write_text((CASES / "sp_pad3db.dat").read_text().replace("S_4_4 S_4_4", "S_4_3 S_4_3"))
    with pytest.raises(MeasureError, match="real and an imaginary"):
        stability.worst([cut])


def test_ports_numbered_from_five_read_as_the_same_four_port(tmp_path):
    text = re.sub(r"S_(\d)_(\d)", lambda match: f"S_{int(match[1]) + 4}_{int(match[2]) + 4}", (CASES / "sp_unstable.dat").read_text())
    shifted = tmp_path / "output_sp.dat"
    shifted.write_text(text)
    assert stability.worst([shifted])[0] == pytest.approx(-0.04525, abs=1e-3)


def test_ports_that_skip_a_number_fail(tmp_path):
    text = (CASES / "sp_unstable.dat").read_text().replace("S_4_", "S_9_").replace("_4 ", "_9 ")
    gapped = tmp_path / "gapped.dat"
    gapped.write_text(text)
    with pytest.raises(MeasureError):
        stability.worst([gapped])


def test_common_mode_is_taken_from_its_own_mode():
    k_min, delta_max = stability.worst([CASES / "sp_cm_unstable.dat"], mode="common")
    assert k_min == pytest.approx(-0.04525, abs=1e-3)
    assert delta_max == pytest.approx(0.24, abs=1e-3)
    k_min, delta_max = stability.worst([CASES / "sp_dm_unstable.dat"], mode="common")
    assert k_min == pytest.approx(2.11613, abs=1e-3)
    assert delta_max == pytest.approx(0.251189, abs=1e-3)


def test_differential_mode_ignores_an_unstable_common_mode():
    assert stability.worst([CASES / "sp_cm_unstable.dat"])[0] == pytest.approx(1.24822, abs=1e-3)
    assert stability.worst([CASES / "sp_dm_unstable.dat"])[0] == pytest.approx(-0.04525, abs=1e-3)


def test_common_mode_worst_of_two_in_either_order():
    unstable, stable = CASES / "sp_cm_unstable.dat", CASES / "sp_dm_unstable.dat"
    for order in ([unstable, stable], [stable, unstable]):
        k_min, delta_max = stability.worst(order, mode="common")
        assert k_min == pytest.approx(-0.04525, abs=1e-3)
        assert delta_max == pytest.approx(0.251189, abs=1e-3)


def test_common_mode_sees_both_sides_in_phase():
    frequency, matrix = stability.read(CASES / "sp_unstable.dat")
    two_port = stability.common(frequency, matrix)
    assert two_port[0] == pytest.approx(np.array([[0.8, 0.2], [4.0, 0.7]]), abs=1e-9)
    crossed = matrix[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]]
    assert stability.common(frequency, crossed)[0, 1, 0] == pytest.approx(4.0, abs=1e-9)


def test_unknown_mode_and_missing_record_fail(tmp_path):
    with pytest.raises(MeasureError, match="mode"):
        stability.worst([CASES / "sp_pad3db.dat"], mode="even")
    with pytest.raises(MeasureError):
        stability.worst([tmp_path / "output_sp.dat"], mode="common")


def test_open_output_reflection_has_the_sign_of_an_open():
    amplifier = np.array([[[0.8, 0.2], [4.0, 0.7]]], dtype=complex)
    assert stability.open_input(amplifier)[0] == pytest.approx(0.8 + 0.8 / 0.3, abs=1e-9)
    shorted = amplifier.copy()
    shorted[0, 1, 1] = -0.7
    assert stability.open_input(shorted)[0] == pytest.approx(0.8 + 0.8 / 1.7, abs=1e-9)


def test_open_output_worst_of_two_in_either_order():
    unstable, stable = CASES / "sp_cm_unstable.dat", CASES / "sp_dm_unstable.dat"
    for order in ([unstable, stable], [stable, unstable]):
        assert stability.worst_open(order, mode="common") == pytest.approx(0.8 + 0.8 / 0.3, abs=1e-3)
    assert stability.worst_open([stable], mode="common") == pytest.approx(0.251189, abs=1e-3)
    assert stability.worst_open([unstable]) == pytest.approx(0.501187, abs=1e-3)


def test_open_output_fails_on_a_lossless_output_or_a_bad_record(tmp_path):
    with pytest.raises(MeasureError, match="open"):
        stability.open_input(np.array([[[0.5, 0.1], [2.0, 1.0]]], dtype=complex))
    with pytest.raises(MeasureError, match="band"):
        stability.worst_open([CASES / "sp_narrow.dat"], mode="common")
    with pytest.raises(MeasureError):
        stability.worst_open([tmp_path / "preamp_sp.dat"], mode="common")

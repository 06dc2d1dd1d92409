import math

import pytest

from kensa import backoff
from kensa.table import MeasureError


def staircase(top_dbm):
    """Delivered power rising 20 dB a decade of code, top_dbm at code 63."""
    return lambda code: top_dbm + 20 * math.log10(code / 63)


def counted(measure):
    runs = []
    return runs, lambda code: runs.append(code) or measure(code)


def test_search_brackets_zero_dbm_within_three_runs():
    print("checking a search that starts 3 dB below the target")
    runs, measure = counted(staircase(13.0))
    found, tried = backoff.search(measure)
    assert found == (14, 15)
    assert runs == [10, 14, 15]
    assert sorted(tried) == sorted(runs)


def test_search_steps_toward_the_target_from_either_side():
    print("checking that a first guess one code off ends in two runs, from above and from below")
    runs, measure = counted(staircase(14.5))
    assert backoff.search(measure, first=12) == ((11, 12), {12: pytest.approx(0.0968, abs=1e-3), 11: pytest.approx(-0.6590, abs=1e-3)})
    assert runs == [12, 11]
    runs, measure = counted(staircase(14.5))
    assert backoff.search(measure, first=11)[0] == (11, 12)
    assert runs == [11, 12]


def test_low_range_search():
    print("checking the low range's search from its first guess")
    runs, measure = counted(staircase(2.4))
    found, _ = backoff.search(measure, first=48)
    assert found == (47, 48)
    assert len(runs) == 2


def test_search_on_a_flatter_curve_stays_within_four_runs():
    print("checking a curve of 10 dB a decade, flatter than the first step assumes")
    runs, measure = counted(lambda code: 10 * math.log10(code / 20.5))
    found, _ = backoff.search(measure, first=12)
    assert found == (20, 21)
    assert runs == [12, 16, 20, 21]


def test_next_code_stays_between_the_bracketing_codes():
    print("checking that the next code lies strictly between the codes either side of the target")
    assert backoff.next_code({12: 0.1}) == 11
    assert backoff.next_code({12: -0.1}) == 13
    assert backoff.next_code({10: -3.0, 30: 3.0}) == 17
    assert backoff.next_code({30: 3.0, 10: -3.0}) == 17
    assert backoff.next_code({11: -0.2, 12: 0.3}) is None
    assert backoff.next_code({63: -2.0}) is None
    assert backoff.next_code({1: 2.0}) is None
    assert backoff.next_code({40: 30.0}) == 1


def test_code_at_target_is_interpolated_in_log_code():
    print("checking the code at 0 dBm between two bracketing codes")
    assert backoff.code_at_target((11, 12), {11: -0.5, 12: 0.5}) == pytest.approx(math.sqrt(11 * 12))
    assert backoff.code_at_target((11, 12), {11: -0.25, 12: 0.75}) == pytest.approx(11 * (12 / 11) ** 0.25)
    assert backoff.code_at_target((11, 12), {11: -0.75, 12: 0.25}) == pytest.approx(11 * (12 / 11) ** 0.75)


def test_supply_interpolated_at_target():
    print("checking the supply interpolated at the target")
    power = {14: -0.5, 15: 0.5}
    supply = {14: 10.0, 15: 20.0}
    assert backoff.at_target((14, 15), power, supply) == pytest.approx(15.0)
    assert backoff.at_target((14, 15), {14: -0.25, 15: 0.75}, supply) == pytest.approx(12.5)


def test_unreachable_target_fails():
    print("checking that a target out of reach fails")
    with pytest.raises(MeasureError, match="no two codes"):
        backoff.search(lambda code: 6.0 + code)
    with pytest.raises(MeasureError, match="no two codes"):
        backoff.search(lambda code: -60.0 + code / 10)


def test_power_that_is_no_number_fails():
    print("checking that a run giving no number fails")
    with pytest.raises(MeasureError, match="no power"):
        backoff.search(lambda code: float("nan"))


def test_bracket_picks_the_tightest_pair_in_any_order():
    print("checking the tightest bracket in both orders")
    assert backoff.bracket({10: -3.0, 20: 3.0, 14: -0.2, 16: 0.9}) == (14, 16)
    assert backoff.bracket({16: 0.9, 14: -0.2, 20: 3.0, 10: -3.0}) == (14, 16)
    assert backoff.bracket({10: -3.0, 14: -0.2}) is None

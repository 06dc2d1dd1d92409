import math

import pytest

from kensa import backoff
from kensa.table import MeasureError


def staircase(top_dbm):
    """Delivered power rising 20 dB a decade of code, top_dbm at code 63."""
    return lambda code: top_dbm + 20 * math.log10(code / 63)


def test_search_brackets_zero_dbm_within_four_runs():
    runs = []
    measure = staircase(13.0)
    found, tried = backoff.search(lambda code: runs.append(code) or measure(code))
    assert found == (14, 15)
    assert len(runs) <= 4


def test_low_range_search():
    found, _ = backoff.search(staircase(5.0))
    assert found == (35, 36)


def test_supply_interpolated_at_target():
    power = {14: -0.5, 15: 0.5}
    supply = {14: 10.0, 15: 20.0}
    assert backoff.at_target((14, 15), power, supply) == pytest.approx(15.0)
    assert backoff.at_target((14, 15), {14: -0.25, 15: 0.75}, supply) == pytest.approx(12.5)


def test_unreachable_target_fails():
    with pytest.raises(MeasureError, match="no two codes"):
        backoff.search(lambda code: 6.0 + code)


def test_bracket_picks_the_tightest_pair_in_any_order():
    assert backoff.bracket({10: -3.0, 20: 3.0, 14: -0.2, 16: 0.9}) == (14, 16)
    assert backoff.bracket({16: 0.9, 14: -0.2, 20: 3.0, 10: -3.0}) == (14, 16)
    assert backoff.bracket({10: -3.0, 14: -0.2}) is None


def test_nearest_code_stays_in_range_and_untried():
    assert backoff.nearest_code(80, set()) == 63
    assert backoff.nearest_code(0.2, set()) == 1
    assert backoff.nearest_code(14, {14}) in (13, 15)

"""Untrimmed spread bench tests: its computed code against the trim's own"""

import pytest

from radka28 import trim
from radka28.benches.spread import computed_code, in_range


def line(untrimmed_ma, slope_ma):
    """Currents at the two slope codes of a straight line through code 16."""
    return (untrimmed_ma + slope_ma * (trim.LOW_CODE - trim.UNTRIMMED_CODE),
            untrimmed_ma + slope_ma * (trim.HIGH_CODE - trim.UNTRIMMED_CODE))


def test_code_of_a_line_through_the_target_at_code_16():
    assert computed_code(*line(9.0, 0.09)) == pytest.approx(16.0, abs=1e-12)


def test_high_part_computes_a_negative_code():
    # 10.88 mA at code 16 and 0.104 mA per code put 9 mA at code -2.08
    exact = computed_code(*line(10.88, 0.104))
    assert exact == pytest.approx(16 - 1.88 / 0.104, abs=1e-9)
    assert in_range(exact) == 0


@pytest.mark.parametrize("exact, inside", [(-0.49, 1), (-0.5, 1), (-0.51, 0), (31.49, 1),
                                           (31.5, 0), (15.2, 1)])
def test_range_follows_the_trims_rounding(exact, inside):
    assert in_range(exact) == inside


@pytest.mark.parametrize("untrimmed_ma", [7.2, 7.6, 8.0, 9.0, 10.0, 10.3, 10.6, 11.0])
def test_range_agrees_with_the_trims_refusal(untrimmed_ma):
    slope = 0.01 * untrimmed_ma
    low, high = line(untrimmed_ma, slope)
    try:
        trim.slope_code((trim.LOW_CODE, low), (trim.HIGH_CODE, high))
        refused = False
    except trim.Refusal:
        refused = True
    assert in_range(computed_code(low, high)) == int(not refused)


def test_current_that_falls_with_the_code_is_refused():
    with pytest.raises(trim.Refusal):
        computed_code(9.2, 8.8)

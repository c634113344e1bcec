"""Untrimmed spread bench tests: its code against the trim's own"""

import pytest

from radka28 import trim
from radka28.benches.spread import trim_code


def line(untrimmed_ma, slope_ma):
    """Currents at the two slope codes of a straight line through code 16."""
    return (untrimmed_ma + slope_ma * (trim.LOW_CODE - trim.UNTRIMMED_CODE),
            untrimmed_ma + slope_ma * (trim.HIGH_CODE - trim.UNTRIMMED_CODE))


def test_code_of_a_line_through_the_target_at_code_16():
    exact, inside = trim_code(*line(9.0, 0.09))
    assert exact == pytest.approx(16.0, abs=1e-12)
    assert inside == 1


def test_high_part_computes_a_negative_code():
    # 10.88 mA at code 16 and 0.104 mA per code put 9 mA at code -2.08
    exact, inside = trim_code(*line(10.88, 0.104))
    assert exact == pytest.approx(16 - 1.88 / 0.104, abs=1e-9)
    assert inside == 0


@pytest.mark.parametrize("untrimmed_ma", [7.2, 7.6, 8.0, 9.0, 10.0, 10.3, 10.6, 11.0])
def test_range_agrees_with_the_whole_trim(untrimmed_ma):
    # A straight-line part of 1 % per code, trimmed by the procedure itself
    slope = 0.01 * untrimmed_ma
    try:
        trim.trim(lambda code, enable: untrimmed_ma + slope * (code - trim.UNTRIMMED_CODE)
                  if enable else 0.0, report=lambda text: None)
        refused = False
    except trim.Refusal:
        refused = True
    assert trim_code(*line(untrimmed_ma, slope))[1] == int(not refused)


def test_current_that_falls_with_the_code_is_refused():
    with pytest.raises(trim.Refusal):
        trim_code(9.2, 8.8)

"""Loop gain tests"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from radka28.loop import LoopError, loop_gain, phase_margin
from radka28.ngspice import read_raw_plots

LOOP_RAW = Path(__file__).resolve().parent / "cases" / "two_pole_loop" / "two_pole_loop.raw"

# Gain of 200 halved by 1 kohm against 1 kohm at the break, poles at 1 MHz and 100 MHz
DC_GAIN = 100.0
POLES_HZ = (1e6, 100e6)


def expected_gain(frequency):
    frequency = np.asarray(frequency)
    return DC_GAIN / ((1 + 1j * frequency / POLES_HZ[0]) * (1 + 1j * frequency / POLES_HZ[1]))


def expected_margin():
    unity = brentq(lambda f: abs(expected_gain(f)) - 1, POLES_HZ[0], 10 * POLES_HZ[1])
    margin = 180 - math.degrees(math.atan(unity / POLES_HZ[0]) + math.atan(unity / POLES_HZ[1]))
    return unity, margin


def simulated():
    voltage, current = read_raw_plots(LOOP_RAW)
    frequency = voltage["frequency"].real
    gain = loop_gain(voltage["v(fwd)"], voltage["v(ret)"], current["i(vprobe)"])
    return frequency, gain, voltage


def test_two_pole_loop_gain_matches_the_poles():
    frequency, gain, _ = simulated()
    assert gain == pytest.approx(expected_gain(frequency), rel=1e-4)


def test_two_pole_loop_phase_margin():
    frequency, gain, _ = simulated()
    unity, margin = expected_margin()
    assert 45 < margin < 60
    result = phase_margin(frequency, gain)
    print(f"phase margin {result.degrees:.2f} deg at {result.unity_gain_hz / 1e6:.2f} MHz, "
          f"expected {margin:.2f} deg at {unity / 1e6:.2f} MHz")
    assert result.degrees == pytest.approx(margin, abs=1.0)
    assert result.unity_gain_hz == pytest.approx(unity, rel=0.01)
    assert not result.several_crossings


def test_voltage_ratio_alone_misses_the_margin():
    frequency, _, voltage = simulated()
    voltage_ratio = -voltage["v(ret)"] / voltage["v(fwd)"]
    _, margin = expected_margin()
    assert abs(phase_margin(frequency, voltage_ratio).degrees - margin) > 5


def test_open_forward_side():
    # With no load on the forward side, i(vprobe) is 1 and T equals -v(ret)/v(fwd).
    frequency = np.logspace(3, 10, 141)
    gain = expected_gain(frequency)
    v_forward = 1 / (1 + gain)
    result = loop_gain(v_forward, v_forward - 1, np.ones_like(frequency))
    assert result == pytest.approx(gain, rel=1e-9)


def synthetic(margins):
    """|T| crosses 0 dB down at 10 kHz and up at 1 MHz, with the given margins there."""
    frequency = np.logspace(3, 7, 401)
    logf = np.log10(frequency)
    magnitude_db = np.interp(logf, [3, 5, 7], [20, -20, 20])
    phase = np.interp(logf, [4, 6], [margins[0] - 180, margins[1] - 180])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_several_crossings_worst_first():
    result = phase_margin(*synthetic((30, 60)))
    assert result.several_crossings
    assert result.degrees == pytest.approx(30, abs=1e-6)
    assert result.unity_gain_hz == pytest.approx(1e4, rel=1e-6)
    assert [margin for _, margin in result.crossings] == pytest.approx([30, 60], abs=1e-6)


def test_several_crossings_worst_last():
    result = phase_margin(*synthetic((60, 30)))
    assert result.several_crossings
    assert result.degrees == pytest.approx(30, abs=1e-6)
    assert result.unity_gain_hz == pytest.approx(1e6, rel=1e-6)


def test_negative_margin_past_minus_180():
    frequency = np.logspace(3, 9, 601)
    gain = 1e3 / (1 + 1j * frequency / 1e4) ** 3
    result = phase_margin(frequency, gain)
    unity = 1e4 * math.sqrt(1e3 ** (2 / 3) - 1)
    assert result.degrees == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e4)), abs=0.5)
    assert result.degrees < 0


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        phase_margin(frequency, np.full(31, 10.0 + 0j))
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        phase_margin(frequency, np.full(31, 0.1 + 0j))


def test_bad_sweep_fails():
    with pytest.raises(LoopError, match="increasing"):
        phase_margin([1e3, 1e3, 1e4], [10, 1, 0.1])
    with pytest.raises(LoopError, match="against"):
        phase_margin([1e3, 1e4], [10, 1, 0.1])
    with pytest.raises(LoopError, match="different lengths"):
        loop_gain([1, 1], [0, 0], [0.5])

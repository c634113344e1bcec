"""Supply current tests"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from radka28.supply import WaveformError, mean_current, settle_time


def uneven_times(start, stop, shortest, longest, seed):
    """Times from start to stop with random steps, as ngspice takes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int((stop - start) / shortest) + 2)
    times = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(times[times < stop], stop)


def burst():
    """10 mA for 1 us, a 0.1 us ramp to 2 mA, then 2 mA to 5 us; mean 3.68 mA."""
    dense = uneven_times(0.0, 1e-6, 0.5e-9, 2e-9, seed=1)
    sparse = np.array([1.05e-6, 1.1e-6, 1.7e-6, 2.9e-6, 3.3e-6, 5.0e-6])
    time = np.concatenate([dense, sparse])
    current = np.interp(time, [0, 1e-6, 1.1e-6, 5e-6], [10e-3, 10e-3, 2e-3, 2e-3])
    return time, current


def test_mean_is_weighted_by_time():
    time, current = burst()
    assert np.mean(current) > 9e-3
    assert mean_current(time, current, 0.0, 5e-6) == pytest.approx(3.68e-3, rel=1e-9)


def test_mean_uses_whole_samples_only():
    time, current = burst()
    assert mean_current(time, current, 1.2e-6, 4.0e-6) == pytest.approx(2e-3, rel=1e-12)

    # Check a window that ends between 1.1 us and 1.7 us stops at the 1.1 us sample
    first = time[time >= 0.5e-6][0]
    charge = 10e-3 * (1e-6 - first) + 6e-3 * 0.1e-6
    expected = charge / (1.1e-6 - first)
    assert mean_current(time, current, 0.5e-6, 1.5e-6) == pytest.approx(expected, rel=1e-9)


def test_mean_window_errors():
    time, current = burst()
    with pytest.raises(WaveformError, match="fewer than two"):
        mean_current(time, current, 3.0e-6, 4.0e-6)
    with pytest.raises(WaveformError, match="outside the run"):
        mean_current(time, current, 4.0e-6, 6.0e-6)
    with pytest.raises(WaveformError, match="empty"):
        mean_current(time, current, 3.0e-6, 2.0e-6)
    with pytest.raises(WaveformError, match="backwards"):
        mean_current(time[::-1], current[::-1], 0.0, 5e-6)


START = 2e-6
TAU = 0.5e-6


def exponential(amplitude, seed):
    """9 mA approached from amplitude x 9 mA away, with time constant TAU after START."""
    time = uneven_times(0.0, START + 15 * TAU, TAU / 100, TAU / 10, seed)
    elapsed = np.clip(time - START, 0, None)
    current = np.where(time < START, 0.0, 9e-3 * (1 + amplitude * np.exp(-elapsed / TAU)))
    return time, current


FINAL = (START + 11 * TAU, START + 15 * TAU)


@pytest.mark.parametrize("amplitude", [0.5, -0.5], ids=["from_above", "from_below"])
def test_settle_time_of_an_exponential(amplitude):
    time, current = exponential(amplitude, seed=2)
    expected = TAU * math.log(0.5 / 0.02)
    assert settle_time(time, current, START, FINAL) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("amplitude", [0.5, -0.5], ids=["from_above", "from_below"])
def test_settle_time_with_a_wider_band(amplitude):
    time, current = exponential(amplitude, seed=3)
    expected = TAU * math.log(0.5 / 0.05)
    assert settle_time(time, current, START, FINAL, band=0.05) == pytest.approx(expected,
                                                                                rel=2e-3)


def test_settle_time_counts_the_last_exit_from_the_band():
    period = 0.5e-6
    tau = 1e-6

    def deviation(elapsed):
        return np.exp(-elapsed / tau) * np.cos(2 * math.pi * elapsed / period)

    # Find the last exit on a fine grid, then refine it
    fine = np.linspace(0, 10 * tau, 2_000_001)
    outside = np.nonzero(np.abs(deviation(fine)) > 0.02)[0][-1]
    sign = np.sign(deviation(fine[outside]))
    expected = brentq(lambda t: deviation(t) - sign * 0.02, fine[outside], fine[outside + 1])
    first_entry = fine[np.nonzero(np.abs(deviation(fine)) <= 0.02)[0][0]]
    assert first_entry < expected / 10

    time = uneven_times(0.0, 1e-6 + 12 * tau, 1e-9, 4e-9, seed=4)
    elapsed = np.clip(time - 1e-6, 0, None)
    current = 5e-3 * (1 - deviation(elapsed))
    result = settle_time(time, current, 1e-6, (1e-6 + 10 * tau, 1e-6 + 12 * tau))
    assert result == pytest.approx(expected, rel=1e-3)


def test_settled_at_start_reads_zero():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, 3e-3)
    assert settle_time(time, current, 0.2e-6, (0.8e-6, 1e-6)) == 0.0


def test_never_settles():
    time = uneven_times(0.0, 10e-6, 5e-9, 50e-9, seed=5)
    current = 1e-3 + 1e3 * time
    with pytest.raises(WaveformError, match="never settles"):
        settle_time(time, current, 1e-6, (9e-6, 10e-6))


def test_final_window_before_start_is_refused():
    time, current = exponential(0.5, seed=6)
    with pytest.raises(WaveformError, match="before"):
        settle_time(time, current, START, (0.5e-6, 1e-6))

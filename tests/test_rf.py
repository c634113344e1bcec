"""Two-port figure tests"""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from radka28 import rf
from radka28.ngspice import read_touchstone

CASES = Path(__file__).resolve().parent / "cases"


def network(s11, s21, s12, s22, frequency=(28e9,)):
    """Build a two-port from S-parameters that hold at every frequency."""
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


# Pad from ngspice

def test_pad_gain_is_minus_6_db():
    band = rf.in_band(read_touchstone(CASES / "pad6db" / "pad6db.s2p"))
    gain = rf.gain_db(band)
    assert len(gain) == 5
    assert np.all(np.abs(gain - (-6.0)) < 0.1)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_pad_is_matched_and_stable():
    band = rf.in_band(read_touchstone(CASES / "pad6db" / "pad6db.s2p"))
    assert np.all(rf.s11_db(band) < -60)

    # Check K = (1 + |S21|^4) / (2 |S21|^2) and delta = |S21|^2 for S21 = 0.5
    assert rf.stability_k(band) == pytest.approx(2.125, abs=1e-4)
    assert rf.delta(band) == pytest.approx(0.25, abs=1e-5)


def test_band_keeps_both_edges():
    pad = read_touchstone(CASES / "pad6db" / "pad6db.s2p")
    band = rf.in_band(pad)
    assert list(band.f) == [26e9, 27e9, 28e9, 29e9, 30e9]
    assert list(rf.in_band(pad, 20e9, 21e9).f) == [20e9, 21e9]
    assert list(rf.in_band(pad, 39e9, 40e9).f) == [39e9, 40e9]


def test_band_outside_the_sweep_fails():
    pad = read_touchstone(CASES / "pad6db" / "pad6db.s2p")
    with pytest.raises(rf.BandError, match="does not cover"):
        rf.in_band(pad, 15e9, 30e9)
    with pytest.raises(rf.BandError, match="does not cover"):
        rf.in_band(pad, 26e9, 45e9)


# Unstable two-ports

def test_negative_resistor_pi_reads_k_below_1():
    band = rf.in_band(read_touchstone(CASES / "negative_resistor" / "negative_resistor.s2p"))

    # Derive K and delta from the element values (-200 ohm shunt, 50 ohm series, 1 kohm shunt)
    y = np.array([[-1 / 200 + 1 / 50, -1 / 50], [-1 / 50, 1 / 50 + 1 / 1000]])
    k_expected = (2 * y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]) / abs(y[0, 1] * y[1, 0])
    unit = np.eye(2)
    s = (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)
    assert k_expected == pytest.approx(0.575)

    k = rf.stability_k(band)
    assert np.all(k < 1)
    assert k == pytest.approx(k_expected, abs=1e-4)
    assert rf.delta(band) == pytest.approx(abs(np.linalg.det(s)), abs=1e-5)


def test_textbook_hfet_reads_k_below_1():
    # GaAs HFET at 2 GHz from Pozar, Microwave Engineering, chapter Microwave Amplifier
    # Design, section Stability, which gives |delta| = 0.696 and K = 0.607.
    hfet = network(polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4),
                   polar(0.781, -27.6))
    assert rf.stability_k(hfet) == pytest.approx([0.607], abs=1e-3)
    assert rf.delta(hfet) == pytest.approx([0.696], abs=1e-3)


def test_textbook_fet_reads_k_above_1():
    # GaAs FET at 4 GHz from the same chapter, unconditionally stable with
    # |delta| = 0.488 and K = 1.195.
    fet = network(polar(0.72, -116), polar(2.60, 76), polar(0.03, 57), polar(0.73, -54))
    assert rf.stability_k(fet) == pytest.approx([1.195], abs=1e-3)
    assert rf.delta(fet) == pytest.approx([0.488], abs=1e-3)


# Port conventions

def test_gain_and_match_use_the_right_ports():
    amplifier = network(polar(0.3, 0), polar(5.0, 45), polar(0.1, 0), polar(0.6, 0))
    assert rf.gain_db(amplifier) == pytest.approx([20 * math.log10(5.0)])
    assert rf.s11_db(amplifier) == pytest.approx([20 * math.log10(0.3)])


def test_one_port_is_refused():
    one_port = skrf.Network(frequency=skrf.Frequency.from_f([28e9], unit="Hz"),
                            s=np.zeros((1, 1, 1)), z0=50)
    with pytest.raises(ValueError, match="two-port"):
        rf.gain_db(one_port)


# Worst-case picks

FREQUENCY = [26e9, 28e9, 30e9]


def test_worst_min_first_and_last():
    assert rf.worst_min([11.0, 13.0, 14.0], FREQUENCY) == (11.0, 26e9)
    assert rf.worst_min([14.0, 13.0, 11.0], FREQUENCY) == (11.0, 30e9)
    assert rf.worst_min([14.0, 11.0, 13.0], FREQUENCY) == (11.0, 28e9)


def test_worst_max_first_and_last():
    assert rf.worst_max([-7.5, -9.0, -12.0], FREQUENCY) == (-7.5, 26e9)
    assert rf.worst_max([-12.0, -9.0, -7.5], FREQUENCY) == (-7.5, 30e9)
    assert rf.worst_max([-9.0, -7.5, -12.0], FREQUENCY) == (-7.5, 28e9)


def test_worst_of_a_real_sweep_both_orders():
    hfet = network(polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4),
                   polar(0.781, -27.6))
    fet = network(polar(0.72, -116), polar(2.60, 76), polar(0.03, 57), polar(0.73, -54))
    s_first = np.concatenate([hfet.s, fet.s])
    s_last = np.concatenate([fet.s, hfet.s])
    for s, at in ((s_first, 26e9), (s_last, 30e9)):
        sweep = skrf.Network(frequency=skrf.Frequency.from_f([26e9, 30e9], unit="Hz"), s=s,
                             z0=50)
        assert rf.worst_min(rf.stability_k(sweep), sweep.f) == pytest.approx((0.607, at), abs=1e-3)
        assert rf.worst_max(rf.delta(sweep), sweep.f) == pytest.approx((0.696, at), abs=1e-3)


@pytest.mark.parametrize("pick", [rf.worst_min, rf.worst_max])
def test_worst_refuses_bad_input(pick):
    with pytest.raises(rf.BandError, match="NaN"):
        pick([1.0, float("nan"), 3.0], FREQUENCY)
    with pytest.raises(rf.BandError, match="no values"):
        pick([], [])
    with pytest.raises(rf.BandError, match="against"):
        pick([1.0, 2.0], FREQUENCY)

"""Two-port RF figures"""

import numpy as np
import skrf

BAND_HZ = (26e9, 30e9)

# K and delta are judged over the whole sweep of the sp bench, in steps of 0.5 GHz
SWEEP_HZ = (1e9, 90e9)
SWEEP_STEP_HZ = 0.5e9

# Band edges match within this fraction, since swept frequencies are rounded in print.
EDGE_TOLERANCE = 1e-9


class BandError(ValueError):
    """A sweep that does not cover the band, or an empty or unreadable set of values."""


def two_port(network):
    if not isinstance(network, skrf.Network) or network.nports != 2:
        raise ValueError("expected a two-port skrf.Network (port 1 input, port 2 output)")
    return network.s


def gain_db(network):
    """|S21| in dB at every frequency."""
    return decibels(two_port(network)[:, 1, 0])


def s11_db(network):
    """|S11| in dB at every frequency."""
    return decibels(two_port(network)[:, 0, 0])


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def delta(network):
    """|S11 S22 - S12 S21| at every frequency."""
    s = two_port(network)
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def stability_k(network):
    """Rollett K at every frequency (infinite where S12 S21 is zero)."""
    s = two_port(network)
    transfer = np.abs(s[:, 0, 1] * s[:, 1, 0])
    numerator = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2
                 + delta(network) ** 2)
    with np.errstate(divide="ignore"):
        return numerator / (2 * transfer)


def pi_equivalent(network):
    """Series impedance and the shunt admittances at port 1 and port 2 of a reciprocal
    two-port's pi equivalent, at every frequency."""
    two_port(network)
    y = network.y
    with np.errstate(divide="ignore", invalid="ignore"):
        series = -1 / y[:, 1, 0]
    return series, y[:, 0, 0] + y[:, 1, 0], y[:, 1, 1] + y[:, 0, 1]


def band_mask(frequency, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
    """Select low_hz to high_hz, both edges included; the sweep must reach both."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise BandError("no frequencies")
    if (frequency[0] > low_hz * (1 + EDGE_TOLERANCE)
            or frequency[-1] < high_hz * (1 - EDGE_TOLERANCE)):
        raise BandError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                        f"{low_hz:.6g} to {high_hz:.6g} Hz")
    mask = ((frequency >= low_hz * (1 - EDGE_TOLERANCE))
            & (frequency <= high_hz * (1 + EDGE_TOLERANCE)))
    if not mask.any():
        raise BandError(f"no swept point lies from {low_hz:.6g} to {high_hz:.6g} Hz")
    return mask


def check_sweep(frequency, low_hz=SWEEP_HZ[0], high_hz=SWEEP_HZ[1], step_hz=SWEEP_STEP_HZ):
    """Refuse a sweep that starts above low_hz, stops below high_hz or leaves a gap
    wider than step_hz, as a file cut short or a lost row would."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise BandError(f"a sweep needs two points or more, found {frequency.size}")
    if (frequency[0] > low_hz * (1 + EDGE_TOLERANCE)
            or frequency[-1] < high_hz * (1 - EDGE_TOLERANCE)):
        raise BandError(f"the sweep runs from {frequency[0] / 1e9:g} to "
                        f"{frequency[-1] / 1e9:g} GHz, short of {low_hz / 1e9:g} to "
                        f"{high_hz / 1e9:g} GHz")
    steps = np.diff(frequency)
    widest = int(np.argmax(steps))
    if steps[widest] > step_hz * (1 + EDGE_TOLERANCE):
        raise BandError(f"the sweep skips from {frequency[widest] / 1e9:g} to "
                        f"{frequency[widest + 1] / 1e9:g} GHz, wider than its "
                        f"{step_hz / 1e9:g} GHz step")


def in_band(network, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
    """The part of a network from low_hz to high_hz inclusive."""
    two_port(network)
    mask = band_mask(network.f, low_hz, high_hz)
    return skrf.Network(frequency=skrf.Frequency.from_f(network.f[mask], unit="Hz"),
                        s=network.s[mask], z0=network.z0[mask], name=network.name)


def worst_min(values, frequency):
    """Lowest value and its frequency (the first one on a tie)."""
    values, frequency = checked(values, frequency)
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def worst_max(values, frequency):
    """Highest value and its frequency (the first one on a tie)."""
    values, frequency = checked(values, frequency)
    index = int(np.argmax(values))
    return float(values[index]), float(frequency[index])


def checked(values, frequency):
    values = np.asarray(values, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if values.ndim != 1 or values.shape != frequency.shape:
        raise BandError(f"{values.shape} values against {frequency.shape} frequencies")
    if values.size == 0:
        raise BandError("no values to pick from")

    # Refuse NaN because argmin and argmax would pick it as the worst.
    if np.any(np.isnan(values)):
        raise BandError("values hold NaN")
    return values, frequency

"""Loop gain and phase margin"""

from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    """Loop gain that cannot be read or never crosses 0 dB in the sweep."""


@dataclass(frozen=True)
class PhaseMargin:
    """Phase margin at the worst 0 dB crossing.

    crossings lists every crossing as (Hz, degrees) in frequency order, and
    several_crossings is set when there is more than one.
    """

    degrees: float
    unity_gain_hz: float
    crossings: tuple
    several_crossings: bool


def loop_gain(v_forward, v_return, i_probe):
    """Loop gain T from Tian's method, as complex values over frequency.

    The probe is a series source from the return side to the forward side of
    the break and a shunt source into the forward side:

        vprobe fwd ret dc 0 ac 1     (ac 0 in the second run)
        iprobe 0 fwd dc 0 ac 0       (ac 1 in the second run)

    v_forward and v_return are v(fwd) and v(ret) from the first run, and
    i_probe is i(vprobe) from the second.
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not v_forward.shape == v_return.shape == i_probe.shape:
        raise LoopError("the two runs have different lengths")

    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(ret)/v(fwd) and
    # Ti = i(vprobe) / (1 - i(vprobe)), both sides multiplied by 1 - i(vprobe)
    # so that an open forward side (Ti infinite) is not a division by zero.
    # T is the return ratio: 1 + T divides the closed loop, and T > 0 at DC
    # for negative feedback.
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_return / v_forward
        gain = ((voltage_ratio * i_probe - 1 + i_probe)
                / (voltage_ratio * (1 - i_probe) + 2 - i_probe))
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is undefined at some frequency (a probe node reads zero)")
    return gain


def phase_margin(frequency, gain):
    """Phase margin (degrees) and unity-gain frequency (Hz) of loop gain T.

    The margin is 180 degrees plus the phase of T where |T| crosses 1. The
    phase is unwrapped from the lowest frequency, taken in (-180, 180].
    Crossings are interpolated linearly in log frequency. With several
    crossings the one with the lowest margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float).real
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError(f"{frequency.shape} frequencies against {gain.shape} gains")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("loop gain holds zero, NaN or infinity")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(frequency)

    # Interpolate every 0 dB crossing
    above = magnitude_db >= 0
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = -magnitude_db[index] / (magnitude_db[index + 1] - magnitude_db[index])
        at = logf[index] + fraction * (logf[index + 1] - logf[index])
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(10 ** at), float(margin)))
    if not crossings:
        raise LoopError(f"|T| never crosses 0 dB from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                        f"(it runs from {magnitude_db[0]:.1f} to {magnitude_db[-1]:.1f} dB)")

    worst = min(range(len(crossings)), key=lambda number: crossings[number][1])
    return PhaseMargin(degrees=crossings[worst][1], unity_gain_hz=crossings[worst][0],
                       crossings=tuple(crossings), several_crossings=len(crossings) > 1)

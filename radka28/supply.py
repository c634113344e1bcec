"""Supply current from a transient"""

import numpy as np
from scipy.integrate import trapezoid


class WaveformError(ValueError):
    """A window outside the run, too few samples, or a current that never settles."""


def waveform(time, current):
    time = np.asarray(time, dtype=float).real
    current = np.asarray(current, dtype=float).real
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise WaveformError(f"{time.shape} times against {current.shape} currents")
    if np.any(np.isnan(time)) or np.any(np.isnan(current)):
        raise WaveformError("waveform holds NaN")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    return time, current


def mean_voltage(time, voltage, start, stop):
    """Time average of a node voltage over a window, taken as mean_current takes a current."""
    return mean_current(time, voltage, start, stop)


def mean_current(time, current, start, stop):
    """Time average over the samples from start to stop (s), both included.

    The mean is trapezoidal over the first to the last sample inside the
    window, because ngspice steps are uneven. No point is interpolated.
    """
    time, current = waveform(time, current)
    if not start < stop:
        raise WaveformError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run "
                            f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    span = time[inside]
    if span.size < 2 or span[-1] <= span[0]:
        raise WaveformError(f"window {start:g} to {stop:g} s holds {span.size} samples, "
                            f"fewer than two")
    return float(trapezoid(current[inside], span) / (span[-1] - span[0]))


def settle_time(time, current, start, final, band=0.02):
    """Time (s) after start from which the current stays within +-band of its final value.

    The final value is mean_current over the window final = (from, to), which
    is normally the last part of the run. The instant is interpolated between
    the last sample outside the band and the next one.
    """
    time, current = waveform(time, current)
    final_start, final_stop = final
    if final_start < start:
        raise WaveformError(f"final window starts at {final_start:g} s, before {start:g} s")
    settled = mean_current(time, current, final_start, final_stop)
    if settled == 0:
        raise WaveformError("final current is zero, so a relative band has no width")
    limit = band * abs(settled)

    # Find the last sample outside the band
    deviation = current - settled
    outside = (np.abs(deviation) > limit) & (time >= start)
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == time.size - 1:
        raise WaveformError(f"current never settles within {band:.0%} of {settled:.6g}: "
                            f"{current[-1]:.6g} at the end of the run ({time[-1]:g} s)")

    # Interpolate to the band edge
    edge = settled + np.sign(deviation[last]) * limit
    step = current[last + 1] - current[last]
    fraction = (edge - current[last]) / step
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)

"""Input 1 dB compression point from the stepped tone"""

import numpy as np

from radka28 import ngspice
from radka28.post import figure, run_folder
from radka28.post.tran import TONE_HZ, tone_amplitude

SOURCE_OHMS = 50.0
READ_CYCLES = (8, 16)
COMPRESSION_DB = 1.0

# The two lowest steps must agree this closely for the first to count as small-signal.
LINEAR_DB = 0.05


class CompressionError(ValueError):
    """A sweep from which no compression point can be read."""


def available_dbm(source_peak):
    """Available power of a source of this open-circuit peak voltage behind 50 ohm."""
    return 10 * np.log10(source_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def compression_point(power_dbm, gain_db, compression=COMPRESSION_DB):
    """Input power where the gain first falls compression dB below that of the lowest step.

    The point is interpolated linearly between the two steps around it.
    """
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if power_dbm.ndim != 1 or power_dbm.shape != gain_db.shape or power_dbm.size < 3:
        raise CompressionError(f"{power_dbm.shape} powers against {gain_db.shape} gains; "
                               f"at least three steps are needed")
    if not np.all(np.isfinite(power_dbm)) or not np.all(np.isfinite(gain_db)):
        raise CompressionError("powers or gains hold NaN or infinity")
    if np.any(np.diff(power_dbm) <= 0):
        raise CompressionError("input power must rise from step to step")
    if abs(gain_db[1] - gain_db[0]) > LINEAR_DB:
        raise CompressionError(f"gain moves {gain_db[1] - gain_db[0]:+.3f} dB between the two "
                               f"lowest steps, so the first is no small-signal reference")

    # Find the first step at or past the drop
    level = gain_db[0] - compression
    below = np.flatnonzero(gain_db <= level)
    if below.size == 0:
        raise CompressionError(f"gain falls at most {gain_db[0] - gain_db.min():.3f} dB up to "
                               f"{power_dbm[-1]:.2f} dBm")
    index = below[0]
    fraction = (level - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return float(power_dbm[index - 1] + fraction * (power_dbm[index] - power_dbm[index - 1]))


def main():
    folder = run_folder()

    # Refuse a sweep whose bias came from ngspice's transient fallback
    log = ngspice.load_text(folder / "run.log")
    if "transient op" in log.lower():
        raise SystemExit("an operating point converged only as a transient, so the bias is "
                         "not the settled one")

    # Read each step's input power and gain
    start, stop = (cycle / TONE_HZ for cycle in READ_CYCLES)
    powers, gains = [], []
    for plot in ngspice.read_raw_plots(folder / "p1db.raw"):
        time = plot["time"].real
        source = tone_amplitude(time, plot["v(src)"].real, start, stop)
        output = tone_amplitude(time, plot["v(rfout)"].real - plot["v(vss)"].real, start, stop)
        powers.append(available_dbm(source))
        gains.append(20 * np.log10(output / (source / 2)))
        print(f"{powers[-1]:7.2f} dBm in, gain {gains[-1]:.3f} dB")

    try:
        point = compression_point(powers, gains)
    except CompressionError as error:
        raise SystemExit(f"p1db: {error}") from None
    figure("ip1db_dbm", point, 3)


if __name__ == "__main__":
    main()

"""Gain of the 28 GHz tone and supply current from the transient"""

import numpy as np

from radka28 import ngspice, supply
from radka28.post import figure, run_folder

TONE_HZ = 28e9
TONE_START = 4e-6
SOURCE_PEAK = 6.32456e-3
SETTLED_CYCLES = (6, 14)


def tone_amplitude(time, voltage, start, stop):
    """Amplitude at the tone frequency over whole cycles, by a trapezoidal Fourier sum."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 20 * (stop - start) * TONE_HZ:
        raise SystemExit("too few time points in the tone window to read its amplitude")
    t, v = time[window], voltage[window]
    phasor = np.trapezoid(v * np.exp(-2j * np.pi * TONE_HZ * t), t)
    return 2 * abs(phasor) / (t[-1] - t[0])


def main():
    folder = run_folder()
    plot = ngspice.read_raw(folder / "tran.raw")
    time = plot["time"].real

    # Read the tone once the matching networks have settled
    start = TONE_START + SETTLED_CYCLES[0] / TONE_HZ
    stop = TONE_START + SETTLED_CYCLES[1] / TONE_HZ
    line = plot["v(rfout)"].real - plot["v(vss)"].real
    output = tone_amplitude(time, line, start, stop)
    figure("gain_db", 20 * np.log10(output / (SOURCE_PEAK / 2)), 3)

    # Supply current over the last microsecond before the tone
    current = -plot["i(vsup)"].real
    figure("idd_ma", 1e3 * supply.mean_current(time, current, TONE_START - 1e-6, TONE_START), 4)


if __name__ == "__main__":
    main()

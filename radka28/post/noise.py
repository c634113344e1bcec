"""Noise figure referred to 290 K"""

import numpy as np

from radka28 import ngspice, noise
from radka28.post import corner_kelvin, figure, run_folder

SOURCE_OHMS = 50.0
FEED_RESISTORS = ("n.xdut.xstage1.xrb1.nr1", "n.xdut.xstage2.xrb2.nr1")


def main():
    folder = run_folder()
    plot = ngspice.read_raw(folder / "noise.raw")
    frequency = plot["frequency"].real

    # The source resistor ran at the circuit temperature, so refer it to 290 K here
    figures = noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum"), SOURCE_OHMS, corner_kelvin())
    for value in figures:
        figure("nf_db", value, 3)
    at_28 = np.flatnonzero(np.isclose(frequency, 28e9))
    if at_28.size != 1:
        raise SystemExit("the sweep has no point at 28 GHz")
    figure("nf_28g_db", figures[at_28[0]], 3)

    # Report the base feeds' part of the output noise
    share = noise.listed_share(plot, FEED_RESISTORS)
    figure("feed_noise_pct", 100 * float(np.max(share)), 3)


if __name__ == "__main__":
    main()

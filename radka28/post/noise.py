"""Noise figure referred to 290 K, and the noise budget at 28 GHz"""

import numpy as np

from radka28 import ngspice, noise
from radka28.post import corner_kelvin, figure, run_folder

SOURCE_OHMS = 50.0

# Elements of the budget, as device patterns of the noise plot. The patterns
# hold for the schematic (xcore.xstage1.xq1a) and the extracted core
# (xcore.xstage1_xq1a) alike.
BUDGET = {
    "source": ["rsrc"],
    "q1": ["q.xdut.xcore.xstage1?xq1a.*", "q.xdut.xcore.xstage1?xq1b.*"],
    "lb": ["r.xdut.xind.xlb.r1"],
    "le": ["r.xdut.xind.xle.r1"],
    "stage1_load": ["r.xdut.xind.xlc1.r1", "*xstage1?xrp1*", "*xstage1?xrd1*"],
    "stage2": ["q.xdut.xcore.xstage2?xq2.*", "r.xdut.xind.xlb2.r1", "r.xdut.xind.xlc2.r1",
               "*xstage2?xrp2*", "*xstage2?xrd2*"],
    "feeds": ["*xstage1?xrb1*", "*xstage2?xrb2*", "*xbias1*", "*xbias2*"],
    "output": ["*xstage2?xrout*", "r.xdut.xind.xlo.r1"],
}
FEEDS = "feeds"


def main():
    folder = run_folder()
    plot = ngspice.read_raw(folder / "noise.raw", repeated="drop")
    frequency = plot["frequency"].real

    # The source resistor ran at the circuit temperature, so refer it to 290 K here
    figures = noise.noise_figure_db(noise.noise_power(plot, "inoise_spectrum"), SOURCE_OHMS,
                                    corner_kelvin())
    for value in figures:
        figure("nf_db", value, 3)
    at_28 = np.flatnonzero(np.isclose(frequency, 28e9))
    if at_28.size != 1:
        raise SystemExit("the sweep has no point at 28 GHz")
    figure("nf_28g_db", figures[at_28[0]], 3)

    # Print each element's share of the output noise at 28 GHz
    shares = noise.noise_budget(plot, BUDGET)
    for name, share in shares.items():
        figure(f"noise_{name}_pct", 100 * float(share[at_28[0]]), 2)
    figure("feed_noise_pct", 100 * float(np.max(shares[FEEDS])), 3)


if __name__ == "__main__":
    main()

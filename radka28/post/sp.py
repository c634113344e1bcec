"""S-parameter figures"""

import numpy as np

from radka28 import ngspice, rf
from radka28.post import figure, run_folder


def main():
    folder = run_folder()

    for q in (15, 30):
        network = ngspice.read_touchstone(folder / f"sp_q{q}.s2p")
        k_min, k_hz = rf.worst_min(rf.stability_k(network), network.f)
        delta_max, delta_hz = rf.worst_max(rf.delta(network), network.f)
        print(f"Q of {q}: least K at {k_hz / 1e9:g} GHz, greatest delta at {delta_hz / 1e9:g} GHz")
        figure("k_min", k_min)
        figure("delta_max", delta_max)

        # Print every in-band point at the nominal Q so both gain bounds judge all of them
        if q == 15:
            band = rf.in_band(network)
            for gain in rf.gain_db(band):
                figure("gain_db", gain, 3)
            for s11 in rf.s11_db(band):
                figure("s11_db", s11, 3)
            at_28 = np.flatnonzero(np.isclose(network.f, 28e9))
            if at_28.size != 1:
                raise SystemExit("the sweep has no point at 28 GHz")
            figure("gain_28g_db", rf.gain_db(network)[at_28[0]], 3)


if __name__ == "__main__":
    main()

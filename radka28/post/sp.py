"""S-parameter figures"""

import numpy as np

from radka28 import ngspice, rf
from radka28.post import figure, run_folder

# The bench writes one sweep at the inductors' nominal Q and one at twice that
SWEEPS = {15: "sp_q15.s2p", 30: "sp_q30.s2p"}


def read_sweep(path):
    """Read one sweep of the bench and refuse it unless it covers 1 to 90 GHz."""
    network = ngspice.read_touchstone(path)
    try:
        rf.check_sweep(network.f)
    except rf.BandError as error:
        raise ngspice.OutputError(path, str(error)) from None
    return network


def main():
    folder = run_folder()

    # Check both sweeps before the first figure is printed
    try:
        networks = {q: read_sweep(folder / name) for q, name in SWEEPS.items()}
    except ngspice.OutputError as error:
        raise SystemExit(f"sp post script: {error}") from None
    at_28 = np.flatnonzero(np.isclose(networks[15].f, 28e9))
    if at_28.size != 1:
        raise SystemExit(f"sp post script: {folder / SWEEPS[15]}: the sweep has no point at "
                         f"28 GHz")

    for q, network in networks.items():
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
            figure("gain_28g_db", rf.gain_db(network)[at_28[0]], 3)


if __name__ == "__main__":
    main()

"""Stability with outside disturbances"""

from radka28 import ngspice, rf
from radka28.post import figure, run_folder
from radka28.post.sp import read_sweep

CASES = {
    "common_5ph": "5 pH common to the input's and the output's return",
    "lb_lc1_plus": "a coupling of +0.01 between Lb and Lc1",
    "lb_lc1_minus": "a coupling of -0.01 between Lb and Lc1",
    "lb_lc2_plus": "a coupling of +0.01 between Lb and Lc2",
    "lb_lc2_minus": "a coupling of -0.01 between Lb and Lc2",
    "lb_lo_plus": "a coupling of +0.01 between Lb and Lo",
    "lb_lo_minus": "a coupling of -0.01 between Lb and Lo",
}
QUALITY = (15, 30)


def sweep_name(case, q):
    return f"robust_{case}_q{q}.s2p"


def read_sweeps(folder):
    """Every case at each Q in the bench's order, each sweep checked as the sp bench's."""
    return {(case, q): read_sweep(folder / sweep_name(case, q))
            for q in QUALITY for case in CASES}


def worst(networks):
    """Least K and greatest delta over every case and Q, each with where it lies."""
    least, greatest = None, None
    for (case, q), network in networks.items():
        words = CASES[case]
        k, k_hz = rf.worst_min(rf.stability_k(network), network.f)
        delta, delta_hz = rf.worst_max(rf.delta(network), network.f)
        band = rf.in_band(network)
        s11, s11_hz = rf.worst_max(rf.s11_db(band), band.f)
        print(f"{words}, Q of {q}: least K {k:.3f} at {k_hz / 1e9:g} GHz, "
              f"greatest delta {delta:.3f} at {delta_hz / 1e9:g} GHz, "
              f"worst S11 {s11:.2f} dB at {s11_hz / 1e9:g} GHz")
        if least is None or k < least[0]:
            least = (k, k_hz, words, q)
        if greatest is None or delta > greatest[0]:
            greatest = (delta, delta_hz, words, q)
    return least, greatest


def main():
    folder = run_folder()

    # Check all fourteen sweeps before the first figure is printed
    try:
        networks = read_sweeps(folder)
    except ngspice.OutputError as error:
        raise SystemExit(f"robust post script: {error}") from None

    least, greatest = worst(networks)
    k, k_hz, k_case, k_q = least
    delta, delta_hz, delta_case, delta_q = greatest
    print(f"least K with {k_case}, Q of {k_q}, at {k_hz / 1e9:g} GHz")
    print(f"greatest delta with {delta_case}, Q of {delta_q}, at {delta_hz / 1e9:g} GHz")
    figure("k_min_robust", k)
    figure("k_min_robust_ghz", k_hz / 1e9, 2)
    figure("delta_max_robust", delta)
    figure("delta_max_robust_ghz", delta_hz / 1e9, 2)


if __name__ == "__main__":
    main()

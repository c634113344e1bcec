"""Common return at which K falls to 1"""

import re

import numpy as np

from radka28 import ngspice, rf
from radka28.post import figure, run_folder

QUALITY = (15, 30)
STEPS_PH = (0, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40)
SPAN_HZ = (1e9, 90e9)
NAME = re.compile(r"common_(\d+)ph_q(\d+)\.s2p")


def least_k(path):
    """Least K over the sweep, which must span 1 to 90 GHz, and where it lies."""
    network = ngspice.read_touchstone(path)
    rf.band_mask(network.f, *SPAN_HZ)
    return rf.worst_min(rf.stability_k(network), network.f)


def crossing(steps, values, level=1.0):
    """First inductance at which values fall to level, interpolated; None if they never do."""
    for (l1, k1), (l2, k2) in zip(zip(steps, values), zip(steps[1:], values[1:])):
        if k1 >= level > k2:
            return l1 + (k1 - level) * (l2 - l1) / (k1 - k2)
    return None


def main():
    folder = run_folder()
    found = sorted(folder.glob("common_*ph_q*.s2p"))
    expected = {f"common_{ph}ph_q{q}.s2p" for q in QUALITY for ph in STEPS_PH}
    missing = expected - {path.name for path in found}
    if missing:
        raise SystemExit(f"missing sweeps: {', '.join(sorted(missing))}")

    limits = []
    for q in QUALITY:
        values = []
        for ph in STEPS_PH:
            k, k_hz = least_k(folder / f"common_{ph}ph_q{q}.s2p")
            print(f"Q of {q}, {ph} pH common: least K {k:.3f} at {k_hz / 1e9:g} GHz")
            values.append(k)
        henry = crossing(STEPS_PH, values)
        if henry is None:
            raise SystemExit(f"K stays above 1 up to {STEPS_PH[-1]} pH at Q of {q}; "
                             "extend the sweep")
        print(f"Q of {q}: K reaches 1 at {henry:.1f} pH")
        figure(f"common_return_ph_q{q}", henry, 2)
        limits.append(henry)
    figure("common_return_ph", min(limits), 2)


if __name__ == "__main__":
    main()

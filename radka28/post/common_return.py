"""Common return at which K falls to 1"""

from radka28 import rf
from radka28.post import figure, run_folder
from radka28.post.robust import QUALITY
from radka28.post.sp import read_sweep

# The steps of benches/common_return.sp
STEPS_PH = (0, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40)


def crossing(steps, values, level=1.0):
    """First step at which values fall to level, interpolated; None if they never do."""
    for (l1, k1), (l2, k2) in zip(zip(steps, values), zip(steps[1:], values[1:])):
        if k1 >= level > k2:
            return l1 + (k1 - level) * (l2 - l1) / (k1 - k2)
    return None


def main():
    folder = run_folder()
    missing = [name for name in (f"common_{ph}ph_q{q}.s2p" for q in QUALITY for ph in STEPS_PH)
               if not (folder / name).exists()]
    if missing:
        raise SystemExit(f"missing sweeps: {', '.join(missing)}")

    limits = []
    for q in QUALITY:
        values = []
        for ph in STEPS_PH:
            network = read_sweep(folder / f"common_{ph}ph_q{q}.s2p")
            k, k_hz = rf.worst_min(rf.stability_k(network), network.f)
            print(f"Q of {q}, {ph} pH common: least K {k:.3f} at {k_hz / 1e9:g} GHz")
            values.append(k)
        picohenry = crossing(STEPS_PH, values)
        if picohenry is None:
            raise SystemExit(f"K stays above 1 up to {STEPS_PH[-1]} pH at Q of {q}; "
                             "extend the sweep")
        print(f"Q of {q}: K reaches 1 at {picohenry:.1f} pH")
        figure(f"common_return_ph_q{q}", picohenry, 2)
        limits.append(picohenry)
    figure("common_return_ph", min(limits), 2)


if __name__ == "__main__":
    main()

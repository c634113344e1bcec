"""Common return at which K, S11 and gain leave their limits"""

from dataclasses import dataclass

from radka28 import ngspice, rf
from radka28.post import corner_name, figure, run_folder
from radka28.post.robust import QUALITY
from radka28.post.sp import read_sweep

# The steps of benches/common_return.sp
STEPS_PH = (0, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40)

# The specification's limits as the sp bench judges them: K from 1 to 90 GHz at both Q,
# S11 and gain from 26 to 30 GHz at the nominal Q, and a window on the gain at typical
K_LEAST = 1.0
S11_GREATEST_DB = -8.0
GAIN_LEAST_DB = 13.0
TYPICAL = "tt"
GAIN_TYPICAL_DB = (14.0, 19.0)
NOMINAL_Q = 15

# The table's columns, in its order; the rule is the least of them
KEYS = (*(f"k_q{q}" for q in QUALITY), "s11", "gain")
RULE = "rule"


def figure_name(key, held=False):
    """The printed figure: the return at which key leaves its limit, or, where it never
    does, the last step swept."""
    return f"common_return_{key}_held_ph" if held else f"common_return_{key}_ph"


def sweep_name(ph, q):
    return f"common_{ph}ph_q{q}.s2p"


@dataclass(frozen=True)
class Step:
    """The judged figures of one sweep."""

    k: float
    s11_db: float
    gain_least_db: float
    gain_greatest_db: float


def measure(network):
    band = rf.in_band(network)
    gain = rf.gain_db(band)
    return Step(k=rf.worst_min(rf.stability_k(network), network.f)[0],
                s11_db=rf.worst_max(rf.s11_db(band), band.f)[0],
                gain_least_db=rf.worst_min(gain, band.f)[0],
                gain_greatest_db=rf.worst_max(gain, band.f)[0])


def leaves(steps, margins, strict=False):
    """First step at which a margin goes negative, interpolated from the step before.

    A margin of zero is inside the limit unless strict. Returns the first step where the
    margin starts outside, and None where it never leaves.
    """
    for number, (step, margin) in enumerate(zip(steps, margins)):
        if margin < 0 or (strict and margin == 0):
            if number == 0:
                return float(step)
            last_step, last_margin = steps[number - 1], margins[number - 1]
            return last_step + last_margin * (step - last_step) / (last_margin - margin)
    return None


def limits(measured, corner):
    """Each judged figure's words and its margins at every step, one list for each bound.

    measured maps each Q to the Step of every return swept.
    """
    judged = {}
    for q in QUALITY:
        judged[f"k_q{q}"] = (f"K at Q of {q} (above {K_LEAST:g} from 1 to 90 GHz)",
                             [([step.k - K_LEAST for step in measured[q]], True)])
    nominal = measured[NOMINAL_Q]
    judged["s11"] = (f"S11 at Q of {NOMINAL_Q} (at most {S11_GREATEST_DB:g} dB from 26 to "
                     f"30 GHz)", [([S11_GREATEST_DB - step.s11_db for step in nominal], False)])
    if corner == TYPICAL:
        low, high = GAIN_TYPICAL_DB
        judged["gain"] = (f"gain at Q of {NOMINAL_Q} ({low:g} to {high:g} dB from 26 to "
                          f"30 GHz at {TYPICAL})",
                          [([step.gain_least_db - low for step in nominal], False),
                           ([high - step.gain_greatest_db for step in nominal], False)])
    else:
        judged["gain"] = (f"gain at Q of {NOMINAL_Q} (at least {GAIN_LEAST_DB:g} dB from 26 "
                          f"to 30 GHz)",
                          [([step.gain_least_db - GAIN_LEAST_DB for step in nominal], False)])
    return judged


def crossings(measured, corner, steps=STEPS_PH):
    """key -> (words, return in pH at which the figure first leaves its limit, or None)."""
    found = {}
    for key, (words, bounds) in limits(measured, corner).items():
        values = [value for value in (leaves(steps, margins, strict)
                                      for margins, strict in bounds) if value is not None]
        found[key] = (words, min(values) if values else None)
    return found


def report(found, steps=STEPS_PH):
    """Print where each figure leaves its limit, or that it never does, then the rule."""
    for key, (words, picohenry) in found.items():
        if picohenry is None:
            print(f"{words}: stays within its limit up to {steps[-1]:g} pH, the end of the "
                  f"sweep, and never leaves it")
        elif picohenry == steps[0]:
            print(f"{words}: outside its limit already at {steps[0]:g} pH")
        else:
            print(f"{words}: leaves its limit at {picohenry:.1f} pH")
    left = {key: value for key, (_, value) in found.items() if value is not None}
    if left:
        key = min(left, key=left.get)
        if left[key] == steps[0]:
            print(f"integration rule: none, since {found[key][0]} is outside its limit with "
                  f"no common return")
        else:
            print(f"integration rule: keep the common return under {left[key]:.1f} pH, "
                  f"set by {found[key][0]}")
    else:
        print(f"integration rule: every figure stays within its limit up to {steps[-1]:g} pH")

    for key, (_, picohenry) in found.items():
        if picohenry is None:
            figure(figure_name(key, held=True), steps[-1], 2)
        else:
            figure(figure_name(key), picohenry, 2)
    if left:
        figure(figure_name(RULE), min(left.values()), 2)
    else:
        figure(figure_name(RULE, held=True), steps[-1], 2)


def main():
    folder = run_folder()
    corner = corner_name()

    # Check every sweep before the first figure is printed
    try:
        networks = {q: [read_sweep(folder / sweep_name(ph, q)) for ph in STEPS_PH]
                    for q in QUALITY}
    except ngspice.OutputError as error:
        raise SystemExit(f"common-return post script: {error}") from None

    measured = {}
    for q in QUALITY:
        measured[q] = [measure(network) for network in networks[q]]
        for ph, step in zip(STEPS_PH, measured[q]):
            print(f"Q of {q}, {ph} pH common: least K {step.k:.3f}, worst S11 "
                  f"{step.s11_db:.2f} dB, gain {step.gain_least_db:.2f} to "
                  f"{step.gain_greatest_db:.2f} dB")
    print(f"corner {corner}")
    report(crossings(measured, corner))


if __name__ == "__main__":
    main()

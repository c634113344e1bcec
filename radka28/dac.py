"""Trim DAC step error"""

import numpy as np

CODES = 32


class StepError(ValueError):
    """A code sweep that is short, garbled, out of order or does not rise."""


def sweep_currents(codes, currents):
    """The output current at every code 0 to 31, checked against the swept codes.

    codes are the sweep's values as the simulator wrote them, so a run cut short or
    a sweep of the wrong span is refused rather than judged on fewer steps.
    """
    codes = np.asarray(codes, dtype=float).real
    currents = np.asarray(currents, dtype=float).real
    if codes.ndim != 1 or codes.shape != currents.shape:
        raise StepError(f"{codes.shape} codes against {currents.shape} currents")
    if codes.size != CODES:
        raise StepError(f"the sweep holds {codes.size} codes, not {CODES}")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(currents)):
        raise StepError("the sweep holds a value that is not a number")
    if np.max(np.abs(codes - np.arange(CODES))) > 1e-6:
        raise StepError(f"the swept codes are not 0 to {CODES - 1} in order")
    return currents


def step_errors(currents):
    """Each step's error in units of one code, |(I(k+1) - I(k)) / LSB - 1| for k = 0 to 30.

    LSB is the end-point step (I(31) - I(0)) / 31, so a gain error alone reads 0.
    """
    currents = np.asarray(currents, dtype=float).real
    if currents.shape != (CODES,):
        raise StepError(f"{currents.shape} currents, not one at each of {CODES} codes")
    if not np.all(np.isfinite(currents)):
        raise StepError("a current is not a number")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise StepError(f"the current does not rise from code 0 to code {CODES - 1} "
                        f"({currents[0]:g} to {currents[-1]:g})")
    return np.abs(np.diff(currents) / lsb - 1.0)


def worst_step(currents):
    """The largest step error and the code that the step leaves."""
    errors = step_errors(currents)
    step = int(np.argmax(errors))
    return float(errors[step]), step


def worst_output(outputs):
    """The output with the largest step error, as (name, error, step), from {name: currents}."""
    if not outputs:
        raise StepError("no outputs to judge")
    worst = None
    for name, currents in outputs.items():
        error, step = worst_step(currents)
        if worst is None or error > worst[1]:
            worst = (name, error, step)
    return worst

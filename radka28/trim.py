"""Supply current trim"""

import argparse
import hashlib
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from radka28 import ngspice, supply
from radka28.benches import deck

TARGET_MA = 9.0
LAST_CODE = 31
LOW_CODE = 8
HIGH_CODE = 24
UNTRIMMED_CODE = 16
BASEBAND_MA = 1.0
RECORD = "trim_record.json"
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")

# A read counts only if the two halves of its window agree this closely.
SETTLED = 5e-4


class TrimError(RuntimeError):
    """A read that failed or gave no current, or reads that no code can trim."""


@dataclass(frozen=True)
class Timing:
    enable_at: float
    stop: float
    window: tuple
    steps: tuple = (5e-9, 2e-9)


# EN rises 100 ns into the read. Start-up settles to 0.02% within 1 us of the edge at
# 27 C on every process corner, so the window opens 1.5 us after the edge.
TRIM_TIMING = Timing(enable_at=100e-9, stop=1.8e-6, window=(1.6e-6, 1.8e-6))


# Trim arithmetic

def clamp(code):
    return min(max(int(code), 0), LAST_CODE)


def slope_code(first, second, target=TARGET_MA):
    """Code whose current the line through two (code, mA) reads puts nearest the target.

    Returns the code, clamped to the trim range, and the slope in mA per code.
    """
    (first_code, first_ma), (second_code, second_ma) = first, second
    if first_code == second_code:
        raise TrimError("the two reads are at the same code")
    slope = (second_ma - first_ma) / (second_code - first_code)
    if not slope > 0:
        raise TrimError(f"current does not rise with the code ({first_ma:.4f} mA at code "
                        f"{first_code}, {second_ma:.4f} mA at code {second_code})")
    exact = first_code + (target - first_ma) / slope
    return clamp(math.floor(exact + 0.5)), slope


def misses(current, slope, target=TARGET_MA):
    """True when a neighbouring code would land closer, that is more than half a step off."""
    return abs(current - target) > slope / 2


def step_toward(code, current, target=TARGET_MA):
    """The neighbouring code on the target's side, or the same code at the end of the range."""
    return clamp(code - 1 if current > target else code + 1)


def error_pct(current, target=TARGET_MA):
    """Size of the error from the target in percent, whatever its sign."""
    return abs(current - target) / target * 100


@dataclass
class Read:
    purpose: str
    code: int
    enable: bool
    rail_ma: float
    macro_ma: float = None


@dataclass
class Result:
    code: int
    idd_ma: float
    untrimmed_ma: float
    baseline_ma: float
    slope_ma: float
    reads: list

    @property
    def error_pct(self):
        return error_pct(self.idd_ma)


def trim(read, target=TARGET_MA, report=None):
    """Trim with read(code, enable), which returns the rail current in mA.

    The rail also feeds the baseband, so the current with EN low is read first
    and taken from every later read.
    """
    reads = []
    report = report or (lambda text: print(text, flush=True))

    def take(purpose, code, enable):
        value = read(code, enable)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TrimError(f"the {purpose} read at code {code} gave {value!r}, not a current")
        entry = Read(purpose, code, enable, float(value))
        reads.append(entry)
        return entry

    baseline = take("enable low", UNTRIMMED_CODE, False).rail_ma
    report(f"EN low: rail {baseline:.4f} mA")

    def macro(purpose, code):
        entry = take(purpose, code, True)
        entry.macro_ma = entry.rail_ma - baseline
        report(f"{purpose} read at code {code}: macro {entry.macro_ma:.4f} mA")
        return entry.macro_ma

    # Compute the code from two reads
    low = macro("slope", LOW_CODE)
    high = macro("slope", HIGH_CODE)
    if not (low > 0 and high > 0):
        raise TrimError(f"the macro draws no current with EN high ({low:.4f} mA at code "
                        f"{LOW_CODE}, {high:.4f} mA at code {HIGH_CODE})")
    code, slope = slope_code((LOW_CODE, low), (HIGH_CODE, high), target)

    # Verify, and try one neighbour on a miss
    current = macro("verify", code)
    if misses(current, slope, target):
        neighbour = step_toward(code, current, target)
        if neighbour != code:
            other = macro("step", neighbour)
            if abs(other - target) < abs(current - target):
                code, current = neighbour, other

    # Read the untrimmed current
    untrimmed = macro("untrimmed", UNTRIMMED_CODE)
    return Result(code=code, idd_ma=current, untrimmed_ma=untrimmed, baseline_ma=baseline,
                  slope_ma=slope, reads=reads)


# Reads in ngspice

class Draw:
    """The mismatch draw of the first read, which every later read must repeat."""

    def __init__(self):
        self.values = None
        self.first = None

    def check(self, values, source):
        if self.values is None:
            self.values, self.first = dict(values), source
            return
        changed = sorted(set(values) ^ set(self.values))
        changed += [name for name in self.values
                    if name in values and values[name] != self.values[name]]
        if changed:
            raise TrimError(f"{source} drew other devices than {self.first} "
                            f"({len(changed)} differ, {changed[0]} first)")

    def digest(self):
        if self.values is None:
            raise TrimError("no read has been made")
        text = "\n".join(f"{name} {self.values[name]!r}" for name in sorted(self.values))
        return hashlib.sha256(text.encode()).hexdigest()


@dataclass
class Reading:
    rail_ma: float
    currents: dict
    run: str


class Tester:
    """Reads the rail current of the macro in its fixture, one ngspice run per read.

    Every run is the same netlist with the same seed, so each repeats the first
    run's mismatch draw. The drawn device parameters are printed and compared
    to show it. temperature and vdd, where given, override the header's.
    """

    def __init__(self, setup, temperature=None, vdd=None, timing=TRIM_TIMING, probes=(),
                 draw=None, name="read"):
        self.setup = setup
        self.temperature = setup.temperature if temperature is None else float(temperature)
        self.vdd = setup.vdd if vdd is None else float(vdd)
        self.overrides = ([] if temperature is None else [f".temp {self.temperature:g}"]) + \
                         ([] if vdd is None else [f".param vdd={self.vdd:g}"])
        self.timing = timing
        self.probes = tuple(probes)
        self.draw = Draw() if draw is None else draw
        self.name = name
        self.count = 0
        self.drawn = deck.drawn_parameters(Path(setup.netlist).read_text())

    def rail_ma(self, code, enable):
        return self.read(code, enable).rail_ma

    def deck_text(self, run, code, enable, step):
        timing = self.timing
        enable_at = timing.enable_at if enable else 2 * timing.stop
        vectors = ["i(vsup)", "v(vs)", "v(vr)", "v(en)",
                   *(f"v({pin})" for pin in TRIM_PINS), *self.probes]
        return "\n".join([
            f"radka28 supply current read {run}, code {code}, EN {'high' if enable else 'low'}",
            deck.includes(self.setup, self.overrides),
            "",
            "* Start from rest with EN low, then raise it with the fixture's 1 ns edge",
            f".param code={code} en0=0 ten={enable_at:g}",
            "",
            "* Terminated RF ports",
            "Rsource rfin 0 50",
            "Rload rfout vss 50",
            "",
            "* Digital baseband on the same rail, 1 mA at the supply",
            f"Rbaseband vs vr {{vdd/{BASEBAND_MA * 1e-3:g}}}",
            "",
            ".control",
            "save " + " ".join(vectors),
            f"tran {step:g} {timing.stop:g}",
            deck.print_block("draw", self.drawn),
            "set filetype=ascii",
            f"write {run}.raw " + " ".join(vectors),
            ".endc",
            "",
            ".end",
            ""])

    def read(self, code, enable):
        """Run one read and return the rail current and probes over the window."""
        if code != clamp(code):
            raise TrimError(f"code {code} is outside 0 to {LAST_CODE}")
        self.count += 1
        run = f"{self.name}{self.count:02d}"
        folder = Path(self.setup.folder)
        log = deck.run_stepped(folder, run, lambda step: self.deck_text(run, code, enable, step),
                               self.timing.steps)
        deck.analysis_temperature(log, self.temperature)
        self.draw.check(deck.printed(log, "draw", self.drawn), run)

        plot = ngspice.read_raw(folder / f"{run}.raw")
        time = plot["time"].real
        start, stop = self.timing.window
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise TrimError(f"{run}: the window holds fewer than two time points")
        reference = plot["v(vr)"].real

        # Check the supply, EN and code that the pins carry
        rail = plot["v(vs)"].real - reference
        if np.max(np.abs(rail[inside] - self.vdd)) > 1e-6 * self.vdd:
            raise TrimError(f"{run}: supply reads {np.mean(rail[inside]):.6g} V, "
                            f"not {self.vdd:g} V")
        level = np.mean((plot["v(en)"].real - reference)[inside]) / self.vdd
        if abs(level - (1 if enable else 0)) > 0.02:
            raise TrimError(f"{run}: EN sits at {level:.3f} of the supply")
        bits = [np.mean((plot[f"v({pin})"].real - reference)[inside]) / self.vdd
                for pin in TRIM_PINS]
        if any(0.02 < bit < 0.98 for bit in bits):
            raise TrimError(f"{run}: a trim pin sits between the rails")
        pins = sum(1 << (len(bits) - 1 - index) for index, bit in enumerate(bits) if bit > 0.5)
        if pins != code:
            raise TrimError(f"{run}: the trim pins carry code {pins}, not {code}")

        rail_ma = 1e3 * self.settled(run, time, -plot["i(vsup)"].real)
        currents = {}
        for probe in self.probes:
            # ngspice writes a saved device current as i(@device[ic])
            name = probe if probe in plot else f"i({probe})"
            currents[probe] = self.settled(run, time, plot[name].real)
        return Reading(rail_ma=rail_ma, currents=currents, run=run)

    def settled(self, run, time, values):
        """Mean over the window, once its two halves agree."""
        start, stop = self.timing.window
        middle = (start + stop) / 2
        mean = supply.mean_current(time, values, start, stop)
        first = supply.mean_current(time, values, start, middle)
        second = supply.mean_current(time, values, middle, stop)
        if abs(second - first) > SETTLED * abs(mean):
            raise TrimError(f"{run}: still moving in the window ({first:.6g} then {second:.6g})")
        return mean


def record(setup, tester, result):
    """The trim record as a dictionary for JSON."""
    return {
        "corner": setup.corner,
        "seed": int(setup.seed) if setup.seed else None,
        "vdd": tester.vdd,
        "temperature": tester.temperature,
        "target_ma": TARGET_MA,
        "enable_low_ma": result.baseline_ma,
        "reads": [asdict(entry) for entry in result.reads],
        "slope_ma_per_code": result.slope_ma,
        "code": result.code,
        "idd_ma": result.idd_ma,
        "idd_error_pct": result.error_pct,
        "idd_untrimmed_ma": result.untrimmed_ma,
        "draw_sha256": tester.draw.digest(),
    }


def write_record(path, setup, tester, result):
    path = Path(path)
    path.write_text(json.dumps(record(setup, tester, result), indent=2) + "\n")
    return path


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Trim the radka28 supply current to 9 mA and write the trim record. "
                    "The corner's files and folder come from the SIGNOFF_* environment.")
    parser.parse_args(argv)
    setup = deck.Setup.from_environment()

    try:
        tester = Tester(setup)
        result = trim(tester.rail_ma)
        path = write_record(Path(setup.folder) / RECORD, setup, tester, result)
    except (TrimError, deck.SimulationError, deck.NetlistError, ngspice.OutputError,
            supply.WaveformError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim record written to {path}", flush=True)

    print(f"code = {result.code}")
    figure("idd_ma", result.idd_ma)
    figure("idd_error_pct", result.error_pct)
    figure("idd_untrimmed_ma", result.untrimmed_ma)
    figure("pdd_mw", result.idd_ma * tester.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Supply current trim"""

import argparse
import functools
import hashlib
import json
import math
import sys
import textwrap
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from radka28 import netlist, ngspice, spice, supply

TARGET_MA = 9.0
TRIM_VDD = 1.2
TRIM_TEMPERATURE = 27.0
LAST_CODE = 31
LOW_CODE = 8
HIGH_CODE = 24
UNTRIMMED_CODE = 16
BASEBAND_MA = 1.0
RECORD = "trim_record.json"
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
READ_SECONDS = 600.0

# The DAC steps 1 % of the code-16 current per code. The band refuses a DAC at half or
# twice that, and it holds every process corner and mismatch draw, which step 0.95 to
# 1.00 % per code at 27 C and 1.2 V.
DESIGN_SLOPE_PCT = 1.0
SLOPE_BAND_PCT = (0.75, 1.25)

# A part whose kept read lies further than this from the target is refused, never shipped.
TOLERANCE_PCT = 4.0

TRIMMED, REFUSED, FAILED = "trimmed", "refused", "failed"
EXIT_STATUS = {TRIMMED: 0, REFUSED: 1, FAILED: 2}

# A read counts only if the two halves of its window agree this closely.
SETTLED = 5e-4


class TrimError(RuntimeError):
    """A read that failed or gave no current, or reads that no code can trim."""


class Refusal(TrimError):
    """Reads of a part that no code may ship, such as a slope outside its band or a
    verified current outside the tolerance."""


@dataclass(frozen=True)
class Timing:
    enable_at: float
    stop: float
    window: tuple
    steps: tuple = (5e-9, 2e-9)


# EN rises 100 ns into each read
ENABLE_AT = 100e-9

# The read window is timed from EN's edge and must open after the slowest corner's
# start-up has settled. Node N charges through RN with a time constant of 0.35 us, and the
# core settles to 0.02% at 27 C within 3.0 us of the edge on the tt, ss and ff process
# corners and within 4.1 us with fast transistors and slow passives. A read taken while
# the current still moves fails.
READ_WINDOW_US = (5.0, 5.2)


def read_timing(window_us=READ_WINDOW_US):
    """Timing of a read whose window lies window_us after EN rises; the run ends with it."""
    start, stop = (float(value) for value in window_us)
    if not 0 <= start < stop:
        raise ValueError(f"read window {start:g} to {stop:g} us after EN is not a window")

    # Round to the picosecond so that the window ends exactly on the run's last time point
    def since_start(microseconds):
        return round(ENABLE_AT + microseconds * 1e-6, 12)

    return Timing(enable_at=ENABLE_AT, stop=since_start(stop),
                  window=(since_start(start), since_start(stop)))


TRIM_TIMING = read_timing()


# Trim arithmetic

def clamp(code):
    return min(max(int(code), 0), LAST_CODE)


def line_slope(first, second):
    """Slope in mA per code of the line through two (code, mA) reads, refused unless rising."""
    (first_code, first_ma), (second_code, second_ma) = first, second
    if first_code == second_code:
        raise TrimError("the two reads are at the same code")
    slope = (second_ma - first_ma) / (second_code - first_code)
    if not slope > 0:
        raise Refusal(f"current does not rise with the code ({first_ma:.4f} mA at code "
                      f"{first_code}, {second_ma:.4f} mA at code {second_code})")
    return slope


def slope_pct(first, second):
    """Slope of the line through two rising reads in percent of its code-16 current per code."""
    slope = line_slope(first, second)
    first_code, first_ma = first
    middle = first_ma + slope * (UNTRIMMED_CODE - first_code)
    if not middle > 0:
        raise Refusal(f"the line through the slope reads gives {middle:.4f} mA at code "
                      f"{UNTRIMMED_CODE}")
    return 100 * slope / middle


def check_slope(first, second, band=SLOPE_BAND_PCT):
    """Refuse two reads whose slope lies outside the DAC's band; return it in % per code."""
    slope = line_slope(first, second)
    pct = slope_pct(first, second)
    low, high = band
    if not low <= pct <= high:
        raise Refusal(f"the slope of {slope:.4f} mA per code is {pct:.3f} % of the code-"
                      f"{UNTRIMMED_CODE} current per code, outside the DAC's design band of "
                      f"{low:g} to {high:g} %")
    return pct


def exact_code(first, second, target=TARGET_MA):
    """Unrounded code at which the line through two (code, mA) reads meets the target.

    Returns it with the slope in mA per code.
    """
    slope = line_slope(first, second)
    first_code, first_ma = first
    return first_code + (target - first_ma) / slope, slope


def slope_code(first, second, target=TARGET_MA):
    """Code whose current the line through two (code, mA) reads puts nearest the target.

    Returns the code and the slope in mA per code. A code outside the trim
    range is refused, never clamped.
    """
    exact, slope = exact_code(first, second, target)
    code = math.floor(exact + 0.5)
    if code != clamp(code):
        raise Refusal(f"the slope reads put {target:g} mA at code {exact:.2f}, which rounds to "
                      f"code {code}, outside 0 to {LAST_CODE}")
    return code, slope


def misses(current, slope, target=TARGET_MA):
    """True when a neighbouring code would land closer, that is more than half a step off."""
    return abs(current - target) > slope / 2


def step_toward(code, current, target=TARGET_MA):
    """The neighbouring code on the target's side, or the same code at the end of the range."""
    return clamp(code - 1 if current > target else code + 1)


def error_pct(current, target=TARGET_MA):
    """Size of the error from the target in percent, whatever its sign."""
    return abs(current - target) / target * 100


def outside(current, target=TARGET_MA, tolerance=TOLERANCE_PCT):
    """True when a current lies further than tolerance percent from the target."""
    return not error_pct(current, target) <= tolerance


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
    slope_pct: float = None

    @property
    def error_pct(self):
        return error_pct(self.idd_ma)


def trim(read, target=TARGET_MA, report=None, reads=None, tolerance=TOLERANCE_PCT):
    """Trim with read(code, enable), which returns the rail current in mA.

    The rail also feeds the baseband, so the current with EN low is read first
    and taken from every later read. Each read is appended to reads, where
    given, so that a trim that stops still leaves the reads it made. A part
    whose kept read lies more than tolerance percent from the target is
    refused.
    """
    reads = [] if reads is None else reads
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
        raise Refusal(f"the macro draws no current with EN high ({low:.4f} mA at code "
                      f"{LOW_CODE}, {high:.4f} mA at code {HIGH_CODE})")
    pct = check_slope((LOW_CODE, low), (HIGH_CODE, high))
    code, slope = slope_code((LOW_CODE, low), (HIGH_CODE, high), target)
    report(f"slope {slope:.4f} mA per code, {pct:.3f} % of the code-{UNTRIMMED_CODE} current, "
           f"code {code}")

    # Verify, and try one neighbour on a miss
    current = macro("verify", code)
    tried = f"verify read {current:.4f} mA at code {code}"
    if misses(current, slope, target):
        neighbour = step_toward(code, current, target)
        if neighbour == code:
            tried += ", no neighbour past the end of the range"
        else:
            other = macro("step", neighbour)
            tried += f", step read {other:.4f} mA at code {neighbour}"
            if abs(other - target) < abs(current - target):
                code, current = neighbour, other

    # Refuse a part that no read brought within the tolerance
    if outside(current, target, tolerance):
        raise Refusal(f"the nearest read, {current:.4f} mA at code {code}, is "
                      f"{error_pct(current, target):.3f} % from {target:g} mA, outside "
                      f"{tolerance:g} % ({tried})")

    # Read the untrimmed current
    untrimmed = macro("untrimmed", UNTRIMMED_CODE)
    return Result(code=code, idd_ma=current, untrimmed_ma=untrimmed, baseline_ma=baseline,
                  slope_ma=slope, reads=reads, slope_pct=pct)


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
    to show it. temperature and vdd, where given, override the header's. Every
    run of the simulator is stopped after timeout seconds.
    """

    def __init__(self, setup, temperature=None, vdd=None, timing=TRIM_TIMING, probes=(),
                 draw=None, name="read", simulator=spice.SIMULATOR, timeout=READ_SECONDS):
        self.setup = setup
        self.temperature = setup.temperature if temperature is None else float(temperature)
        self.vdd = setup.vdd if vdd is None else float(vdd)
        self.overrides = ([] if temperature is None else [f".temp {self.temperature:g}"]) + \
                         ([] if vdd is None else [f".param vdd={self.vdd:g}"])
        self.timing = timing
        self.probes = tuple(probes)
        self.draw = Draw() if draw is None else draw
        self.name = name
        self.simulator = simulator
        self.timeout = float(timeout)
        self.count = 0

    @functools.cached_property
    def drawn(self):
        return netlist.drawn_parameters(Path(self.setup.netlist).read_text())

    def rail_ma(self, code, enable):
        return self.read(code, enable).rail_ma

    def deck_text(self, run, code, enable, step):
        timing = self.timing
        enable_at = timing.enable_at if enable else 2 * timing.stop
        vectors = ["i(vsup)", "v(vs)", "v(vr)", "v(en)",
                   *(f"v({pin})" for pin in TRIM_PINS), *self.probes]
        return "\n".join([
            f"radka28 supply current read {run}, code {code}, EN {'high' if enable else 'low'}",
            spice.includes(self.setup, self.overrides),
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
            spice.print_block("draw", self.drawn),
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
        log = spice.run_stepped(folder, run, lambda step: self.deck_text(run, code, enable, step),
                                self.timing.steps, self.timeout / 60, self.simulator)
        spice.analysis_temperature(log, self.temperature)
        self.draw.check(spice.printed(log, "draw", self.drawn), run)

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


# Trim record

def simulator_path(simulator):
    try:
        return spice.executable(simulator)
    except spice.SimulationError:
        return str(simulator)


def seed_number(seed):
    return None if seed in (None, "") else int(seed)


def read_slope(reads, target=TARGET_MA):
    """Slope of the two slope reads in mA and in percent per code, and the unrounded
    code where their line meets the target; None where not read or not rising."""
    points = [(entry.code, entry.macro_ma) for entry in reads
              if entry.purpose == "slope" and entry.macro_ma is not None]
    if len(points) != 2:
        return None, None, None
    (first_code, first_ma), (second_code, second_ma) = points
    slope = (second_ma - first_ma) / (second_code - first_code)
    if not slope > 0:
        return slope, None, None
    exact = first_code + (target - first_ma) / slope
    try:
        return slope, slope_pct(*points), exact
    except TrimError:
        return slope, None, exact


def nearest_read(reads, target=TARGET_MA):
    """The verify or step read nearest the target (the first on a tie), or None."""
    candidates = [entry for entry in reads
                  if entry.purpose in ("verify", "step") and entry.macro_ma is not None]
    if not candidates:
        return None
    return min(candidates, key=lambda entry: abs(entry.macro_ma - target))


def window_after_enable(timing):
    return [round((edge - timing.enable_at) * 1e6, 9) for edge in timing.window]


def record(setup, tester, result=None, reads=None, status=TRIMMED, reason=None):
    """The trim record as a dictionary for JSON.

    Without a result, the record holds the reads made before the trim stopped,
    and no code.
    """
    reads = result.reads if result is not None else list(reads or [])
    slope, pct, exact = read_slope(reads)
    nearest = nearest_read(reads)
    trimmed = result is not None and status == TRIMMED
    return {
        "status": status,
        "reason": reason,
        "corner": setup.corner,
        "seed": seed_number(setup.seed),
        "vdd": tester.vdd,
        "temperature": tester.temperature,
        "simulator": simulator_path(tester.simulator),
        "header": str(Path(setup.header).resolve()),
        "netlist": str(Path(setup.netlist).resolve()),
        "read_timeout_s": tester.timeout,
        "read_window_us": window_after_enable(tester.timing),
        "target_ma": TARGET_MA,
        "tolerance_pct": TOLERANCE_PCT,
        "slope_band_pct_per_code": list(SLOPE_BAND_PCT),
        "enable_low_ma": reads[0].rail_ma if reads and not reads[0].enable else None,
        "reads": [asdict(entry) for entry in reads],
        "slope_ma_per_code": slope,
        "slope_pct_per_code": pct,
        "slope_code": exact,
        "verified_code": nearest.code if nearest else None,
        "verified_ma": nearest.macro_ma if nearest else None,
        "verified_error_pct": error_pct(nearest.macro_ma) if nearest else None,
        "code": result.code if trimmed else None,
        "idd_ma": result.idd_ma if trimmed else None,
        "idd_error_pct": result.error_pct if trimmed else None,
        "idd_untrimmed_ma": result.untrimmed_ma if trimmed else None,
        "draw_sha256": tester.draw.digest() if tester.draw.values is not None else None,
    }


def write_record(path, setup, tester, result=None, reads=None, status=TRIMMED, reason=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(record(setup, tester, result, reads, status, reason), indent=2)
    path.write_text(text + "\n")
    return path


# Command line

def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = finite(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above zero")
    return value


def not_negative(text):
    value = finite(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is below zero")
    return value


def epilog():
    low, high = SLOPE_BAND_PCT
    start, stop = READ_WINDOW_US
    return textwrap.dedent(f"""\
        Each read is one run of the simulator in FOLDER (readNN.sp, .log and .raw),
        with the macro in its fixture, a {BASEBAND_MA:g} mA baseband load on the same rail
        and the rail current averaged over the read window, {start:g} to {stop:g} us after EN
        rises unless --read-window moves it. The reads are made in this order:

          EN low at code {UNTRIMMED_CODE}, the baseband alone, taken from every later read
          codes {LOW_CODE} and {HIGH_CODE}, whose slope must lie within {low:g} to {high:g} % of the
            code-{UNTRIMMED_CODE} current per code (design {DESIGN_SLOPE_PCT:g} %)
          the code that the slope puts nearest {TARGET_MA:g} mA, which must lie within 0 to \
{LAST_CODE}
          the neighbouring code, only when that read is more than half a step off
          code {UNTRIMMED_CODE}, the untrimmed current, only when the part is trimmed

        The nearer of the verify and step reads is kept. When it lies more than
        {TOLERANCE_PCT:g} % from {TARGET_MA:g} mA the part is refused, whatever the
        cause (a stuck or dead DAC bit, a wrong slope), and no code is written.

        The read window must open after the supply current has settled at the
        slowest corner's start-up. A read whose two halves of the window differ
        by more than {SETTLED * 100:g} % fails, and so does the trim.

        The trim record, a JSON file, holds these fields:

          status, reason        trimmed, refused or failed, and why when not trimmed
          corner, seed          as given, for the record only
          vdd, temperature      the conditions of every read (V, C)
          simulator, header, netlist, read_timeout_s
                                what was run
          read_window_us        the read window, after EN rises (us)
          target_ma, tolerance_pct
                                the target current (mA) and the largest error shipped (%)
          slope_band_pct_per_code
                                the slopes accepted, in % of the code-{UNTRIMMED_CODE} current
                                per code
          enable_low_ma         the rail current with EN low (mA)
          reads                 purpose, code, enable, rail_ma and macro_ma of each read
          slope_ma_per_code, slope_pct_per_code
                                the slope of the two slope reads
          slope_code            the unrounded code where their line meets the target
          verified_code, verified_ma, verified_error_pct
                                the nearer of the verify and step reads, trimmed or
                                refused, null when no verify read was made
          code, idd_ma, idd_error_pct, idd_untrimmed_ma
                                the result, null unless trimmed
          draw_sha256           digest of the mismatch draw that every read repeated

        Exit status: {EXIT_STATUS[TRIMMED]} trimmed, {EXIT_STATUS[REFUSED]} refused, \
{EXIT_STATUS[FAILED]} failed (a read failed or timed out,
        or the arguments are wrong). Figures are printed only for a trimmed part.""")


def parse(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m radka28.trim", formatter_class=argparse.RawDescriptionHelpFormatter,
        description=textwrap.dedent(f"""\
            Trim the radka28 supply current to {TARGET_MA:g} mA as a production tester does.
            The rail is read at two codes, the code is computed from the slope and
            verified, and the trim record is written."""),
        epilog=epilog())
    parser.add_argument("--netlist", type=Path, metavar="FILE",
                        help="the macro's cells, the extracted core and the DAC (required)")
    parser.add_argument("--header", type=Path, metavar="FILE",
                        help="the models and process corner, included ahead of the netlist "
                             "(required)")
    parser.add_argument("--folder", type=Path, metavar="FOLDER",
                        help="where the reads run (required)")
    parser.add_argument("--record", type=Path, metavar="RECORD",
                        help=f"the trim record to write (default FOLDER/{RECORD})")
    parser.add_argument("--simulator", default=spice.SIMULATOR, metavar="PROGRAM",
                        help="the ngspice executable (default %(default)s)")
    parser.add_argument("--vdd", type=positive, default=TRIM_VDD, metavar="VOLTS",
                        help="supply for every read (default %(default)g V)")
    parser.add_argument("--temp", type=finite, default=TRIM_TEMPERATURE, metavar="CELSIUS",
                        help="temperature of every read (default %(default)g C)")
    parser.add_argument("--corner", default=None, metavar="NAME",
                        help="process corner, written into the record")
    parser.add_argument("--seed", type=seed_number, default=None, metavar="NUMBER",
                        help="mismatch seed, written into the record; the header's "
                             ".option seed sets the draw")
    parser.add_argument("--read-timeout", type=positive, default=READ_SECONDS,
                        metavar="SECONDS",
                        help="stop each run of the simulator after this long "
                             "(default %(default)g s)")
    parser.add_argument("--read-window", type=not_negative, nargs=2, default=READ_WINDOW_US,
                        metavar=("START", "STOP"),
                        help="average each read from START to STOP us after EN rises "
                             f"(default {READ_WINDOW_US[0]:g} {READ_WINDOW_US[1]:g}); it must "
                             "follow the slowest corner's start-up")
    arguments = parser.parse_args(argv)
    start, stop = arguments.read_window
    if not start < stop:
        parser.error(f"--read-window {start:g} {stop:g} does not open before it closes")
    arguments.read_window = (start, stop)

    # Name the signoff variables as well, since the command once read them itself
    missing = [f"--{name}" for name in ("netlist", "header", "folder")
               if getattr(arguments, name) is None]
    if missing:
        parser.error(f"the following arguments are required: {', '.join(missing)} (the "
                     f"trim bench gives them $SIGNOFF_NETLIST, $SIGNOFF_HEADER and "
                     f"$SIGNOFF_DIR)")
    return arguments


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def main(argv=None):
    arguments = parse(argv)

    # Make the paths absolute, since ngspice runs in the folder and reads the includes from there
    setup = spice.Setup(header=arguments.header.resolve(), netlist=arguments.netlist.resolve(),
                        folder=arguments.folder.resolve(), corner=arguments.corner,
                        vdd=arguments.vdd, temperature=arguments.temp, seed=arguments.seed)
    tester = Tester(setup, temperature=arguments.temp, vdd=arguments.vdd,
                    timing=read_timing(arguments.read_window), simulator=arguments.simulator,
                    timeout=arguments.read_timeout)
    path = arguments.record or arguments.folder / RECORD

    # Trim, keeping the reads of a trim that stops
    reads, result, status, reason = [], None, TRIMMED, None
    try:
        for given in (setup.header, setup.netlist):
            if not given.is_file():
                raise spice.SimulationError(f"{given} is missing")
        spice.executable(arguments.simulator)
        result = trim(tester.rail_ma, reads=reads)
    except Refusal as error:
        status, reason = REFUSED, str(error)
    except (TrimError, spice.SimulationError, netlist.NetlistError, ngspice.OutputError,
            supply.WaveformError, OSError) as error:
        status, reason = FAILED, str(error)

    try:
        write_record(path, setup, tester, result, reads, status, reason)
    except OSError as error:
        print(f"trim record not written to {path}: {error}", file=sys.stderr)
        return EXIT_STATUS[FAILED]
    print(f"trim record written to {path}", flush=True)
    if status != TRIMMED:
        print(f"trim {status}: {reason}", file=sys.stderr)
        return EXIT_STATUS[status]

    print(f"code = {result.code}")
    figure("idd_ma", result.idd_ma)
    figure("idd_error_pct", result.error_pct)
    figure("idd_untrimmed_ma", result.untrimmed_ma)
    figure("pdd_mw", result.idd_ma * tester.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""ngspice decks and runs"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from radka28.ngspice import OutputError, read_values

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
SIMULATOR = "ngspice"
RUN_MINUTES = 10

# ngspice goes on after these, so its exit code alone does not show them.
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|no such vector|is not available|"
                     r"undefined parameter|unable to open|cannot open|can't find|failed!|"
                     r"is not a valid|too (few|many) parameters", re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
TEMPERATURE_OPTION = re.compile(r"options?\b.*\btemp\s*=\s*(\S+)", re.IGNORECASE)
ANALYSES = ("op", "ac", "dc", "tran", "noise", "sp", "tf", "pz")
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose results cannot be trusted."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


@dataclass(frozen=True)
class Setup:
    """The files a deck includes, the folder it runs in and the conditions of the run."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temperature: float
    seed: str


def includes(setup, overrides=(), top=None):
    """The include lines of a deck; overrides follow the header so that they win."""
    for path in (setup.header, setup.netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    top = top or SPICE / "radka28.spice"
    return "\n".join([f'.include "{setup.header}"', *overrides,
                      f'.include "{setup.netlist}"',
                      f'.include "{SPICE / "inductor.spice"}"',
                      f'.include "{SPICE / "radka28_inductors.spice"}"',
                      f'.include "{SPICE / "radka28_core.spice"}"',
                      f'.include "{top}"',
                      f'.include "{SPICE / "fixture.spice"}"'])


def write_spiceinit(folder):
    """Give ngspice the kit's OSDI models where signoff has not already."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no OSDI models under {pdk}/ihp-sg13g2")
    lines = ["set num_threads=1", *(f"osdi {path}" for path in models)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def executable(simulator):
    """Absolute path of the simulator, which runs in the deck's folder."""
    found = shutil.which(str(simulator))
    if found is None:
        raise SimulationError(f"simulator {simulator} is not on PATH or not executable")
    return os.path.abspath(found)


def run(folder, name, text, minutes=RUN_MINUTES, simulator=SIMULATOR):
    """Run one deck in folder and return its log; any failure in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    command = executable(simulator)

    # Buffer by line so that stderr cannot land inside a printed number
    try:
        done = subprocess.run(["stdbuf", "-oL", command, "-b", deck.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("stdbuf is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran longer than {60 * minutes:g} s and was "
                              f"stopped") from None
    log.write_text(done.stdout)

    failures = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}; see {log}", done.stdout)
    return done.stdout


def run_stepped(folder, name, text, steps, minutes=RUN_MINUTES, simulator=SIMULATOR,
                runner=None):
    """Run the deck text(step) at the first maximum time step in steps that completes.

    The self-heating HBTs can stop a cold transient with a time step too small at
    one maximum step and not at another, so only that failure moves on to the next.
    runner(folder, name, text, minutes), where given, runs each deck in place of run.
    """
    def attempt(step):
        if runner is not None:
            return runner(folder, name, text(step), minutes)
        return run(folder, name, text(step), minutes, simulator)

    for step in steps[:-1]:
        try:
            return attempt(step)
        except SimulationError as error:
            if not TOO_SMALL.search(error.log):
                raise
            print(f"{name}: time step too small with steps of at most {step:g} s, "
                  f"running again", flush=True)
    return attempt(steps[-1])


def analysis_temperature(log, expected):
    """Check that every analysis of a log ran at the expected temperature (C)."""
    found = {float(value) for value in TEMPERATURE.findall(log)}
    if not found:
        raise SimulationError("the log names no analysis temperature")
    wrong = [value for value in found if abs(value - expected) > 1e-6]
    if wrong:
        raise SimulationError(f"analysis ran at {wrong[0]:g} C, not {expected:g} C")


def deck_temperatures(text, initial):
    """The temperature (C) of each analysis that a deck's control section runs, in order.

    Every analysis runs at initial, the header's temperature, until an option sets another.
    """
    temperatures, current, control = [], float(initial), False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == ".control":
            control = True
        elif command == ".endc":
            control = False
        elif control and command in ("option", "options"):
            match = TEMPERATURE_OPTION.match(line.strip())
            if match:
                try:
                    current = float(match.group(1))
                except ValueError:
                    raise SimulationError(f"the deck sets temp to {match.group(1)!r}, "
                                          f"not a number") from None
        elif control and command in ANALYSES:
            temperatures.append(current)
    return temperatures


def analysis_temperatures(log, expected):
    """Check each analysis of a log, in order, against the temperature (C) set for it."""
    found = [float(value) for value in TEMPERATURE.findall(log)]
    if not expected:
        raise SimulationError("the deck runs no analysis whose temperature could be checked")
    if len(found) != len(expected):
        raise SimulationError(f"the log names {len(found)} analysis temperatures for "
                              f"{len(expected)} analyses in the deck")
    for number, (value, wanted) in enumerate(zip(found, expected), 1):
        if abs(value - wanted) > 1e-6:
            raise SimulationError(f"analysis {number} of {len(expected)} ran at {value:g} C, "
                                  f"not {wanted:g} C")


def printed(log, block, required):
    """Values printed between `echo begin BLOCK` and `echo end BLOCK`, each exactly once."""
    lines = log.splitlines()
    try:
        start = lines.index(f"begin {block}")
        stop = lines.index(f"end {block}", start)
    except ValueError:
        raise SimulationError(f"the log has no complete block {block!r}") from None
    try:
        values = read_values("\n".join(lines[start + 1:stop]), required, f"block {block}")
    except OutputError as error:
        raise SimulationError(str(error)) from None
    repeated = [name for name in required if len(values[name]) != 1]
    if repeated:
        raise SimulationError(f"block {block} prints {repeated[0]} more than once")
    return {name: values[name][0] for name in required}


def print_block(block, names):
    """Control lines that print names between the markers that printed() looks for."""
    return "\n".join([f"echo begin {block}", *(f"print {name}" for name in names),
                      f"echo end {block}"])

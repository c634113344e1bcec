"""Decks and ngspice runs for the command benches"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from radka28.ngspice import OutputError, read_values

ROOT = Path(__file__).resolve().parents[2]
SPICE = ROOT / "spice"
TOP_CELL = "radka28"
DUT = "xdut"
RUN_MINUTES = 10

# ngspice goes on after these, so its exit code alone does not show them.
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|no such vector|is not available|"
                     r"undefined parameter|unable to open|cannot open|can't find|failed!|"
                     r"is not a valid|too (few|many) parameters", re.IGNORECASE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)

# Mismatch draws of the kit's devices: instance prefix, inner device and one drawn parameter
DRAWN = {
    "npn13g2": ("q", "qnpn13g2", "area"),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", "delvto"),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", "delvto"),
    "rppd": ("n", "nr1", "nsmm_rsh"),
}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose results cannot be trusted."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


class NetlistError(ValueError):
    """A netlist that lacks what a bench needs to find or edit in it."""


@dataclass(frozen=True)
class Setup:
    """Where a bench runs and on what, as signoff passes it in the environment."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temperature: float
    seed: str

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise SystemExit(f"{', '.join(missing)} not set; run this through signoff")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
            temperature = float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise SystemExit("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        return cls(header=Path(environment["SIGNOFF_HEADER"]),
                   netlist=Path(environment["SIGNOFF_NETLIST"]),
                   folder=Path(environment["SIGNOFF_DIR"]),
                   corner=environment["SIGNOFF_CORNER"], vdd=vdd, temperature=temperature,
                   seed=environment.get("SIGNOFF_SEED", ""))


def includes(setup, overrides=(), top=None):
    """The include lines of a bench deck; overrides follow the header so that they win."""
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


def run(folder, name, text, minutes=RUN_MINUTES):
    """Run one deck in folder and return its log; any failure in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"

    # Buffer by line so that stderr cannot land inside a printed number
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("stdbuf or ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran longer than {minutes} minutes") from None
    log.write_text(done.stdout)

    failures = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}; see {log}", done.stdout)
    return done.stdout


def run_stepped(folder, name, text, steps, minutes=RUN_MINUTES):
    """Run the deck text(step) at the first maximum time step in steps that completes.

    The self-heating HBTs can stop a cold transient with a time step too small at
    one maximum step and not at another, so only that failure moves on to the next.
    """
    for step in steps[:-1]:
        try:
            return run(folder, name, text(step), minutes)
        except SimulationError as error:
            if not TOO_SMALL.search(error.log):
                raise
            print(f"{name}: time step too small with steps of at most {step:g} s, "
                  f"running again", flush=True)
    return run(folder, name, text(steps[-1]), minutes)


def analysis_temperature(log, expected):
    """Check that every analysis of a log ran at the expected temperature (C)."""
    found = {float(value) for value in TEMPERATURE.findall(log)}
    if not found:
        raise SimulationError("the log names no analysis temperature")
    wrong = [value for value in found if abs(value - expected) > 1e-6]
    if wrong:
        raise SimulationError(f"analysis ran at {wrong[0]:g} C, not {expected:g} C")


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


# Netlists

def cards(text):
    """Logical lines of SPICE text, continuations joined, comments and blank lines dropped."""
    result = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise NetlistError(f"continuation with nothing to continue: {stripped!r}")
            result[-1] += " " + stripped[1:].strip()
            continue
        result.append(stripped)
    return result


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: tuple

    @classmethod
    def parse(cls, card):
        tokens = card.split()
        positional = []
        for token in tokens:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 3:
            raise NetlistError(f"instance with too few fields: {card!r}")
        return cls(positional[0], tuple(positional[1:-1]), positional[-1],
                   tuple(tokens[len(positional):]))

    def card(self):
        return " ".join([self.name, *self.nodes, self.model, *self.parameters])


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    parameters: tuple
    body: tuple

    def text(self):
        head = " ".join([".subckt", self.name, *self.ports, *self.parameters])
        return "\n".join([head, *self.body, f".ends {self.name}"]) + "\n"

    def instances(self):
        return [Instance.parse(card) for card in self.body if card[0] in "xX"]


def subcircuits(text):
    """Every subcircuit of a netlist by lower-case name, in the order defined."""
    found = {}
    current = None
    for card in cards(text):
        keyword = card.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current[0]}")
            words = card.split()
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {card!r}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            parameters = tuple(word for word in words[2:] if "=" in word)
            current = (words[1], ports, parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            name, ports, parameters, body = current
            found[name.lower()] = Subcircuit(name, ports, parameters, tuple(body))
            current = None
        elif current is not None:
            current[3].append(card)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def top_level(text=None):
    """The macro's top-level subcircuit, from spice/radka28.spice unless text is given."""
    text = (SPICE / "radka28.spice").read_text() if text is None else text
    cells = subcircuits(text)
    if TOP_CELL not in cells:
        raise NetlistError(f"no subcircuit {TOP_CELL}")
    return cells[TOP_CELL]


def drawn_parameters(netlist_text, top_text=None):
    """Device parameters that carry the mismatch draw, as ngspice names them in the fixture."""
    names = []
    for path, device, _ in kit_devices(netlist_text, top_text):
        kind = DRAWN.get(device.model.lower())
        if kind:
            prefix, inner, parameter = kind
            names.append(f"@{prefix}.{'.'.join(path)}.{inner}[{parameter}]".lower())
    if not names:
        raise NetlistError("no device of the macro carries a mismatch draw")
    return names


def kit_devices(netlist_text, top_text=None):
    """Every kit device of the macro as (path, instance, nets named as at the top level).

    The walk maps each subcircuit's ports to its parent's nets, so a device is
    found by what it connects to, in a schematic hierarchy and in a flat
    extracted core alike, where devices are renumbered. The cells of
    netlist_text win over the project's levels of the same name. A net inside
    a level is named by its path, such as xdut.collector1.
    """
    cells = subcircuits(netlist_text)
    for name, cell in subcircuits(levels_text()).items():
        cells.setdefault(name, cell)
    found = []

    # Walk the hierarchy with each level's nets named as the top level's
    def walk(cell, path, nets):
        for device in cell.instances():
            nodes = tuple(nets.get(node, f"{'.'.join(path)}.{node}") for node in device.nodes)
            child = cells.get(device.model.lower())
            if child is None:
                found.append(((*path, device.name.lower()), device, nodes))
                continue
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{device.name} gives {child.name} {len(nodes)} nets "
                                   f"for {len(child.ports)} ports")
            walk(child, [*path, device.name.lower()], dict(zip(child.ports, nodes)))

    top = top_level(top_text)
    walk(top, [DUT], {port: port for port in top.ports})
    return found


def collector_probes(netlist_text, collector, top_text=None):
    """Collector-current probes of every npn13G2 whose collector is the net collector."""
    probes = [f"@q.{'.'.join(path)}.qnpn13g2[ic]"
              for path, device, nodes in kit_devices(netlist_text, top_text)
              if device.model.lower() == "npn13g2" and nodes[0] == collector]
    if not probes:
        raise NetlistError(f"no npn13G2 has its collector on {collector}")
    return probes


def levels_text():
    """The hand-written levels above the leaf cells."""
    return "\n".join((SPICE / name).read_text() for name in ("radka28_core.spice", "radka28.spice"))


def split_gate(cell, net="gate", device="xmo", forward="tian_fwd"):
    """Copy of a cell in which net reaches the gate of device only through a new port.

    The copy has two more ports, forward (the gate of device) and net (everything
    else on it), for a loop probe between them.
    """
    gates = [instance for instance in cell.instances()
             if MOS.fullmatch(instance.model) and len(instance.nodes) == 4
             and instance.nodes[1] == net]
    if [instance.name.lower() for instance in gates] != [device.lower()]:
        found = ", ".join(instance.name for instance in gates) or "none"
        raise NetlistError(f"{cell.name}: net {net} must be the gate of {device} alone, "
                           f"and it is the gate of {found}")
    nets = {node for instance in cell.instances() for node in instance.nodes}
    if net in cell.ports or forward in nets or forward in cell.ports:
        raise NetlistError(f"{cell.name}: {net} is a port, or {forward} is taken")

    # Move the one gate onto the new port
    body = []
    for card in cell.body:
        if card[0] in "xX" and Instance.parse(card).name.lower() == device.lower():
            old = Instance.parse(card)
            nodes = (old.nodes[0], forward, *old.nodes[2:])
            card = Instance(old.name, nodes, old.model, old.parameters).card()
        body.append(card)
    return Subcircuit(f"{cell.name}_tian", (*cell.ports, forward, net), cell.parameters,
                      tuple(body))


def replace_instances(top, replacements, extra=()):
    """Copy of the top level with instances swapped and extra cards added.

    replacements maps an instance name to its new model and the nodes that it gains.
    """
    body = []
    left = {name.lower(): value for name, value in replacements.items()}
    for card in top.body:
        if card[0] in "xX":
            instance = Instance.parse(card)
            if instance.name.lower() in left:
                model, nodes = left.pop(instance.name.lower())
                card = Instance(instance.name, (*instance.nodes, *nodes), model,
                                instance.parameters).card()
        body.append(card)
    if left:
        raise NetlistError(f"{top.name} has no instance {', '.join(sorted(left))}")
    return Subcircuit(top.name, top.ports, top.parameters, (*body, *extra))

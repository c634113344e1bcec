"""Drawn inductors against the lumped values of the macro"""

import math
import re
import sys
from pathlib import Path

from radka28.benches import deck
from radka28.netlist import Instance, NetlistError, subcircuits
from radka28.ngspice import OutputError
from radka28.spice import SPICE, SimulationError, analysis_temperature, print_block, printed, run

MODEL = Path("build/inductors/radka28_inductors_em.spice")
LUMPED = SPICE / "radka28_inductors.spice"
FREQUENCY_HZ = 28e9
GROUND = "VSS"

# Inductors by their lumped parameter, with the ports they join
INDUCTORS = {"lb": ("lbin1", "base1"), "le": ("emitter1", "VSS"), "lc1": ("supply1", "collector1"),
             "lb2": ("feed2", "base2"), "lc2": ("supply2", "collector2"), "lo": ("output2", "RFOUT")}
CELL = "radka28_inductors"
DEVICE = "inductor2"
PORTS = ("VSS", "lbin1", "base1", "emitter1", "supply1", "collector1", "feed2", "base2",
         "supply2", "collector2", "output2", "RFOUT")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([0-9.eE+-]+)([fpnu]?)$")


def lumped_values(text, source=LUMPED):
    """The lumped inductances (H) of the .param line of the lumped inductor file."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name.lower() in INDUCTORS:
                match = VALUE.match(value)
                if not match:
                    raise ValueError(f"{source}: {name} = {value} is not a plain inductance")
                found[name.lower()] = float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    missing = [name for name in INDUCTORS if name not in found]
    if missing:
        raise ValueError(f"{source}: no value for {', '.join(missing)}")
    return found


def extracted_inductors(text, source="the extracted netlist"):
    """The cell's inductor2 devices by the lumped name of the inductor whose pins they join."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise NetlistError(f"{source} has no subcircuit {CELL}")
    cell = cells[CELL]
    names = {frozenset(pin.lower() for pin in pins): name for name, pins in INDUCTORS.items()}
    found = {}
    for card in cell.body:
        if not card.lower().startswith("x"):
            continue
        device = Instance.parse(card)
        if device.model.lower() != DEVICE:
            continue
        pins = device.nodes[:2]
        name = names.get(frozenset(pin.lower() for pin in pins))
        if name is None:
            raise NetlistError(f"{source}: {device.name} joins {pins[0]} and {pins[1]}, "
                               f"which no inductor of the macro does")
        if name in found:
            raise NetlistError(f"{source}: {found[name]} and {device.name} both join "
                               f"{' and '.join(INDUCTORS[name])}")
        found[name] = device.name
    missing = [name for name in INDUCTORS if name not in found]
    if missing:
        raise NetlistError(f"{source}: no {DEVICE} for {', '.join(missing)}")
    return found


def figures_deck(header, model, inductor):
    """A deck that prints the series impedance of one inductor at 28 GHz.

    The near pin is driven, the far pin held at 0 V and every other pin left open, so the
    far pin's current gives Y21 and the pi equivalent's series branch is -1/Y21. An inductor
    whose far pin is VSS is read by its input impedance, since VSS carries the substrate's
    return as well.
    """
    near, far = INDUCTORS[inductor]
    lines = [f"radka28 drawn inductor {inductor} at 28 GHz", f'.include "{header}"',
             f'.include "{model}"', f"Xind {' '.join(port.lower() if port != GROUND else '0' for port in PORTS)} radka28_inductors",
             f"Vnear {near.lower()} 0 dc 0 ac 1"]
    if far != GROUND:
        lines.append(f"Vfar {far.lower()} 0 dc 0")
    for port in PORTS:
        if port not in (near, far, GROUND):
            lines.append(f"Ropen{port.lower()} {port.lower()} 0 1e12")
    if far == GROUND:
        series = "-1 / i(vnear)"
    else:
        series = "1 / i(vfar)"
    lines += [".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let series = {series}",
              f"let l_ph = 1e12 * imag(series) / (2 * pi * {FREQUENCY_HZ:g})",
              "let q = imag(series) / real(series)",
              print_block("figures", ("l_ph", "q")), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def error_pct(drawn, lumped):
    """Largest relative difference of the drawn inductances from the lumped ones, in percent,
    with the inductor that sets it."""
    worst = None
    for name, value in drawn.items():
        if name not in lumped:
            raise ValueError(f"no lumped value for {name}")
        if not lumped[name] > 0:
            raise ValueError(f"lumped {name} is {lumped[name]!r}")
        error = abs(value - lumped[name]) / lumped[name] * 100
        if worst is None or error > worst[0]:
            worst = (error, name)
    if worst is None:
        raise ValueError("no drawn inductances")
    return worst


def main():
    setup = deck.Setup.from_environment()
    model = MODEL.resolve()
    try:
        if not model.is_file():
            raise SimulationError(f"{model} is missing; run make inductors")
        lumped = lumped_values(LUMPED.read_text())
        devices = extracted_inductors(Path(setup.netlist).read_text(), setup.netlist)
        drawn = {}
        for inductor, device in devices.items():
            print(f"{inductor}: drawn as {device}", flush=True)
            log = run(setup.folder, f"inductor_{inductor}",
                      figures_deck(setup.header, model, inductor))
            analysis_temperature(log, setup.temperature)
            values = printed(log, "figures", ("l_ph", "q"))
            drawn[inductor] = values["l_ph"] * 1e-12
            print(f"{inductor}: L {values['l_ph']:.2f} pH (lumped {lumped[inductor] * 1e12:.2f} pH), "
                  f"Q {values['q']:.2f} at {setup.temperature:g} C", flush=True)
            print(f"{inductor}_ph = {values['l_ph']:.3f}")
            print(f"{inductor}_q = {values['q']:.3f}")
        error, name = error_pct(drawn, lumped)
    except (SimulationError, NetlistError, OutputError, ValueError, OSError) as error:
        print(f"inductor model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"largest difference from the lumped values: {name}")
    print(f"l_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

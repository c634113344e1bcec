"""SPICE netlist walk and edits"""

import re
from dataclasses import dataclass

from radka28.spice import SPICE

TOP_CELL = "radka28"
DUT = "xdut"

# Mismatch draws of the kit's devices: instance prefix, inner device and one drawn parameter
DRAWN = {
    "npn13g2": ("q", "qnpn13g2", "area"),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", "delvto"),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", "delvto"),
    "rppd": ("n", "nr1", "nsmm_rsh"),
}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that lacks a cell, port or device that is looked for in it."""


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

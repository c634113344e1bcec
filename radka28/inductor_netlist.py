"""Extracted netlist of the inductor cell"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL = "radka28_inductors"
PORTS = ("VSS", "lbin1", "base1", "emitter1", "supply1", "collector1", "feed2", "base2",
         "supply2", "collector2", "output2", "RFOUT")
SUBSTRATE = "sub"
INDUCTORS = {("lbin1", "base1"): "Lb", ("emitter1", "VSS"): "Le", ("supply1", "collector1"): "Lc1",
             ("feed2", "base2"): "Lb2", ("supply2", "collector2"): "Lc2", ("output2", "RFOUT"): "Lo"}
DEVICE_LABELS = {"LA", "LB", "LC"}
SIZES = ("w", "s", "d", "nr_r")

# Layers of the process specification's stack (section 2.16, layer thicknesses), from the
# silicon under the field oxide up, in um; its cross-section (section 1.1) gives the oxide's
# relative permittivity, and section 2.17 the TopMetal2 to TopMetal1 area capacitance (CATOPMET2)
STACK = (("field oxide", 0.40), ("TILD0", 0.64), ("Metal1", 0.42), ("TILD1", 0.54), ("Metal2", 0.49),
         ("TILD2", 0.54), ("Metal3", 0.49), ("TILD3", 0.54), ("Metal4", 0.49), ("TILD4", 0.54),
         ("Metal5", 0.49), ("TILDTM1", 0.85), ("TopMetal1", 2.0), ("TILTM2", 2.8), ("TopMetal2", 3.0))
PERMITTIVITY = 4.1
EPSILON0 = 8.8541878128e-18  # F/um
CROSSING = 13e-18  # F/um2
METALS = ("TopMetal2", "TopMetal1")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(RuntimeError):
    """An extraction that cannot be trusted."""


@dataclass
class Device:
    name: str
    nets: tuple
    sizes: dict


@dataclass
class Net:
    name: str
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)


def height(layer):
    """Height of a layer's bottom above the silicon, um."""
    names = [name for name, _ in STACK]
    if layer not in names:
        raise ExtractionError(f"no layer {layer} in the stack")
    return sum(thickness for _, thickness in STACK[:names.index(layer)])


def thickness(layer):
    return dict(STACK)[layer]


def to_substrate(layer, area, perimeter):
    """Capacitance of drawn metal to the substrate, F, from its area (um2) and perimeter (um).

    The area term is the parallel plate of the stack above. The fringe is the edge term of
    Sakurai and Tamaru (Simple formulas for two- and three-dimensional capacitances, IEEE
    Transactions on Electron Devices, vol. 30, no. 2, 1983), half of it on each edge.
    """
    if area < 0 or perimeter < 0:
        raise ExtractionError(f"negative area or perimeter on {layer}")
    h, t = height(layer), thickness(layer)
    epsilon = PERMITTIVITY * EPSILON0
    return epsilon * (area / h + 1.40 * (t / h) ** 0.222 * perimeter)


def crossing(area):
    """Capacitance of TopMetal2 over TopMetal1 of another net, F, from the overlap in um2 (CATOPMET2)."""
    if area < 0:
        raise ExtractionError("negative overlap")
    return CROSSING * area


def port_of(raw, ports=PORTS):
    """The port that names a net of the kit's netlist, or None for an inner net.

    The kit's deck joins the PCell's own terminal labels (LA, LB) to the name of the net, as in
    LA|lbin1; a net that holds two ports is a short.
    """
    names = [part for part in re.split(r"[|,]", raw.replace("\\", "")) if part and part not in DEVICE_LABELS]
    found = [name for name in names if name in ports]
    if len(found) > 1:
        raise ExtractionError(f"net {raw} joins the ports {', '.join(found)}")
    unknown = [name for name in names if name not in ports and not name.startswith("$")]
    if unknown:
        raise ExtractionError(f"net {raw} has the label {unknown[0]}, which is no port of {CELL}")
    return found[0] if found else None


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ExtractionError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def read_kit_netlist(text, ports=PORTS):
    """Inductor devices of the kit's KLayout netlist, with nets named by the cell's ports."""
    text = re.sub(r"\n\+", " ", text)
    if not re.search(rf"^\.SUBCKT\s+{CELL}\b", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractionError(f"the kit's netlist has no subcircuit {CELL}")
    devices = []
    substrates = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if len(words) < 5 or words[4].lower() != "inductor":
            raise ExtractionError(f"the cell holds a device that is no inductor2: {line.strip()[:80]}")
        sizes = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        missing = [key for key in SIZES if key not in sizes]
        if missing:
            raise ExtractionError(f"device {words[0]} lacks {', '.join(missing)}")
        values = {key: number(sizes[key]) for key in SIZES}
        values = {key: (round(value) if key == "nr_r" else value * 1e6) for key, value in values.items()}
        ends = [port_of(net, ports) for net in words[1:3]]
        if None in ends:
            raise ExtractionError(f"device {words[0]} has an end on no port: {' '.join(words[1:3])}")
        if port_of(words[3], ports) is not None:
            raise ExtractionError(f"device {words[0]} has its substrate on the port {words[3]}")
        pair = next((pair for pair in INDUCTORS if set(pair) == set(ends)), None)
        if pair is None:
            raise ExtractionError(f"device {words[0]} joins {ends[0]} to {ends[1]}, which no inductor of {CELL} does")
        substrates.add(words[3])
        devices.append(Device(INDUCTORS[pair], pair, values))
    if not devices:
        raise ExtractionError("the kit's netlist holds no inductor")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ExtractionError(f"an inductor appears twice among {', '.join(names)}")
    if len(substrates) > 1:
        raise ExtractionError(f"the inductors sit on {len(substrates)} substrate nets, not one")
    return devices


def capacitors(nets, devices, metal, crossings):
    """(node, node, farads) of every net to the substrate and of every crossing.

    nets maps a port to its Net of feed metal; metal maps a device name to its Net of coil metal,
    half of which goes to each of its ends; crossings maps (upper net, lower net) to an overlap.
    """
    total = {}
    for name, net in nets.items():
        total[name] = sum(to_substrate(layer, net.area.get(layer, 0.0), net.perimeter.get(layer, 0.0))
                          for layer in METALS)
    for device in devices:
        coil = metal[device.name]
        farads = sum(to_substrate(layer, coil.area.get(layer, 0.0), coil.perimeter.get(layer, 0.0))
                     for layer in METALS)
        for end in device.nets:
            total[end] = total.get(end, 0.0) + farads / 2
    found = [(name, SUBSTRATE, farads) for name, farads in total.items() if farads > 0]
    found += [(upper, lower, crossing(area)) for (upper, lower), area in sorted(crossings.items())
              if upper != lower and area > 0]
    return found


def write_netlist(devices, parts, ports=PORTS):
    """The cell as a subcircuit with the schematic's port order."""
    lines = [f"* {CELL}, extracted by radka28.inductor_netlist: the inductor2 devices from the kit's",
             "* KLayout deck, the nets' capacitance from their drawn top metal",
             f".subckt {CELL} {' '.join(ports)}"]
    for device in devices:
        a, b = device.nets
        sizes = device.sizes
        lines.append(f"X{device.name} {a} {b} {SUBSTRATE} inductor2 w={sizes['w']:.4g}e-6 "
                     f"s={sizes['s']:.4g}e-6 d={sizes['d']:.5g}e-6 nr_r={sizes['nr_r']}")
    for n, (a, b, farads) in enumerate(parts):
        lines.append(f"Cw{n} {a} {b} {farads:.6g}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def measure(gds, cell=CELL, ports=PORTS):
    """Feed metal of each port, coil metal of each inductor and the crossings, from the GDS."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {cell}")

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    um = layout.dbu
    marker = region(27, 0)
    pins = region(27, 2)
    vias = region(133, 0) - marker
    wires = {"TopMetal2": region(134, 0) - marker, "TopMetal1": region(126, 0) - marker}
    coil = {"TopMetal2": region(134, 0) & marker, "TopMetal1": region(126, 0) & marker}

    # Join the pieces of wire through their vias
    pieces = [(layer, polygon) for layer in METALS for polygon in wires[layer].each()]
    parent = list(range(len(pieces)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for via in vias.each():
        touched = [k for k, (_, polygon) in enumerate(pieces)
                   if not (kdb.Region(polygon) & kdb.Region(via)).is_empty()]
        if len({pieces[k][0] for k in touched}) < 2:
            raise ExtractionError(f"a TopVia2 at {via.bbox().center().to_dtype(um)} joins no two top metals")
        for k in touched[1:]:
            parent[root(k)] = root(touched[0])

    # Name each group of pieces by the port label on its TopMetal2
    named = {}
    index = layout.find_layer(134, 25)
    for item in (top.begin_shapes_rec(index) if index is not None else []):
        shape = item.shape()
        if not shape.is_text():
            continue
        text = shape.text.transformed(item.trans())
        if text.string not in ports:
            raise ExtractionError(f"label {text.string} is no port of {cell}")
        spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        hits = [k for k, (layer, polygon) in enumerate(pieces)
                if layer == "TopMetal2" and not (kdb.Region(polygon) & spot).is_empty()]
        if not hits:
            raise ExtractionError(f"label {text.string} lies on no TopMetal2 of a feed")
        group = root(hits[0])
        if group in named and named[group] != text.string:
            raise ExtractionError(f"the ports {named[group]} and {text.string} are joined by one feed")
        if text.string in named.values():
            raise ExtractionError(f"port {text.string} is labelled twice")
        named[group] = text.string
    missing = [port for port in ports if port not in named.values()]
    if missing:
        raise ExtractionError(f"no label for the ports {', '.join(missing)}")
    nets = {port: Net(port) for port in ports}
    for k, (layer, polygon) in enumerate(pieces):
        group = root(k)
        if group not in named:
            raise ExtractionError(f"{layer} at {polygon.bbox().center().to_dtype(um)} belongs to no port")
        net = nets[named[group]]
        net.area[layer] = net.area.get(layer, 0.0) + polygon.area() * um * um
        net.perimeter[layer] = net.perimeter.get(layer, 0.0) + polygon.perimeter() * um

    # Coil metal of each marker, named by the ports on its two pins
    metal = {}
    for polygon in marker.each():
        inside = kdb.Region(polygon)
        ends = []
        for pin in (pins & inside.sized(round(1.0 / um))).each():
            touching = {named[root(k)] for k, (_, piece) in enumerate(pieces)
                        if not (kdb.Region(piece) & kdb.Region(pin)).is_empty()}
            ends += sorted(touching)
        if len(ends) != 2:
            raise ExtractionError(f"the marker at {polygon.bbox().center().to_dtype(um)} meets {len(ends)} feeds, not 2")
        net = Net("+".join(sorted(ends)))
        for layer in METALS:
            part = coil[layer] & inside
            net.area[layer] = part.area() * um * um
            net.perimeter[layer] = part.perimeter() * um
        metal[net.name] = net

    # TopMetal2 of one port over TopMetal1 of another
    crossings = {}
    for upper in ports:
        for lower in ports:
            if upper == lower:
                continue
            above = kdb.Region([p for k, (layer, p) in enumerate(pieces)
                                if layer == "TopMetal2" and named[root(k)] == upper])
            below = kdb.Region([p for k, (layer, p) in enumerate(pieces)
                                if layer == "TopMetal1" and named[root(k)] == lower])
            overlap = (above & below).area() * um * um
            if overlap > 0:
                crossings[(upper, lower)] = overlap
    return nets, metal, crossings


def extract(gds, kit_netlist, output):
    devices = read_kit_netlist(Path(kit_netlist).read_text())
    nets, metal, crossings = measure(gds)
    for device in devices:
        key = "+".join(sorted(device.nets))
        if key not in metal:
            raise ExtractionError(f"the kit's device {device.name} between {' and '.join(device.nets)} has no marker there")
        metal[device.name] = metal.pop(key)
    if len(devices) != len(metal):
        raise ExtractionError(f"{len(metal)} markers hold no device of the kit's netlist")
    parts = capacitors(nets, devices, metal, crossings)
    Path(output).write_text(write_netlist(devices, parts))
    total = sum(farads for _, _, farads in parts)
    print(f"inductor_netlist: {len(devices)} inductors, {total * 1e15:.1f} fF of wiring, in {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the extracted netlist of {CELL}.")
    parser.add_argument("--gds", required=True, help="the cell's GDS")
    parser.add_argument("--kit", required=True, help="the netlist that the kit's KLayout LVS deck extracted")
    parser.add_argument("--output", required=True, help="the SPICE netlist to write")
    args = parser.parse_args(argv)
    try:
        extract(args.gds, args.kit, args.output)
    except (ExtractionError, OSError) as error:
        print(f"inductor_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

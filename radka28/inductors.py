"""Quasi-static model of the drawn inductors"""

import argparse
import json
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.linalg
import scipy.optimize
import scipy.spatial

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
MAGNETIC = MU0 / (4 * math.pi)
UM = 1e-6

# Inductors of the macro with their ports, in the order of the subcircuit
INDUCTORS = (
    ("Lb", "lbin1", "base1"),
    ("Le", "emitter1", "VSS"),
    ("Lc1", "supply1", "collector1"),
    ("Lb2", "feed2", "base2"),
    ("Lc2", "supply2", "collector2"),
    ("Lo", "output2", "RFOUT"),
)
PORTS = ("VSS", "lbin1", "base1", "emitter1", "supply1", "collector1", "feed2", "base2",
         "supply2", "collector2", "output2", "RFOUT")
DISTURBED = {("Lb", "Lc1"): "k_lb_lc1", ("Lb", "Lc2"): "k_lb_lc2", ("Lb", "Lo"): "k_lb_lo"}
GROUND = "VSS"
CELL = "radka28_inductors"

LAYERS = {"TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "IND": (27, 0)}
LABELS = (134, 25)
METALS = ("TopMetal2", "TopMetal1")

REFERENCE_HZ = 28e9
CHECK_HZ = (28e9, 90e9)

# Filament mesh: counts across the width and the thickness, graded toward the faces by the
# ratio between neighbours; segment pairs closer than `near` widths get every filament pair,
# the others their centrelines, and pairs of conductors closer than that average an `apart`
# grid. Segments are at most segment_um long and charge panels panel_um.
STANDARD_MESH = {"width": 5, "thickness": 5, "ratio": 2.5, "near": 3.0, "apart": (3, 2),
                 "segment_um": 25.0, "panel_um": 8.0}

# The written couplings are raised by the Richardson estimate of the standard mesh's error:
# the change to this finer mesh times r / (r - 1), with r the ratio of the meshes' filament
# counts across (1.4), as for a convergence of first order.
FINE_MESH = {"width": 7, "thickness": 7, "ratio": 2.2, "near": 6.0, "apart": (6, 4)}

# Frequencies of the ladder fit and of the search for self-resonance
FIT_HZ = np.array([0.3e9, 1e9, 3e9, 7e9, 14e9, 20e9, 28e9, 40e9, 56e9, 75e9, 90e9, 110e9, 140e9])
LADDER_POLES_HZ = np.array([2e9, 6e9, 18e9, 50e9, 140e9, 400e9])
RESONANCE_GRID_HZ = np.geomspace(5e9, 500e9, 41)
RESONANCE_STEPS = 40

# Sections: the first guess gives each a twentieth of the wavelength at 90 GHz in the oxide,
# and more are added while the written model misses the full solution by over half the limit.
SECTION_WAVELENGTHS = 20
SECTION_ROUNDS = 12
SECTION_CHECK_HZ = (28e9, 60e9, 90e9)
S21_LIMIT_DB = 0.2
S21_LIMIT_DEGREES = 2.0
COUPLING_PRINTED = 6


class ModelError(Exception):
    """A layout, stack-up or mesh that the model cannot use."""


def report(text):
    print(f"inductors: {text}", flush=True)


# Stack-up

FIGURES = {
    ("TopMetal2", "sheet_resistance"): "mohm/sq",
    ("TopMetal2", "temperature_coefficient"): "ppm/K",
    ("TopMetal2", "thickness"): "nm",
    ("TopMetal1", "sheet_resistance"): "mohm/sq",
    ("TopMetal1", "temperature_coefficient"): "ppm/K",
    ("TopMetal1", "thickness"): "nm",
    ("TopVia2", "resistance"): "ohm",
    ("below", "shallow_trench"): "nm",
    ("below", "metal1_to_activ"): "nm",
    ("below", "metal1"): "nm",
    ("below", "metal2_to_metal1"): "nm",
    ("below", "metal2"): "nm",
    ("below", "metal3_to_metal2"): "nm",
    ("below", "metal3"): "nm",
    ("below", "metal4_to_metal3"): "nm",
    ("below", "metal4"): "nm",
    ("below", "metal5_to_metal4"): "nm",
    ("below", "metal5"): "nm",
    ("below", "topmetal1_to_metal5"): "nm",
    ("oxide", "topmetal2_to_topmetal1"): "nm",
    ("oxide", "permittivity"): "1",
    ("oxide", "topmetal2_topmetal1_area_capacitance"): "aF/um2",
    ("silicon", "permittivity"): "1",
    ("silicon", "epitaxial_thickness"): "nm",
    ("silicon", "epitaxial_resistivity"): "ohm cm",
    ("silicon", "bulk_resistivity"): "ohm cm",
}
TO_SI = {"mohm/sq": 1e-3, "ppm/K": 1e-6, "nm": 1e-9, "ohm": 1.0, "1": 1.0, "aF/um2": 1e-6,
         "ohm cm": 1e-2}
SOURCE = "SG13G2 Process Specification"
CITED = re.compile(r"\b(section|Fig\.) \d")

# The parallel plate of the isolator must give the specification's area capacitance this closely
AREA_CAPACITANCE_TOLERANCE = 0.05


@dataclass(frozen=True)
class Metal:
    name: str
    sheet_resistance: float
    temperature_coefficient: float
    bottom: float
    top: float

    @property
    def resistivity(self):
        return self.sheet_resistance * (self.top - self.bottom)


@dataclass(frozen=True)
class Stackup:
    metals: dict
    via_resistance: float
    oxide_permittivity: float
    silicon_permittivity: float
    epitaxial_thickness: float
    epitaxial_resistivity: float
    bulk_resistivity: float
    sources: dict


def load_stackup(path):
    """Read the stack-up; every figure must be a positive number in its unit, with its source."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: stack-up file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not valid TOML ({error})") from None
    values, sources = {}, {}
    for (group, name), unit in FIGURES.items():
        label = f"{path}: {group}.{name}"
        entry = data.get(group, {}).get(name)
        if not isinstance(entry, dict):
            raise ModelError(f"{label} is missing (expected a value in {unit} with its source)")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{label}: value {value!r} is not a number")
        if value <= 0:
            raise ModelError(f"{label}: value {value!r} is not above zero")
        if entry.get("unit") != unit:
            raise ModelError(f"{label}: unit {entry.get('unit')!r} is not {unit!r}")
        source = entry.get("source")
        if not isinstance(source, str) or SOURCE not in source or not CITED.search(source):
            raise ModelError(f"{label}: source {source!r} does not cite the {SOURCE} "
                             f"by title and section or figure")
        values[group, name] = value * TO_SI[unit]
        sources[group, name] = source

    # Stack the layers from the silicon up
    topmetal1_bottom = sum(v for (group, _), v in values.items() if group == "below")
    topmetal1_top = topmetal1_bottom + values["TopMetal1", "thickness"]
    topmetal2_bottom = topmetal1_top + values["oxide", "topmetal2_to_topmetal1"]
    topmetal2_top = topmetal2_bottom + values["TopMetal2", "thickness"]
    metals = {
        "TopMetal2": Metal("TopMetal2", values["TopMetal2", "sheet_resistance"],
                           values["TopMetal2", "temperature_coefficient"], topmetal2_bottom,
                           topmetal2_top),
        "TopMetal1": Metal("TopMetal1", values["TopMetal1", "sheet_resistance"],
                           values["TopMetal1", "temperature_coefficient"], topmetal1_bottom,
                           topmetal1_top),
    }

    # Check the isolator against the specification's area capacitance
    plate = EPSILON0 * values["oxide", "permittivity"] / values["oxide", "topmetal2_to_topmetal1"]
    specified = values["oxide", "topmetal2_topmetal1_area_capacitance"]
    if abs(plate / specified - 1) > AREA_CAPACITANCE_TOLERANCE:
        raise ModelError(f"{path}: the isolator's parallel plate gives {plate * 1e6:.2f} aF/um2, "
                         f"not the {specified * 1e6:.2f} aF/um2 of oxide."
                         f"topmetal2_topmetal1_area_capacitance")
    return Stackup(metals, values["TopVia2", "resistance"], values["oxide", "permittivity"],
                   values["silicon", "permittivity"], values["silicon", "epitaxial_thickness"],
                   values["silicon", "epitaxial_resistivity"], values["silicon", "bulk_resistivity"],
                   sources)


# Layout

@dataclass
class Drawing:
    path: Path
    cell: str
    dbu: float
    regions: dict
    labels: list


def read_layout(path, cell=CELL, required=tuple(LAYERS)):
    """Flattened, merged shapes of the model's layers and the port labels of one cell."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: GDS file not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ModelError(f"{path}: cannot read the GDS ({error})") from None
    top = layout.cell(cell) if cell else None
    if top is None:
        tops = layout.top_cells()
        if cell or len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise ModelError(f"{path}: no cell {cell!r} (top cells: {names})")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        if region.is_empty() and name in required:
            raise ModelError(f"{path}: cell {top.name} has no shapes on {name} "
                             f"({layer}/{datatype})")
        regions[name] = region

    labels = []
    index = layout.find_layer(*LABELS)
    if index is not None:
        for item in top.begin_shapes_rec(index):
            shape = item.shape()
            if shape.is_text():
                text = shape.text.transformed(item.trans())
                labels.append((text.string, np.array([text.x, text.y]) * layout.dbu))
    return Drawing(path, top.name, layout.dbu, regions, labels)


# Straight runs

PARALLEL = 1 - 1e-6
PROBE_UM = 0.005


class Strip:
    """A straight run of a polygon, by its centreline from a to b and its width."""

    def __init__(self, a, b, width, layer):
        self.a = np.asarray(a, float)
        self.b = np.asarray(b, float)
        self.width = float(width)
        self.layer = layer
        self.ends = [None, None]
        self.cuts = []

    @property
    def length(self):
        return float(np.linalg.norm(self.b - self.a))

    @property
    def direction(self):
        return (self.b - self.a) / self.length

    def corners(self):
        across = np.array([-self.direction[1], self.direction[0]]) * self.width / 2
        return [self.a - across, self.b - across, self.b + across, self.a + across]

    def along(self, point):
        return float((np.asarray(point) - self.a) @ self.direction)

    def contains(self, point, slack=1e-6):
        offset = np.asarray(point) - self.a
        along = offset @ self.direction
        across = offset @ np.array([-self.direction[1], self.direction[0]])
        return (-slack <= along <= self.length + slack) and abs(across) <= self.width / 2 + slack


def contours(polygon, dbu):
    rings = [polygon.each_point_hull()] + [polygon.each_point_hole(h)
                                           for h in range(polygon.holes())]
    return [np.array([[p.x * dbu, p.y * dbu] for p in ring]) for ring in rings]


def ray_hits(origin, normal, starts, ends):
    """Distance along a ray to each edge, infinite where it misses."""
    span = ends - starts
    denominator = normal[0] * span[:, 1] - normal[1] * span[:, 0]
    offset = starts - origin
    with np.errstate(divide="ignore", invalid="ignore"):
        distance = (offset[:, 0] * span[:, 1] - offset[:, 1] * span[:, 0]) / denominator
        share = (offset[:, 0] * normal[1] - offset[:, 1] * normal[0]) / denominator
    hit = ((np.abs(denominator) > 1e-12) & (distance > 1e-9) & (share >= -1e-9)
           & (share <= 1 + 1e-9))
    return np.where(hit, distance, np.inf)


def facing_runs(rings, max_width):
    """Runs between antiparallel edges that face each other, found by rays cast from every edge."""
    starts = np.concatenate(rings)
    ends = np.concatenate([np.roll(ring, -1, axis=0) for ring in rings])
    lengths = np.linalg.norm(ends - starts, axis=1)
    directions = (ends - starts) / lengths[:, None]

    # Metal lies right of every edge, since KLayout orders a hull clockwise and a hole the other way
    normals = np.stack([directions[:, 1], -directions[:, 0]], axis=1)
    vertices = starts
    runs = []
    for e in range(len(starts)):
        breaks = np.unique(np.concatenate([[0.0, lengths[e]], (vertices - starts[e]) @ directions[e]]))
        breaks = breaks[(breaks >= 0) & (breaks <= lengths[e])]
        found = []
        for t0, t1 in zip(breaks[:-1], breaks[1:]):
            if t1 - t0 < 1e-6:
                continue
            origin = starts[e] + directions[e] * (t0 + t1) / 2
            distance = ray_hits(origin, normals[e], starts, ends)
            distance[e] = np.inf
            f = int(np.argmin(distance))
            if (f < e or not np.isfinite(distance[f]) or distance[f] > max_width
                    or directions[e] @ directions[f] > -PARALLEL):
                continue
            if found and found[-1][0] == f and abs(found[-1][2] - t0) < 1e-6:
                found[-1][2] = t1
            else:
                found.append([f, t0, t1])
        for f, t0, t1 in found:
            width = (starts[f] - starts[e]) @ normals[e]
            middle = starts[e] + normals[e] * width / 2
            runs.append((middle + directions[e] * t0, middle + directions[e] * t1, width))
    return runs


def to_polygon(points, dbu):
    return kdb.Polygon([kdb.Point(round(x / dbu), round(y / dbu)) for x, y in points])


def decompose(polygon, dbu, layer, max_width=1e4):
    """Strips of one merged polygon, narrowest first, and the junctions left between them."""
    strips = []
    covered = kdb.Region()
    for a, b, width in sorted(facing_runs(contours(polygon, dbu), max_width), key=lambda r: r[2]):
        strip = Strip(a, b, width, layer)

        # Skip runs shorter than half their width and runs across others, which are corners
        if strip.length < 0.5 * width:
            continue
        shape = kdb.Region(to_polygon(strip.corners(), dbu))
        if (shape & covered).area() > 0.01 * shape.area():
            continue
        strips.append(strip)
        covered = (covered + shape).merged()
    rest = kdb.Region(polygon) - covered.sized(2)
    junctions = [piece for piece in rest.each() if piece.area() * dbu * dbu > 1e-3]
    return strips, junctions


def centreline_meet(lines, fallback):
    """Least-squares meeting point of centrelines, each a point and a direction."""
    normals = np.array([[-d[1], d[0]] for _, d in lines]) if lines else np.zeros((0, 2))
    values = np.array([n @ p for n, (p, _) in zip(normals, lines)])
    if len(lines) >= 2 and np.linalg.matrix_rank(normals, tol=1e-3) == 2:
        return np.linalg.lstsq(normals, values, rcond=None)[0]
    point = np.asarray(fallback, float)
    for normal, value in zip(normals, values):
        point = point + normal * (value - normal @ point)
    return point


# Conductors

@dataclass
class Segment:
    layer: str
    a: np.ndarray
    b: np.ndarray
    width: float
    nodes: tuple

    @property
    def length(self):
        return float(np.linalg.norm(self.b - self.a))


@dataclass
class Conductor:
    name: str
    port_names: tuple
    ports: tuple
    segments: list
    vias: list
    nodes: list


@dataclass
class Traced:
    path: Path
    positions: list
    layers: list
    segments: list
    vias: list
    conductors: list
    ignored: int = 0


class Junction:
    def __init__(self, polygon, layer, dbu):
        self.polygon = polygon
        self.layer = layer
        self.box = polygon.bbox()
        self.lines = []
        self.node = None
        self.centre = np.array([polygon.bbox().center().x, polygon.bbox().center().y]) * dbu


class Pieces:
    """Strips and junctions of every metal, with the nodes that join them."""

    def __init__(self, drawing):
        self.dbu = drawing.dbu
        self.strips = {metal: [] for metal in METALS}
        self.junctions = {metal: [] for metal in METALS}
        for metal in METALS:
            for polygon in drawing.regions[metal].each():
                strips, junctions = decompose(polygon, self.dbu, metal)
                self.strips[metal] += strips
                self.junctions[metal] += [Junction(j, metal, self.dbu) for j in junctions]
        self.positions = []
        self.layers = []
        self.alias = {}

    def resolve(self, node):
        while node in self.alias:
            node = self.alias[node]
        return node

    def node(self, position, layer):
        self.positions.append(np.asarray(position, float))
        self.layers.append(layer)
        return len(self.positions) - 1

    def locate(self, point, layer, exclude=None):
        for strip in self.strips[layer]:
            if strip is not exclude and strip.contains(point):
                return strip
        probe = kdb.Point(round(point[0] / self.dbu), round(point[1] / self.dbu))
        for junction in self.junctions[layer]:
            if junction.box.contains(probe) and junction.polygon.inside(probe):
                return junction
        return None

    def join_ends(self):
        """Give every strip end a node: a junction's, a neighbour's or a free end's own."""
        for metal in METALS:
            for strip in self.strips[metal]:
                for end, point, outward in ((0, strip.a, -strip.direction), (1, strip.b, strip.direction)):
                    if strip.ends[end] is not None:
                        continue
                    found = self.locate(point + outward * PROBE_UM, metal, exclude=strip)
                    if isinstance(found, Junction):
                        strip.ends[end] = found
                        found.lines.append((strip.a, strip.direction))
                    elif isinstance(found, Strip):
                        along = found.along(point + outward * PROBE_UM)
                        near = (0 if along < 2 * PROBE_UM else
                                1 if along > found.length - 2 * PROBE_UM else None)
                        if near is not None and found.ends[near] is not None:
                            strip.ends[end] = found.ends[near]
                            if isinstance(found.ends[near], Junction):
                                found.ends[near].lines.append((strip.a, strip.direction))
                            continue
                        node = self.node(point, metal)
                        strip.ends[end] = node
                        if near is None:
                            found.cuts.append((along, node))
                        else:
                            found.ends[near] = node
                    else:
                        strip.ends[end] = self.node(point, metal)
            for junction in self.junctions[metal]:
                junction.node = self.node(centreline_meet(junction.lines, junction.centre), metal)

    def attach(self, point, layer):
        """The node at a point of metal, cutting a strip there when it lies inside one."""
        found = self.locate(point, layer)
        if found is None:
            return None
        if isinstance(found, Junction):
            return found.node
        along = found.along(point)
        for end, at in ((0, 0.0), (1, found.length)):
            if abs(along - at) < 2 * PROBE_UM and isinstance(found.ends[end], int):
                return found.ends[end]
        for at, node in found.cuts:
            if abs(at - along) < 2 * PROBE_UM:
                return node
        node = self.node(found.a + found.direction * along, layer)
        found.cuts.append((along, node))
        return node

    def end_node(self, end):
        return end.node if isinstance(end, Junction) else end

    def segments(self, segment_um):
        """Straight segments between the nodes of every strip, none longer than segment_um."""
        segments = []
        for metal in METALS:
            for strip in self.strips[metal]:
                marks = []
                for end in (0, 1):
                    node = self.end_node(strip.ends[end])
                    marks.append((strip.along(self.positions[node]), node))
                marks += strip.cuts
                marks.sort()
                for (t0, n0), (t1, n1) in zip(marks[:-1], marks[1:]):
                    pieces = max(1, math.ceil((t1 - t0) / segment_um - 1e-9))
                    ts = np.linspace(t0, t1, pieces + 1)
                    nodes = [n0] + [self.node(strip.a + strip.direction * t, metal)
                                    for t in ts[1:-1]] + [n1]
                    for k in range(pieces):
                        if ts[k + 1] - ts[k] < 1e-3:
                            self.alias[self.resolve(nodes[k + 1])] = self.resolve(nodes[k])
                            continue
                        segments.append(Segment(metal, strip.a + strip.direction * ts[k],
                                                strip.a + strip.direction * ts[k + 1],
                                                strip.width, (nodes[k], nodes[k + 1])))
        return segments


def find_root(parent, node):
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node


def trace(drawing, inductors=INDUCTORS, segment_um=STANDARD_MESH["segment_um"]):
    """Trace each inductor's conductor between its two labelled ports."""
    path = drawing.path
    pieces = Pieces(drawing)
    pieces.join_ends()

    # Ports at their labels
    wanted = {port for _, first, second in inductors for port in (first, second)}
    ports = {}
    for text, point in drawing.labels:
        if text not in wanted:
            continue
        if text in ports:
            raise ModelError(f"{path}: port label {text} appears more than once")
        node = pieces.attach(point, "TopMetal2")
        if node is None:
            raise ModelError(f"{path}: port label {text} at ({point[0]:.3f}, {point[1]:.3f}) um "
                             f"is not on TopMetal2")
        ports[text] = node
    for name, first, second in inductors:
        for port in (first, second):
            if port not in ports:
                raise ModelError(f"{path}: port label {port} of {name} is missing "
                                 f"(text on {LABELS[0]}/{LABELS[1]})")

    # Vias, grouped into clusters that each join one place of TopMetal2 to TopMetal1
    vias = []
    region = drawing.regions["TopVia2"]
    for cluster in region.sized(round(1.0 / drawing.dbu)).merged().each():
        inside = region.interacting(kdb.Region(cluster))
        centres = [np.array([p.bbox().center().x, p.bbox().center().y]) * drawing.dbu
                   for p in inside.each()]
        centre = np.mean(centres, axis=0)
        upper, lower = pieces.attach(centre, "TopMetal2"), pieces.attach(centre, "TopMetal1")
        if upper is None or lower is None:
            raise ModelError(f"{path}: TopVia2 at ({centre[0]:.3f}, {centre[1]:.3f}) um does not "
                             f"join TopMetal2 to TopMetal1")
        vias.append((upper, lower, len(centres)))
    segments = pieces.segments(segment_um)

    # Merge the nodes of runs too short to keep
    for segment in segments:
        segment.nodes = tuple(pieces.resolve(n) for n in segment.nodes)
    vias = [(pieces.resolve(a), pieces.resolve(b), count) for a, b, count in vias]
    ports = {name: pieces.resolve(node) for name, node in ports.items()}

    # Join nodes into conductors
    parent = list(range(len(pieces.positions)))
    for link in [s.nodes for s in segments] + [v[:2] for v in vias]:
        parent[find_root(parent, link[0])] = find_root(parent, link[1])
    groups = {}
    for port, node in ports.items():
        groups.setdefault(find_root(parent, node), []).append(port)
    for members in groups.values():
        if len(members) > 2:
            raise ModelError(f"{path}: one conductor joins {len(members)} ports "
                             f"({', '.join(sorted(members))}); an inductor joins exactly two")
    conductors = []
    ind = drawing.regions["IND"]
    for name, first, second in inductors:
        root = find_root(parent, ports[first])
        if root != find_root(parent, ports[second]):
            raise ModelError(f"{path}: {name} is open: its ports {first} and {second} are not joined")
        nodes = [n for n in range(len(pieces.positions)) if find_root(parent, n) == root]
        mine = [s for s in segments if find_root(parent, s.nodes[0]) == root]
        if not mine:
            raise ModelError(f"{path}: {name} has no straight run of metal between {first} "
                             f"and {second}")
        marks = kdb.Region()
        for s in mine:
            middle = (s.a + s.b) / 2 / drawing.dbu
            marks.insert(kdb.Box(round(middle[0]) - 1, round(middle[1]) - 1,
                                 round(middle[0]) + 1, round(middle[1]) + 1))
        if (marks & ind).is_empty():
            raise ModelError(f"{path}: {name} lies outside the inductor marker IND "
                             f"({LAYERS['IND'][0]}/{LAYERS['IND'][1]}), so extraction would read "
                             f"it as a wire")
        conductors.append(Conductor(name, (first, second), (ports[first], ports[second]), mine,
                                    [v for v in vias if find_root(parent, v[0]) == root], nodes))
    used = {id(s) for c in conductors for s in c.segments}
    ignored = sum(1 for s in segments if id(s) not in used)
    return Traced(path, pieces.positions, pieces.layers, segments, vias, conductors, ignored)


# Partial inductance

def hoer_love(x, y, z):
    """The function (14) of Hoer and Love, Exact inductance equations for rectangular conductors
    with applications to more complicated geometries, Journal of Research of the National
    Bureau of Standards, vol. 69C, no. 2, 1965, with asinh for its logarithms."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    result = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * r / 60
    with np.errstate(divide="ignore", invalid="ignore"):
        for a, b2, c2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
            weight = b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24
            term = weight * a * np.arcsinh(a / np.sqrt(b2 + c2))
            result = result + np.where(weight == 0, 0.0, term)
        for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
            term = a * b * c ** 3 / 6 * np.arctan(a * b / (c * r))
            result = result - np.where(a * b * c == 0, 0.0, term)
    return result


def interval_differences(lo1, hi1, lo2, hi2):
    return ((lo2 - hi1, 1), (hi2 - hi1, -1), (hi2 - lo1, 1), (lo2 - lo1, -1))


def bar_mutual(box1, box2):
    """Partial mutual inductance of parallel bars with uniform current along z (Hoer and Love).

    Each box is (x0, x1, y0, y1, z0, z1) in metres; arrays broadcast. Equal boxes give the
    partial self inductance.
    """
    x = interval_differences(box1[0], box1[1], box2[0], box2[1])
    y = interval_differences(box1[2], box1[3], box2[2], box2[3])
    z = interval_differences(box1[4], box1[5], box2[4], box2[5])
    total = 0.0
    for qx, sx in x:
        for qy, sy in y:
            for qz, sz in z:
                total = total + sx * sy * sz * hoer_love(qx, qy, qz)
    area = (box1[1] - box1[0]) * (box1[3] - box1[2]) * (box2[1] - box2[0]) * (box2[3] - box2[2])
    return MAGNETIC * total / area


def parallel_filaments(lo1, hi1, lo2, hi2, distance):
    """Mutual inductance of parallel filaments spanning [lo, hi] along their axis, at a distance
    (Grover, Inductance Calculations, 1946, and Ruehli, Inductance calculations in a complex
    integrated circuit environment, IBM Journal of Research and Development, vol. 16, 1972)."""
    total = 0.0
    for q, sign in interval_differences(lo1, hi1, lo2, hi2):
        total = total + sign * (q * np.arcsinh(q / distance) - np.sqrt(q * q + distance * distance))
    return MAGNETIC * total


GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
GAUSS_NODES = (GAUSS_NODES + 1) / 2
GAUSS_WEIGHTS = GAUSS_WEIGHTS / 2


def dot(a, b):
    return np.einsum("...k,...k->...", a, b)


def line_integral(points, start, direction, length):
    """Integral of 1/r along a straight filament, seen from each point."""
    offset = points - start
    along = dot(offset, direction)
    across = np.sqrt(np.maximum(dot(offset, offset) - along ** 2, 0.0))
    across = across + 1e-15 * (np.abs(along) + length)
    return np.arcsinh((length - along) / across) + np.arcsinh(along / across)


def neumann_mutual(start1, u1, l1, start2, u2, l2):
    """Mutual inductance of straight filaments at any angle, by quadrature of Neumann's formula.

    The inner integral is closed; the outer one is split where filament 1 comes closest to
    filament 2's line, and Gauss-Legendre nodes are graded quadratically toward that point,
    which takes out the logarithmic peak of filaments that meet or cross.
    """
    w = start1 - start2
    cosine = dot(u1, u2)
    along1, along2 = dot(u1, w), dot(u2, w)
    split = (cosine * along2 - along1) / np.maximum(1 - cosine * cosine, 1e-12)
    split = np.clip(np.where(1 - cosine * cosine < 1e-9, 0.0, split), 0.0, l1)
    total = 0.0
    for span in (-split, l1 - split):
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            s = split + span * node * node
            point = start1 + s[..., None] * u1
            total = total + weight * 2 * node * np.abs(span) * line_integral(point, start2, u2, l2)
    return MAGNETIC * cosine * total


# Filaments

@dataclass
class Filaments:
    start: np.ndarray
    direction: np.ndarray
    length: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    segment: np.ndarray
    resistance: np.ndarray

    def __len__(self):
        return len(self.length)


def graded(count, ratio):
    """Fractions of a width split into count cells, each ratio times its outer neighbour."""
    half = ratio ** np.arange((count + 1) // 2, dtype=float)
    sizes = np.concatenate([half, half[::-1][count % 2:]])
    return sizes / sizes.sum()


def mesh(segments, stackup, across, vertical, ratio=1.0):
    """Filaments of every segment: across x vertical cells of its cross-section."""
    parts = {key: [] for key in ("start", "direction", "length", "width", "thickness",
                                 "segment", "resistance")}
    width_fractions, height_fractions = graded(across, ratio), graded(vertical, ratio)
    width_edges = np.concatenate([[0.0], np.cumsum(width_fractions)])
    height_edges = np.concatenate([[0.0], np.cumsum(height_fractions)])
    for index, segment in enumerate(segments):
        metal = stackup.metals[segment.layer]
        a = np.array([segment.a[0], segment.a[1], 0.0]) * UM
        vector = np.array([segment.b[0] - segment.a[0], segment.b[1] - segment.a[1], 0.0]) * UM
        length = np.linalg.norm(vector)
        u = vector / length
        v = np.array([-u[1], u[0], 0.0])
        width = segment.width * UM
        thickness = metal.top - metal.bottom
        for i in range(across):
            offset = (width_edges[i] + width_edges[i + 1]) / 2 * width - width / 2
            cell_width = width_fractions[i] * width
            for j in range(vertical):
                height = metal.bottom + (height_edges[j] + height_edges[j + 1]) / 2 * thickness
                cell_thickness = height_fractions[j] * thickness
                parts["start"].append(a + offset * v + np.array([0.0, 0.0, height]))
                parts["direction"].append(u)
                parts["length"].append(length)
                parts["width"].append(cell_width)
                parts["thickness"].append(cell_thickness)
                parts["segment"].append(index)
                parts["resistance"].append(metal.resistivity * length / (cell_width * cell_thickness))
    return Filaments(*(np.array(parts[key]) for key in ("start", "direction", "length", "width",
                                                        "thickness", "segment", "resistance")))


def filament_pairs(first, i, second, j):
    """Partial mutual inductance of filament pairs (first[i], second[j]).

    Parallel pairs that lie within three cross-sections of each other take Hoer and Love's
    bars, other parallel pairs Grover's filaments, perpendicular pairs nothing, and inclined
    pairs the quadrature of Neumann's formula.
    """
    u1, u2 = first.direction[i], second.direction[j]
    cosine = dot(u1, u2)
    result = np.zeros(len(i))
    parallel = np.abs(cosine) > PARALLEL
    inclined = ~parallel & (np.abs(cosine) > 1e-9)

    p = np.nonzero(parallel)[0]
    if len(p):
        a, b = i[p], j[p]
        ua = first.direction[a]
        va = np.stack([-ua[:, 1], ua[:, 0], np.zeros(len(a))], axis=1)
        offset = second.start[b] - first.start[a]
        along, across, up = dot(offset, ua), dot(offset, va), offset[:, 2]
        sign = np.sign(cosine[p])
        lo = np.where(sign > 0, along, along - second.length[b])
        hi = lo + second.length[b]
        distance = np.hypot(across, up)
        size = np.maximum.reduce([first.width[a], first.thickness[a], second.width[b],
                                  second.thickness[b]])
        close = distance < 3 * size
        value = np.empty(len(p))
        if np.any(close):
            c = close
            wa, ta = first.width[a][c] / 2, first.thickness[a][c] / 2
            wb, tb = second.width[b][c] / 2, second.thickness[b][c] / 2
            value[c] = bar_mutual((-wa, wa, -ta, ta, 0.0 * wa, first.length[a][c]),
                                  (across[c] - wb, across[c] + wb, up[c] - tb, up[c] + tb,
                                   lo[c], hi[c]))
        if np.any(~close):
            c = ~close
            value[c] = parallel_filaments(0.0, first.length[a][c], lo[c], hi[c], distance[c])
        result[p] = sign * value

    q = np.nonzero(inclined)[0]
    if len(q):
        a, b = i[q], j[q]
        result[q] = neumann_mutual(first.start[a], first.direction[a], first.length[a],
                                   second.start[b], second.direction[b], second.length[b])
    return result


def segment_gaps(segments_a, segments_b, stackup):
    """Closest distance in metres between every pair of segments, heights included."""
    a0 = np.array([s.a for s in segments_a])[:, None, :]
    a1 = np.array([s.b for s in segments_a])[:, None, :]
    b0 = np.array([s.a for s in segments_b])[None, :, :]
    b1 = np.array([s.b for s in segments_b])[None, :, :]

    def point_to_segment(p, s0, s1):
        d = s1 - s0
        t = np.clip(dot(p - s0, d) / np.maximum(dot(d, d), 1e-30), 0.0, 1.0)
        return np.linalg.norm(p - (s0 + t[..., None] * d), axis=-1)

    flat = np.minimum.reduce([point_to_segment(a0, b0, b1), point_to_segment(a1, b0, b1),
                              point_to_segment(b0, a0, a1), point_to_segment(b1, a0, a1)])
    # Segments that cross in plan are zero apart
    def side(p, s0, s1):
        d = s1 - s0
        return np.sign(d[..., 0] * (p[..., 1] - s0[..., 1]) - d[..., 1] * (p[..., 0] - s0[..., 0]))
    crossing = ((side(a0, b0, b1) * side(a1, b0, b1) < 0) & (side(b0, a0, a1) * side(b1, a0, a1) < 0))
    flat = np.where(crossing, 0.0, flat) * UM
    spans_a = np.array([[stackup.metals[s.layer].bottom, stackup.metals[s.layer].top]
                        for s in segments_a])
    spans_b = np.array([[stackup.metals[s.layer].bottom, stackup.metals[s.layer].top]
                        for s in segments_b])
    vertical = np.maximum(0.0, np.maximum(spans_a[:, None, 0] - spans_b[None, :, 1],
                                          spans_b[None, :, 0] - spans_a[:, None, 1]))
    return np.hypot(flat, vertical)


def segment_widths(segments_a, segments_b):
    return np.maximum(np.array([s.width for s in segments_a])[:, None],
                      np.array([s.width for s in segments_b])[None, :]) * UM


def inductance_matrix(segments, filaments, centres, stackup, near):
    """Partial inductance of every filament pair of one conductor.

    Segment pairs closer than `near` widths take every filament pair; the others share the
    mutual inductance of their centrelines.
    """
    count = len(segments)
    rows, columns = np.triu_indices(count)
    between = filament_pairs(centres, rows, centres, columns)
    by_segment = np.zeros((count, count))
    by_segment[rows, columns] = between
    by_segment[columns, rows] = between
    matrix = by_segment[filaments.segment][:, filaments.segment]

    close = segment_gaps(segments, segments, stackup) < near * segment_widths(segments, segments)
    members = [np.nonzero(filaments.segment == s)[0] for s in range(count)]
    first, second = [], []
    for s, t in zip(*np.nonzero(np.triu(close))):
        a, b = np.meshgrid(members[s], members[t], indexing="ij")
        first.append(a.ravel())
        second.append(b.ravel())
    first, second = np.concatenate(first), np.concatenate(second)
    values = filament_pairs(filaments, first, filaments, second)
    matrix[first, second] = values
    matrix[second, first] = values
    return matrix


def mutual_between(segments_a, segments_b, stackup, mesh_settings):
    """Mutual inductance of every segment pair of two conductors, with uniform current.

    Close pairs average a uniform grid of filaments over both cross-sections.
    """
    centres_a, centres_b = mesh(segments_a, stackup, 1, 1), mesh(segments_b, stackup, 1, 1)
    rows, columns = np.meshgrid(np.arange(len(segments_a)), np.arange(len(segments_b)),
                                indexing="ij")
    result = filament_pairs(centres_a, rows.ravel(), centres_b, columns.ravel()).reshape(rows.shape)
    close = (segment_gaps(segments_a, segments_b, stackup)
             < mesh_settings["near"] * segment_widths(segments_a, segments_b))
    if np.any(close):
        across, vertical = mesh_settings["apart"]
        grid_a = mesh(segments_a, stackup, across, vertical)
        grid_b = mesh(segments_b, stackup, across, vertical)
        cells = across * vertical
        pairs_s, pairs_t = np.nonzero(close)
        a, b = np.meshgrid(np.arange(cells), np.arange(cells), indexing="ij")
        first = (pairs_s[:, None] * cells + a.ravel()[None, :]).ravel()
        second = (pairs_t[:, None] * cells + b.ravel()[None, :]).ravel()
        values = filament_pairs(grid_a, first, grid_b, second)
        result[pairs_s, pairs_t] = values.reshape(len(pairs_s), cells * cells).mean(axis=1)
    return result


# Capacitance

def rectangle_corner(x, y, z):
    r = np.sqrt(x * x + y * y + z * z)
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.where(x == 0, 0.0, x * np.arcsinh(y / np.sqrt(x * x + z * z)))
        second = np.where(y == 0, 0.0, y * np.arcsinh(x / np.sqrt(y * y + z * z)))
        third = np.where(z == 0, 0.0, z * np.arctan(x * y / (z * r)))
    return first + second - third


def rectangle_potential(points, centre, axis1, axis2, half1, half2):
    """Integral of 1/r over uniformly charged rectangles, seen from each point (closed form)."""
    offset = points - centre
    normal = np.cross(axis1, axis2)
    x, y, z = dot(offset, axis1), dot(offset, axis2), dot(offset, normal)
    return (rectangle_corner(half1 - x, half2 - y, z) - rectangle_corner(-half1 - x, half2 - y, z)
            - rectangle_corner(half1 - x, -half2 - y, z)
            + rectangle_corner(-half1 - x, -half2 - y, z))


@dataclass
class Panels:
    centre: np.ndarray
    axis1: np.ndarray
    axis2: np.ndarray
    half1: np.ndarray
    half2: np.ndarray
    weights: list


def panels(segments, stackup, panel_um, node_index):
    """Charge panels on the faces of every segment, with the nodes that set their potential.

    The bottom and the top face of each piece are split in two across the width; the sides
    are one panel each. Each segment has an even number of pieces, and the pieces of its first
    half take the potential of its first node, the others that of its second, so every node's
    capacitance is that of the metal nearest to it.
    """
    parts = {key: [] for key in ("centre", "axis1", "axis2", "half1", "half2")}
    weights = []
    up = np.array([0.0, 0.0, 1.0])
    for segment in segments:
        metal = stackup.metals[segment.layer]
        a = np.array([segment.a[0], segment.a[1], 0.0]) * UM
        vector = np.array([segment.b[0] - segment.a[0], segment.b[1] - segment.a[1], 0.0]) * UM
        length = np.linalg.norm(vector)
        u = vector / length
        v = np.array([-u[1], u[0], 0.0])
        width, thickness = segment.width * UM, metal.top - metal.bottom
        middle = (metal.top + metal.bottom) / 2
        pieces = 2 * max(1, math.ceil(segment.length / panel_um / 2))
        first, second = node_index[segment.nodes[0]], node_index[segment.nodes[1]]
        for k in range(pieces):
            share = (k + 0.5) / pieces
            node = first if 2 * k < pieces else second
            centre = a + u * length * share
            faces = [(centre + v * width / 4 + up * (z - middle), v, u, width / 4)
                     for z in (metal.bottom, metal.top)]
            faces += [(centre - v * width / 4 + up * (z - middle), v, u, width / 4)
                      for z in (metal.bottom, metal.top)]
            faces += [(centre + side * v * width / 2, up, u, thickness / 2) for side in (-1, 1)]
            for point, axis1, axis2, half1 in faces:
                parts["centre"].append(point + up * middle)
                parts["axis1"].append(axis1)
                parts["axis2"].append(axis2)
                parts["half1"].append(half1)
                parts["half2"].append(length / pieces / 2)
                weights.append(node)
    return Panels(*(np.array(parts[key]) for key in ("centre", "axis1", "axis2", "half1",
                                                    "half2")), weights)


def capacitance_matrix(segments, stackup, panel_um, node_index):
    """Maxwell capacitance of the nodes over the silicon, taken as a ground plane.

    The oxide is one dielectric of the stack-up's permittivity around the metal, and the
    silicon's surface is the plane of the images. Charges are solved by collocation at the
    panel centres; pairs more than four panel sizes apart count as points.
    """
    board = panels(segments, stackup, panel_um, node_index)
    count = len(board.half1)
    area = 4 * board.half1 * board.half2
    size = 2 * np.maximum(board.half1, board.half2)
    image = board.centre * np.array([1.0, 1.0, -1.0])
    potential = np.zeros((count, count))
    for source_centre, sign in ((board.centre, 1.0), (image, -1.0)):
        square = (dot(board.centre, board.centre)[:, None] + dot(source_centre, source_centre)[None, :]
                  - 2 * board.centre @ source_centre.T)
        distance = np.sqrt(np.maximum(square, 0.0))
        block = 1.0 / np.maximum(distance, 1e-30) * area[None, :]
        i, j = np.nonzero(distance < 4 * size[None, :])
        axis1 = board.axis1[j] * np.array([1.0, 1.0, sign])
        axis2 = board.axis2[j] * np.array([1.0, 1.0, sign])
        block[i, j] = rectangle_potential(board.centre[i], source_centre[j], axis1, axis2,
                                          board.half1[j], board.half2[j])
        potential += sign * block / area[None, :]
    potential = (potential + potential.T) / 2 / (4 * math.pi * EPSILON0 * stackup.oxide_permittivity)
    nodes = len(node_index)
    interpolation = np.zeros((count, nodes))
    interpolation[np.arange(count), board.weights] = 1.0
    charges = scipy.linalg.solve(potential, interpolation, assume_a="sym")
    result = interpolation.T @ charges
    return (result + result.T) / 2


# Full filament solution

@dataclass
class Part:
    """One conductor of the solution: its filaments' modes and its place among the branches."""
    conductor: Conductor
    branches: np.ndarray
    time_constants: np.ndarray
    modes: np.ndarray
    path: np.ndarray
    bulk: int


class Solution:
    """Every conductor's filaments, couplings and shunt networks, solved at any frequency."""

    def __init__(self, traced, stackup, settings=STANDARD_MESH, log=report):
        self.traced, self.stackup, self.settings = traced, stackup, settings
        conductors = traced.conductors
        self.segments = [s for c in conductors for s in c.segments]
        self.vias = [v for c in conductors for v in c.vias]
        nodes = sorted({n for c in conductors for n in c.nodes})
        self.node_index = {n: k for k, n in enumerate(nodes)}
        self.node_count = len(nodes)
        self.size = self.node_count + len(conductors)

        # Filaments and their modes, one conductor at a time. R + jwL is diagonalised once:
        # with R^-1/2 L R^-1/2 = Q T Q', the segments' admittance at any w is H' (1 + jwT)^-1 H
        # for H = Q' R^-1/2 A, so a frequency costs one product instead of a solve.
        self.parts = []
        first = 0
        for k, conductor in enumerate(conductors):
            segments = conductor.segments
            filaments = mesh(segments, stackup, settings["width"], settings["thickness"],
                             settings["ratio"])
            centres = mesh(segments, stackup, 1, 1)
            matrix = inductance_matrix(segments, filaments, centres, stackup, settings["near"])
            scale = 1 / np.sqrt(filaments.resistance)
            constants, vectors = scipy.linalg.eigh(matrix * scale[:, None] * scale[None, :])
            if constants[0] <= 0:
                raise ModelError(f"{conductor.name}: the partial inductance matrix of its "
                                 f"{len(filaments)} filaments is not positive definite")
            incidence = np.zeros((len(filaments), len(segments)))
            incidence[np.arange(len(filaments)), filaments.segment] = scale
            branches = np.arange(first, first + len(segments))
            first += len(segments)
            self.parts.append(Part(conductor, branches, constants, vectors.T @ incidence,
                                   np.zeros(0), self.node_count + k))
            log(f"{conductor.name}: {len(segments)} segments, {len(filaments)} filaments, "
                f"{sum(s.length for s in segments):.1f} um of line")
        self.via_branches = np.arange(first, first + len(self.vias))
        self.branch_count = first + len(self.vias)

        # Couplings between conductors, segment by segment
        self.between = {}
        for i in range(len(conductors)):
            for j in range(i + 1, len(conductors)):
                self.between[i, j] = mutual_between(conductors[i].segments, conductors[j].segments,
                                                    stackup, settings)

        # Branch incidence: each segment runs from its first node to its second
        self.incidence = np.zeros((self.node_count, self.branch_count))
        for branch, segment in enumerate(self.segments):
            self.incidence[self.node_index[segment.nodes[0]], branch] += 1
            self.incidence[self.node_index[segment.nodes[1]], branch] -= 1
        for branch, via in zip(self.via_branches, self.vias):
            self.incidence[self.node_index[via[0]], branch] += 1
            self.incidence[self.node_index[via[1]], branch] -= 1
        for part in self.parts:
            part.path = path_signs(part, self)

        self.shunts(log)

    def shunts(self, log):
        """Oxide, epitaxial layer and bulk under every node."""
        stackup = self.stackup
        maxwell = capacitance_matrix(self.segments, stackup, self.settings["panel_um"],
                                     self.node_index)
        self.ground = maxwell.sum(axis=1)
        self.coupling = -maxwell.copy()
        np.fill_diagonal(self.coupling, 0.0)
        if np.any(self.ground <= 0):
            raise ModelError("a node has no capacitance to the silicon; the panels are too coarse")
        oxide = stackup.oxide_permittivity * EPSILON0
        silicon = stackup.silicon_permittivity * EPSILON0
        heights = np.zeros(self.node_count)
        for node, k in self.node_index.items():
            heights[k] = stackup.metals[self.traced.layers[node]].bottom
        area = self.ground * heights / oxide
        self.epitaxial_conductance = area / (stackup.epitaxial_resistivity * stackup.epitaxial_thickness)
        self.epitaxial_capacitance = silicon * area / stackup.epitaxial_thickness
        self.bulk_conductance, self.bulk_capacitance = [], []
        for part in self.parts:
            # The bulk spreads like the half-space under a disc of the conductor's outline
            radius = math.sqrt(outline_area(part.conductor) / math.pi)
            self.bulk_conductance.append(4 * radius / stackup.bulk_resistivity)
            self.bulk_capacitance.append(4 * radius * silicon)
        log(f"capacitance to the silicon {self.ground.sum() * 1e15:.1f} fF over "
            f"{self.node_count} nodes")

    def branch_impedance(self, omega):
        impedance = np.zeros((self.branch_count, self.branch_count), dtype=complex)
        for part in self.parts:
            admittance = part.modes.T @ (part.modes / (1 + 1j * omega * part.time_constants)[:, None])
            impedance[np.ix_(part.branches, part.branches)] = np.linalg.inv(admittance)
        for (i, j), mutual in self.between.items():
            block = 1j * omega * mutual
            impedance[np.ix_(self.parts[i].branches, self.parts[j].branches)] = block
            impedance[np.ix_(self.parts[j].branches, self.parts[i].branches)] = block.T
        for branch, via in zip(self.via_branches, self.vias):
            impedance[branch, branch] = self.stackup.via_resistance / via[2]
        return impedance

    def admittance(self, omega):
        """Nodal admittance of the conductor nodes and the bulk nodes, the ground left out."""
        branches = np.linalg.inv(self.branch_impedance(omega))
        result = np.zeros((self.size, self.size), dtype=complex)
        n = self.node_count
        result[:n, :n] = self.incidence @ branches @ self.incidence.T
        coupling = 1j * omega * self.coupling
        result[:n, :n] += np.diag(coupling.sum(axis=1)) - coupling
        epitaxial = self.epitaxial_conductance + 1j * omega * self.epitaxial_capacitance
        oxide = 1j * omega * self.ground
        series = oxide * epitaxial / (oxide + epitaxial)
        for part in self.parts:
            rows = np.array([self.node_index[m] for m in part.conductor.nodes])
            result[rows, rows] += series[rows]
            result[rows, part.bulk] -= series[rows]
            result[part.bulk, rows] -= series[rows]
            result[part.bulk, part.bulk] += series[rows].sum()
            k = part.bulk - n
            result[part.bulk, part.bulk] += (self.bulk_conductance[k]
                                             + 1j * omega * self.bulk_capacitance[k])
        return result

    def terminals(self, omega, grounded=()):
        """Admittance seen at every port node, the ports in `grounded` tied to the ground."""
        names, rows = [], []
        for part in self.parts:
            for name, node in zip(part.conductor.port_names, part.conductor.ports):
                if name not in names:
                    names.append(name)
                    rows.append(self.node_index[node])
        full = self.admittance(omega)
        keep = [k for k in range(self.size) if k not in
                {rows[names.index(g)] for g in grounded if g in names}]
        full = full[np.ix_(keep, keep)]
        rows = [keep.index(r) for r, name in zip(rows, names) if name not in grounded]
        names = [name for name in names if name not in grounded]
        inner = [k for k in range(len(keep)) if k not in rows]
        reduced = (full[np.ix_(rows, rows)] - full[np.ix_(rows, inner)]
                   @ np.linalg.solve(full[np.ix_(inner, inner)], full[np.ix_(inner, rows)]))
        return names, reduced

    def loops(self, omega):
        """Impedance of every conductor's series path from port to port, without the shunts."""
        signs = np.zeros((self.branch_count, len(self.parts)))
        for k, part in enumerate(self.parts):
            signs[:, k] = part.path
        return signs.T @ self.branch_impedance(omega) @ signs


def outline_area(conductor):
    """Area of the convex outline of a conductor's segments, in square metres."""
    points = []
    for segment in conductor.segments:
        across = np.array([-(segment.b - segment.a)[1], (segment.b - segment.a)[0]])
        across = across / np.linalg.norm(across) * segment.width / 2
        points += [segment.a + across, segment.a - across, segment.b + across, segment.b - across]
    return scipy.spatial.ConvexHull(np.array(points)).volume * UM * UM


def conductor_signs(conductor):
    """+1 or -1 on each segment and via of the conductor's path from its first port to its
    second, 0 off the path."""
    links = {}
    count = len(conductor.segments)
    for k, link in enumerate([s.nodes for s in conductor.segments] + [v[:2] for v in conductor.vias]):
        links.setdefault(link[0], []).append((link[1], k, 1))
        links.setdefault(link[1], []).append((link[0], k, -1))
    if count + len(conductor.vias) != len(conductor.nodes) - 1:
        raise ModelError(f"{conductor.name} has parallel paths (a loop of metal), which its "
                         f"sectioned model cannot write")
    start, end = conductor.ports
    previous = {start: None}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for other, k, sign in links.get(node, []):
            if other not in previous:
                previous[other] = (node, k, sign)
                queue.append(other)
    signs = np.zeros(count + len(conductor.vias))
    node = end
    while previous[node] is not None:
        node, k, sign = previous[node]
        signs[k] = sign
    return signs[:count], signs[count:]


def path_signs(part, solution):
    """The conductor's path signs over every branch of the solution."""
    segment_signs, via_signs = conductor_signs(part.conductor)
    signs = np.zeros(solution.branch_count)
    signs[part.branches] = segment_signs
    for sign, via in zip(via_signs, part.conductor.vias):
        signs[solution.via_branches[solution.vias.index(via)]] = sign
    return signs


# Written model

class Circuit:
    """Elements of the written subcircuit, which can also be solved in place."""

    def __init__(self):
        self.resistors, self.capacitors, self.inductors, self.couplings = [], [], [], []

    def nodes(self):
        names = []
        for element in self.resistors + self.capacitors + self.inductors:
            for node in element[1:3]:
                if node not in names:
                    names.append(node)
        return names

    def admittance(self, omega, names):
        index = {name: k for k, name in enumerate(names)}
        result = np.zeros((len(names), len(names)), dtype=complex)

        # Nodes missing from the index are the ground
        def stamp(a, b, y):
            i, j = index.get(a), index.get(b)
            if i is not None:
                result[i, i] += y
            if j is not None:
                result[j, j] += y
            if i is not None and j is not None:
                result[i, j] -= y
                result[j, i] -= y

        for _, a, b, value, _ in self.resistors:
            stamp(a, b, 1 / value)
        for _, a, b, value in self.capacitors:
            stamp(a, b, 1j * omega * value)
        count = len(self.inductors)
        position = {element[0]: k for k, element in enumerate(self.inductors)}
        inductance = np.diag([element[3] for element in self.inductors]).astype(float)
        for _, first, second, value, _ in self.couplings:
            i, j = position[first], position[second]
            inductance[i, j] = inductance[j, i] = value * math.sqrt(inductance[i, i] * inductance[j, j])
        incidence = np.zeros((len(names), count))
        for k, element in enumerate(self.inductors):
            if element[1] in index:
                incidence[index[element[1]], k] += 1
            if element[2] in index:
                incidence[index[element[2]], k] -= 1
        result += incidence @ np.linalg.inv(1j * omega * inductance) @ incidence.T
        return result

    def terminals(self, omega, pins, grounded=()):
        names = [n for n in self.nodes() if n not in grounded and n != GROUND]
        full = self.admittance(omega, names)
        rows = [names.index(p) for p in pins if p not in grounded]
        inner = [k for k in range(len(names)) if k not in rows]
        return (full[np.ix_(rows, rows)] - full[np.ix_(rows, inner)]
                @ np.linalg.solve(full[np.ix_(inner, inner)], full[np.ix_(inner, rows)]))


@dataclass
class Route:
    """A conductor's path as nodes from its first port, with the place of each, in um."""
    nodes: list
    branches: list
    places: np.ndarray
    vias: list
    attach: dict

    @property
    def length(self):
        return float(self.places[-1])


def walk_path(part, solution):
    """Order the path's nodes and branches; a node off the path hangs from its branch point."""
    conductor = part.conductor
    links = {}
    own_vias = {b for b, v in zip(solution.via_branches, solution.vias) if v in conductor.vias}
    for branch in list(part.branches) + sorted(own_vias):
        first, second = np.nonzero(solution.incidence[:, branch])[0]
        links.setdefault(first, []).append((second, branch))
        links.setdefault(second, []).append((first, branch))
    on_path = set(np.nonzero(part.path)[0])
    nodes = [solution.node_index[conductor.ports[0]]]
    branches, places = [], [0.0]
    while nodes[-1] != solution.node_index[conductor.ports[1]]:
        other, branch = next((o, b) for o, b in links[nodes[-1]]
                             if b in on_path and (len(nodes) < 2 or o != nodes[-2]))
        length = solution.segments[branch].length if branch < len(solution.segments) else 0.0
        nodes.append(other)
        branches.append(branch)
        places.append(places[-1] + length)
    attach = {node: j for j, node in enumerate(nodes)}
    queue = list(nodes)
    while queue:
        node = queue.pop(0)
        for other, _ in links.get(node, []):
            if other not in attach:
                attach[other] = attach[node]
                queue.append(other)
    vias = [j for j, branch in enumerate(branches) if branch in own_vias]
    return Route(nodes, branches, np.array(places), vias, attach)


def plan_sections(route, count):
    """Boundaries as path indices: both ends of every via, which is a section of its own, then
    the node nearest the middle of the longest section, again and again, until there are
    count sections or no node is left."""
    last = len(route.branches)
    chosen = sorted({j for via in route.vias for j in (via, via + 1) if 0 < j < last})
    while len(chosen) + 1 < count:
        edges = [0] + chosen + [last]
        spans = sorted(((route.places[edges[k + 1]] - route.places[edges[k]], k)
                        for k in range(len(edges) - 1)), reverse=True)
        for span, k in spans:
            inside = range(edges[k] + 1, edges[k + 1])
            if span <= 0 or not inside:
                continue
            middle = (route.places[edges[k]] + route.places[edges[k + 1]]) / 2
            chosen = sorted(chosen + [min(inside, key=lambda j: abs(route.places[j] - middle))])
            break
        else:
            break
    return chosen


@dataclass
class Sections:
    """Sections of one conductor: their kinds, their branches and every node's weights."""
    count: int
    vias: list
    branch_section: dict
    weights: dict


def place_sections(route, boundaries):
    edges = [0] + sorted(boundaries) + [len(route.branches)]
    count = len(edges) - 1
    vias = [k for k in range(count) if edges[k + 1] - edges[k] == 1 and edges[k] in route.vias]
    branch_section = {}
    path_weights = []
    for k in range(count):
        for j in range(edges[k], edges[k + 1]):
            branch_section[route.branches[j]] = k
    for j in range(len(route.nodes)):
        if j in edges:
            path_weights.append([(edges.index(j), 1.0)])
            continue
        k = int(np.searchsorted(edges, j)) - 1
        start, end = route.places[edges[k]], route.places[edges[k + 1]]
        share = (route.places[j] - start) / (end - start)
        path_weights.append([(k, 1 - share), (k + 1, share)])
    weights = {node: path_weights[j] for node, j in route.attach.items()}
    return Sections(count, vias, branch_section, weights)


def fit_ladder(omegas, impedance):
    """R0 + j w L0 and parallel R-L branches with fixed time constants, fitted by NNLS."""
    taus = 1 / (2 * math.pi * LADDER_POLES_HZ)
    resistance, inductance = impedance.real, impedance.imag / omegas
    rows, values = [], []
    for omega, r, l in zip(omegas, resistance, inductance):
        x = (omega * taus) ** 2
        rows.append(np.concatenate([[1.0, 0.0], x / (1 + x)]) / r)
        values.append(1.0)
        rows.append(np.concatenate([[0.0, 1.0], taus / (1 + x)]) / l)
        values.append(1.0)
    solution, _ = scipy.optimize.nnls(np.array(rows), np.array(values))
    r0, l0, branches = solution[0], solution[1], solution[2:]
    keep = branches > 1e-6 * (r0 + branches.sum())
    return r0, l0, [(r, r * t) for r, t in zip(branches[keep], taus[keep])]


@dataclass
class Written:
    circuit: Circuit
    sections: list
    dropped_capacitance: float


def section_names(name, count, ports):
    lower = name.lower()
    return [ports[0]] + [f"{lower}_{k}" for k in range(1, count)] + [ports[1]]


def build_written(solution, routes, plans, bounds, signs_of_k):
    """The subcircuit's elements for the given boundaries of each conductor."""
    parts = solution.parts
    layouts = [place_sections(route, plan) for route, plan in zip(routes, plans)]

    # One column per line section; vias are plain resistors
    columns = []
    for k, layout in enumerate(layouts):
        columns += [(k, a) for a in range(layout.count) if a not in layout.vias]
    column = {key: c for c, key in enumerate(columns)}
    selector = np.zeros((solution.branch_count, len(columns)))
    for k, (part, layout) in enumerate(zip(parts, layouts)):
        for branch, section in layout.branch_section.items():
            if (k, section) in column:
                selector[branch, column[k, section]] = part.path[branch]

    # Section impedances over the fit; each keeps the others' mutual at 28 GHz and takes the
    # frequency dependence of its row into its own ladder
    omegas = 2 * math.pi * FIT_HZ
    reference = 2 * math.pi * REFERENCE_HZ
    matrices = [selector.T @ solution.branch_impedance(w) @ selector for w in omegas]
    mutual = (selector.T @ solution.branch_impedance(reference) @ selector).imag / reference

    circuit = Circuit()
    main = []
    for k, (part, layout) in enumerate(zip(parts, layouts)):
        name = part.conductor.name
        nodes = section_names(name, layout.count, part.conductor.port_names)
        own = [column[k, a] for a in range(layout.count) if (k, a) in column]
        for a in range(layout.count):
            label = f"{name.lower()}_{a + 1}"
            if a in layout.vias:
                branch = next(b for b, s in layout.branch_section.items() if s == a)
                via = solution.vias[list(solution.via_branches).index(branch)]
                circuit.resistors.append((f"R{label}v", nodes[a], nodes[a + 1],
                                          solution.stackup.via_resistance / via[2], 0.0))
                continue
            row = column[k, a]
            others = [c for c in own if c != row]
            target = np.array([m[row, own].sum() for m in matrices])
            target = target - 1j * omegas * mutual[row, others].sum()
            r0, l0, ladder = fit_ladder(omegas, target)
            tc = temperature_coefficient(layout, a, solution)
            inductor = f"L{label}"
            circuit.inductors.append((inductor, nodes[a], f"{label}_r", l0, None))
            main.append((inductor, row, l0, k))
            chain = [(f"R{label}", r0, tc, None, None)]
            chain += [(f"R{label}p{m + 1}", r, tc / 2, f"L{label}p{m + 1}", l)
                      for m, (r, l) in enumerate(ladder)]
            here = f"{label}_r"
            for step, (resistor, value, coefficient, parallel, inductance) in enumerate(chain):
                after = nodes[a + 1] if step == len(chain) - 1 else f"{label}_{step + 1}"
                circuit.resistors.append((resistor, here, after, value, coefficient))
                if parallel:
                    circuit.inductors.append((parallel, here, after, inductance, None))
                here = after

    # Couplings of every pair of line sections; those between conductors carry the bound
    scale = coupling_scales(solution, main)
    for x in range(len(main)):
        for y in range(x + 1, len(main)):
            (first, row_a, l_a, i), (second, row_b, l_b, j) = main[x], main[y]
            value = mutual[row_a, row_b] / math.sqrt(l_a * l_b)
            expression = None
            if i != j:
                pair = (parts[i].conductor.name, parts[j].conductor.name)
                raise_by = signs_of_k[pair] * bounds[pair]
                expression = (scale[i, j], raise_by, DISTURBED.get(pair))
                value += scale[i, j] * raise_by
            if abs(value) >= 1:
                raise ModelError(f"the coupling of {first} and {second} is {value:.3f}, "
                                 f"not below 1 in magnitude")
            circuit.couplings.append((f"K{first[1:]}_{second[1:]}", first, second, value,
                                      expression))

    dropped = shunt_elements(circuit, solution, layouts)
    return Written(circuit, layouts, dropped)


def temperature_coefficient(layout, section, solution):
    """The coefficient of a section's metals, weighted by their DC resistance."""
    weights, total = 0.0, 0.0
    for branch, place in layout.branch_section.items():
        if place != section or branch >= len(solution.segments):
            continue
        segment = solution.segments[branch]
        metal = solution.stackup.metals[segment.layer]
        resistance = metal.sheet_resistance * segment.length / segment.width
        weights += resistance * metal.temperature_coefficient
        total += resistance
    return weights / total if total else 0.0


def coupling_scales(solution, main):
    """Factor on each section pair's coupling that moves the inductors' coupling by one unit."""
    omega = 2 * math.pi * REFERENCE_HZ
    loops = solution.loops(omega).imag / omega
    roots = np.zeros(len(solution.parts))
    for _, _, l0, k in main:
        roots[k] += math.sqrt(l0)
    return np.sqrt(np.outer(np.diag(loops), np.diag(loops))) / np.outer(roots, roots)


CAPACITANCE_FLOOR = 1e-18


def shunt_elements(circuit, solution, layouts):
    """Oxide, epitaxial and bulk elements at the section nodes, and the couplings between them."""
    names = {}
    for k, (part, layout) in enumerate(zip(solution.parts, layouts)):
        names[k] = section_names(part.conductor.name, layout.count, part.conductor.port_names)
    section_nodes = []
    for k in names:
        section_nodes += [n for n in names[k] if n not in section_nodes]
    column = {name: c for c, name in enumerate(section_nodes)}
    weights = np.zeros((solution.node_count, len(section_nodes)))
    for k, layout in enumerate(layouts):
        for node, spread in layout.weights.items():
            for index, weight in spread:
                weights[node, column[names[k][index]]] += weight

    # Ground and epitaxial elements go to the section nodes in the nodes' shares
    ground = weights.T @ solution.ground
    conductance = weights.T @ solution.epitaxial_conductance
    capacitance = weights.T @ solution.epitaxial_capacitance
    for k, part in enumerate(solution.parts):
        name = part.conductor.name.lower()
        bulk = f"{name}_bulk"
        for index, node in enumerate(names[k]):
            c = column[node]
            surface = f"{name}_s{index}"
            circuit.capacitors.append((f"C{name}_ox{index}", node, surface, ground[c]))
            circuit.resistors.append((f"R{name}_epi{index}", surface, bulk, 1 / conductance[c], 0.0))
            circuit.capacitors.append((f"C{name}_epi{index}", surface, bulk, capacitance[c]))
        circuit.resistors.append((f"R{name}_bulk", bulk, GROUND, 1 / solution.bulk_conductance[k],
                                  0.0))
        circuit.capacitors.append((f"C{name}_bulk", bulk, GROUND, solution.bulk_capacitance[k]))

    # Couplings between nodes, projected onto the section nodes. A coupling between two nodes
    # moves with the difference of their weights, so that two neighbours of one line, which
    # share a section, bridge it only by the square of their distance's share. Some projected
    # elements are negative; the projected matrix stays positive semidefinite, so the network
    # stays passive, and keeping them is what makes the sections converge on the full solution.
    laplacian = np.diag(solution.coupling.sum(axis=1)) - solution.coupling
    projected = weights.T @ laplacian @ weights
    dropped = 0.0
    count = 0
    for a in range(len(section_nodes)):
        for b in range(a + 1, len(section_nodes)):
            value = -projected[a, b]
            if abs(value) < CAPACITANCE_FLOOR:
                dropped += value
                continue
            count += 1
            circuit.capacitors.append((f"Cc{count}", section_nodes[a], section_nodes[b], value))
    return dropped


# Couplings and their bound

def couplings(loops):
    """Coupling coefficient of every pair from the loop impedances' imaginary parts."""
    inductance = loops.imag
    diagonal = np.sqrt(np.diag(inductance))
    return inductance / np.outer(diagonal, diagonal)


def loop_impedance(traced, stackup, settings, omega, log=report):
    """Impedance of every conductor's path from port to port, shunts left out, solved directly
    at one frequency; this serves meshes too fine for the modes of the full solution."""
    conductors = traced.conductors
    blocks, signs = [], []
    for conductor in conductors:
        segments = conductor.segments
        filaments = mesh(segments, stackup, settings["width"], settings["thickness"],
                         settings["ratio"])
        centres = mesh(segments, stackup, 1, 1)
        matrix = inductance_matrix(segments, filaments, centres, stackup, settings["near"])
        incidence = np.zeros((len(filaments), len(segments)))
        incidence[np.arange(len(filaments)), filaments.segment] = 1.0
        impedance = np.diag(filaments.resistance) + 1j * omega * matrix
        admittance = incidence.T @ scipy.linalg.solve(impedance, incidence, assume_a="sym")
        blocks.append(np.linalg.inv(admittance))
        signs.append(conductor_signs(conductor))
        log(f"{conductor.name}: {len(filaments)} filaments solved at "
            f"{omega / 2 / math.pi / 1e9:.3g} GHz")
    loops = np.zeros((len(conductors), len(conductors)), dtype=complex)
    for i, conductor in enumerate(conductors):
        segment_signs, via_signs = signs[i]
        loops[i, i] = segment_signs @ blocks[i] @ segment_signs + sum(
            abs(sign) * stackup.via_resistance / via[2]
            for sign, via in zip(via_signs, conductor.vias))
        for j in range(i + 1, len(conductors)):
            mutual = mutual_between(conductor.segments, conductors[j].segments, stackup, settings)
            loops[i, j] = loops[j, i] = 1j * omega * segment_signs @ mutual @ signs[j][0]
    return loops


def coupling_bounds(solution, traced, stackup):
    """Richardson bound of each pair's coupling from the change to the fine mesh."""
    omega = 2 * math.pi * REFERENCE_HZ
    standard = couplings(solution.loops(omega))
    fine = couplings(loop_impedance(traced, stackup, FINE_MESH, omega))
    pitch = min(FINE_MESH["width"] / STANDARD_MESH["width"],
                FINE_MESH["thickness"] / STANDARD_MESH["thickness"])
    factor = pitch / (pitch - 1)
    names = [c.name for c in traced.conductors]
    bounds, signs_of_k, computed, finer = {}, {}, {}, {}
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            pair = (names[i], names[j])
            computed[pair] = float(standard[i, j])
            finer[pair] = float(fine[i, j])
            bounds[pair] = factor * abs(fine[i, j] - standard[i, j])
            signs_of_k[pair] = 1.0 if standard[i, j] >= 0 else -1.0
    return computed, finer, bounds, signs_of_k, factor


# Figures

Z0 = 50.0


def transmission(impedance, pins, conductor):
    """S21 between 50 ohm ports at a conductor's two pins, the others open.

    An inductor with a grounded pin is read as a shunt across a 50 ohm through line.
    """
    first, second = conductor.port_names
    if second not in pins:
        z = impedance[pins.index(first), pins.index(first)]
        return 2 * z / (2 * z + Z0)
    i, j = pins.index(first), pins.index(second)
    z11, z12, z21, z22 = impedance[i, i], impedance[i, j], impedance[j, i], impedance[j, j]
    return 2 * z21 * Z0 / ((z11 + Z0) * (z22 + Z0) - z12 * z21)


def compare(solution, circuit, frequencies=CHECK_HZ):
    """S21 of the full solution and of the written circuit, VSS grounded, per conductor."""
    rows = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        pins, full = solution.terminals(omega, grounded=(GROUND,))
        written = circuit.terminals(omega, pins, grounded=(GROUND,))
        full_z, written_z = np.linalg.inv(full), np.linalg.inv(written)
        for part in solution.parts:
            a = transmission(full_z, pins, part.conductor)
            b = transmission(written_z, pins, part.conductor)
            rows.append({"inductor": part.conductor.name, "frequency_ghz": frequency / 1e9,
                         "full": a, "written": b,
                         "error_db": 20 * math.log10(abs(b) / abs(a)),
                         "error_degrees": math.degrees(np.angle(b / a))})
    return rows


def misses(rows):
    """Check rows whose S21 error lies beyond the limit in magnitude or in phase."""
    return [row for row in rows if abs(row["error_db"]) > S21_LIMIT_DB
            or abs(row["error_degrees"]) > S21_LIMIT_DEGREES]


def largest_couplings(pairs, count=COUPLING_PRINTED):
    return sorted(pairs, key=lambda pair: -abs(pair["k"]))[:count]


def two_port(solution, omega, conductor):
    """The conductor's two-port, its pins as ports over the ground and the other pins open."""
    pins, admittance = solution.terminals(omega)
    impedance = np.linalg.inv(admittance)
    rows = [pins.index(p) for p in conductor.port_names]
    return np.linalg.inv(impedance[np.ix_(rows, rows)])


def series_figures(solution, conductor, frequency=REFERENCE_HZ):
    """L and Q of the series path, from the pi equivalent's series branch -1 / Y21."""
    omega = 2 * math.pi * frequency
    series = -1 / two_port(solution, omega, conductor)[0, 1]
    return series.imag / omega, series.imag / series.real


def self_resonance(solution, conductor):
    """Lowest frequency at which the input reactance with the far pin grounded crosses zero."""
    def reactance(frequency):
        return (1 / two_port(solution, 2 * math.pi * frequency, conductor)[0, 0]).imag

    previous = None
    for frequency in RESONANCE_GRID_HZ:
        value = reactance(frequency)
        if previous is not None and previous[1] > 0 >= value:
            low, high = previous[0], frequency
            for _ in range(RESONANCE_STEPS):
                middle = math.sqrt(low * high)
                if reactance(middle) > 0:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
        previous = (frequency, value)
    return None


def dc_resistance(solution, part):
    return float(part.path @ solution.branch_impedance(0.0).real @ part.path)


# Output

QUASI_STATIC = ("quasi-static model from partial inductances of filaments and a capacitance "
                "solution over the silicon; it has no radiation, no retardation beyond its pi "
                "sections, and the substrate as lumped layers")


# Nine digits, since S21 near a transmission zero feels the written values' rounding
def number(value):
    return f"{value:.9e}"


def spice_text(written, source):
    circuit = written.circuit
    lines = ["* radka28 inductors, quasi-static model of the drawn cell",
             "",
             f"* Written by radka28/inductors.py from {source}; do not edit.",
             "* Partial inductances of filaments and a capacitance solution over the silicon,",
             "* with no radiation and no retardation beyond the pi sections. q is accepted and",
             "* unused. Each k_ parameter adds to the computed coupling of its two inductors,",
             "* and the computed couplings are written raised by their error bound. Metal",
             "* resistors follow temperature from the sheet resistance targets at 27 C.",
             f".subckt {CELL} {' '.join(PORTS)}",
             "+ q=15 " + " ".join(f"{p}=0" for p in DISTURBED.values()),
             ""]
    lines.append("* Series sections")
    for name, a, b, value, _ in circuit.inductors:
        lines.append(f"{name} {a} {b} {number(value)}")
    for name, a, b, value, tc in circuit.resistors:
        if "_epi" in name or "_bulk" in name:
            continue
        lines.append(f"{name} {a} {b} {number(value)}" + (f" tc1={tc:.4e}" if tc else ""))
    lines += ["", "* Oxide, epitaxial layer and bulk"]
    for name, a, b, value, _ in circuit.resistors:
        if "_epi" in name or "_bulk" in name:
            lines.append(f"{name} {a} {b} {number(value)}")
    for name, a, b, value in circuit.capacitors:
        lines.append(f"{name} {a} {b} {number(value)}")
    lines += ["", "* Couplings"]
    for name, first, second, value, expression in circuit.couplings:
        if expression is None or expression[2] is None:
            lines.append(f"{name} {first} {second} {number(value)}")
            continue
        scale, raise_by, parameter = expression
        base = value - scale * raise_by
        lines.append(f"{name} {first} {second} "
                     f"{{{number(base)}+{number(scale)}*({number(raise_by)}+{parameter})}}")
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


# Check with ngspice

def ngspice_deck(spice, parts, frequencies=CHECK_HZ):
    """A deck with one copy of the written subcircuit for each inductor, which is driven
    from 50 ohm and loaded by 50 ohm, the other pins open."""
    lines = ["Written inductor model between 50 ohm ports", "",
             f".include {Path(spice).resolve()}", ""]
    probes = []
    for k, part in enumerate(parts):
        first, second = part.conductor.port_names
        pins = {pin: ("0" if pin == GROUND else f"c{k}_{pin}") for pin in PORTS}
        lines.append(f"X{k} {' '.join(pins[p] for p in PORTS)} {CELL}")
        lines.append(f"Vsource{k} c{k}_source 0 dc 0 ac 1")
        lines.append(f"Rsource{k} c{k}_source {pins[first]} {Z0}")
        load = pins[second] if second != GROUND else pins[first]
        lines.append(f"Rload{k} {load} 0 {Z0}")
        for pin in PORTS:
            if pin not in (first, second, GROUND):
                lines.append(f"Ropen{k}_{pin} {pins[pin]} 0 1e9")
        probes.append(f"v({load})")
        lines.append("")
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for k, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        lines.append(f"write check_{k}.raw {' '.join(probes)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_check(spice, solution, folder, frequencies=CHECK_HZ):
    """S21 of the written file from ngspice against the full solution, VSS grounded."""
    import subprocess

    from radka28.ngspice import read_raw

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "check.cir"
    deck.write_text(ngspice_deck(spice, solution.parts, frequencies))
    for k in range(len(frequencies)):
        (folder / f"check_{k}.raw").unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for k, frequency in enumerate(frequencies):
        raw = read_raw(folder / f"check_{k}.raw")
        omega = 2 * math.pi * frequency
        pins, admittance = solution.terminals(omega, grounded=(GROUND,))
        impedance = np.linalg.inv(admittance)
        for part in solution.parts:
            first, second = part.conductor.port_names
            load = second if second != GROUND else first
            index = [p.conductor.name for p in solution.parts].index(part.conductor.name)
            written = 2 * complex(raw[f"v(c{index}_{load.lower()})"][0])
            full = transmission(impedance, pins, part.conductor)
            rows.append({"inductor": part.conductor.name, "frequency_ghz": frequency / 1e9,
                         "full": full, "written": written,
                         "error_db": 20 * math.log10(abs(written) / abs(full)),
                         "error_degrees": math.degrees(np.angle(written / full))})
    return rows


def build_model(gds, stackup_path, cell=CELL, inductors=INDUCTORS, required=tuple(LAYERS),
                log=report):
    """Trace, solve and section the drawn inductors; returns everything the outputs need."""
    started = time.process_time()
    log(QUASI_STATIC)
    stackup = load_stackup(stackup_path)
    log(f"reading {gds}")
    drawing = read_layout(gds, cell, required)
    traced = trace(drawing, inductors)
    log(f"traced {len(traced.conductors)} inductors in cell {drawing.cell}"
        + (f", {traced.ignored} segments joined to no port ignored" if traced.ignored else ""))
    solution = Solution(traced, stackup, log=log)

    # Couplings at the standard and the fine mesh
    computed, finer, bounds, signs_of_k, factor = coupling_bounds(solution, traced, stackup)

    # Add sections while the written model misses the full solution by over half the limit
    routes = [walk_path(part, solution) for part in solution.parts]
    wavelength = 2.99792458e8 / 90e9 / math.sqrt(stackup.oxide_permittivity)
    counts = [2 * len(route.vias) + math.ceil(route.length * UM
                                               / (wavelength / SECTION_WAVELENGTHS))
              for route in routes]
    best = None
    for attempt in range(SECTION_ROUNDS):
        plans = [plan_sections(route, n) for route, n in zip(routes, counts)]
        written = build_written(solution, routes, plans, bounds, signs_of_k)
        counts = [len(plan) + 1 for plan in plans]
        rows = compare(solution, written.circuit, SECTION_CHECK_HZ)
        score = {part.conductor.name: 0.0 for part in solution.parts}
        for row in rows:
            score[row["inductor"]] = max(score[row["inductor"]],
                                         abs(row["error_db"]) / S21_LIMIT_DB,
                                         abs(row["error_degrees"]) / S21_LIMIT_DEGREES)
        log(f"sections {', '.join(f'{p.conductor.name} {n}' for p, n in zip(solution.parts, counts))}: "
            f"worst S21 error {max(abs(r['error_db']) for r in rows):.3f} dB, "
            f"{max(abs(r['error_degrees']) for r in rows):.2f} degrees")
        if best is None or max(score.values()) < best[0]:
            best = (max(score.values()), written, list(counts))
        missing = {name for name, value in score.items() if value > 0.5}
        if not missing:
            break

        # Grow the inductors that miss; once one of them has a section for every branch,
        # grow the others too, since near a transmission zero their coupled resonances
        # show in its S21
        limits = [len(route.branches) for route in routes]
        full = any(n == m for part, n, m in zip(solution.parts, counts, limits)
                   if part.conductor.name in missing)
        grown = [min(m, n + max(1, n // 4)) if part.conductor.name in missing or full else n
                 for part, n, m in zip(solution.parts, counts, limits)]
        if grown == counts:
            break
        counts = grown
    _, written, counts = best
    rows = compare(solution, written.circuit)
    missed = misses(rows)
    for row in missed:
        log(f"check missed: {row['inductor']} at {row['frequency_ghz']:.0f} GHz, written model "
            f"{row['error_db']:+.3f} dB and {row['error_degrees']:+.2f} degrees from the full "
            f"solution (limit {S21_LIMIT_DB} dB, {S21_LIMIT_DEGREES} degrees)")

    figures = {}
    for part, count in zip(solution.parts, counts):
        conductor = part.conductor
        inductance, quality = series_figures(solution, conductor)
        resonance = self_resonance(solution, conductor)
        figures[conductor.name] = {
            "ports": list(conductor.port_names),
            "l_28ghz_ph": inductance * 1e12,
            "q_28ghz": quality,
            "self_resonance_ghz": None if resonance is None else resonance / 1e9,
            "dc_resistance_ohm": dc_resistance(solution, part),
            "length_um": sum(s.length for s in conductor.segments),
            "segments": len(conductor.segments),
            "sections": count,
        }
    pairs = []
    for (first, second), k in computed.items():
        raised = k + signs_of_k[first, second] * bounds[first, second]
        pairs.append({"pair": [first, second], "k": k, "k_fine_mesh": finer[first, second],
                      "bound": bounds[first, second], "written": raised,
                      "parameter": DISTURBED.get((first, second))})
    return {
        "solution": solution, "written": written, "figures": figures, "pairs": pairs,
        "check": rows, "misses": missed, "factor": factor,
        "seconds": time.process_time() - started,
        "drawing": drawing, "stackup": stackup,
    }


def refinement(result):
    """S21 of the full solution with segments and panels of half the length, against the
    standard one, VSS grounded."""
    report("solving again with segments and panels of half the length")
    settings = dict(STANDARD_MESH, segment_um=STANDARD_MESH["segment_um"] / 2,
                    panel_um=STANDARD_MESH["panel_um"] / 2)
    inductors = [(p.conductor.name, *p.conductor.port_names) for p in result["solution"].parts]
    traced = trace(result["drawing"], inductors, settings["segment_um"])
    finer = Solution(traced, result["stackup"], settings)
    rows = []
    for frequency in CHECK_HZ:
        omega = 2 * math.pi * frequency
        pins, standard = result["solution"].terminals(omega, grounded=(GROUND,))
        _, refined = finer.terminals(omega, grounded=(GROUND,))
        for part, other in zip(result["solution"].parts, finer.parts):
            a = transmission(np.linalg.inv(standard), pins, part.conductor)
            b = transmission(np.linalg.inv(refined), pins, other.conductor)
            rows.append({"inductor": part.conductor.name, "frequency_ghz": frequency / 1e9,
                         "error_db": 20 * math.log10(abs(b) / abs(a)),
                         "error_degrees": math.degrees(np.angle(b / a))})
    return rows


def plain(row):
    return {key: ([value.real, value.imag] if isinstance(value, complex) else value)
            for key, value in row.items()}


def summary(result, gds, stackup_path):
    return {
        "model": QUASI_STATIC,
        "gds": str(gds), "cell": result["drawing"].cell, "stackup": str(stackup_path),
        "l_and_q": "series branch of the pi equivalent, Z = -1/Y21 with the pins as ports over "
                   "the ground and the other pins open: L = Im(Z)/omega, Q = Im(Z)/Re(Z)",
        "self_resonance": "lowest frequency where Im(1/Y11) crosses zero, the far pin grounded",
        "mesh": STANDARD_MESH, "fine_mesh": FINE_MESH,
        "coupling_bound": (f"{result['factor']:.2f} times the change of k from the standard to "
                           f"the fine mesh at 28 GHz (Richardson, first order)"),
        "fit_ghz": list(FIT_HZ / 1e9),
        "cpu_seconds": result["seconds"],
        "dropped_capacitance_ff": result["written"].dropped_capacitance * 1e15,
        "inductors": result["figures"],
        "couplings": result["pairs"],
        "check_limit": {"db": S21_LIMIT_DB, "degrees": S21_LIMIT_DEGREES},
        "check_python": [plain(row) for row in result["check"]],
        "check_ngspice": [plain(row) for row in result.get("ngspice", [])],
        "refinement": result.get("refinement"),
        "stackup_sources": {f"{group}.{name}": source
                            for (group, name), source in result["stackup"].sources.items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, required=True, help="GDS of the inductor cell")
    parser.add_argument("--out", type=Path, required=True, help="output folder")
    parser.add_argument("--stackup", type=Path, default=Path(__file__).with_name("stackup.toml"))
    parser.add_argument("--cell", default=CELL, help=f"cell to read (default {CELL})")
    parser.add_argument("--refine", action="store_true",
                        help="also solve with segments and panels of half the length, and print "
                             "how far S21 of the full solution moves")
    args = parser.parse_args(argv)
    try:
        result = build_model(args.gds, args.stackup, args.cell)
    except ModelError as error:
        print(f"inductors: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    spice = args.out / f"{CELL}_em.spice"
    spice.write_text(spice_text(result["written"], args.gds))

    # Read the written file back through ngspice
    report(f"checking {spice} in ngspice against the full solution")
    try:
        result["ngspice"] = ngspice_check(spice, result["solution"], args.out / "ngspice")
    except (ModelError, OSError) as error:
        print(f"inductors: error: {error}", file=sys.stderr)
        return 1
    missed = misses(result["ngspice"])
    if args.refine:
        result["refinement"] = refinement(result)
    figures = args.out / "inductors.json"
    figures.write_text(json.dumps(summary(result, args.gds, args.stackup), indent=2) + "\n")

    report("figures of the model at 28 GHz (series branch of the pi equivalent)")
    for name, item in result["figures"].items():
        resonance = item["self_resonance_ghz"]
        resonance = "above 500 GHz" if resonance is None else f"{resonance:.1f} GHz"
        report(f"  {name:<4} L {item['l_28ghz_ph']:7.1f} pH  Q {item['q_28ghz']:5.1f}  "
               f"self-resonance {resonance}  sections {item['sections']}")
    report("largest couplings (computed, bound, written)")
    for pair in largest_couplings(result["pairs"]):
        report(f"  {pair['pair'][0]}-{pair['pair'][1]:<4} {pair['k']:+.5f}  "
               f"{pair['bound']:.5f}  {pair['written']:+.5f}")
    report("written model in ngspice against the full solution, S21 (dB, degrees)")
    for row in result["ngspice"]:
        report(f"  {row['inductor']:<4} {row['frequency_ghz']:3.0f} GHz  |S21| "
               f"{abs(row['full']):.4f}  {row['error_db']:+.3f}  {row['error_degrees']:+.2f}")
    for row in result.get("refinement", []):
        report(f"  refined {row['inductor']:<4} {row['frequency_ghz']:3.0f} GHz  "
               f"{row['error_db']:+.3f} dB  {row['error_degrees']:+.2f} degrees")
    report(f"wrote {spice} and {figures} in {result['seconds']:.1f} s of CPU")
    if missed:
        report(f"error: the written model misses the full solution by more than "
               f"{S21_LIMIT_DB} dB or {S21_LIMIT_DEGREES} degrees in {len(missed)} checks")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Floor plan of the radka28 inductors."""

import math
import tomllib

NAMES = ("Lb", "Le", "Lc1", "Lb2", "Lc2", "Lo")
FACINGS = ("south", "north", "east", "west")

# Core outline and the pads of its inductor pins, as the core's GDS has them (um)
CORE = (0.0, 0.0, 633.43, 321.0)
PADS = {
    "lbin1": (598.7, 103.53, 604.7, 108.0),
    "base1": (588.7, 103.53, 594.7, 108.0),
    "emitter1": (540.7, 99.5, 583.2, 104.5),
    "collector1": (585.815, 113.615, 591.815, 119.615),
    "supply1": (556.53, 66.33, 562.53, 72.33),
    "feed2": (597.1, 287.4, 603.1, 293.4),
    "base2": (566.7, 109.5, 572.7, 113.47),
    "collector2": (558.215, 130.015, 564.215, 136.015),
    "supply2": (556.53, 165.33, 562.53, 171.33),
    "output2": (548.7, 120.0, 554.7, 124.5),
}

# TopVia2 array rules (um)
VIA = 0.9
VIA_SPACE = 1.06
VIA_ENCLOSURE = 0.5

# Channel east of the core: tracks of Lb and Lc1 going south, Lc2 going north
T1 = (635.43, 640.43)
T2 = (642.43, 647.43)
T3 = (649.43, 654.43)
T4 = (656.43, 661.43)
N1 = (635.53, 640.53)
N2 = (642.53, 647.53)

# TopMetal1 dives of T1 to T3 under Le's lanes
DIVE_TOP = (96.53, 101.53)
DIVE_BOTTOM = (70.44, 74.3)

# Where Lb's feeds change tracks, and where Lc1's supply feed crosses the channel
TWIST = 66.0
SUPPLY1_CROSSING = (15.0, 20.0)

# Lb2's base feed climbs the far side of the stage column, away from Lc2's feeds
B2_TRACK = (610.43, 615.43)
LB2_RISER = (690.0, 695.0)


def load(path):
    """Sizes and placements, checked for completeness."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    sizes = {}
    for name in NAMES:
        if name not in table:
            raise ValueError(f"{path}: no entry for {name}")
        entry = table[name]
        missing = [key for key in ("w", "s", "d", "nr_r", "x", "y", "facing") if key not in entry]
        if missing:
            raise ValueError(f"{path}: {name} lacks {', '.join(missing)}")
        if entry["facing"] not in FACINGS:
            raise ValueError(f"{path}: {name} faces {entry['facing']!r}, not one of {FACINGS}")
        if entry["nr_r"] not in (1, 2):
            raise ValueError(f"{path}: {name} has nr_r {entry['nr_r']}; inductor2 is drawn with 1 or 2 turns")
        sizes[name] = dict(entry)
    extra = set(table) - set(NAMES)
    if extra:
        raise ValueError(f"{path}: unknown entries {', '.join(sorted(extra))}")
    return sizes


def marker_size(spec):
    """Flat-to-flat size of the PCell's IND octagon, as the PCell draws it for a d at or above its least."""
    w, s, d, turns = spec["w"], spec["s"], spec["d"], spec["nr_r"]
    return d + 2 * turns * (s + w + 0.01) - 2 * s + 60.0


def place(spec, x, y):
    """A point of the PCell's own frame (terminals on y = 0, coil toward +y) in the macro's frame."""
    ax, ay = spec["x"], spec["y"]
    return {"south": (ax + x, ay + y), "north": (ax - x, ay - y),
            "east": (ax - y, ay + x), "west": (ax + y, ay - x)}[spec["facing"]]


def sorted_box(box):
    x1, y1, x2, y2 = box
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def box_of(points):
    xs, ys = zip(*points)
    return (min(xs), min(ys), max(xs), max(ys))


def stub(spec, terminal):
    """The part of a terminal's lead outside the marker, 1 um long, in the macro's frame."""
    half = (spec["w"] + spec["s"]) / 2
    centre = -half if terminal == "LA" else half
    w = spec["w"]
    return box_of([place(spec, centre - w / 2, -1.0), place(spec, centre + w / 2, 0.0)])


def marker_box(spec):
    size = marker_size(spec)
    return box_of([place(spec, -size / 2, 0.0), place(spec, size / 2, size)])


def vias(box):
    """TopVia2 squares filling a box where both top metals lie, at the least enclosure and space."""
    x1, y1, x2, y2 = box
    pitch = VIA + VIA_SPACE
    columns = math.floor((x2 - x1 - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)
    rows = math.floor((y2 - y1 - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a TopVia2 in {box}")
    left = (x1 + x2 - (columns * pitch - VIA_SPACE)) / 2
    bottom = (y1 + y2 - (rows * pitch - VIA_SPACE)) / 2
    return [(round(left + i * pitch, 3), round(bottom + j * pitch, 3),
             round(left + i * pitch + VIA, 3), round(bottom + j * pitch + VIA, 3))
            for i in range(columns) for j in range(rows)]


class Conductor:
    """One inductor with its feeds: the shapes drawn in the top cell and its port labels."""

    def __init__(self, name, spec):
        self.name = name
        self.spec = spec
        self.shapes = []
        self.labels = []
        self.feeds = []

    def port(self, text, x, y):
        """Label a port on its pad and start its feed, whose shapes follow in order toward the PCell."""
        self.labels.append((text, round(x, 3), round(y, 3)))
        self.feeds.append([])

    def metal(self, layer, x1, y1, x2, y2):
        shape = (layer, (round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3)))
        self.shapes.append(shape)
        self.feeds[-1].append(shape)

    def top(self, *box):
        self.metal("TopMetal2", *box)

    def under(self, *box):
        self.metal("TopMetal1", *box)

    def cut(self, *box):
        for square in vias(sorted_box(box)):
            self.shapes.append(("TopVia2", square))
            self.feeds[-1].append(("TopVia2", square))

    def lead(self, terminal, toward):
        """Join a terminal of the PCell to the end of a feed at the point toward, outside the marker.

        A two-turn inductor2 has its leads on TopMetal1; the feed then meets the lead there and
        also covers it on TopMetal2 with vias, because the kit's LVS deck joins an inductor's
        port to TopMetal2 alone.
        """
        x1, y1, x2, y2 = stub(self.spec, terminal)
        facing = self.spec["facing"]
        outward = -1.0 if facing in ("west", "south") else 1.0
        if facing in ("east", "west"):
            edge = x2 if facing == "west" else x1
            box = (toward, y1, edge, y2)
            patch = (edge, y1, edge + 4.9 * outward, y2)
        else:
            edge = y2 if facing == "south" else y1
            box = (x1, toward, x2, edge)
            patch = (x1, edge, x2, edge + 4.9 * outward)
        layer = "TopMetal2" if self.spec["nr_r"] == 1 else "TopMetal1"
        if abs(toward - edge) > 1e-6:
            self.metal(layer, *box)
        if self.spec["nr_r"] == 2:
            self.top(*patch)
            self.cut(*sorted_box(patch))


def conductors(sizes):
    """Every inductor's feeds, each from its core pad to its PCell."""
    found = {}

    # Lb: both feeds east beside each other, then south in the channel and west under RFIN's corridor.
    # The two feeds change tracks once, so that Lc1's feeds beside them see a pair turned both ways.
    lb = found["Lb"] = Conductor("Lb", sizes["Lb"])
    spec = lb.spec
    if spec["facing"] != "east":
        raise ValueError("Lb's feeds reach it from the east")
    upper = stub(spec, "LB")
    lower = stub(spec, "LA")
    pad = PADS["base1"]
    lb.port("base1", 591.7, 105.765)
    lb.top(pad[0], DIVE_TOP[0], pad[2], pad[3])
    lb.top(pad[0], DIVE_TOP[0], T1[1], DIVE_TOP[1])
    lb.cut(T1[0], DIVE_TOP[0], T1[1], DIVE_TOP[1])
    lb.under(T1[0], DIVE_BOTTOM[0], T1[1], DIVE_TOP[1])
    lb.cut(T1[0], DIVE_BOTTOM[0], T1[1], DIVE_BOTTOM[1])
    lb.top(T1[0], TWIST - 5.0, T1[1], DIVE_BOTTOM[1])
    lb.top(T1[0], TWIST - 5.0, T2[1], TWIST)
    lb.top(T2[0], lower[3] - 5.0, T2[1], TWIST)
    lb.cut(T2[0], lower[3] - 5.0, T2[1], lower[3])
    lb.under(lower[0], lower[3] - 5.0, T2[1], lower[3])
    lb.lead("LA", lower[0])
    pad = PADS["lbin1"]
    lb.port("lbin1", 601.7, 105.765)
    lb.top(pad[0], pad[1], T2[1], pad[3])
    lb.top(T2[0], DIVE_TOP[0], T2[1], pad[3])
    lb.cut(T2[0], DIVE_TOP[0], T2[1], DIVE_TOP[1])
    lb.under(T2[0], TWIST - 12.0, T2[1], DIVE_TOP[1])
    lb.under(T1[0], TWIST - 12.0, T2[1], TWIST - 7.0)
    lb.cut(T1[0], TWIST - 12.0, T1[1], TWIST - 7.0)
    lb.top(T1[0], upper[1], T1[1], TWIST - 7.0)
    lb.cut(T1[0], upper[1], T1[1], upper[1] + 5.0)
    lb.under(upper[0], upper[1], T1[1], upper[1] + 5.0)
    lb.lead("LB", upper[0])

    # Le: its foot dives from the VSS point under the emitter rails, and both feeds cross the channel
    le = found["Le"] = Conductor("Le", sizes["Le"])
    spec = le.spec
    if spec["facing"] != "west":
        raise ValueError("Le's feeds reach it from the west")
    upper = stub(spec, "LA")
    lower = stub(spec, "LB")
    le.port("emitter1", 575.35, 102.0)
    le.top(567.5, 90.87, 583.2, 104.5)
    le.top(567.5, 90.87, 642.43, 94.53)
    le.top(638.43, upper[1], 642.43, 94.53)
    le.top(638.43, upper[1], upper[0], upper[3])
    le.lead("LA", 638.43)
    le.port("VSS", 561.925, 111.39)
    le.top(560.54, 107.5, 563.31, 115.28)
    le.cut(560.54, 107.5, 563.31, 115.28)
    le.under(560.54, 89.0, 563.31, 115.28)
    le.cut(560.54, 89.0, 563.31, 92.86)
    le.top(560.54, 85.87, 563.31, 92.86)
    le.top(560.54, 85.87, 636.43, 88.87)
    le.top(633.43, lower[1], 636.43, 88.87)
    le.top(633.43, lower[1], lower[0], lower[3])
    le.lead("LB", 633.43)

    # Lc1: the collector feed runs down the channel's third track, the supply feed under the others
    lc1 = found["Lc1"] = Conductor("Lc1", sizes["Lc1"])
    spec = lc1.spec
    if spec["facing"] != "west":
        raise ValueError("Lc1's feeds reach it from the west")
    upper = stub(spec, "LA")
    lower = stub(spec, "LB")
    pad = PADS["supply1"]
    lc1.port("supply1", 559.53, 69.33)
    low, high = SUPPLY1_CROSSING
    lc1.top(pad[0], 67.33, 590.0, pad[3])
    lc1.top(585.0, low, 590.0, pad[3])
    lc1.cut(585.0, low, 590.0, high)
    lc1.under(585.0, low, T4[1], high)
    lc1.cut(T4[0], low, T4[1], high)
    lc1.top(T4[0], upper[1], T4[1], high)
    lc1.top(T4[0], upper[1], upper[0], upper[3])
    lc1.lead("LA", T4[0])
    pad = PADS["collector1"]
    lc1.port("collector1", 588.815, 116.615)
    lc1.top(pad[0], 114.615, T3[1], pad[3])
    lc1.top(T3[0], DIVE_TOP[0], T3[1], pad[3])
    lc1.cut(T3[0], DIVE_TOP[0], T3[1], DIVE_TOP[1])
    lc1.under(T3[0], DIVE_BOTTOM[0], T3[1], DIVE_TOP[1])
    lc1.cut(T3[0], DIVE_BOTTOM[0], T3[1], DIVE_BOTTOM[1])
    lc1.top(T3[0], lower[1], T3[1], DIVE_BOTTOM[1])
    lc1.top(T3[0], lower[1], lower[0], lower[3])
    lc1.lead("LB", T3[0])

    # Lb2: the base feed dives under the output feed and climbs beside the stage, N's feed crosses Lc2
    lb2 = found["Lb2"] = Conductor("Lb2", sizes["Lb2"])
    spec = lb2.spec
    if spec["facing"] != "west":
        raise ValueError("Lb2's feeds reach it from the west")
    upper = stub(spec, "LA")
    lower = stub(spec, "LB")
    pad = PADS["feed2"]
    lb2.port("feed2", 600.1, 290.4)
    lb2.top(pad[0], 288.4, 633.53, 293.4)
    lb2.cut(631.54, 288.4, 633.53, 293.4)
    lb2.under(631.54, 288.4, 652.1, 293.4)
    lb2.cut(N2[1] + 2.0, 288.4, 652.1, 293.4)
    lb2.top(N2[1] + 2.0, 288.4, LB2_RISER[1], 293.4)
    lb2.top(LB2_RISER[0], upper[1], LB2_RISER[1], 293.4)
    lb2.top(LB2_RISER[0], upper[1], upper[0], upper[3])
    lb2.lead("LA", LB2_RISER[0])
    pad = PADS["base2"]
    lb2.port("base2", 569.7, 111.485)
    lb2.top(pad[0], pad[1], pad[2], 119.62)
    lb2.cut(568.57, 115.11, 570.86, 119.62)
    lb2.under(568.57, 115.11, 570.86, 148.66)
    lb2.cut(568.57, 143.66, 570.86, 148.66)
    lb2.top(568.57, 143.66, B2_TRACK[1], 148.66)
    lb2.top(B2_TRACK[0], 143.66, B2_TRACK[1], 216.62)
    lb2.top(B2_TRACK[0], 211.62, LB2_RISER[1], 216.62)
    lb2.top(LB2_RISER[0], 211.62, LB2_RISER[1], lower[3])
    lb2.top(LB2_RISER[0], lower[1], lower[0], lower[3])
    lb2.lead("LB", LB2_RISER[0])

    # Lc2: both feeds climb the stage column, leave past the end of the VDD bar and turn west above the core
    lc2 = found["Lc2"] = Conductor("Lc2", sizes["Lc2"])
    spec = lc2.spec
    if spec["facing"] != "east":
        raise ValueError("Lc2's feeds reach it from the east")
    upper = stub(spec, "LB")
    lower = stub(spec, "LA")
    pad = PADS["supply2"]
    lc2.port("supply2", 559.53, 168.33)
    lc2.top(pad[0], 166.33, 571.43, pad[3])
    lc2.top(566.43, 166.33, 571.43, 237.62)
    lc2.top(566.43, 232.62, N1[1], 237.62)
    lc2.top(N1[0], 232.62, N1[1], lower[3])
    lc2.top(lower[2], lower[3] - 5.0, N1[1], lower[3])
    lc2.lead("LA", lower[2])
    pad = PADS["collector2"]
    lc2.port("collector2", 561.215, 133.015)
    lc2.top(pad[0], pad[1], pad[0] + 5.0, 161.33)
    lc2.top(pad[0], 156.33, 578.43, 161.33)
    lc2.top(573.43, 156.33, 578.43, 230.62)
    lc2.top(573.43, 225.62, N2[1], 230.62)
    lc2.top(N2[0], 225.62, N2[1], upper[1] + 5.0)
    lc2.top(upper[2], upper[1], N2[1], upper[1] + 5.0)
    lc2.lead("LB", upper[2])

    # Lo: one straight run at the output's height, the PCell hanging above it
    lo = found["Lo"] = Conductor("Lo", sizes["Lo"])
    spec = lo.spec
    if spec["facing"] != "south":
        raise ValueError("Lo's feeds reach it from below")
    west = stub(spec, "LA")
    east = stub(spec, "LB")
    pad = PADS["output2"]
    lo.port("output2", 551.7, 122.25)
    lo.top(pad[0], 121.62, west[2], 126.62)
    lo.lead("LA", 121.62)
    edge = max(marker_box(sizes[name])[2] for name in NAMES)
    lo.port("RFOUT", edge - 1.0, 124.12)
    lo.top(east[0], 121.62, edge, 126.62)
    lo.lead("LB", 121.62)
    return found


def spice_parameters(sizes):
    """The PCell sizes as SPICE parameters for the cell's schematic, in metres."""
    lines = []
    for name in NAMES:
        spec = sizes[name]
        key = name.lower()
        lines.append(f".param {key}_w={spec['w']:g}e-6 {key}_s={spec['s']:g}e-6 {key}_d={spec['d']:g}e-6 "
                     f"{key}_nr_r={spec['nr_r']}")
    return lines


if __name__ == "__main__":
    import sys

    # Write the schematic's parameter file: python3 inductor_floorplan.py SIZES OUTPUT
    source, output = sys.argv[1:3]
    text = [f"* radka28 inductor sizes, written from {source} by layout/inductor_floorplan.py"]
    text += spice_parameters(load(source))
    with open(output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"inductor_floorplan: sizes of {len(NAMES)} inductors in {output}")

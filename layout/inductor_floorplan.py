"""Floor plan of the radka28 inductors."""

import math
import tomllib

NAMES = ("Lb", "Le", "Lc1", "Lb2", "Lc2", "Lo")
FACINGS = ("south", "north", "east", "west")

# Pads of the core's inductor pins, as the core's GDS has them (um)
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

# TopMetal1 of the core that two feeds join: supply2's capacitor plate, which reaches
# y = 186.36 um, and node N's plate under feed2, whose lower edge lies north of the VDD bar
SUPPLY2_PLATE_TOP = 186.36
N_PLATE = (570.3, 260.6, 629.9, 287.4)
VDD_BAR_BOTTOM = 248.0

# Manufacturing grid (um)
GRID = 0.005

# TopVia2 array rules (um)
VIA = 0.9
VIA_SPACE = 1.06
VIA_ENCLOSURE = 0.5

# Le's pair runs 5 um wide, as far apart as its leads, at 45 degrees from the emitter bar's end
# and a VSS plate under the bar straight to its leads; its parallel run is about 50 um, so
# neither line may be wider than 5 um (TM2.bR). The emitter line's centre lies on
# x + y = LE_LINE (um), 2.5 um clear of base1's pad above it and of the input pad
LE_FEED = 5.0
LE_LINE = 676.65

# Lc1's supply feed passes under Le's leads on TopMetal1, clear of Le's pin areas, which reach
# 1 um out of its marker, and of the input capacitor's TopMetal1 above
CROSSING = (54.5, 59.5)

# Heights of Lb's feeds once past Le's emitter feed, just above the input pad (um)
LB_LEVELS = (88.37, 95.37)

# Lc1's supply feed passes under Lb's pair on TopMetal1 between vias at these x (um), and its
# riser lies east of them
LB_CROSSING = (644.0, 684.35)
LC1_RISER = 696.35

# Heights of Lc2's collector and supply feeds where they leave the core, under Lb2's marker,
# and the riser of the supply feed east of it (um)
LC2_LEVELS = (152.5, 159.5)
LC2_RISER = 675.0

# Feeds on TopMetal2 are 5 um wide where they run 2 um apart; outside the core a long pair is
# 10 um wide and 5 um apart, since a wider line needs that space over a parallel run (TM2.bR)
FEED = 5.0
WIDE = 10.0
GAP = 5.0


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
        self.lengths = []
        self.bends = []

    def port(self, text, x, y):
        """Label a port on its pad and start its feed, whose shapes follow in order toward the PCell."""
        self.labels.append((text, round(x, 3), round(y, 3)))
        self.feeds.append([])
        self.lengths.append(0.0)
        self.bends.append([])

    def metal(self, layer, x1, y1, x2, y2, length=None):
        """A box of metal; its length along the feed is its long side unless given."""
        shape = (layer, (round(min(x1, x2), 3), round(min(y1, y2), 3), round(max(x1, x2), 3), round(max(y1, y2), 3)))
        self.shapes.append(shape)
        self.feeds[-1].append(shape)
        self.lengths[-1] += max(abs(x2 - x1), abs(y2 - y1)) if length is None else length

    def run(self, layer, width, *points):
        """A Manhattan line of one width through points, its inner corners filled."""
        half = width / 2
        last = len(points) - 1
        for k in range(last):
            (x1, y1), (x2, y2) = points[k], points[k + 1]
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: the run from {points[k]} to {points[k + 1]} is not Manhattan")
            before = half if k > 0 else 0.0
            after = half if k + 1 < last else 0.0
            if y1 == y2:
                step = 1.0 if x2 > x1 else -1.0
                self.metal(layer, x1 - step * before, y1 - half, x2 + step * after, y1 + half, abs(x2 - x1))
            else:
                step = 1.0 if y2 > y1 else -1.0
                self.metal(layer, x1 - half, y1 - step * before, x1 + half, y2 + step * after, abs(y2 - y1))

    def bent(self, layer, width, *points):
        """A line of one width through points, each leg Manhattan or at 45 degrees, as one polygon.

        Each side of a leg is a line x = c, y = c or x +- y = c; a 45 degree leg's sides are set
        width / sqrt(2) apart in x +- y, rounded to the grid, so that every corner, where two such
        lines meet, falls on the grid and no edge leaves its angle. The ends are square and the
        first and last legs Manhattan.
        """
        def leg(p, q):
            dx, dy = q[0] - p[0], q[1] - p[1]
            if dx != 0 and dy != 0 and abs(abs(dx) - abs(dy)) > 1e-9:
                raise ValueError(f"{self.name}: the leg from {p} to {q} is neither Manhattan nor at 45 degrees")
            sx, sy = (dx > 0) - (dx < 0), (dy > 0) - (dy < 0)
            # a side as (a, b, c) with a x + b y = c, on the left of the leg, and its right twin
            a, b = -sy, sx
            if sx == 0 or sy == 0:
                offset = width / 2
            else:
                offset = round(width / math.sqrt(2) / GRID) * GRID
            centre = a * p[0] + b * p[1]
            return (a, b, centre, offset)

        def meet(s, t):
            (a1, b1, c1), (a2, b2, c2) = s, t
            det = a1 * b2 - a2 * b1
            return ((c1 * b2 - c2 * b1) / det, (a1 * c2 - a2 * c1) / det)

        legs = [leg(points[k], points[k + 1]) for k in range(len(points) - 1)]
        if any(a != 0 and b != 0 for a, b, _, _ in (legs[0], legs[-1])):
            raise ValueError(f"{self.name}: a bent line must start and end Manhattan")
        left, right = [], []
        for a, b, c, offset in legs:
            left.append((a, b, c + offset))
            right.append((a, b, c - offset))
        (x0, y0), (x1, y1) = points[0], points[1]
        first = (x1 - x0, y1 - y0, (x1 - x0) * x0 + (y1 - y0) * y0)
        (x0, y0), (x1, y1) = points[-2], points[-1]
        last = (x1 - x0, y1 - y0, (x1 - x0) * x1 + (y1 - y0) * y1)
        outline = [meet(first, left[0])]
        outline += [meet(left[k], left[k + 1]) for k in range(len(legs) - 1)]
        outline += [meet(left[-1], last), meet(right[-1], last)]
        outline += [meet(right[k], right[k + 1]) for k in reversed(range(len(legs) - 1))]
        outline.append(meet(first, right[0]))
        snapped = tuple((round(round(x / GRID) * GRID, 3), round(round(y / GRID) * GRID, 3)) for x, y in outline)
        if max(max(abs(x - u), abs(y - v)) for (x, y), (u, v) in zip(outline, snapped)) > 1e-6:
            raise ValueError(f"{self.name}: a corner of the bent line through {points} is off the grid")
        self.shapes.append((layer, snapped))
        self.feeds[-1].append(self.shapes[-1])
        self.bends[-1].append(width)
        self.lengths[-1] += sum(math.hypot(q[0] - p[0], q[1] - p[1]) for p, q in zip(points, points[1:]))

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

        A two-turn inductor2 has its leads on TopMetal1; the feed then meets that TopMetal1 end and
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


def centre(box):
    x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


def require(conductor, facing):
    if conductor.spec["facing"] != facing:
        raise ValueError(f"{conductor.name}'s feeds reach its terminals from the {facing}")


def conductors(sizes):
    """Every inductor's feeds, each from its core pad to its PCell."""
    found = {name: Conductor(name, sizes[name]) for name in NAMES}

    # Le: below the stage column, fed as a pair from the end of the emitter bar and the VSS spine.
    # Its leads are crossed underneath by Lc1's supply feed.
    le = found["Le"]
    require(le, "north")
    east, west = stub(le.spec, "LA"), stub(le.spec, "LB")
    le.port("emitter1", 581.2, 102.0)
    # each line's last leg keeps the inner edge of its lead, so the pair stays s apart throughout
    stem = east[0] + LE_FEED / 2
    le.bent("TopMetal2", LE_FEED, (582.5, 104.5), (582.5, LE_LINE - 582.5), (stem, LE_LINE - stem), (stem, east[3]))
    le.port("VSS", 550.7, 93.15)
    line = round(round((LE_LINE - (LE_FEED + le.spec["s"]) * math.sqrt(2)) / GRID) * GRID, 3)
    stem = west[2] - LE_FEED / 2
    le.bent("TopMetal2", LE_FEED, (548.7, line - 572.0), (572.0, line - 572.0), (stem, line - stem), (stem, west[3]))

    # Lb: its pair leaves between the other feeds, drops below them past Le's emitter feed, turns
    # down just outside the core, widens and runs east of Le into the coil below it
    lb = found["Lb"]
    require(lb, "north")
    east, west = stub(lb.spec, "LA"), stub(lb.spec, "LB")
    inner = west[0] + WIDE / 2
    outer = inner + WIDE + GAP
    low, high = LB_LEVELS
    lb.port("base1", 591.7, 105.765)
    lb.top(588.7, 96.53, 594.7, 108.0)
    lb.run("TopMetal2", FEED, (591.7, 99.03), (613.5, 99.03), (613.5, low), (inner, low))
    lb.run("TopMetal2", WIDE, (inner, low + FEED / 2), (inner, west[3]))
    lb.port("lbin1", 601.7, 105.765)
    lb.run("TopMetal2", FEED, (598.7, 106.03), (620.5, 106.03), (620.5, high), (outer, high))
    lb.run("TopMetal2", WIDE, (outer, high + FEED / 2), (outer, east[3] + WIDE), (centre(east)[0], east[3] + WIDE),
           (centre(east)[0], east[3]))

    # Lc1: the supply feed drops from its pad and passes under Le's leads and then Lb's pair on
    # TopMetal1; the collector feed runs above Lb's pair, and both run down together east of it
    lc1 = found["Lc1"]
    require(lc1, "west")
    upper, lower = stub(lc1.spec, "LA"), stub(lc1.spec, "LB")
    level = sum(CROSSING) / 2
    lc1.port("supply1", 559.53, 69.33)
    lc1.top(556.53, CROSSING[0], 562.53, 72.33)
    lc1.run("TopMetal2", FEED, (559.53, level), (598.5, level))
    lc1.cut(593.5, CROSSING[0], 598.5, CROSSING[1])
    lc1.under(593.5, CROSSING[0], 628.65, CROSSING[1])
    lc1.cut(623.65, CROSSING[0], 628.65, CROSSING[1])
    lc1.run("TopMetal2", FEED, (623.65, level), (LB_CROSSING[0] + FEED, level))
    lc1.cut(LB_CROSSING[0], CROSSING[0], LB_CROSSING[0] + FEED, CROSSING[1])
    lc1.under(LB_CROSSING[0], CROSSING[0], LB_CROSSING[1] + FEED, CROSSING[1])
    lc1.cut(LB_CROSSING[1], CROSSING[0], LB_CROSSING[1] + FEED, CROSSING[1])
    riser = LC1_RISER
    lc1.run("TopMetal2", FEED, (LB_CROSSING[1], level), (riser + WIDE / 2, level))
    lc1.run("TopMetal2", WIDE, (riser, level + FEED / 2), (riser, centre(lower)[1]), (lower[0], centre(lower)[1]))
    lc1.lead("LB", lower[0])
    lc1.port("collector1", 588.815, 116.615)
    riser += WIDE + GAP
    lc1.run("TopMetal2", FEED, (586.315, 116.115), (riser + WIDE / 2, 116.115))
    lc1.run("TopMetal2", WIDE, (riser, 116.115 + FEED / 2), (riser, centre(upper)[1]), (upper[0], centre(upper)[1]))
    lc1.lead("LA", upper[0])

    # Lb2: one wide column from base2 up to node N, cut by the coil east of it. The base feed
    # dives under the stage column's pads on TopMetal1, through vias that coincide with the
    # pad's own; the N feed passes under the VDD bar on TopMetal1 and joins N's plate, whose
    # TopMetal2 patch carries the port.
    lb2 = found["Lb2"]
    require(lb2, "west")
    upper, lower = stub(lb2.spec, "LA"), stub(lb2.spec, "LB")
    lb2.port("base2", 569.7, 111.485)
    lb2.top(566.7, 109.5, 572.7, 113.47)
    for x in (567.29, 569.25, 571.21):
        for y in (110.055, 112.015):
            lb2.shapes.append(("TopVia2", (x, y, round(x + VIA, 3), round(y + VIA, 3))))
            lb2.feeds[-1].append(lb2.shapes[-1])
    lb2.under(566.7, 109.5, 572.7, 115.86)
    lb2.under(568.57, 115.86, 570.86, 148.66)
    lb2.under(560.0, 140.37, 570.86, 148.66)
    lb2.cut(560.0, 140.37, 570.86, 148.66)
    lb2.top(560.0, 140.37, 578.0, 148.66)
    lb2.top(566.4, 148.66, 578.0, 190.0)
    lb2.top(566.4, 190.0, 584.0, lower[3])
    lb2.lead("LB", 584.0)
    lb2.port("feed2", 575.5, 267.0)
    lb2.top(570.5, 262.0, 580.5, 272.0)
    lb2.cut(570.5, 262.0, 580.5, 272.0)
    lb2.under(570.5, 240.0, 580.5, 272.0)
    lb2.cut(570.5, 240.0, 580.5, 246.0)
    lb2.top(566.4, upper[1], 584.0, 246.0)
    lb2.lead("LA", 584.0)

    # Lc2: the collector feed climbs east of the base column, and the supply feed reaches it
    # through the supply plate's TopMetal1, so the pair leaves the core 2 um apart above the
    # other feeds; it runs under Lb2 and climbs east of it to the coil
    lc2 = found["Lc2"]
    require(lc2, "south")
    west, east = stub(lc2.spec, "LA"), stub(lc2.spec, "LB")
    low, high = LC2_LEVELS
    lc2.port("collector2", 561.215, 133.015)
    climb = LC2_RISER + WIDE + GAP
    turn = west[1] - 2.0 - WIDE / 2 - WIDE - GAP
    lc2.run("TopMetal2", FEED, (558.715, 133.015), (583.5, 133.015), (583.5, low), (climb + WIDE / 2, low))
    lc2.run("TopMetal2", WIDE, (climb, low - FEED / 2), (climb, turn), (east[2], turn))
    lc2.lead("LB", turn + WIDE / 2)
    lc2.port("supply2", 559.53, 168.33)
    lc2.top(556.53, 151.0, 562.53, 171.33)
    lc2.cut(556.53, 151.0, 562.53, 164.5)
    lc2.under(556.53, 151.0, 586.0, 164.5)
    lc2.cut(581.0, high - FEED / 2, 586.0, high + FEED / 2)
    climb = LC2_RISER
    turn += WIDE + GAP
    lc2.run("TopMetal2", FEED, (581.0, high), (climb + WIDE / 2, high))
    lc2.run("TopMetal2", WIDE, (climb, high - FEED / 2), (climb, turn), (west[2], turn))
    lc2.lead("LA", turn + WIDE / 2)

    # Lo: the output feed climbs away from Lb's pair once past collector1's pad and runs under
    # Lc2's pair straight into the coil; RFOUT ends just outside the coil's marker, where the
    # output line starts
    lo = found["Lo"]
    require(lo, "west")
    upper, lower = stub(lo.spec, "LA"), stub(lo.spec, "LB")
    level = lower[3] - FEED / 2
    lo.port("output2", 551.7, 122.25)
    lo.run("TopMetal2", FEED, (549.2, 124.12), (595.5, 124.12), (595.5, level), (lower[0], level))
    lo.lead("LB", lower[0])
    # Leave the upper lead at its own width, so that the output keeps its space to the lower
    # lead's feed, and rise beside it
    riser = upper[0] - 6.0
    lo.run("TopMetal2", lo.spec["w"], (upper[0], centre(upper)[1]), (riser, centre(upper)[1]))
    lo.run("TopMetal2", FEED, (riser, upper[1]), (riser, upper[1] + 20.0))
    lo.port("RFOUT", riser, upper[1] + 16.0)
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

"""Tests of the inductor model"""

import dataclasses
import json
import math
import os
import shutil
import subprocess
import tomllib

import klayout.db as kdb
import numpy as np
import pytest

from radka28 import inductors
from radka28.ngspice import read_raw

from conftest import CASES

CASE = CASES / "inductors"
SHAPES = tomllib.loads((CASE / "shapes.toml").read_text())
STACKUP = inductors.Path(inductors.__file__).with_name("stackup.toml")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "klayout")
ONE = (("L", "a", "b"),)
QUIET = {"log": lambda text: None}


def stackup():
    return inductors.load_stackup(STACKUP)


def thin_stackup():
    """The stack-up with TopMetal2 as a thin sheet of the same sheet resistance."""
    base = stackup()
    metal = base.metals["TopMetal2"]
    thin = dataclasses.replace(metal, top=metal.bottom + SHAPES["thin_sheet"] * 1e-9)
    return dataclasses.replace(base, metals={**base.metals, "TopMetal2": thin})


# Drawn test shapes

def write_gds(path, shapes, labels, marker=True):
    """Write TopMetal2 paths and boxes, the IND marker over them, and port labels."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("shapes")
    metal = layout.layer(*inductors.LAYERS["TopMetal2"])
    for shape in shapes:
        top.shapes(metal).insert(shape)
    if marker:
        box = kdb.Region(top.begin_shapes_rec(metal)).bbox().enlarged(10000, 10000)
        top.shapes(layout.layer(*inductors.LAYERS["IND"])).insert(box)
    text = layout.layer(*inductors.LABELS)
    for name, (x, y) in labels.items():
        top.shapes(text).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(x, y))))
    layout.write(str(path))
    return path


def spiral_centreline(shape, turns, outer, width, space):
    """Vertices of a spiral's centreline from its outer end; each turn steps in on its last side."""
    sides = 4 if shape == "square" else 8
    pitch = width + space
    angles = np.radians(270 + 360 / sides * np.arange(sides))
    normals = np.stack([np.cos(angles), np.sin(angles)], axis=1)
    apothem = outer / 2 - width / 2
    step = pitch / 2 if sides == 8 else 0.0
    lines = [(normals[-1], apothem + step)]
    for turn in range(turns):
        for side in range(sides):
            offset = step if side == sides - 1 else 0.0
            lines.append((normals[side], apothem - turn * pitch - offset))
    lines.append((normals[0], apothem - turns * pitch))
    return np.array([np.linalg.solve(np.array([a[0], b[0]]), np.array([a[1], b[1]]))
                     for a, b in zip(lines[:-1], lines[1:])])


def spiral_gds(path, case, gap=False, marker=True):
    points = spiral_centreline(case["shape"], case["turns"], case["outer"], case["width"],
                               case["space"])
    runs = [points]
    if gap:
        # Cut the second side at its middle
        middle = (points[1] + points[2]) / 2
        direction = (points[2] - points[1]) / np.linalg.norm(points[2] - points[1])
        runs = [np.vstack([points[:2], middle - direction * case["width"]]),
                np.vstack([middle + direction * case["width"], points[2:]])]
    shapes = [kdb.DPath([kdb.DPoint(*p) for p in run], case["width"]) for run in runs]
    return write_gds(path, shapes, {"a": points[0], "b": points[-1]}, marker)


def line_gds(path, length, width, labels=None):
    box = kdb.DBox(0, -width / 2, length, width / 2)
    return write_gds(path, [box], labels or {"a": (0.0, 0.0), "b": (length, 0.0)})


def loop(gds, frequency, metals=None, mesh=inductors.STANDARD_MESH):
    """Series impedance from port a to port b, shunts left out."""
    drawing = inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    traced = inductors.trace(drawing, ONE)
    return inductors.loop_impedance(traced, metals or stackup(), mesh, 2 * math.pi * frequency,
                                    **QUIET)[0, 0]


def inductance(gds, frequency, metals=None, mesh=inductors.STANDARD_MESH):
    return loop(gds, frequency, metals, mesh).imag / (2 * math.pi * frequency)


# Mohan et al., Simple accurate expressions for planar spiral inductances, IEEE Journal of
# Solid-State Circuits, vol. 34, no. 10, 1999: Table I (modified Wheeler, K1 and K2) and
# Table II (current sheet, c1 to c4)
WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.00, 0.19)}


def mohan(case):
    turns, outer = case["turns"], case["outer"] * 1e-6
    inner = outer - 2 * turns * case["width"] * 1e-6 - 2 * (turns - 1) * case["space"] * 1e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    k1, k2 = WHEELER[case["shape"]]
    c1, c2, c3, c4 = CURRENT_SHEET[case["shape"]]
    wheeler = k1 * inductors.MU0 * turns ** 2 * average / (1 + k2 * fill)
    sheet = (inductors.MU0 * turns ** 2 * average * c1 / 2
             * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))
    return wheeler, sheet


def case_name(case):
    return f"{case['shape']}-{case['turns']}-{case['outer']}"


# Partial inductance

def grover_parallel(length, distance):
    """Grover's mutual inductance of two equal parallel filaments side by side."""
    ratio = length / distance
    return (inductors.MU0 / (2 * math.pi) * length
            * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2)
               + 1 / ratio))


def grover_meeting(first, second, angle):
    """Grover's mutual inductance of two filaments that meet at one end at an angle."""
    far = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(angle))
    return (inductors.MU0 / (2 * math.pi) * math.cos(angle)
            * (first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far))))


def filaments(starts, directions, lengths, size=1e-9):
    count = len(lengths)
    return inductors.Filaments(np.array(starts, float), np.array(directions, float),
                               np.array(lengths, float), np.full(count, size),
                               np.full(count, size), np.zeros(count, int), np.ones(count))


@pytest.mark.parametrize("distance_um", [0.5, 3.0, 40.0])
def test_parallel_filaments_match_grover(distance_um):
    length, distance = 20e-6, distance_um * 1e-6
    expected = grover_parallel(length, distance)
    for size in (1e-9, 0.02 * distance):
        pair = filaments([[0, 0, 0], [0, distance, 0]], [[1, 0, 0], [1, 0, 0]], [length, length],
                         size)
        assert inductors.filament_pairs(pair, np.array([0]), pair, np.array([1]))[0] == \
            pytest.approx(expected, rel=2e-3)

    # Reversing one filament swaps the sign
    pair = filaments([[0, 0, 0], [length, distance, 0]], [[1, 0, 0], [-1, 0, 0]],
                     [length, length])
    assert inductors.filament_pairs(pair, np.array([0]), pair, np.array([1]))[0] == \
        pytest.approx(-expected, rel=2e-3)


def test_unequal_offset_filaments_match_grover():
    # Grover's sum for parallel filaments of lengths l and m overlapping by part of their length
    l, m, offset, distance = 30e-6, 12e-6, 8e-6, 4e-6

    def term(x):
        return x * math.asinh(x / distance) - math.sqrt(x ** 2 + distance ** 2)

    expected = inductors.MU0 / (4 * math.pi) * (term(offset + m) + term(offset - l)
                                                - term(offset) - term(offset + m - l))
    pair = filaments([[0, 0, 0], [offset, distance, 0]], [[1, 0, 0], [1, 0, 0]], [l, m])
    forward = inductors.filament_pairs(pair, np.array([0]), pair, np.array([1]))[0]
    backward = inductors.filament_pairs(pair, np.array([1]), pair, np.array([0]))[0]
    assert forward == pytest.approx(expected, rel=2e-3)
    assert backward == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("degrees", [30, 45, 90, 135])
def test_inclined_filaments_match_grover(degrees):
    angle = math.radians(degrees)
    first, second = 20e-6, 35e-6
    pair = filaments([[0, 0, 0], [0, 0, 0]], [[1, 0, 0], [math.cos(angle), math.sin(angle), 0]],
                     [first, second])
    value = inductors.filament_pairs(pair, np.array([0]), pair, np.array([1]))[0]
    assert value == pytest.approx(grover_meeting(first, second, angle), rel=1e-3, abs=1e-20)


def test_crossing_filaments_sum_four_meeting_pairs():
    angle = math.radians(45)
    direction = np.array([math.cos(angle), math.sin(angle), 0])
    pair = filaments([[-15e-6, 0, 0], -5e-6 * direction], [[1, 0, 0], direction], [30e-6, 20e-6])
    value = inductors.filament_pairs(pair, np.array([0]), pair, np.array([1]))[0]
    expected = (grover_meeting(15e-6, 15e-6, angle) + grover_meeting(15e-6, 5e-6, angle)
                - grover_meeting(15e-6, 5e-6, math.pi - angle)
                - grover_meeting(15e-6, 15e-6, math.pi - angle))
    assert value == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("width_um, thickness_um, length_um", [(2, 3, 50), (10, 3, 25), (0.2, 0.3, 25)])
def test_bar_self_inductance_matches_grover(width_um, thickness_um, length_um):
    width, thickness, length = width_um * 1e-6, thickness_um * 1e-6, length_um * 1e-6
    box = (0.0, width, 0.0, thickness, 0.0, length)
    expected = inductors.MU0 * length / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    assert inductors.bar_mutual(box, box) == pytest.approx(expected, rel=2e-3)


# Resistance

def test_line_dc_resistance_is_sheet_resistance_times_squares(tmp_path):
    length, width = SHAPES["line"]["length"], SHAPES["line"]["width"]
    resistance = loop(line_gds(tmp_path / "line.gds", length, width), 1.0).real
    expected = stackup().metals["TopMetal2"].sheet_resistance * length / width
    assert resistance == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(0.22)


@pytest.mark.parametrize("frequency", [28e9, 90e9])
def test_wide_bar_follows_the_skin_effect_of_a_slab(tmp_path, frequency):
    length, width = SHAPES["slab"]["length"], SHAPES["slab"]["width"]
    gds = line_gds(tmp_path / "slab.gds", length, width)
    metal = stackup().metals["TopMetal2"]
    mesh = dict(inductors.STANDARD_MESH, width=1)
    resistance = loop(gds, frequency, mesh=mesh).real

    # Slab of thickness t with the same field on both faces: Z = (rho k / 2) coth(k t / 2)
    k = (1 + 1j) * math.sqrt(math.pi * frequency * inductors.MU0 / metal.resistivity)
    thickness = metal.top - metal.bottom
    expected = (metal.resistivity * k / 2 / np.tanh(k * thickness / 2)).real * length / width
    assert resistance == pytest.approx(expected, rel=0.03)
    assert resistance > 2 * metal.sheet_resistance * length / width


# Capacitance

def test_plates_couple_by_the_area_capacitance():
    segments = [inductors.Segment(layer, np.array([0.0, 0.0]), np.array([50.0, 0.0]), 50.0, nodes)
                for layer, nodes in (("TopMetal2", (0, 1)), ("TopMetal1", (2, 3)))]
    maxwell = inductors.capacitance_matrix(segments, stackup(), 8.0, {n: n for n in range(4)})
    coupling = -maxwell[np.ix_([0, 1], [2, 3])].sum()

    # The isolator's 13 aF/um2 (SG13G2 Process Specification, Rev. 1.2, section 2.17), with
    # a little fringe on top
    plate = 13e-18 * 50 * 50
    assert coupling == pytest.approx(plate, rel=0.10)
    assert coupling > plate


def test_line_capacitance_matches_sakurai_and_tamaru():
    width, count = 10.0, 40
    segments = [inductors.Segment("TopMetal2", np.array([25.0 * k, 0.0]),
                                  np.array([25.0 * (k + 1), 0.0]), width, (k, k + 1))
                for k in range(count)]
    maxwell = inductors.capacitance_matrix(segments, stackup(), 8.0,
                                           {n: n for n in range(count + 1)})

    # Sakurai and Tamaru, Simple formulas for two- and three-dimensional capacitances, IEEE
    # Transactions on Electron Devices, vol. 30, no. 2, 1983: a line over a ground plane
    metal = stackup().metals["TopMetal2"]
    height, thickness = metal.bottom / 1e-6, (metal.top - metal.bottom) / 1e-6
    per_metre = (stackup().oxide_permittivity * inductors.EPSILON0
                 * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222))
    assert maxwell.sum() == pytest.approx(per_metre * 25e-6 * count, rel=0.08)


# Spirals

@pytest.mark.parametrize("case", SHAPES["spirals"], ids=case_name)
def test_thin_spiral_matches_mohan(tmp_path, case):
    gds = spiral_gds(tmp_path / "spiral.gds", case)
    mesh = dict(inductors.STANDARD_MESH, thickness=1)
    value = inductance(gds, 1e9, thin_stackup(), mesh)
    wheeler, sheet = mohan(case)
    print(f"{case_name(case)}: {value * 1e12:.1f} pH, modified Wheeler {wheeler * 1e12:.1f} pH, "
          f"current sheet {sheet * 1e12:.1f} pH")
    assert value == pytest.approx(wheeler, rel=0.05)
    assert value == pytest.approx(sheet, rel=0.05)


def draw_kit_inductor(path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the kit's PCell cannot be drawn")
    result = subprocess.run(["klayout", "-zz", "-r", str(CASE / "kit_inductor2.py"), "-rd",
                             f"output={path}"], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "KLAYOUT_PATH": KLAYOUT_PATH})
    print(result.stdout)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


KIT_ESTIMATE = 33.303e-12


def test_kit_estimate_of_inductor2_holds_for_a_thin_sheet(tmp_path):
    gds = draw_kit_inductor(tmp_path / "kit.gds")
    value = inductance(gds, 1e9, thin_stackup())
    print(f"default inductor2 on a thin sheet: {value * 1e12:.2f} pH")
    assert value == pytest.approx(KIT_ESTIMATE, rel=0.10)


@pytest.mark.xfail(strict=True, reason="with 3 um of TopMetal2 the ring of the default "
                   "inductor2 reads 23.3 pH, 30 % under the kit's fixed estimate, which "
                   "matches a thin sheet")
def test_kit_estimate_of_inductor2_holds_for_the_stack_up(tmp_path):
    gds = draw_kit_inductor(tmp_path / "kit.gds")
    value = inductance(gds, 1e9)
    print(f"default inductor2 on the stack-up: {value * 1e12:.2f} pH")
    assert value == pytest.approx(KIT_ESTIMATE, rel=0.10)


# Failures of the input

def test_missing_layer_fails(tmp_path):
    gds = spiral_gds(tmp_path / "spiral.gds", SHAPES["spirals"][1], marker=False)
    with pytest.raises(inductors.ModelError, match=r"no shapes on IND \(27/0\)"):
        inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    with pytest.raises(inductors.ModelError, match=r"no shapes on TopMetal1 \(126/0\)"):
        inductors.read_layout(gds, None)


def test_missing_cell_fails(tmp_path):
    gds = spiral_gds(tmp_path / "spiral.gds", SHAPES["spirals"][1])
    with pytest.raises(inductors.ModelError, match="no cell 'radka28_inductors'"):
        inductors.read_layout(gds)


def test_open_spiral_fails(tmp_path):
    gds = spiral_gds(tmp_path / "open.gds", SHAPES["spirals"][1], gap=True)
    drawing = inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    with pytest.raises(inductors.ModelError, match="L is open: its ports a and b are not joined"):
        inductors.trace(drawing, ONE)


def test_missing_port_label_fails(tmp_path):
    gds = line_gds(tmp_path / "line.gds", 100, 5, {"a": (0.0, 0.0)})
    drawing = inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    with pytest.raises(inductors.ModelError, match="port label b of L is missing"):
        inductors.trace(drawing, ONE)


def test_conductor_joining_three_ports_fails(tmp_path):
    labels = {"a": (0.0, 0.0), "b": (100.0, 0.0), "c": (50.0, 0.0), "d": (50.0, 40.0)}
    shapes = [kdb.DBox(0, -2.5, 100, 2.5), kdb.DBox(40, 37.5, 60, 42.5)]
    gds = write_gds(tmp_path / "three.gds", shapes, labels)
    drawing = inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    with pytest.raises(inductors.ModelError, match=r"joins 3 ports \(a, b, c\)"):
        inductors.trace(drawing, (("L1", "a", "b"), ("L2", "c", "d")))


def test_conductor_outside_the_marker_fails(tmp_path):
    gds = line_gds(tmp_path / "line.gds", 100, 5)
    layout = kdb.Layout()
    layout.read(str(gds))
    marker = layout.layer(*inductors.LAYERS["IND"])
    layout.top_cell().shapes(marker).clear()
    layout.top_cell().shapes(marker).insert(kdb.DBox(500, 500, 600, 600))
    layout.write(str(gds))
    drawing = inductors.read_layout(gds, None, ("TopMetal2", "IND"))
    with pytest.raises(inductors.ModelError, match="outside the inductor marker IND"):
        inductors.trace(drawing, ONE)


# Stack-up

def test_stackup_reads_the_specification():
    metals = stackup().metals
    assert metals["TopMetal2"].sheet_resistance == pytest.approx(11e-3)
    assert metals["TopMetal1"].sheet_resistance == pytest.approx(18e-3)
    assert metals["TopMetal2"].temperature_coefficient == pytest.approx(3800e-6)
    assert metals["TopMetal2"].bottom == pytest.approx(11.23e-6)
    assert metals["TopMetal2"].top - metals["TopMetal2"].bottom == pytest.approx(3e-6)
    assert metals["TopMetal1"].bottom == pytest.approx(6.43e-6)


@pytest.mark.parametrize("old, new, message", [
    ('value = 11, unit = "mohm/sq"', 'value = "eleven", unit = "mohm/sq"',
     r"TopMetal2.sheet_resistance: value 'eleven' is not a number"),
    ('value = 11, unit = "mohm/sq"', 'value = 11, unit = "ohm/sq"',
     r"TopMetal2.sheet_resistance: unit 'ohm/sq' is not 'mohm/sq'"),
    ('value = 2800, unit = "nm"', 'value = -2800, unit = "nm"',
     r"oxide.topmetal2_to_topmetal1: value -2800 is not above zero"),
    ('permittivity = { value = 4.1', 'relative = { value = 4.1',
     r"oxide.permittivity is missing"),
    ('(IHP), section 2.14, RTV2"', '(IHP), RTV2"', r"TopVia2.resistance: source .* does not cite"),
    ('value = 4.1, unit = "1"', 'value = 2.1, unit = "1"',
     r"parallel plate gives 6.64 aF/um2, not the 13.00 aF/um2"),
])
def test_garbled_stackup_figure_fails(tmp_path, old, new, message):
    text = STACKUP.read_text()
    assert old in text
    path = tmp_path / "stackup.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(inductors.ModelError, match=message):
        inductors.load_stackup(path)


def test_missing_stackup_fails(tmp_path):
    with pytest.raises(inductors.ModelError, match="stack-up file not found"):
        inductors.load_stackup(tmp_path / "absent.toml")


# Figures

def test_transmission_of_a_known_tee():
    # Series arms of 25 ohm and a shunt of 100 ohm between 50 ohm ports
    arm, shunt = 25.0, 100.0
    impedance = np.array([[arm + shunt, shunt], [shunt, arm + shunt]])
    conductor = inductors.Conductor("L", ("a", "b"), (0, 1), [], [], [])
    expected = 2 * 50 * shunt / ((arm + shunt + 50) ** 2 - shunt ** 2)
    assert inductors.transmission(impedance, ["a", "b"], conductor) == pytest.approx(expected)
    assert expected == pytest.approx(16 / 33)

    # A grounded pin leaves a shunt across the line
    grounded = inductors.Conductor("Le", ("a", "VSS"), (0, 1), [], [], [])
    assert inductors.transmission(np.array([[25.0]]), ["a"], grounded) == pytest.approx(0.5)


def check_row(name, db, degrees):
    return {"inductor": name, "frequency_ghz": 90.0, "error_db": db, "error_degrees": degrees}


def test_misses_are_picked_in_both_orders():
    rows = [check_row("Lb", 0.05, 0.3), check_row("Lc1", -0.25, 0.1), check_row("Lo", 0.0, 2.5)]
    for order in (rows, rows[::-1]):
        assert sorted(row["inductor"] for row in inductors.misses(order)) == ["Lc1", "Lo"]
    assert inductors.misses([check_row("Lb", 0.19, -1.9)]) == []


def test_largest_couplings_in_both_orders():
    pairs = [{"pair": ["Lb", "Le"], "k": -0.004}, {"pair": ["Lb", "Lo"], "k": 0.001},
             {"pair": ["Lc1", "Lb2"], "k": 0.003}]
    for order in (pairs, pairs[::-1]):
        assert [p["k"] for p in inductors.largest_couplings(order, 2)] == [-0.004, 0.003]


# The written subcircuit on the stand-in cell

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """The stand-in cell drawn by klayout and the model's run on it."""
    folder = tmp_path_factory.mktemp("standin")
    gds = folder / "standin.gds"
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the stand-in cannot be drawn")
    result = subprocess.run(["klayout", "-zz", "-r", str(CASE / "standin.py"), "-rd",
                             f"output={gds}"], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "KLAYOUT_PATH": KLAYOUT_PATH})
    print(result.stdout)
    assert result.returncode == 0 and gds.exists(), result.stdout + result.stderr
    status = inductors.main(["--gds", str(gds), "--out", str(folder / "model")])
    figures = json.loads((folder / "model" / "inductors.json").read_text())
    return folder / "model", status, figures


def test_standin_model_is_written(standin):
    folder, status, figures = standin
    assert status == 0
    text = (folder / "radka28_inductors_em.spice").read_text()
    assert (".subckt radka28_inductors VSS lbin1 base1 emitter1 supply1 collector1 feed2 base2 "
            "supply2 collector2 output2 RFOUT") in text
    assert "q=15 k_lb_lc1=0 k_lb_lc2=0 k_lb_lo=0" in text
    assert " m=" not in text
    assert set(figures["inductors"]) == {"Lb", "Le", "Lc1", "Lb2", "Lc2", "Lo"}
    assert len(figures["couplings"]) == 15
    for item in figures["inductors"].values():
        assert item["q_28ghz"] > 1 and item["dc_resistance_ohm"] > 0


@pytest.mark.parametrize("frequency", [28.0, 90.0])
def test_written_model_matches_the_full_solution_in_ngspice(standin, frequency):
    _, _, figures = standin
    rows = [row for row in figures["check_ngspice"] if row["frequency_ghz"] == frequency]
    assert len(rows) == 6
    for row in rows:
        print(f"{row['inductor']} at {frequency:.0f} GHz: {row['error_db']:+.3f} dB, "
              f"{row['error_degrees']:+.2f} degrees")
        assert abs(row["error_db"]) <= inductors.S21_LIMIT_DB
        assert abs(row["error_degrees"]) <= inductors.S21_LIMIT_DEGREES


def test_written_couplings_carry_their_bound(standin):
    _, _, figures = standin
    for pair in figures["couplings"]:
        assert abs(pair["written"]) == pytest.approx(abs(pair["k"]) + pair["bound"], abs=1e-12)
        assert np.sign(pair["written"]) == np.sign(pair["k"]) or pair["k"] == 0
    assert max(p["bound"] for p in figures["couplings"]) > 0


COUPLING_DECK = """Coupling of Lb and Lc2 from the written subcircuit

.include {spice}
{copies}
.control
set num_threads=1
set filetype=ascii
ac lin 1 10e9 10e9
write coupling.raw {probes}
.endc
.end
"""


def test_coupling_parameter_adds_to_the_written_coupling(standin, tmp_path):
    folder, _, figures = standin

    # Drive Lb (or Lc2) with 1 A, its second pin grounded, and read the other loop open
    cases = {"lb": ("lbin1", "base1", 0.0), "lc2": ("supply2", "collector2", 0.0),
             "plus": ("lbin1", "base1", 0.01), "minus": ("lbin1", "base1", -0.01)}
    copies, probes = [], []
    for name, (first, second, k) in cases.items():
        pins = {pin: ("0" if pin in (second, "VSS") else f"{name}_{pin}") for pin in inductors.PORTS}
        copies.append(f"X{name} {' '.join(pins[p] for p in inductors.PORTS)} radka28_inductors "
                      f"k_lb_lc2={k}")
        copies.append(f"I{name} 0 {pins[first]} dc 0 ac 1")
        copies += [f"R{name}_{p} {pins[p]} 0 1e9" for p in inductors.PORTS if pins[p] != "0"]
        probes += [f"v({pins[p]})" for p in ("lbin1", "supply2", "collector2") if pins[p] != "0"]
    deck = tmp_path / "coupling.cir"
    deck.write_text(COUPLING_DECK.format(spice=folder / "radka28_inductors_em.spice",
                                         copies="\n".join(copies), probes=" ".join(probes)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    raw = read_raw(tmp_path / "coupling.raw")

    def value(name):
        return complex(raw[name][0])

    lb = value("v(lb_lbin1)").imag
    lc2 = value("v(lc2_supply2)").imag
    mutual = {name: (value(f"v({name}_supply2)") - value(f"v({name}_collector2)")).imag
              for name in ("lb", "plus", "minus")}
    coupling = {name: m / math.sqrt(lb * lc2) for name, m in mutual.items()}
    print(f"k of Lb and Lc2 at 10 GHz: {coupling}")
    assert coupling["plus"] - coupling["lb"] == pytest.approx(0.01, rel=0.05)
    assert coupling["minus"] - coupling["lb"] == pytest.approx(-0.01, rel=0.05)
    written = next(p for p in figures["couplings"] if p["pair"] == ["Lb", "Lc2"])["written"]
    assert coupling["lb"] == pytest.approx(written, abs=0.1 * abs(written) + 2e-4)


TEMPERATURE_DECK = """DC resistance of Lb2 from the written subcircuit

.include {spice}
X1 {pins} radka28_inductors
Idrive 0 feed2 dc 1
{opens}
.control
set num_threads=1
op
print v(feed2)
set temp=85
op
print v(feed2)
.endc
.end
"""


def test_written_resistors_follow_temperature(standin, tmp_path):
    folder, _, figures = standin

    # Lb2 of the stand-in is one turn of TopMetal2 without vias
    pins = {pin: ("0" if pin in ("base2", "VSS") else pin) for pin in inductors.PORTS}
    opens = "\n".join(f"R{pin} {pin} 0 1e9" for pin in inductors.PORTS if pins[pin] != "0")
    deck = tmp_path / "temperature.cir"
    deck.write_text(TEMPERATURE_DECK.format(spice=folder / "radka28_inductors_em.spice",
                                            pins=" ".join(pins[p] for p in inductors.PORTS),
                                            opens=opens))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith("v(feed2) =")]
    assert len(values) == 2, result.stdout
    cold, hot = values
    print(f"Lb2 DC resistance: {cold:.4f} ohm at 27 C, {hot:.4f} ohm at 85 C")
    assert cold == pytest.approx(figures["inductors"]["Lb2"]["dc_resistance_ohm"], rel=0.02)
    coefficient = stackup().metals["TopMetal2"].temperature_coefficient
    assert hot / cold == pytest.approx(1 + coefficient * (85 - 27), rel=0.002)

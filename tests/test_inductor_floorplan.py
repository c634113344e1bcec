"""The inductor cell's feeds: bent lines stay on the grid and at their angles"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import inductor_floorplan as plan  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "layout" / "radka28_inductor_sizes.toml"


def edges(points):
    return [(points[k], points[(k + 1) % len(points)]) for k in range(len(points))]


def on_grid(value):
    return abs(value / plan.GRID - round(value / plan.GRID)) < 1e-6


def line(points, width=6.0):
    conductor = plan.Conductor("Lx", {})
    conductor.port("a", *points[0])
    conductor.bent("TopMetal2", width, *points)
    return conductor


def test_a_bent_line_keeps_every_corner_on_the_grid_and_every_edge_at_its_angle():
    conductor = line([(548.7, 93.195), (572.0, 93.195), (610.55, 54.645), (610.55, 53.0)])
    layer, outline = conductor.shapes[0]
    assert layer == "TopMetal2"
    assert len(outline) == 8
    for x, y in outline:
        assert on_grid(x) and on_grid(y)
    for (x1, y1), (x2, y2) in edges(outline):
        dx, dy = abs(x2 - x1), abs(y2 - y1)
        assert dx < 1e-9 or dy < 1e-9 or abs(dx - dy) < 1e-9


def test_a_bent_line_is_as_wide_as_asked_on_its_straight_legs_and_within_a_grid_step_on_its_diagonal():
    conductor = line([(0.0, 10.0), (0.0, 5.0), (5.0, 0.0), (5.0, -5.0)])
    outline = conductor.shapes[0][1]
    xs_at_top = sorted(x for x, y in outline if abs(y - 10.0) < 1e-9)
    assert xs_at_top == pytest.approx([-3.0, 3.0])
    # The two diagonal sides lie on x + y = c +- offset; their distance is the line's width
    sums = sorted({round(x + y, 3) for (x, y), (u, v) in edges(outline)
                   if abs(u - x) > 1e-9 and abs(abs(u - x) - abs(v - y)) < 1e-9})
    assert len(sums) == 2
    assert (sums[1] - sums[0]) / math.sqrt(2) == pytest.approx(6.0, abs=plan.GRID)


def test_the_length_of_a_bent_line_follows_its_centreline():
    conductor = line([(0.0, 10.0), (0.0, 5.0), (5.0, 0.0), (5.0, -5.0)])
    assert conductor.lengths[0] == pytest.approx(10.0 + 5.0 * math.sqrt(2))
    assert conductor.bends[0] == [6.0]


def test_a_leg_neither_manhattan_nor_at_45_degrees_fails():
    with pytest.raises(ValueError, match="neither Manhattan nor at 45 degrees"):
        line([(0.0, 10.0), (0.0, 5.0), (5.0, 1.0), (5.0, -5.0)])


def test_a_bent_line_that_starts_on_a_diagonal_fails():
    with pytest.raises(ValueError, match="start and end Manhattan"):
        line([(0.0, 0.0), (5.0, 5.0), (10.0, 5.0)])


def test_a_corner_off_the_grid_fails():
    with pytest.raises(ValueError, match="off the grid"):
        line([(0.0, 10.0), (0.0, 5.0), (5.0, 0.0), (5.0, -5.0)], width=6.001)


def test_the_shipped_sizes_load_and_an_unknown_facing_fails(tmp_path):
    sizes = plan.load(SIZES)
    assert set(sizes) == set(plan.NAMES)
    text = SIZES.read_text().replace('facing = "north"', 'facing = "up"', 1)
    broken = tmp_path / "sizes.toml"
    broken.write_text(text)
    with pytest.raises(ValueError, match="faces 'up'"):
        plan.load(broken)


def test_every_feed_of_the_shipped_plan_is_drawn():
    found = plan.conductors(plan.load(SIZES))
    assert set(found) == set(plan.NAMES)
    for conductor in found.values():
        assert len(conductor.labels) == 2
        for feed, length in zip(conductor.feeds, conductor.lengths):
            assert feed or length == 0.0

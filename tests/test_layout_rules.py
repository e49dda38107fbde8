# ---------------------------------------------------------------------------
# test_layout_rules.py : tie distance and wide-line space on drawn cases
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ishrms import rules
from ishrms.rules import ACTIV, METALS, NWELL, PSD

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(path, boxes, cell="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie_result(path, boxes):
    return rules.tie_distance(*rules.read_cell(draw(path / "case.gds", boxes), "case"))


def space_result(path, boxes):
    return rules.wide_space(*rules.read_cell(draw(path / "case.gds", boxes), "case"))


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_nplus_beyond_limit(tmp_path):
    result = tie_result(tmp_path, tie(0, 0, 1, 1) + nplus(26, 0, 27, 1))

    assert result.worst == pytest.approx(26.0, abs=0.01)
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.rule == "LU.b"
    assert violation.value == pytest.approx(26.0, abs=0.01)
    assert violation.x == pytest.approx(27.0, abs=0.05)
    assert violation.y == pytest.approx(0.5, abs=0.5)


def test_nplus_inside_limit(tmp_path):
    result = tie_result(tmp_path, tie(0, 0, 1, 1) + nplus(19.9, 0, 20.9, 1))

    assert result.worst == pytest.approx(19.9, abs=0.01)
    assert result.violations == []


@pytest.mark.parametrize("corner, distance, violated", [
    (14.0, 13.0 * math.sqrt(2), False),
    (16.0, 15.0 * math.sqrt(2), True),
])
def test_distance_is_euclidean(tmp_path, corner, distance, violated):
    result = tie_result(tmp_path, tie(0, 0, 1, 1) + nplus(corner - 1, corner - 1, corner, corner))

    assert result.worst == pytest.approx(distance, abs=0.01)
    assert bool(result.violations) == violated


def test_farthest_point_inside_area(tmp_path):
    ring = tie(-2, -2, 32, -1) + tie(-2, 31, 32, 32) + tie(-2, -1, -1, 31) + tie(31, -1, 32, 31)
    result = tie_result(tmp_path, ring + nplus(0, 0, 30, 30))

    assert result.worst == pytest.approx(16.0, abs=0.01)
    assert result.where == pytest.approx((15.0, 15.0), abs=0.05)
    assert result.violations == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas(tmp_path, order):
    areas = [nplus(5, 0, 6, 1), nplus(-24, 0, -23, 1)][::order]
    result = tie_result(tmp_path, tie(0, 0, 1, 1) + areas[0] + areas[1])

    assert result.worst == pytest.approx(24.0, abs=0.01)
    assert [violation.x for violation in result.violations] == pytest.approx([-24.0], abs=0.05)


def test_wells_and_implants(tmp_path):
    ntap = nplus(60, 0, 61, 1) + [(NWELL, (59, -1, 62, 2))]
    far_tie = tie(80, 0, 81, 1)
    result = tie_result(tmp_path, tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + ntap + far_tie)

    assert result.worst == pytest.approx(3.0, abs=0.01)
    assert result.violations == []


def test_no_tie(tmp_path):
    result = tie_result(tmp_path, nplus(0, 0, 1, 1))

    assert result.worst == math.inf
    assert len(result.violations) == 1


def test_no_nplus_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="N\\+"):
        tie_result(tmp_path, tie(0, 0, 1, 1))


def test_no_activ_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="Activ"):
        tie_result(tmp_path, [(METALS["Metal1"], (0, 0, 1, 1))])


# ---------------------------------------------------------------------------
# Wide-line space
# ---------------------------------------------------------------------------

# rule, layer, wide width, narrow width, run, violating space, rule space
CLASSES = [
    ("M1.e",   "Metal1",    0.5,  0.2, 5.0,  0.20, 0.22),
    ("M1.f",   "Metal1",    12.0, 0.2, 20.0, 0.50, 0.60),
    ("M2.e",   "Metal2",    0.5,  0.2, 5.0,  0.22, 0.24),
    ("M3.e",   "Metal3",    0.5,  0.2, 5.0,  0.22, 0.24),
    ("M4.e",   "Metal4",    0.5,  0.2, 5.0,  0.22, 0.24),
    ("M5.e",   "Metal5",    0.5,  0.2, 5.0,  0.22, 0.24),
    ("M2.f",   "Metal2",    12.0, 0.2, 20.0, 0.50, 0.60),
    ("M5.f",   "Metal5",    12.0, 0.2, 20.0, 0.50, 0.60),
    ("TM2.bR", "TopMetal2", 6.0,  2.0, 60.0, 4.00, 5.00),
]


def lines(layer, first, second, space, run, vertical, offset=0.0):
    # Two lines side by side, the first from 0 and the second beyond it.
    boxes = [(0.0, 0.0, first, run), (first + space, offset, first + space + second, offset + run)]
    if not vertical:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return [(METALS[layer], box) for box in boxes]


ORDERS = [
    pytest.param(False, True, id="wide-left"),
    pytest.param(True, True, id="wide-right"),
    pytest.param(False, False, id="wide-below"),
    pytest.param(True, False, id="wide-above"),
]


@pytest.mark.parametrize("swap, vertical", ORDERS)
@pytest.mark.parametrize("rule, layer, wide, narrow, run, bad, good", CLASSES)
def test_space_violation(tmp_path, rule, layer, wide, narrow, run, bad, good, swap, vertical):
    first, second = (narrow, wide) if swap else (wide, narrow)
    result = space_result(tmp_path, lines(layer, first, second, bad, run, vertical))

    assert result.worst == pytest.approx(bad, abs=1e-6)
    assert [violation.rule for violation in result.violations] == [rule]
    violation = result.violations[0]
    assert violation.value == pytest.approx(bad, abs=1e-6)
    assert violation.limit == good
    middle = first + bad / 2
    assert (violation.x, violation.y) == pytest.approx((middle, run / 2) if vertical else (run / 2, middle))


@pytest.mark.parametrize("swap, vertical", ORDERS)
@pytest.mark.parametrize("rule, layer, wide, narrow, run, bad, good", CLASSES)
def test_space_at_rule(tmp_path, rule, layer, wide, narrow, run, bad, good, swap, vertical):
    first, second = (narrow, wide) if swap else (wide, narrow)
    result = space_result(tmp_path, lines(layer, first, second, good, run, vertical))

    assert result.worst == pytest.approx(good, abs=1e-6)
    assert result.violations == []


# The second line is shifted along the first by the offset, so the run is
# the line length less the offset.
@pytest.mark.parametrize("layer, wide, space, run, offset, worst, violated", [
    ("Metal1",    0.5,  0.20, 5.0,  4.0,  math.inf, False),
    ("Metal1",    0.5,  0.20, 5.0,  3.9,  0.20,     True),
    ("Metal2",    0.5,  0.22, 5.0,  4.0,  math.inf, False),
    ("Metal2",    0.5,  0.22, 5.0,  3.9,  0.22,     True),
    ("Metal3",    12.0, 0.50, 20.0, 10.0, 0.50,     False),
    ("Metal3",    12.0, 0.50, 20.0, 9.9,  0.50,     True),
    ("TopMetal2", 6.0,  4.00, 60.0, 10.0, math.inf, False),
    ("TopMetal2", 6.0,  4.00, 60.0, 9.9,  4.00,     True),
])
def test_parallel_run(tmp_path, layer, wide, space, run, offset, worst, violated):
    result = space_result(tmp_path, lines(layer, wide, 0.2 if wide < 5 else 2.0, space, run, True, offset))

    assert bool(result.violations) == violated
    assert result.worst == pytest.approx(worst)


@pytest.mark.parametrize("layer, width, violated", [
    ("Metal1", 0.30, False),
    ("Metal1", 0.305, True),
    ("Metal4", 0.39, False),
    ("Metal4", 0.395, True),
])
def test_width_threshold(tmp_path, layer, width, violated):
    result = space_result(tmp_path, lines(layer, width, 0.2, 0.2, 5.0, True))

    assert bool(result.violations) == violated


def test_two_wide_lines_counted_once(tmp_path):
    result = space_result(tmp_path, lines("Metal2", 0.5, 0.5, 0.2, 5.0, True))

    assert len(result.violations) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_of_two_spaces(tmp_path, order):
    pairs = [lines("Metal1", 0.5, 0.2, 0.25, 5.0, True), lines("Metal1", 0.5, 0.2, 0.30, 5.0, False)][::order]
    result = space_result(tmp_path, pairs[0] + pairs[1])

    assert result.worst == pytest.approx(0.25)
    assert result.violations == []


def test_notch_in_one_shape(tmp_path):
    # A U whose wide arms stand 0.2 um apart
    arms = [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5), (0, -1, 1.2, 0)]
    result = space_result(tmp_path, [(METALS["Metal1"], box) for box in arms])

    assert result.worst == pytest.approx(0.2)
    assert [violation.rule for violation in result.violations] == ["M1.e"]


def test_slanted_edge_fails(tmp_path):
    path = tmp_path / "case.gds"
    layout = db.Layout()
    top = layout.create_cell("case")
    top.shapes(layout.layer(*METALS["Metal2"])).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(2, 0), db.DPoint(0, 2)]))
    layout.write(str(path))
    with pytest.raises(rules.LayoutError, match="not Manhattan"):
        rules.wide_space(*rules.read_cell(path))


def test_no_metal_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="Metal1"):
        space_result(tmp_path, tie(0, 0, 1, 1))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(rules.LayoutError, match="no such file"):
        rules.check(tmp_path / "absent.gds")


def test_text_file(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    with pytest.raises(rules.LayoutError, match="not a GDS"):
        rules.check(path)


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(rules.LayoutError, match="unreadable"):
        rules.check(path)


def test_missing_cell(tmp_path):
    path = draw(tmp_path / "case.gds", tie(0, 0, 1, 1), cell="other")
    with pytest.raises(rules.LayoutError, match="no cell case"):
        rules.check(path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_script(*paths):
    environment = dict(os.environ, PYTHONPATH=str(Path(rules.__file__).parents[1]))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, env=environment, check=False)


def test_script_clean_and_violating(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
                 + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True), cell="clean")
    bad = draw(tmp_path / "bad.gds", tie(0, 0, 1, 1) + nplus(25, 0, 26, 1)
               + lines("Metal1", 0.5, 0.2, 0.2, 5.0, True), cell="bad")

    run = run_script(clean)
    assert run.returncode == 0, run.stderr
    assert "clean.lub_max_um = 3.000" in run.stdout
    assert "clean.wide_space_min_um = 0.300" in run.stdout

    run = run_script(clean, bad)
    assert run.returncode == 1
    assert "bad.lub_max_um = 25.000" in run.stdout
    assert "bad.wide_space_min_um = 0.200" in run.stdout
    assert "LU.b" in run.stdout and "M1.e" in run.stdout


def test_script_cell_without_nplus(tmp_path):
    passive = draw(tmp_path / "passive.gds", tie(0, 0, 1, 1) + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True),
                   cell="passive")

    run = run_script(passive)
    assert run.returncode == 1
    assert "no N+ area" in run.stderr

    run = run_script(passive, "--without-nplus", "passive")
    assert run.returncode == 0, run.stderr
    assert "passive: no N+ area outside NWell, so LU.b has nothing to measure" in run.stdout
    assert "passive.wide_space_min_um = 0.300" in run.stdout
    assert "lub_max_um" not in run.stdout


def test_script_declared_without_nplus_but_has_it(tmp_path):
    cell = draw(tmp_path / "mixed.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
                + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True), cell="mixed")

    run = run_script(cell, "--without-nplus", "mixed")
    assert run.returncode == 1
    assert "declared without N+ area, but N+ lies at (3.500, 0.500)" in run.stderr


def test_declaration_names_its_cell_only(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
                 + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True), cell="clean")

    run = run_script(clean, "--without-nplus", "other")
    assert run.returncode == 0, run.stderr
    assert "clean.lub_max_um = 3.000" in run.stdout


def test_script_missing_file(tmp_path):
    run = run_script(tmp_path / "absent.gds")

    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_figures_worst_over_cells_in_either_order(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
                 + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True), cell="clean")
    bad = draw(tmp_path / "bad.gds", tie(0, 0, 1, 1) + nplus(25, 0, 26, 1)
               + lines("Metal1", 0.5, 0.2, 0.2, 5.0, True), cell="bad")

    for order in ((clean, bad), (bad, clean)):
        run = run_script(*order, "--figures")
        assert run.returncode == 0, run.stderr
        figures = dict(line.split(" = ") for line in run.stdout.splitlines() if not line.startswith("#"))
        assert figures["lub_max_um"] == "25.000"
        assert figures["lub_violations"] == "1"
        assert figures["wide_space_min_um"] == "0.200"
        assert int(figures["wide_space_violations"]) >= 1

    run = run_script(clean, "--figures")
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if not line.startswith("#"))
    assert figures == {"lub_max_um": "3.000", "lub_violations": "0",
                       "wide_space_min_um": "0.300", "wide_space_violations": "0"}


def test_figures_fail_when_a_cell_cannot_be_read(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + nplus(3, 0, 4, 1)
                 + lines("Metal1", 0.5, 0.2, 0.3, 5.0, True), cell="clean")

    run = run_script(clean, tmp_path / "absent.gds", "--figures")
    assert run.returncode != 0
    assert all(line.startswith("#") for line in run.stdout.splitlines())

import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from measure_cli import parse_figures

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def layout_rules(path, *arguments):
    command = [sys.executable, "-m", "measure.layout_rules", str(path), *arguments]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, parse_figures(result.stdout), result.stderr


# substrate tie with its Activ at (0, 0) to (1, 1)
def tie(contact=True, nwell=False):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (METAL1, (0.35, 0.35, 0.65, 0.65))]
    if contact:
        shapes.append((CONT, (0.42, 0.42, 0.58, 0.58)))
    if nwell:
        shapes.append((NWELL, (-1, -1, 2, 2)))
    return shapes


# nmos Activ 2 um long whose far end lies `distance` away from the tie, to its right or left
def nmos(distance, side="right"):
    if side == "right":
        left = distance - 1
    else:
        left = -distance
    return [(ACTIV, (left, 0, left + 2, 1)), (GATPOLY, (left + 0.9, -0.3, left + 1.1, 1.3))]


# nmos whose far corner lies `distance` from the tie corner at 22.5 degrees
def slanted_nmos(distance):
    x = 1 + distance * math.cos(math.pi / 8)
    y = 1 + distance * math.sin(math.pi / 8)
    return [(ACTIV, (x - 0.5, y - 0.5, x, y))]


def device():
    return tie() + nmos(5)


def judge(tmp_path, shapes, *arguments):
    return layout_rules(write_gds(tmp_path / "layout.gds", shapes), *arguments)


def wide_violations(figures):
    return {name: value for name, value in figures.items() if name.endswith("_wide_space_violations")}


# latch-up ties

def test_tie_in_reach(tmp_path):
    code, figures, error = judge(tmp_path, tie() + nmos(15))
    assert code == 0, error
    assert figures["lub_max_um"] == pytest.approx(15, abs=0.1)
    assert figures["lub_violations"] == 0
    assert set(wide_violations(figures).values()) == {0}


def test_tie_too_far(tmp_path):
    code, figures, error = judge(tmp_path, tie() + nmos(25))
    assert code == 1, error
    assert figures["lub_max_um"] == pytest.approx(25, abs=0.1)
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("distance, expected", [(19, 0), (21, 1)])
def test_slanted_reach(tmp_path, distance, expected):
    # an octagon drawn around the 20 um circle would pass the 21 um corner
    code, figures, error = judge(tmp_path, tie() + slanted_nmos(distance))
    assert code == expected, error
    assert figures["lub_max_um"] == pytest.approx(distance, abs=0.1)
    assert figures["lub_violations"] == expected


@pytest.mark.parametrize("near, far, expected", [(8, 17, 0), (12, 25, 1)])
@pytest.mark.parametrize("far_first", [True, False])
def test_worst_of_two(tmp_path, near, far, expected, far_first):
    parts = [nmos(far, "left"), nmos(near, "right")]
    if not far_first:
        parts.reverse()
    code, figures, error = judge(tmp_path, tie() + parts[0] + parts[1])
    assert code == expected, error
    assert figures["lub_max_um"] == pytest.approx(far, abs=0.1)
    assert figures["lub_violations"] == expected


@pytest.mark.parametrize("options", [{"contact": False}, {"nwell": True}])
def test_tie_does_not_count(tmp_path, options):
    code, figures, error = judge(tmp_path, tie(**options) + nmos(5))
    assert code == 1, error
    assert figures["lub_max_um"] == math.inf
    assert figures["lub_violations"] == 1


def test_only_outside_well_nplus(tmp_path):
    ntap = [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))]
    pplus = [(ACTIV, (-40, 0, -39, 1)), (PSD, (-40.2, -0.2, -38.8, 1.2))]
    code, figures, error = judge(tmp_path, tie() + nmos(15) + ntap + pplus)
    assert code == 0, error
    assert figures["lub_max_um"] == pytest.approx(15, abs=0.1)


# wide-metal spacing, away from the device

def pair(layer, width, length, space, neighbour, run=None):
    run = length if run is None else run
    return [
        (METALS[layer], (0, 10, width, 10 + length)),
        (METALS[layer], (width + space, 10, width + space + neighbour, 10 + run)),
    ]


def check_pair(tmp_path, layer, shapes, expected):
    code, figures, error = judge(tmp_path, device() + shapes)
    assert code == (1 if expected else 0), error
    violations = wide_violations(figures)
    assert len(violations) == len(METALS)
    assert (violations[f"{layer}_wide_space_violations"] > 0) == expected
    assert all(value == 0 for name, value in violations.items() if not name.startswith(f"{layer}_"))


@pytest.mark.parametrize("space, expected", [(0.25, False), (0.2, True)])
def test_metal1_wide(tmp_path, space, expected):
    check_pair(tmp_path, "m1", pair("m1", 0.5, 5, space, 0.2), expected)


@pytest.mark.parametrize("layer", ["m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("space, expected", [(0.26, False), (0.22, True)])
def test_upper_metal_wide(tmp_path, layer, space, expected):
    check_pair(tmp_path, layer, pair(layer, 0.5, 5, space, 0.2), expected)


@pytest.mark.parametrize("layer", ["m1", "m2", "m5"])
@pytest.mark.parametrize("space, expected", [(0.65, False), (0.5, True)])
def test_ten_micron_wide(tmp_path, layer, space, expected):
    check_pair(tmp_path, layer, pair(layer, 12, 12, space, 0.3), expected)


@pytest.mark.parametrize("space, expected", [(5.5, False), (4.5, True)])
def test_topmetal2_wide(tmp_path, space, expected):
    check_pair(tmp_path, "tm2", pair("tm2", 6, 60, space, 2), expected)


def test_topmetal2_inductor_exempt(tmp_path):
    inductor = [(INDUCTOR, (-5, 5, 20, 75))]
    check_pair(tmp_path, "tm2", pair("tm2", 6, 60, 4.5, 2) + inductor, False)


def test_short_run(tmp_path):
    check_pair(tmp_path, "m1", pair("m1", 0.5, 5, 0.2, 0.2, run=0.8), False)


def test_narrow_lines(tmp_path):
    check_pair(tmp_path, "m1", pair("m1", 0.2, 5, 0.2, 0.2), False)


# inputs that cannot be judged

def test_missing_file(tmp_path):
    code, figures, error = layout_rules(tmp_path / "absent.gds")
    assert code == 2
    assert not figures
    assert "missing file" in error


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, figures, error = layout_rules(path)
    assert code == 2
    assert not figures
    assert "not a GDS" in error


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "layout.gds", device())
    path.write_bytes(path.read_bytes()[:200])
    code, figures, error = layout_rules(path)
    assert code == 2
    assert not figures
    assert error


def test_missing_cell(tmp_path):
    code, figures, error = judge(tmp_path, device(), "--cell", "nocell")
    assert code == 2
    assert not figures
    assert "nocell" in error


def test_named_cell(tmp_path):
    path = write_gds(tmp_path / "layout.gds", device(), cell="cobble_core")
    code, figures, error = layout_rules(path, "--cell", "cobble_core")
    assert code == 0, error
    assert figures["lub_max_um"] == pytest.approx(5, abs=0.1)


def test_no_nplus(tmp_path):
    code, figures, error = judge(tmp_path, tie())
    assert code == 2
    assert not figures
    assert "N+" in error


def test_no_metal(tmp_path):
    shapes = [shape for shape in device() if shape[0] != METAL1]
    code, figures, error = judge(tmp_path, shapes)
    assert code == 2
    assert not figures

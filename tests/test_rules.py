import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

# GDS numbers from the kit's layer table, typed here so that the script's own lookup is checked too
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "pwell_block": (46, 21), "ind": (27, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
           "metal_10um_space_violations", "topmetal2_wide_space_violations"]


def draw(path, shapes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("child")
        for layer, box in child:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(50, 0))))
    layout.write(str(path))
    return path


def run(path, *options, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, env=env, timeout=120)


def figures(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    assert list(values) == FIGURES
    return values


def failed(result):
    # A clear message and no figure, never a traceback
    return (result.returncode != 0 and not result.stdout.strip()
            and result.stderr.startswith("rules: ") and "Traceback" not in result.stderr)


# LU.b

def tie(x, y, size=2.0):
    return [("activ", (x, y, x + size, y + size)), ("psd", (x, y, x + size, y + size))]


@pytest.mark.parametrize("far_end, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach(tmp_path, far_end, expected):
    path = draw(tmp_path / "a.gds", tie(0, 0) + [("activ", (1 + far_end, 0, 2 + far_end, 1))])
    assert figures(path)["lu_b_violations"] == expected


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_is_euclidean(tmp_path, distance, expected):
    # The far corner on the diagonal, where a square reach would still cover 28 um
    step = distance / math.sqrt(2)
    path = draw(tmp_path / "a.gds", tie(0, 0) + [("activ", (1 + step, 1 + step, 2 + step, 2 + step))])
    assert figures(path)["lu_b_violations"] == expected


def test_lu_b_far_end_of_long_area(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0) + [("activ", (7, 0, 32, 1))])
    assert figures(path)["lu_b_violations"] == 1


@pytest.mark.parametrize("in_nwell, expected", [(False, 0), (True, 1)])
def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path, in_nwell, expected):
    shapes = tie(0, 0) + [("activ", (10, 0, 11, 1))]
    if in_nwell:
        shapes.append(("nwell", (-1, -1, 3, 3)))
    assert figures(draw(tmp_path / "a.gds", shapes))["lu_b_violations"] == expected


@pytest.mark.parametrize("cover, expected", [(None, 1), ("nwell", 0), ("pwell_block", 0)])
def test_lu_b_only_n_plus_in_pwell(tmp_path, cover, expected):
    shapes = tie(0, 0) + [("activ", (40, 0, 41, 1))]
    if cover:
        shapes.append((cover, (39, -1, 42, 2)))
    assert figures(draw(tmp_path / "a.gds", shapes))["lu_b_violations"] == expected


@pytest.mark.parametrize("flipped", [False, True])
def test_lu_b_count_in_either_order(tmp_path, flipped):
    small, large = ("activ", (25, 0, 26, 1)), ("activ", (-45, 0, -42, 5))
    if flipped:
        small, large = ("activ", (-24, 0, -23, 1)), ("activ", (42, 0, 45, 5))
    shapes = [large, small] if flipped else [small, large]
    assert figures(draw(tmp_path / "a.gds", tie(0, 0) + shapes))["lu_b_violations"] == 2


def test_lu_b_no_tie_at_all(tmp_path):
    path = draw(tmp_path / "a.gds", [("activ", (0, 0, 1, 1)), ("activ", (5, 0, 6, 1))])
    assert figures(path)["lu_b_violations"] == 2


# Wide-metal spacing

def pair(layer, width, space, run, length=None, neighbour=0.16):
    length = length or max(run + 4, 10)
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 1, width + space + neighbour, 1 + run))]


@pytest.mark.parametrize("space, expected", [(0.22, 0), (0.21, 1)])
def test_metal1_space(tmp_path, space, expected):
    values = figures(draw(tmp_path / "a.gds", pair("metal1", 0.4, space, 2)))
    assert values["metal1_wide_space_violations"] == expected
    assert values["metal2_5_wide_space_violations"] == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_run(tmp_path, run, expected):
    values = figures(draw(tmp_path / "a.gds", pair("metal1", 0.4, 0.2, run)))
    assert values["metal1_wide_space_violations"] == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, expected):
    values = figures(draw(tmp_path / "a.gds", pair("metal1", width, 0.2, 2)))
    assert values["metal1_wide_space_violations"] == expected


def test_metal1_keeps_its_own_space(tmp_path):
    assert figures(draw(tmp_path / "a.gds", pair("metal1", 0.4, 0.23, 2)))["metal1_wide_space_violations"] == 0


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, space, expected", [(0.4, 0.24, 0), (0.4, 0.23, 1), (0.39, 0.23, 0)])
def test_metal2_5_space_and_width(tmp_path, layer, width, space, expected):
    values = figures(draw(tmp_path / "a.gds", pair(layer, width, space, 2, neighbour=0.2)))
    assert values["metal2_5_wide_space_violations"] == expected
    assert values["metal1_wide_space_violations"] == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal2_run(tmp_path, run, expected):
    values = figures(draw(tmp_path / "a.gds", pair("metal2", 0.4, 0.23, run, neighbour=0.2)))
    assert values["metal2_5_wide_space_violations"] == expected


def test_two_wide_lines_count_once(tmp_path):
    shapes = [("metal1", (0, 0, 0.4, 10)), ("metal1", (0.61, 0, 1.01, 10))]
    assert figures(draw(tmp_path / "a.gds", shapes))["metal1_wide_space_violations"] == 1


def test_jogged_edge_counts_once(tmp_path):
    shapes = [("metal1", (0, 0, 0.4, 5)), ("metal1", (0, 5, 0.42, 10)), ("metal1", (0.61, 3, 0.77, 8))]
    assert figures(draw(tmp_path / "a.gds", shapes))["metal1_wide_space_violations"] == 1


def test_notch_in_wide_plate(tmp_path):
    shapes = [("metal1", (0, 0, 3, 10)), ("metal1", (0, 10, 1.3, 12)), ("metal1", (1.51, 10, 3, 12))]
    assert figures(draw(tmp_path / "a.gds", shapes))["metal1_wide_space_violations"] == 1


@pytest.mark.parametrize("flipped", [False, True])
def test_metal_count_in_either_order(tmp_path, flipped):
    short = [("metal1", (0.61, 1, 0.77, 2.5))]
    long = [("metal1", (-0.31, 3, -0.15, 8))]
    if flipped:
        short = [("metal1", (-0.37, 1, -0.21, 2.5))]
        long = [("metal1", (0.55, 3, 0.71, 8))]
    neighbours = long + short if flipped else short + long
    shapes = [("metal1", (0, 0, 0.4, 10))] + neighbours
    assert figures(draw(tmp_path / "a.gds", shapes))["metal1_wide_space_violations"] == 2


def test_subcell_is_flattened(tmp_path):
    # The child's plate lands at x = 40 to 50, y = 0 to 20 after R90 and the move
    child = [("metal2", (0, 0, 20, 10))]
    path = draw(tmp_path / "a.gds", [("metal2", (42, 20.23, 48, 20.43))], child=child)
    values = figures(path)
    assert values["metal2_5_wide_space_violations"] == 1
    assert values["metal_10um_space_violations"] == 0


@pytest.mark.parametrize("layer", ["metal1", "metal3"])
@pytest.mark.parametrize("width, space, run, expected",
                         [(10.1, 0.6, 10.1, 0), (10.1, 0.59, 10.1, 1), (10.1, 0.59, 9.9, 0), (10.0, 0.59, 10.1, 0)])
def test_metal_10um(tmp_path, layer, width, space, run, expected):
    values = figures(draw(tmp_path / "a.gds", pair(layer, width, space, run, length=20, neighbour=0.3)))
    assert values["metal_10um_space_violations"] == expected


@pytest.mark.parametrize("width, space, run, expected",
                         [(5.1, 5.0, 51, 0), (5.1, 4.9, 51, 1), (5.1, 4.9, 49, 0), (5.0, 4.9, 51, 0)])
def test_topmetal2(tmp_path, width, space, run, expected):
    path = draw(tmp_path / "a.gds", pair("topmetal2", width, space, run, length=60, neighbour=2))
    assert figures(path)["topmetal2_wide_space_violations"] == expected


def test_topmetal2_not_checked_in_ind(tmp_path):
    shapes = pair("topmetal2", 5.1, 4.9, 51, length=60, neighbour=2) + [("ind", (-1, -1, 15, 61))]
    assert figures(draw(tmp_path / "a.gds", shapes))["topmetal2_wide_space_violations"] == 0


# Inputs that must fail

def test_missing_gds(tmp_path):
    assert failed(run(tmp_path / "absent.gds"))


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert failed(run(path))


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path / "whole.gds", pair("metal1", 0.4, 0.21, 2)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert failed(run(path))


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert failed(run(path))


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert failed(run(path))
    assert failed(run(path, "--cell", "third"))
    assert figures(path, "--cell", "second")["lu_b_violations"] == 0


def test_no_cell(tmp_path):
    path = tmp_path / "none.gds"
    db.Layout().write(str(path))
    assert failed(run(path))


def test_kit_not_found(tmp_path):
    path = draw(tmp_path / "a.gds", pair("metal1", 0.4, 0.21, 2))
    assert failed(run(path, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}))
    assert failed(run(path, env={key: value for key, value in os.environ.items() if key != "PDK_ROOT"}))


def test_layer_missing_from_table(tmp_path):
    table = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = table.read_text().replace("<name>Metal3.drawing</name>", "<name>Metal3.other</name>")
    copy = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    copy.mkdir(parents=True)
    (copy / "sg13g2.lyp").write_text(text)
    path = draw(tmp_path / "a.gds", pair("metal1", 0.4, 0.21, 2))
    result = run(path, env={**os.environ, "PDK_ROOT": str(tmp_path / "kit")})
    assert failed(result) and "Metal3.drawing" in result.stderr

#!/usr/bin/env python3
"""Counts LU.b and wide-metal spacing violations in a GDS, by our own code beside the kit's DRC."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# Looked up by name in the kit's KLayout layer properties
LAYER_NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.drawing", "nSD.block",
    "NWell.drawing", "PWell.drawing", "PWell.block", "IND.drawing",
    "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
    "TopMetal2.drawing",
]

LATCHUP_REACH_UM = 20.0

# Wide-metal spacing: figure, layers, width the line must exceed, run it must exceed, min space
WIDE_SPACE_RULES = [
    ("metal1_wide_space_violations", ["Metal1"], 0.3, 1.0, 0.22),  # M1.e
    ("metal2_5_wide_space_violations", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),  # Mn.e
    ("metal_10um_space_violations", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),  # M1.f, Mn.f
    ("topmetal2_wide_space_violations", ["TopMetal2"], 5.0, 50.0, 5.0),  # TM2.bR
]


class RuleError(Exception):
    pass


def kit_layers(pdk_root):
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))

    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise RuleError(f"layers not found in {path}: {', '.join(missing)}")
    return {name: table[name] for name in LAYER_NAMES}


def load_top(gds, cell_name):
    if not gds.is_file():
        raise RuleError(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{gds} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{gds} has {len(tops)} top cells, so name one with --cell")
    return layout, tops[0]


def to_dbu(value_um, dbu):
    steps = value_um / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value_um} um is off the {dbu} um database grid")
    return round(steps)


def disc(radius):
    # One vertex a degree keeps the inscribed polygon within 1 nm of the circle at 20 um
    return db.Polygon([db.Point(round(radius * math.cos(math.radians(angle))),
                                round(radius * math.sin(math.radians(angle))))
                       for angle in range(360)])


def latchup_markers(shapes, extent, dbu):
    # Derived layers as in SG13G2 Layout Rules, section 4.2 (Special Layer Configuration)
    pwell = (extent - shapes["NWell.drawing"] - shapes["PWell.block"]) + shapes["PWell.drawing"]
    nsd = (extent - shapes["pSD.drawing"] - shapes["nSD.block"]) + shapes["nSD.drawing"]
    nplus = shapes["Activ.drawing"] & nsd & pwell
    ties = shapes["Activ.drawing"] & shapes["pSD.drawing"] & pwell

    # LU.b: every portion of N+Activ in PWell within 20 um of a substrate tie. We read "any
    # portion" strictly, so the part of a long N+ area beyond the reach is flagged even when the
    # rest of it is near a tie, and we take the Euclidean distance to the tie's outline.
    reach = ties.minkowski_sum(disc(to_dbu(LATCHUP_REACH_UM, dbu)))
    return nplus - reach


def wide_space_markers(metal, width, run, space, dbu):
    # "Wider than" is an opening by half the width, so a line of exactly that width drops out.
    # The run is the projection of one facing edge onto the other, and must exceed the limit by
    # one database unit. A narrow line is judged only along the part of the wide line that is wide.
    half = to_dbu(width / 2, dbu)
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide
    limit = to_dbu(space, dbu)
    run_limit = to_dbu(run, dbu) + 1

    # Narrow against wide, then wide against wide. A single check of all metal against the wide
    # part misses wide pairs, because each wide edge is shielded by the metal edge lying on it.
    markers = narrow.separation_check(wide, limit, False, db.Metrics.Projection,
                                      None, run_limit, None).polygons()
    markers += wide.space_check(limit, False, db.Metrics.Projection, None, run_limit, None).polygons()
    return markers


def count(markers):
    # A gap along a jogged edge comes as several edge pairs, so merge before counting
    return markers.merged().count()


def measure(layout, cell, layers):
    dbu = layout.dbu
    shapes = {name: db.Region(cell.begin_shapes_rec(layout.layer(*source)))
              for name, source in layers.items()}
    extent = db.Region(cell.bbox())

    figures = {"lu_b_violations": count(latchup_markers(shapes, extent, dbu))}

    for figure, metals, width, run, space in WIDE_SPACE_RULES:
        total = 0
        for metal in metals:
            markers = wide_space_markers(shapes[f"{metal}.drawing"], width, run, space, dbu)
            # TM2.bR is not checked within IND, so we drop what falls inside it
            if metal == "TopMetal2":
                markers -= shapes["IND.drawing"]
            total += count(markers)
        figures[figure] = total
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
        layers = kit_layers(pdk_root)
        layout, cell = load_top(args.gds, args.cell)
        figures = measure(layout, cell, layers)
    except RuleError as error:
        sys.exit(f"rules: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as in the PDK's layer properties (drawing unless named)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_REACH = 20.0  # um from a substrate tie

METALS_2_TO_5 = ["Metal2", "Metal3", "Metal4", "Metal5"]

# name, layers, width above, parallel run above, least space (um)
SPACE_RULES = [
    ("m1_wide_space", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide_space", METALS_2_TO_5, 0.39, 1.0, 0.24),
    ("m1_wide10_space", ["Metal1"], 10.0, 10.0, 0.6),
    ("mx_wide10_space", METALS_2_TO_5, 10.0, 10.0, 0.6),
    ("tm2_wide_space", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


# INPUT

def load(path, cell_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


# LU.B COVERAGE

def circle(radius):
    # Vertices lie on the circle and one sits on each axis, so the growth is
    # exact along x and y and never more than the radius in other directions.
    count = 64
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return db.Polygon(points)


def lu_b(regions, dbu):
    activ = regions["Activ"]
    nplus = activ - (regions["pSD"] + regions["nSD.block"])
    pplus = activ & regions["pSD"]
    nplus_outside = nplus - regions["NWell"]
    ties = (pplus - regions["NWell"]).merged()
    if nplus_outside.is_empty():
        raise LayoutError("no N+ Activ outside NWell")

    reach = ties.minkowski_sum(circle(round(LU_B_REACH / dbu))).merged()
    uncovered = (nplus_outside - reach).merged()
    return {
        "lu_b_nplus_um2": nplus_outside.area() * dbu ** 2,
        "lu_b_ties": ties.count(),
        "lu_b_uncovered_um2": uncovered.area() * dbu ** 2,
        "lu_b_errors": uncovered.count(),
    }


# SPACE BESIDE WIDE LINES

def wide_space(metal, dbu, width, run, space):
    # Shielding stays off: with it on, two lines that are both wide hide each
    # other, because each line's own wide part shields its edge.
    half = round(width / dbu / 2)
    limit = round(space / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, 2 * limit, False, db.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    violations = pairs.with_distance(0, limit, False)
    errors = violations.polygons(1).merged().count()
    least = min((pair.distance() for pair in pairs.each()), default=None)
    return errors, least


def space_rules(regions, dbu):
    figures = {}
    for name, layers, width, run, space in SPACE_RULES:
        errors = 0
        spaces = []
        for layer in layers:
            count, least = wide_space(regions[layer], dbu, width, run, space)
            errors += count
            if least is not None:
                spaces.append(least)
        figures[f"{name}_errors"] = errors
        if spaces:
            figures[f"{name}_least_um"] = min(spaces) * dbu
    return figures


# REPORT

def main():
    parser = argparse.ArgumentParser(
        description="LU.b coverage and space beside wide lines on a drawn GDS. "
                    "The least space is given where a wide line has a neighbour "
                    "within twice the rule's space.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        dbu, regions = load(args.gds, args.cell)
        for name in ("Activ", "Metal1"):
            if regions[name].is_empty():
                raise LayoutError(f"{args.gds}: no {name}")
        figures = lu_b(regions, dbu)
        figures.update(space_rules(regions, dbu))
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, int):
            text = str(value)
        elif name.endswith("_um2"):
            text = f"{value:.6f}"
        else:
            text = f"{value:.3f}"
        print(f"{name} = {text}")
    missed = []
    if figures["lu_b_errors"]:
        missed.append(f"LU.b missed: {figures['lu_b_uncovered_um2']:.3f} um2 of N+ "
                      "lies more than 20 um from every substrate tie")
    for name, value in figures.items():
        if name.endswith("_space_errors") and value:
            missed.append(f"{name[:-len('_errors')]} missed: {value} places")
    for line in missed:
        print(f"layout_rules: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Cell widths from the committed LEF and the built GDS, against the width goals.

    python3 -m enlat.widths [--lef lef] [--gds build/gds]

signoff's goals check can't read CELL.width_um for a cell library, and its
size figure is the bounding box of every layer, NWell overhang included, so
the goals bit_column_width_um and pgen_width_um are judged here. A cell's
width is its LEF SIZE, which must equal the GDS cell boundary, and no
diffusion, poly, contact or metal may reach past that boundary.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

GOALS = {
    "bit_column_width_um": (("enlat_bit", "enlat_rport"), 4.80),
    "pgen_width_um": (("enlat_pgen",), 9.60),
}
BOUNDARY = (189, 4)
INSIDE = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0)}


class WidthError(ValueError):
    """A LEF or GDS that is missing, unreadable or disagrees with itself."""


def lef_width(path):
    path = Path(path)
    if not path.is_file():
        raise WidthError(f"{path}: no such LEF")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if len(sizes) != 1:
        raise WidthError(f"{path}: expected one SIZE line, found {len(sizes)}")
    try:
        return float(sizes[0][0])
    except ValueError:
        raise WidthError(f"{path}: SIZE {sizes[0][0]} is not a number") from None


def gds_width(path, name):
    """Width of the cell boundary, after checking that the drawing keeps inside it."""
    path = Path(path)
    if not path.is_file():
        raise WidthError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WidthError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise WidthError(f"{path}: no cell {name}")

    def extent(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return None
        box = cell.dbbox_per_layer(index)
        return None if box.empty() else box

    boundary = extent(*BOUNDARY)
    if boundary is None:
        raise WidthError(f"{path}: {name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    for layer, pair in INSIDE.items():
        box = extent(*pair)
        if box is not None and (box.left < boundary.left - 1e-6 or box.right > boundary.right + 1e-6):
            raise WidthError(f"{path}: {layer} of {name} reaches {box.left:g}..{box.right:g} um, "
                             f"past the boundary {boundary.left:g}..{boundary.right:g} um")
    return boundary.width()


def width(name, lef, gds):
    size = lef_width(Path(lef) / f"{name}.lef")
    drawn = gds_width(Path(gds) / f"{name}.gds", name)
    if abs(size - drawn) > 1e-6:
        raise WidthError(f"{name}: LEF SIZE {size:g} um differs from the GDS boundary {drawn:g} um")
    return size


def judge(lef, gds):
    """Each goal's measured width and whether it is met."""
    results = {}
    for goal, (cells, limit) in GOALS.items():
        total = round(sum(width(cell, lef, gds) for cell in cells), 6)
        results[goal] = (total, limit, total <= limit + 1e-9)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.widths")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args(argv)
    try:
        results = judge(args.lef, args.gds)
    except WidthError as error:
        print(f"enlat.widths: {error}", file=sys.stderr)
        return 2
    for goal, (total, limit, met) in results.items():
        print(f"{goal} = {total:g} um, at most {limit:g}: {'met' if met else 'NOT MET'}")
    return 0 if all(met for _, _, met in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

"""Cell widths from the committed LEF, against the locked width goals.

    python3 -m enlat.widths [--lef lef]

signoff's goals check can't read CELL.width_um for a cell library, and its
size figure is the bounding box of every layer, NWell overhang included, so
the goals bit_column_width_um and pgen_width_um are judged here from the
LEF SIZE, which signoff's lef check holds to the layout.
"""

import argparse
import re
import sys
from pathlib import Path

GOALS = {
    "bit_column_width_um": (("enlat_bit", "enlat_rport"), 4.80),
    "pgen_width_um": (("enlat_pgen",), 9.60),
}


class WidthError(ValueError):
    """A LEF that is missing or has no readable SIZE."""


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


def judge(folder):
    """Each goal's measured width and whether it is met."""
    results = {}
    for goal, (cells, limit) in GOALS.items():
        width = round(sum(lef_width(Path(folder) / f"{cell}.lef") for cell in cells), 6)
        results[goal] = (width, limit, width <= limit + 1e-9)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="enlat.widths")
    parser.add_argument("--lef", default="lef")
    args = parser.parse_args(argv)
    try:
        results = judge(args.lef)
    except WidthError as error:
        print(f"enlat.widths: {error}", file=sys.stderr)
        return 2
    for goal, (width, limit, met) in results.items():
        print(f"{goal} = {width:g} um, at most {limit:g}: {'met' if met else 'NOT MET'}")
    return 0 if all(met for _, _, met in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

"""Rectangles in nanometres, written out as a Magic Tcl script."""

from . import rules
from .rules import RULES

# Magic types that carry a contact cut
CUTS = ("ndc", "pdc", "pc", "psc", "nsc")


def um(value):
    return f"{value / 1000:.3f}"


class Layout:
    def __init__(self, name, sites, height=rules.ROW):
        self.name = name
        self.width = sites * rules.SITE
        self.height = height
        self.paint = []         # (type, box) in drawing order
        self.ports = []         # (name, type, box, class, use)
        self.hints = {}         # mask-hint layer -> boxes

    def rect(self, kind, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        for value in box:
            if value % rules.GRID:
                raise rules.SizeError(
                    f"{self.name}: {kind} edge at {value} nm is off the 5 nm grid (Offgrid)")
        if box[2] <= box[0] or box[3] <= box[1]:
            raise rules.SizeError(f"{self.name}: empty {kind} box {box}")
        self.paint.append((kind, box))
        return box

    def cut(self, kind, x, y):
        """One contact cut whose lower left corner is (x, y)."""
        size = RULES["Cnt.a"]
        return self.rect(kind, x, y, x + size, y + size)

    def column(self, kind, x, y0, y1):
        """Contacts stacked in a column over the span y0..y1, centred."""
        count = rules.contacts(y1 - y0)
        if count < 1:
            raise rules.SizeError(
                f"{self.name}: {y1 - y0} nm of {kind} holds no contact (Cnt.c)")
        pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
        stack = count * RULES["Cnt.a"] + (count - 1) * RULES["Cnt.b"]
        start = y0 + (y1 - y0 - stack) // 2
        start -= start % rules.GRID
        boxes = [self.cut(kind, x, start + i * pitch) for i in range(count)]
        return boxes[0][1], boxes[-1][3]

    def hint(self, layer, x0, y0, x1, y1):
        self.hints.setdefault(layer, []).append((x0, y0, x1, y1))

    def port(self, name, kind, box, direction="input", use="signal"):
        self.ports.append((name, kind, box, direction, use))

    def tcl(self):
        lines = [
            "units microns",
            "snap internal",
            f"load {self.name} -silent",
            "edit",
            f'property FIXED_BBOX "0 0 {um(self.width)} {um(self.height)}"',
            "property LEFclass CORE",
            "property LEFsite CoreSite",
            'property LEFsymmetry "X Y"',
        ]
        for layer, boxes in self.hints.items():
            coords = " ".join(um(v) for box in boxes for v in box)
            lines.append(f'property MASKHINTS_{layer} "{coords}"')
        for kind, box in self.paint:
            lines.append(f"box {' '.join(um(v) for v in box)}")
            lines.append(f"paint {kind}")
        ordered = sorted(self.ports, key=lambda port: port[4] != "signal")
        for index, (name, kind, box, direction, use) in enumerate(ordered, 1):
            lines.append(f"box {' '.join(um(v) for v in box)}")
            lines.append(f"label {name} FreeSans 0.1 0 0 0 c {kind}")
            lines.append(f"port make {index}")
            lines.append(f"port class {direction}")
            lines.append(f"port use {use}")
        return "\n".join(lines) + "\n"


def frame(cell, ties=False):
    """Rails, NWell and pSD band of a CoreSite row cell, as in sg13g2_stdcell."""
    width, height = cell.width, cell.height
    half = rules.RAIL // 2
    well = RULES["NW.e"]
    cell.rect("nwell", -well, rules.NWELL_Y, width + well, height + 390)
    band = rules.PSD_OVERHANG
    cell.hint("PSD", -band, rules.PSD_BAND[0], width + band, rules.PSD_BAND[1])
    if ties:
        # substrate and NWell ties under the rails, pSD as the kit draws it
        cell.rect("psd", 0, -150, width, 150)
        cell.rect("nsd", 0, height - 150, width, height + 150)
        cell.hint("PSD", -band, -180, width + band, 180)
        # one cut per site, where sg13g2_stdcell puts them, so that ties of
        # the rows above and below overlap exactly instead of forming bars
        for x in range(rules.SITE // 3, width, rules.SITE):
            cell.cut("psc", x, -80)
            cell.cut("nsc", x, height - 80)
    vss = cell.rect("m1", 0, -half, width, half)
    vdd = cell.rect("m1", 0, height - half, width, height + half)
    cell.port("VDD", "m1", vdd, "inout", "power")
    cell.port("VSS", "m1", vss, "inout", "ground")
    return vss, vdd

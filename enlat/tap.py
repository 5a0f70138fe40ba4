"""enlat_tap: NWell and substrate ties for rows of tapless cells."""

from . import draw

NAME = "enlat_tap"
PORTS = "VDD VSS"


def sites(sizes):
    return 2


def schematic(sizes):
    return f".subckt {NAME} {PORTS}\n.ends {NAME}\n"


def layout(sizes):
    cell = draw.Layout(NAME, sites(sizes))
    draw.frame(cell, ties=True)
    return cell

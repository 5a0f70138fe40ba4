"""enlat_rport: clocked inverter from a bit onto the read bit line."""

from . import draw, rules
from .rules import RULES

NAME = "enlat_rport"
PORTS = "A RWL RWLN RBL VDD VSS"
LENGTH = RULES["Gat.a"]

# Activ edges that the NWell fixes, and the limits that the RWL and RWLN
# contacts below and above the strips leave. Above 0.98 um the PMOS strip
# takes a third contact, whose Metal1 comes too near the RWLN pin.
NMOS_TOP = 1440
NMOS_FLOOR = 700
PMOS_BOTTOM = 2060
PMOS_CEILING = 3040

# Strip, poly contacts and Metal1 pads, cell coordinates in nm
STRIP_LEFT = 160
A_CONTACT = (400, 1670)
RWL_CONTACT = (880, 400)
RWLN_CONTACT = (880, 3220)
POLY_PAD = 300
PIN_LEFT = 90
WORD_PIN = (700, 1260)
PIN_MARGIN = 20


def sites(sizes):
    return 3


def widths(sizes):
    section = sizes.get("rport", {})
    for name in ("wn", "wp"):
        if name not in section:
            raise rules.SizeError(f"sizes: rport.{name} is missing")
    wn, wp = section["wn"], section["wp"]
    wn_nm = rules.width("rport.wn", wn)
    wp_nm = rules.width("rport.wp", wp)
    rules.budget("rport.wn", wn, NMOS_TOP - NMOS_FLOOR,
                 "NMOS Activ to the RWL poly contact, Gat.d")
    rules.budget("rport.wp", wp, PMOS_CEILING - PMOS_BOTTOM,
                 "RBL contacts to the RWLN pin, M1.b")
    return wn_nm, wp_nm


def schematic(sizes):
    wn, wp = (f"{value / 1000:g}u" for value in widths(sizes))
    length = f"{LENGTH / 1000:g}u"
    return "\n".join([
        f".subckt {NAME} {PORTS}",
        f"XMN1 n1 A VSS VSS sg13_lv_nmos w={wn} l={length}",
        f"XMN2 RBL RWL n1 VSS sg13_lv_nmos w={wn} l={length}",
        f"XMP1 p1 A VDD VDD sg13_lv_pmos w={wp} l={length}",
        f"XMP2 RBL RWLN p1 VDD sg13_lv_pmos w={wp} l={length}",
        f".ends {NAME}",
        "",
    ])


def layout(sizes):
    wn, wp = widths(sizes)
    cell = draw.Layout(NAME, sites(sizes))
    draw.frame(cell)
    contact = RULES["Cnt.a"]
    enclosure = RULES["Cnt.c"]
    cap = RULES["Gat.c"]
    end_cap = RULES["M1.c1"]

    # columns along both strips
    source = STRIP_LEFT + enclosure
    gate_a = source + contact + RULES["Cnt.f"]
    gate_read = gate_a + LENGTH + rules.SERIES_GAP
    drain = gate_read + LENGTH + RULES["Cnt.f"]
    strip_right = drain + contact + enclosure
    nmos = (NMOS_TOP - wn, NMOS_TOP)
    pmos = (PMOS_BOTTOM, PMOS_BOTTOM + wp)

    # diffusion
    cell.rect("ndiff", STRIP_LEFT, nmos[0], strip_right, nmos[1])
    cell.rect("pdiff", STRIP_LEFT, pmos[0], strip_right, pmos[1])

    # poly: gate A through both strips, RWL and RWLN stubs to their pads
    cell.rect("poly", gate_a, nmos[0] - cap, gate_a + LENGTH, pmos[1] + cap)
    poly_enclosure = RULES["Cnt.d"]
    x, y = A_CONTACT
    cell.rect("poly", x - poly_enclosure, y - poly_enclosure,
              gate_a + LENGTH, y + contact + poly_enclosure)
    y = RWL_CONTACT[1]
    rwl_pad = cell.rect("poly", gate_read, y - poly_enclosure,
                        gate_read + POLY_PAD, y + contact + poly_enclosure)
    cell.rect("poly", gate_read, rwl_pad[1], gate_read + LENGTH, nmos[1] + cap)
    y = RWLN_CONTACT[1]
    rwln_pad = cell.rect("poly", gate_read, y - poly_enclosure,
                         gate_read + POLY_PAD, y + contact + poly_enclosure)
    cell.rect("poly", gate_read, pmos[0] - cap, gate_read + LENGTH, rwln_pad[3])

    # contacts
    _, vss_high = cell.column("ndc", source, *nmos)
    rbl_low, _ = cell.column("ndc", drain, *nmos)
    vdd_low, _ = cell.column("pdc", source, *pmos)
    _, rbl_high = cell.column("pdc", drain, *pmos)
    for x, y in (A_CONTACT, RWL_CONTACT, RWLN_CONTACT):
        cell.cut("pc", x, y)

    # Metal1 straps to the rails and the pins
    cell.rect("m1", source, 0, source + contact, vss_high + end_cap)
    cell.rect("m1", source, vdd_low - end_cap, source + contact, rules.ROW)
    rbl = cell.rect("m1", drain, rbl_low - end_cap, drain + contact, rbl_high + end_cap)
    x, y = A_CONTACT
    a = cell.rect("m1", PIN_LEFT, y - PIN_MARGIN, x + contact + end_cap,
                  y + contact + PIN_MARGIN)

    # RWL and RWLN pins stay 0.18 um from the rails; M1.e asks for 0.22 um
    # only along more than 1 um of a wide line
    y = RWL_CONTACT[1]
    rwl = cell.rect("m1", WORD_PIN[0], y, WORD_PIN[1], y + contact + PIN_MARGIN)
    y = RWLN_CONTACT[1]
    rwln = cell.rect("m1", WORD_PIN[0], y - PIN_MARGIN, WORD_PIN[1], y + contact)

    cell.port("A", "m1", a)
    cell.port("RWL", "m1", rwl)
    cell.port("RWLN", "m1", rwln)
    cell.port("RBL", "m1", rbl, "tristate")
    return cell

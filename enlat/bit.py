"""enlat_bit: pulsed latch, a clocked inverter writes DN onto Q and a clocked keeper holds it."""

from . import draw, rules
from .rules import RULES

NAME = "enlat_bit"
PORTS = "DN P PN Q VDD VSS"
SITES = 7

# GATE COLUMNS, nm from the left end of the diffusion
#   PMOS  VDD |D| pa |PN| QN |Q| VDD |QN| Q |PN| pb |DN| VDD
#   NMOS  VSS |D| na |P|  QN |Q| VSS |QN| Q |P|  nb |DN| VSS
GATE = RULES["Gat.a"]
C_START = RULES["Cnt.c"]
G1 = rules.END
G2 = G1 + GATE + rules.SERIES_GAP
C_QN = G2 + GATE + RULES["Cnt.f"]
G3 = C_QN + RULES["Cnt.a"] + RULES["Cnt.f"]
C_MID = G3 + GATE + RULES["Cnt.f"]
G4 = C_MID + RULES["Cnt.a"] + RULES["Cnt.f"]
C_Q = G4 + GATE + RULES["Cnt.f"]
G5 = C_Q + RULES["Cnt.a"] + RULES["Cnt.f"]
G6 = G5 + GATE + rules.SERIES_GAP
C_END = G6 + GATE + RULES["Cnt.f"]
STRIP = C_END + RULES["Cnt.a"] + RULES["Cnt.c"]
PAD = 2 * RULES["Cnt.d"] + RULES["Cnt.a"]

# ROW FRAME, nm
# The P gates are joined by a poly runner under the NMOS strip and contacted
# there, the PN gates likewise over the PMOS strip. The runners stay 0.07 um
# off the tie Activ that a neighbouring row puts over our rails (Gat.d).
P_RUNNER = (220, 350)
PN_RUNNER = (3430, 3560)
P_CUT = 400                     # M1.b above the VSS rail
PN_CUT = 3220                   # M1.b below the VDD rail
PIN_SPAN = (C_START + RULES["Cnt.a"] + RULES["M1.b"], C_MID - RULES["M1.b"])
PIN_REACH = 20                  # P and PN pins past their cut, toward the band
N_BOTTOM = 740                  # QN and Q straps' end caps M1.b above the P pin
P_TOP = 3040                    # and below the PN pin
N_TOP_MAX = 1440                # NW.d from the NWell edge at 1.75 um
MIDDLE = 1060                   # gate-contact band between the diffusions

# Gate pads in the band, bottom edges in nm above the NMOS diffusion. Q sits
# low and QN high so that the storage nodes cross in two Metal1 levels.
LEVEL = {"Q": 140, "D": 360, "DN": 360, "QN": 620}


KEYS = ("wn_write", "wp_write", "wn_keep", "wp_keep", "wn_inv", "wp_inv")


def widths(sizes):
    section = sizes.get("bit")
    if not isinstance(section, dict):
        raise rules.SizeError("sizes: no [bit] section")
    values = {}
    for key in KEYS:
        if key not in section:
            raise rules.SizeError(f"sizes: bit.{key} is missing")
        values[key] = rules.width(f"bit.{key}", section[key])
    unknown = sorted(set(section) - set(KEYS))
    if unknown:
        raise rules.SizeError(f"sizes: bit has unknown sizes {', '.join(unknown)}")
    return values


def sites(sizes):
    return SITES


def schematic(sizes):
    w = {key: f"{value / 1000:g}u" for key, value in widths(sizes).items()}
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    length = "l=0.13u"
    return "\n".join([
        f".subckt {NAME} {PORTS}",
        # write: a clocked inverter from DN onto Q, on while P and PN are active
        f"XMN1 Q P n1 VSS {nmos} w={w['wn_write']} {length}",
        f"XMN2 n1 DN VSS VSS {nmos} w={w['wn_write']} {length}",
        f"XMP1 Q PN p1 VDD {pmos} w={w['wp_write']} {length}",
        f"XMP2 p1 DN VDD VDD {pmos} w={w['wp_write']} {length}",
        # keeper: a clocked inverter from QN onto Q, off during the pulse
        f"XMN3 Q PN n2 VSS {nmos} w={w['wn_keep']} {length}",
        f"XMN4 n2 QN VSS VSS {nmos} w={w['wn_keep']} {length}",
        f"XMP3 Q P p2 VDD {pmos} w={w['wp_keep']} {length}",
        f"XMP4 p2 QN VDD VDD {pmos} w={w['wp_keep']} {length}",
        f"XMN5 QN Q VSS VSS {nmos} w={w['wn_inv']} {length}",
        f"XMP5 QN Q VDD VDD {pmos} w={w['wp_inv']} {length}",
        f".ends {NAME}",
    ]) + "\n"


def strip(cell, kind, x0, bottom, stack, pair):
    """Diffusion of one strip, stepped to the pair's width between QN and Q."""
    # the step sits on the contact edge away from the wider gates (Act.c)
    left = C_QN + RULES["Cnt.a"] if stack >= pair else C_QN
    right = C_Q if stack >= pair else C_Q + RULES["Cnt.a"]
    cell.rect(kind, x0, bottom, x0 + left, bottom + stack)
    cell.rect(kind, x0 + left, bottom, x0 + right, bottom + pair)
    cell.rect(kind, x0 + right, bottom, x0 + STRIP, bottom + stack)
    return (bottom, bottom + stack), (bottom, bottom + pair), (bottom, bottom + min(stack, pair))


def layout(sizes):
    w = widths(sizes)
    cell = draw.Layout(NAME, SITES)
    x0 = (cell.width - STRIP) // 2
    x0 -= x0 % rules.GRID
    n_top = N_BOTTOM + max(w["wn_stack"], w["wn_pair"])
    p_bottom = n_top + MIDDLE

    def x(offset):
        return x0 + offset

    # DIFFUSION
    n_stack, n_pair, n_both = strip(cell, "ndiff", x0, N_BOTTOM, w["wn_stack"], w["wn_pair"])
    p_stack, p_pair, p_both = strip(cell, "pdiff", x0, p_bottom, w["wp_stack"], w["wp_pair"])
    p_top = max(p_stack[1], p_pair[1])

    # POLY: shared columns, split pulse columns and their runners
    cap = RULES["Gat.c"]
    for gate in (G1, G3, G4, G6):
        cell.rect("poly", x(gate), N_BOTTOM - cap, x(gate + GATE), p_top + cap)
    for gate in (G2, G5):
        cell.rect("poly", x(gate), P_RUNNER[0], x(gate + GATE), n_top + cap)
        cell.rect("poly", x(gate), p_bottom - cap, x(gate + GATE), PN_RUNNER[1])
    cell.rect("poly", x(G2), P_RUNNER[0], x(G5 + GATE), P_RUNNER[1])
    cell.rect("poly", x(G2), PN_RUNNER[0], x(G5 + GATE), PN_RUNNER[1])
    enclosure = RULES["Cnt.d"]
    cuts = {
        "P": cell.cut("pc", x(G2) + enclosure, P_CUT),
        "PN": cell.cut("pc", x(G2) + enclosure, PN_CUT),
    }
    for name in ("P", "PN"):
        left, bottom, right, top = cuts[name]
        cell.rect("poly", left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)

    # pads in the band reach away from the neighbouring column (Gat.b)
    centre = (RULES["Cnt.a"] - GATE) // 2
    lefts = {"Q": G3, "QN": G4 + GATE - PAD, "D": G1 - centre - enclosure,
             "DN": G6 - centre - enclosure}
    for name, left in lefts.items():
        bottom = n_top + LEVEL[name]
        cell.rect("poly", x(left), bottom, x(left) + PAD, bottom + PAD)
        cuts[name] = cell.cut("pc", x(left) + enclosure, bottom + enclosure)

    # DIFFUSION CONTACTS
    reach = {}
    for column, span in ((C_START, n_stack), (C_QN, n_both), (C_MID, n_pair), (C_Q, n_both),
                         (C_END, n_stack)):
        reach[("n", column)] = cell.column("ndc", x(column), *span)
    for column, span in ((C_START, p_stack), (C_QN, p_both), (C_MID, p_pair), (C_Q, p_both),
                         (C_END, p_stack)):
        reach[("p", column)] = cell.column("pdc", x(column), *span)

    # METAL1: supplies, with end caps past the last contact (M1.c1)
    size = RULES["Cnt.a"]
    end = RULES["M1.c1"]
    for column in (C_START, C_MID, C_END):
        cell.rect("m1", x(column), 0, x(column) + size, reach[("n", column)][1] + end)
        cell.rect("m1", x(column), reach[("p", column)][0] - end, x(column) + size, cell.height)

    # METAL1: storage nodes, crossed over in two levels
    cell.rect("m1", x(C_QN), reach[("n", C_QN)][0] - end, x(C_QN) + size, reach[("p", C_QN)][1] + end)
    q = cell.rect("m1", x(C_Q), reach[("n", C_Q)][0] - end, x(C_Q) + size, reach[("p", C_Q)][1] + end)
    cell.rect("m1", x(C_QN), cuts["QN"][1], cuts["QN"][2], cuts["QN"][3])
    cell.rect("m1", cuts["Q"][0], cuts["Q"][1], x(C_Q) + size, cuts["Q"][3])
    for name in ("Q", "QN"):
        left, bottom, right, top = cuts[name]
        cell.rect("m1", left, bottom - end, right, top + end)

    # METAL1: pins
    pins = {}
    pins["P"] = cell.rect("m1", x(PIN_SPAN[0]), cuts["P"][1], x(PIN_SPAN[1]),
                          cuts["P"][3] + PIN_REACH)
    pins["PN"] = cell.rect("m1", x(PIN_SPAN[0]), cuts["PN"][1] - PIN_REACH, x(PIN_SPAN[1]),
                           cuts["PN"][3])
    for name in ("D", "DN"):
        left, bottom, right, top = cuts[name]
        pins[name] = cell.rect("m1", left, bottom - 130, right, top + 310)
    for name in ("D", "DN", "P", "PN"):
        cell.port(name, "m1", pins[name], "input")
    cell.port("Q", "m1", q, "output")

    draw.frame(cell)
    return cell

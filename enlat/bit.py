"""enlat_bit: pulsed latch, a clocked inverter writes DN onto Q and a clocked keeper holds it."""

from . import draw, rules
from .rules import RULES

NAME = "enlat_bit"
PORTS = "DN P PN Q VDD VSS"
SITES = 7

# GATE COLUMNS, nm from the left end of the diffusion
#   PMOS  VDD |DN| p1 |PN| Q |P | p2 |QN| VDD |Q| QN
#   NMOS  VSS |DN| n1 |P | Q |PN| n2 |QN| VSS |Q| QN
# The second and third columns are split in the band between the strips. The
# PN halves are joined by a poly jog in the band, the P halves by Metal2.
# The series gaps are wider than the rules need, so that the band contacts
# of the split columns keep their spacing to the Q strap and to each other.
GATE = RULES["Gat.a"]
CUT = RULES["Cnt.a"]
C_START = RULES["Cnt.c"]
G1 = C_START + CUT + RULES["Cnt.f"]
SERIES_GAP = 380
STEP_GAP = RULES["Cnt.c"] + RULES["Gat.d"]      # contact to gate where the strip may step
G2 = G1 + GATE + SERIES_GAP
C_Q = G2 + GATE + STEP_GAP
G3 = C_Q + CUT + STEP_GAP
G4 = G3 + GATE + SERIES_GAP
C_MID = G4 + GATE + STEP_GAP
G5 = C_MID + CUT + STEP_GAP
C_END = G5 + GATE + RULES["Cnt.f"]
STRIP = C_END + CUT + RULES["Cnt.c"]

# VERTICAL PLAN, nm in the cell
# The NMOS hang from N_TOP and the PMOS stand on P_BOTTOM, so that the band
# between them is the same everywhere. Band rows, above N_TOP: P and QN pads
# low, the PN jog, the Q track, then DN and the second P pad high.
N_TOP = 1100
P_BOTTOM = N_TOP + 1275
LOW_CUT = N_TOP + 170               # P pad of the second column, QN pad and track
JOG = (N_TOP + 580, N_TOP + 710)
Q_TRACK = N_TOP + 560               # Q track and the Q pad of the fifth column
HIGH_CUT = N_TOP + 975              # P pad of the third column
DN_CUT = N_TOP + 900                # low enough for M1.b to the VDD strap over a narrow PMOS
PN_CUT = 3220                       # M1.b below the VDD rail
TIE_PSD = 180                       # pSD that a neighbouring row's ties put over our rail
N_ROOM = N_TOP - TIE_PSD - RULES["pSD.j"]
P_ROOM = PN_CUT - RULES["Cnt.e"] - P_BOTTOM
VIA = 190                           # Via1 cut, which Magic draws 5 nm inside its via1 box
VIA_BOX = 200
VIA_REACH = VIA_BOX // 2 + 5         # Metal1 10 nm around the cut (V1.c)
PAD_REACH = 320                     # 0.09 um2 with the via's end caps (M1.d)

KEYS = ("wn_write", "wp_write", "wn_keep", "wp_keep", "wn_inv", "wp_inv")
KEEPER = ("wn_keep", "wp_keep")     # no contact of their own, so below a contact's width


def widths(sizes):
    section = sizes.get("bit")
    if not isinstance(section, dict):
        raise rules.SizeError("sizes: no [bit] section")
    values = {}
    for key in KEYS:
        if key not in section:
            raise rules.SizeError(f"sizes: bit.{key} is missing")
        values[key] = rules.width(f"bit.{key}", section[key], contacted=key not in KEEPER)
    unknown = sorted(set(section) - set(KEYS))
    if unknown:
        raise rules.SizeError(f"sizes: bit has unknown sizes {', '.join(unknown)}")
    for key in ("wn_write", "wn_keep", "wn_inv"):
        rules.budget(f"bit.{key}", section[key], N_ROOM, "pSD.j to the ties of the row below")
    for key in ("wp_write", "wp_keep", "wp_inv"):
        rules.budget(f"bit.{key}", section[key], P_ROOM, "Cnt.e to the PN contact")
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


def sections(w):
    """Diffusion of each strip as (left, right, width), stepped beside contact columns.

    A contact column belongs to the wider of the two sections beside it, and
    the step sits Cnt.c past its edge toward the narrower one and Gat.d short
    of the narrower gate, so the keeper can be narrower than a contact.
    """
    parts = {}
    for kind, write, keep, inverter in (("n", w["wn_write"], w["wn_keep"], w["wn_inv"]),
                                        ("p", w["wp_write"], w["wp_keep"], w["wp_inv"])):
        edges = [0]
        for column, left_width, right_width in ((C_Q, write, keep), (C_MID, keep, inverter)):
            edges.append(column + CUT + RULES["Cnt.c"] if left_width >= right_width
                         else column - RULES["Cnt.c"])
        edges.append(STRIP)
        parts[kind] = list(zip(edges, edges[1:], (write, keep, inverter)))
    return parts


def width_at(parts, x):
    for left, right, width in parts:
        if left <= x < right:
            return width
    raise ValueError(f"{x} nm is off the strip")


def layout(sizes):
    w = widths(sizes)
    cell = draw.Layout(NAME, SITES)
    x0 = (cell.width - STRIP) // 2
    x0 -= x0 % rules.GRID
    parts = sections(w)

    def x(offset):
        return x0 + offset

    # DIFFUSION
    for left, right, width in parts["n"]:
        cell.rect("ndiff", x(left), N_TOP - width, x(right), N_TOP)
    for left, right, width in parts["p"]:
        cell.rect("pdiff", x(left), P_BOTTOM, x(right), P_BOTTOM + width)

    def n_bottom(gate):
        return N_TOP - width_at(parts["n"], gate) - RULES["Gat.c"]

    def p_top(gate):
        return P_BOTTOM + width_at(parts["p"], gate) + RULES["Gat.c"]

    # POLY: whole columns
    for gate in (G1, G4, G5):
        cell.rect("poly", x(gate), n_bottom(gate), x(gate + GATE), p_top(gate))

    # POLY: the split columns, P below on the second and above on the third
    enclosure = RULES["Cnt.d"]
    low_pad = (LOW_CUT - enclosure, LOW_CUT + CUT + enclosure)
    high_pad = (HIGH_CUT - enclosure, HIGH_CUT + CUT + enclosure)
    cell.rect("poly", x(G2), n_bottom(G2), x(G2 + GATE), low_pad[1])
    cell.rect("poly", x(G2), JOG[0], x(G2 + GATE), PN_CUT + CUT + enclosure)
    cell.rect("poly", x(G2), JOG[0], x(G3 + GATE), JOG[1])
    cell.rect("poly", x(G3), n_bottom(G3), x(G3 + GATE), JOG[1])
    cell.rect("poly", x(G3), high_pad[0], x(G3 + GATE), p_top(G3))

    # POLY CONTACTS
    # Each pad sits to the side that keeps its Metal1 clear of the Q strap or
    # of the next column's pad. Around a via the Metal1 reaches VIA_REACH from
    # the via's centre.
    centre = {
        "P_low": C_Q - RULES["M1.b"] - VIA_REACH,
        "P_high": C_Q + CUT + RULES["M1.b"] + VIA_REACH,
        "QN": G4 - 20,
        "Q": C_END - RULES["M1.b"] - CUT // 2,
        "DN": G1 + GATE // 2,
        "PN": G2 + GATE // 2,
    }
    rows = {"P_low": LOW_CUT, "QN": LOW_CUT, "Q": Q_TRACK, "P_high": HIGH_CUT, "DN": DN_CUT,
            "PN": PN_CUT}
    cuts = {}
    for name, middle in centre.items():
        left = x(middle) - CUT // 2
        bottom = rows[name]
        cell.rect("poly", left - enclosure, bottom - enclosure, left + CUT + enclosure,
                  bottom + CUT + enclosure)
        cuts[name] = cell.cut("pc", left, bottom)

    # DIFFUSION CONTACTS
    reach = {}
    for column in (C_START, C_Q, C_MID, C_END):
        n_width = width_at(parts["n"], column)
        p_width = width_at(parts["p"], column)
        reach["n", column] = cell.column("ndc", x(column), N_TOP - n_width, N_TOP)
        reach["p", column] = cell.column("pdc", x(column), P_BOTTOM, P_BOTTOM + p_width)

    # METAL1: supplies, with end caps past the last contact (M1.c1)
    end = RULES["M1.c1"]
    for column in (C_START, C_MID):
        cell.rect("m1", x(column), 0, x(column) + CUT, reach["n", column][1] + end)
        cell.rect("m1", x(column), reach["p", column][0] - end, x(column) + CUT, cell.height)

    # METAL1: Q and QN straps through the band
    q = cell.rect("m1", x(C_Q), reach["n", C_Q][0] - end, x(C_Q) + CUT, reach["p", C_Q][1] + end)
    cell.rect("m1", x(C_END), reach["n", C_END][0] - end, x(C_END) + CUT,
              reach["p", C_END][1] + end)

    # Q track to the inverter's gate, ending flush with its contact
    cell.rect("m1", x(C_Q), Q_TRACK, cuts["Q"][2], Q_TRACK + CUT)
    cell.rect("m1", cuts["Q"][0], Q_TRACK - end, cuts["Q"][2], Q_TRACK + CUT + end)
    # QN track from the keeper's gate to the QN strap
    cell.rect("m1", cuts["QN"][0] - end, LOW_CUT, x(C_END) + CUT, LOW_CUT + CUT)

    # P: two pads joined over the Q strap in Metal2
    vias = {}
    for name in ("P_low", "P_high"):
        box = cuts[name]
        middle = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        half = VIA_BOX // 2
        vias[name] = cell.rect("via1", middle[0] - half, middle[1] - half,
                               middle[0] + half, middle[1] + half)
    cap = RULES["M1.c1"] - (VIA_BOX - VIA) // 2
    low, high = vias["P_low"], vias["P_high"]
    # the pads reach away from the Q strap for Metal1's least area (M1.d)
    cell.rect("m1", low[2] + 5 - PAD_REACH, low[1] - cap, low[2] + 5, low[3] + cap)
    cell.rect("m1", high[0] - 5, high[1] - cap, high[0] - 5 + PAD_REACH, high[3] + cap)
    p_vertical = cell.rect("m2", low[0], low[1] - cap, low[2], high[3])
    cell.rect("m2", low[0], high[1], high[2] + cap, high[3])

    # METAL1: pins
    dn = cuts["DN"]
    dn_pin = cell.rect("m1", dn[0] - end, dn[1] - 200, dn[2] + end, dn[3])
    pn = cuts["PN"]
    pn_pin = cell.rect("m1", pn[0] - 230, pn[1], pn[2] + 230, pn[3])
    cell.port("DN", "m1", dn_pin, "input")
    cell.port("P", "m2", p_vertical, "input")
    cell.port("PN", "m1", pn_pin, "input")
    cell.port("Q", "m1", q, "output")

    draw.frame(cell)
    return cell

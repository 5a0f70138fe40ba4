"""enlat_bit: pulsed latch with conditional push-pull write, twelve transistors."""

from . import draw, rules
from .rules import RULES

NAME = "enlat_bit"
PORTS = "D DN P PN Q VDD VSS"
SITES = 7

# ROW FRAME, nm
# The P and PN runners stay 0.07 um off the tie Activ that a neighbouring
# row puts over our rails (Gat.d), and every other gate ends a Gat.b space
# short of them.
P_RUNNER = (220, 350)
PN_RUNNER = (3430, 3560)
N_BOTTOM = P_RUNNER[1] + RULES["Gat.b"] + RULES["Gat.c"]
P_TOP = PN_RUNNER[0] - RULES["Gat.b"] - RULES["Gat.c"]
N_TOP_MAX = 1440        # NW.d from the NWell edge at 1.75 um
MIDDLE = 1250           # gate-contact band between the diffusions

# Gate pads in that band, bottom edges in nm above the NMOS diffusion. The
# Q and QN pads sit one Metal1 space clear of the supply straps' end caps.
LEVEL = {"P": 110, "Q": 140, "DN": 360, "D": 590, "QN": 770, "PN": 840}
PAD = 2 * RULES["Cnt.d"] + RULES["Cnt.a"]

# GATE COLUMNS, nm from the left end of the diffusion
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


def widths(sizes):
    section = sizes.get("bit")
    if not isinstance(section, dict):
        raise rules.SizeError("sizes: no [bit] section")
    values = {}
    for key in ("wn_stack", "wn_pair", "wp_stack", "wp_pair"):
        if key not in section:
            raise rules.SizeError(f"sizes: bit.{key} is missing")
        values[key] = rules.width(f"bit.{key}", section[key])
    wn = max(values["wn_stack"], values["wn_pair"])
    wp = max(values["wp_stack"], values["wp_pair"])
    widest_n = "bit.wn_stack" if values["wn_stack"] >= values["wn_pair"] else "bit.wn_pair"
    widest_p = "bit.wp_stack" if values["wp_stack"] >= values["wp_pair"] else "bit.wp_pair"
    rules.budget(widest_n, wn / 1000, N_TOP_MAX - N_BOTTOM, "NW.d")
    rules.budget(widest_p, wp / 1000, P_TOP - N_BOTTOM - MIDDLE - wn,
                 f"Gat.b and Cnt.e, with {widest_n} = {wn / 1000:g} um")
    return values


def sites(sizes):
    return SITES


def schematic(sizes):
    w = {key: f"{value / 1000:g}u" for key, value in widths(sizes).items()}
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    length = "l=0.13u"
    return "\n".join([
        f".subckt {NAME} {PORTS}",
        f"XMN1 Q QN VSS VSS {nmos} w={w['wn_pair']} {length}",
        f"XMN2 QN Q VSS VSS {nmos} w={w['wn_pair']} {length}",
        f"XMP1 Q QN VDD VDD {pmos} w={w['wp_pair']} {length}",
        f"XMP2 QN Q VDD VDD {pmos} w={w['wp_pair']} {length}",
        f"XMN3 QN D na VSS {nmos} w={w['wn_stack']} {length}",
        f"XMN4 na P VSS VSS {nmos} w={w['wn_stack']} {length}",
        f"XMN5 Q DN nb VSS {nmos} w={w['wn_stack']} {length}",
        f"XMN6 nb P VSS VSS {nmos} w={w['wn_stack']} {length}",
        f"XMP3 QN D pa VDD {pmos} w={w['wp_stack']} {length}",
        f"XMP4 pa PN VDD VDD {pmos} w={w['wp_stack']} {length}",
        f"XMP5 Q DN pb VDD {pmos} w={w['wp_stack']} {length}",
        f"XMP6 pb PN VDD VDD {pmos} w={w['wp_stack']} {length}",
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
    wn = max(w["wn_stack"], w["wn_pair"])
    n_top = N_BOTTOM + wn
    p_bottom = n_top + MIDDLE

    def x(offset):
        return x0 + offset

    # DIFFUSION
    n_stack, n_pair, n_both = strip(cell, "ndiff", x0, N_BOTTOM, w["wn_stack"], w["wn_pair"])
    p_stack, p_pair, p_both = strip(cell, "pdiff", x0, p_bottom, w["wp_stack"], w["wp_pair"])
    p_top = max(p_stack[1], p_pair[1])

    # POLY
    cap = RULES["Gat.c"]
    cell.rect("poly", x(G1), P_RUNNER[0], x(G6 + GATE), P_RUNNER[1])
    cell.rect("poly", x(G1), PN_RUNNER[0], x(G6 + GATE), PN_RUNNER[1])
    cell.rect("poly", x(G1), P_RUNNER[0], x(G1 + GATE), n_top + LEVEL["P"] + PAD)  # P, N side
    cell.rect("poly", x(G6), P_RUNNER[0], x(G6 + GATE), n_top + cap)
    cell.rect("poly", x(G1), p_bottom - cap, x(G1 + GATE), PN_RUNNER[1])      # PN, P side
    cell.rect("poly", x(G6), n_top + LEVEL["PN"], x(G6 + GATE), PN_RUNNER[1])
    for gate in (G2, G3, G4, G5):
        cell.rect("poly", x(gate), N_BOTTOM - cap, x(gate + GATE), p_top + cap)
    # pads reach away from the neighbouring column (Gat.b)
    lefts = {"P": G1 + GATE - PAD, "Q": G3, "DN": G5, "D": G2 + GATE - PAD,
             "QN": G4 + GATE - PAD, "PN": G6}
    pads = {name: (x(left), n_top + LEVEL[name]) for name, left in lefts.items()}
    for left, bottom in pads.values():
        cell.rect("poly", left, bottom, left + PAD, bottom + PAD)

    # CONTACTS
    reach = {}
    for column, span in ((C_START, n_stack), (C_QN, n_both), (C_MID, n_pair), (C_Q, n_both),
                         (C_END, n_stack)):
        reach[("n", column)] = cell.column("ndc", x(column), *span)
    for column, span in ((C_START, p_stack), (C_QN, p_both), (C_MID, p_pair), (C_Q, p_both),
                         (C_END, p_stack)):
        reach[("p", column)] = cell.column("pdc", x(column), *span)
    cuts = {}
    for name, (left, bottom) in pads.items():
        cuts[name] = cell.cut("pc", left + RULES["Cnt.d"], bottom + RULES["Cnt.d"])

    # METAL1: supplies, with end caps past the last contact (M1.c1)
    size = RULES["Cnt.a"]
    cap = RULES["M1.c1"]
    for column in (C_START, C_MID, C_END):
        cell.rect("m1", x(column), 0, x(column) + size, reach[("n", column)][1] + cap)
        cell.rect("m1", x(column), reach[("p", column)][0] - cap, x(column) + size, cell.height)

    # METAL1: storage nodes, crossed over in two levels
    qn = cell.rect("m1", x(C_QN), reach[("n", C_QN)][0] - cap,
                   x(C_QN) + size, reach[("p", C_QN)][1] + cap)
    q = cell.rect("m1", x(C_Q), reach[("n", C_Q)][0] - cap,
                  x(C_Q) + size, reach[("p", C_Q)][1] + cap)
    cell.rect("m1", x(C_QN), cuts["QN"][1], cuts["QN"][2], cuts["QN"][3])
    cell.rect("m1", cuts["Q"][0], cuts["Q"][1], x(C_Q) + size, cuts["Q"][3])
    for name in ("Q", "QN"):
        left, bottom, right, top = cuts[name]
        cell.rect("m1", left, bottom - cap, right, top + cap)

    # METAL1: pins
    pin_p = cell.rect("m1", x(-110), cuts["P"][1] - 20, cuts["P"][2] + cap, cuts["P"][3] + 20)
    pin_d = cell.rect("m1", cuts["D"][0], cuts["D"][1] - 120, cuts["D"][2], cuts["D"][1] + 480)
    pin_dn = cell.rect("m1", cuts["DN"][0], cuts["DN"][1] - 330, cuts["DN"][2], cuts["DN"][3] + 110)
    pin_pn = cell.rect("m1", cuts["PN"][0] - cap, cuts["PN"][1] - 20,
                       cuts["PN"][0] + 500, cuts["PN"][3] + 20)
    for name, box in (("D", pin_d), ("DN", pin_dn), ("P", pin_p), ("PN", pin_pn)):
        cell.port(name, "m1", box, "input")
    cell.port("Q", "m1", q, "output")

    draw.frame(cell)
    return cell

"""enlat_pgen: word pulse generator, P high and PN low for a short time after CLK rises with WE high."""

import math

from . import draw, rules
from .rules import RULES

NAME = "enlat_pgen"
PORTS = "CLK WE P PN VDD VSS"
MAX_SITES = 20

# VERTICAL PLAN (nm, cell coordinates)
# NMOS hang from NMOS_TOP and PMOS stand on PMOS_BOTTOM, so that the band
# between them is the same everywhere and holds one row of poly contacts.
NMOS_TOP = rules.NWELL_Y - RULES["NW.d"]                       # 1440
NMOS_BOTTOM = 480                                               # pSD.j to the ties
PMOS_BOTTOM = rules.NWELL_Y + RULES["NW.c"]                     # 2060
PMOS_TOP = rules.PSD_BAND[1] - RULES["pSD.i"]                   # 3300
BAND_CUT = (NMOS_TOP + PMOS_BOTTOM - RULES["Cnt.a"]) // 2       # 1670
BAND_TRACK = (BAND_CUT, BAND_CUT + RULES["Cnt.a"])
CUT_PAD = (BAND_CUT - RULES["M1.c1"], BAND_CUT + RULES["Cnt.a"] + RULES["M1.c1"])
BAR = (BAND_CUT + RULES["Cnt.a"] // 2 - RULES["Gat.a"] // 2,
       BAND_CUT + RULES["Cnt.a"] // 2 + RULES["Gat.a"] // 2)

# CLK and the chain links run in poly under the NMOS, WE and ddb in poly over
# the PMOS, because the band is taken by the drains they would cross. The
# lower lanes pass 0.07 um under full-height NMOS (Gat.d) and stay 0.07 um
# off the tie Activ that a neighbouring row puts under our rail.
LOW_LANE = (280, 280 + RULES["Gat.a"])                          # 280..410
LOW_METAL = rules.RAIL // 2 + RULES["M1.e"]                     # 440
LOW_CUT = LOW_METAL + RULES["M1.c1"]                            # 490
LOW_PAD_TOP = LOW_CUT + RULES["Cnt.a"] + RULES["Cnt.d"]         # 720
LOW_NMOS = LOW_CUT + RULES["Cnt.a"] + RULES["Cnt.e"]            # 790, NMOS bottom beside a low contact
TOP_METAL = rules.ROW - rules.RAIL // 2 - RULES["M1.e"]         # 3340
TOP_CUT = TOP_METAL - RULES["M1.c1"] - RULES["Cnt.a"]           # 3130
TOP_PAD_BOTTOM = TOP_CUT - RULES["Cnt.d"]                       # 3060
DDB_LANE = (TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"] - RULES["Gat.a"],
            TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])          # 3230..3360
WE_LANE = (DDB_LANE[0] - RULES["Gat.b"] - RULES["Gat.a"], DDB_LANE[0] - RULES["Gat.b"])

# HORIZONTAL PLAN
PAD = RULES["Cnt.a"] // 2 + RULES["Cnt.d"]                      # poly around a contact, half width
HALF_CUT = RULES["Cnt.a"] // 2
HALF_WIRE = RULES["M1.a"] // 2
TO_GATE = HALF_CUT + RULES["Cnt.f"]                             # contact centre to gate edge
CLEAR = RULES["M1.a"] + RULES["M1.b"]                           # contact centre to a wire's centre
SIDE = RULES["Act.b"] // 2                                      # Activ to the cell side
STRIP_END = RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"]    # Activ beyond a strip's last gate
STRIP_GAP = 2 * (HALF_CUT + RULES["Cnt.c"]) + RULES["Act.b"]    # between end contacts of two strips
GAP = rules.CONTACTED_GAP
LOW_OFFSET = PAD + RULES["Gat.b"] - TO_GATE                    # low contact left of its column
KEYS = ("gate_wn", "gate_wp", "enable_wn", "enable_wp", "en_wn", "en_wp", "en_l", "clk_wp",
        "pulse_wn", "pulse_wp", "p_wn", "p_wp", "pn_wn", "pn_wp")


def read(sizes):
    """The [pgen] sizes in nm, each checked against the kit and the cell."""
    section = sizes.get("pgen")
    if not isinstance(section, dict):
        raise rules.SizeError("the sizes have no [pgen] section")
    missing = [key for key in KEYS if key not in section]
    if missing:
        raise rules.SizeError(f"[pgen] lacks {', '.join(missing)}")
    unknown = sorted(set(section) - set(KEYS))
    if unknown:
        raise rules.SizeError(f"[pgen] has unknown sizes {', '.join(unknown)}")
    size = {"en_l": rules.length("pgen.en_l", section["en_l"])}
    for key in KEYS:
        if key != "en_l":
            size[key] = rules.width(f"pgen.{key}", section[key])
    return size


# PLACEMENT
# A strip is a run of shared diffusion: columns (NMOS net, PMOS net) between
# gates (net, length, NMOS width, PMOS width). None marks a series node.
# The chain is drawn in pairs of inverters, last pair leftmost, so that each
# pair hands its output to the pair on its left under the NMOS.

def strips(size):
    length = size["chain_l"]
    chain = (length, size["chain_wn"], size["chain_wp"])
    nand2 = (RULES["Gat.a"], size["nand2_wn"], size["nand2_wp"])
    nand3 = (RULES["Gat.a"], size["nand3_wn"], size["nand3_wp"])
    end = (RULES["Gat.a"], size["nand3_wn"], size["end_wp"])
    p = (RULES["Gat.a"], size["p_wn"], size["p_wp"])
    mid = (RULES["Gat.a"], size["mid_wn"], size["mid_wp"])
    pn = (RULES["Gat.a"], size["pn_wn"], size["pn_wp"])

    rows = []
    for source, middle, drain in reversed(chain_pairs(size["chain_stages"])):
        rows.append([(drain, drain), (middle,) + chain, ("VSS", "VDD"),
                     (source,) + chain, (middle, middle)])
    rows.append([("x1", "VDD"), ("CLK",) + nand2, (None, "x1"), ("WE",) + nand2, ("VSS", "VDD")])
    rows.append([("pn0", "pn0"), ("CLK",) + nand3, (None, "VDD"), ("WE",) + nand3,
                 (None, "pn0"), ("ddb",) + end, ("VSS", "VDD"),
                 ("pn0",) + p, ("P", "P"), ("pn0",) + p, ("VSS", "VDD"),
                 ("pn0",) + mid, ("m", "m")])
    rows.append([("VSS", "VDD"), ("m",) + pn, ("PN", "PN"), ("m",) + pn, ("VSS", "VDD")])
    return rows


def chain_pairs(stages):
    nodes = ["x1"] + [f"chain{index}" for index in range(1, stages)] + ["ddb"]
    return [tuple(nodes[index:index + 3]) for index in range(0, stages, 2)]


def place(rows, start):
    """Centres of the contact columns and left edges of the gates, strip by strip."""
    placed = []
    x = start
    for row in rows:
        columns, gates = [x], []
        for gate in row[1::2]:
            left = x + TO_GATE
            gates.append(left)
            x = left + gate[1] + TO_GATE
            columns.append(x)
        placed.append((columns, gates))
        x += STRIP_GAP
    return placed


def span(size, length=None):
    """Width in nm from the left side to the right side of the drawn parts."""
    if length is not None:
        size = dict(size, chain_l=length)
    placed = place(strips(size), 0)
    return placed[-1][0][-1] + 2 * (HALF_CUT + RULES["Cnt.c"] + SIDE)


def sites(sizes):
    return math.ceil(span(read(sizes)) / rules.SITE)


# SCHEMATIC

def schematic(sizes):
    size = read(sizes)
    devices = []

    def device(kind, drain, gate, source, width, length=RULES["Gat.a"]):
        bulk = "VSS" if kind == "n" else "VDD"
        prefix = "XMN" if kind == "n" else "XMP"
        count = sum(1 for line in devices if line.startswith(prefix)) + 1
        devices.append(f"{prefix}{count} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos "
                       f"w={width / 1000:g}u l={length / 1000:g}u")

    # x1, CLK and WE
    device("n", "x1", "CLK", "x1_mid", size["gate_wn"])
    device("n", "x1_mid", "WE", "VSS", size["gate_wn"])
    device("p", "x1", "CLK", "VDD", size["gate_wp"])
    device("p", "x1", "WE", "VDD", size["gate_wp"])

    # en, WE and not CLK, delayed by two gates
    device("n", "enb", "x1", "enb_mid", size["enable_wn"])
    device("n", "enb_mid", "WE", "VSS", size["enable_wn"])
    device("p", "enb", "x1", "VDD", size["enable_wp"])
    device("p", "enb", "WE", "VDD", size["enable_wp"])
    device("n", "en", "enb", "VSS", size["en_wn"], size["en_l"])
    device("p", "en", "enb", "VDD", size["en_wp"], size["en_l"])

    # P, CLK next to the output
    device("n", "pn0", "CLK", "pn0_mid", size["pulse_wn"])
    device("n", "pn0_mid", "en", "VSS", size["pulse_wn"])
    device("p", "pn0", "CLK", "VDD", size["clk_wp"])
    device("p", "pn0", "en", "VDD", size["pulse_wp"])
    device("n", "P", "pn0", "VSS", 2 * size["p_wn"])
    device("p", "P", "pn0", "VDD", 2 * size["p_wp"])

    # PN, one gate from CLK
    device("n", "PN", "CLK", "pn_mid", 2 * size["pn_wn"])
    device("n", "pn_mid", "en", "VSS", 2 * size["pn_wn"])
    device("p", "PN", "CLK", "VDD", size["clk_wp"])
    device("p", "PN", "en", "VDD", size["pn_wp"])

    return f".subckt {NAME} {PORTS}\n" + "\n".join(devices) + f"\n.ends {NAME}\n"


# LAYOUT

def layout(sizes):
    size = read(sizes)
    cell = draw.Layout(NAME, sites(sizes))
    start = (cell.width - span(size)) // 2 // rules.GRID * rules.GRID
    rows = strips(size)
    placed = place(rows, start + SIDE + RULES["Cnt.c"] + HALF_CUT)
    pairs = list(zip(rows[:-3], placed[:-3]))
    nand2_columns, nand2_gates = placed[-3]
    columns, gates = placed[-2]
    devices = rows[-2][1::2]
    pn_columns, pn_gates = placed[-1]

    # diffusion
    for row, (row_columns, row_gates) in zip(rows, placed):
        row_devices = row[1::2]
        for index, (gate, left) in enumerate(zip(row_devices, row_gates)):
            before = row_devices[index - 1] if index else None
            after = row_devices[index + 1] if index + 1 < len(row_devices) else None
            for slot, kind in ((2, "ndiff"), (3, "pdiff")):
                width = gate[slot]
                x0 = left - reach(width, before and before[slot])
                x1 = left + gate[1] + reach(width, after and after[slot])
                if kind == "ndiff":
                    cell.rect(kind, x0, NMOS_TOP - width, x1, NMOS_TOP)
                else:
                    cell.rect(kind, x0, PMOS_BOTTOM, x1, PMOS_BOTTOM + width)

    # gates, those on a lane reaching it (CLK and each pair's input below)
    for number, (row, (_, row_gates)) in enumerate(zip(rows, placed)):
        for index, (gate, left) in enumerate(zip(row[1::2], row_gates)):
            bottom = NMOS_TOP - gate[2] - RULES["Gat.c"]
            top = PMOS_BOTTOM + gate[3] + RULES["Gat.c"]
            if gate[0] == "CLK" or (number < len(pairs) and index == 1):
                bottom = LOW_LANE[0]
            if gate[0] == "WE":
                top = WE_LANE[1]
            if gate[0] == "ddb":
                top = DDB_LANE[1]
            cell.rect("poly", left, bottom, left + gate[1], top)

    # CLK under the NAND2 and the NAND3
    clk_cut = nand2_columns[0] + CLEAR
    cell.rect("poly", nand2_gates[0], LOW_LANE[0], gates[0] + devices[0][1], LOW_LANE[1])
    cell.rect("poly", nand2_gates[0], LOW_LANE[0], clk_cut + PAD, LOW_PAD_TOP)
    cell.cut("pc", clk_cut - HALF_CUT, LOW_CUT)

    # chain links under the NMOS: x1 from the NAND2, then pair to pair
    sources = [nand2_columns[0]] + [pair_columns[0] for _, (pair_columns, _) in pairs[:0:-1]]
    targets = [pair_gates[1] for _, (_, pair_gates) in pairs[::-1]]
    for column, target in zip(sources, targets):
        cut = column - LOW_OFFSET
        cell.rect("poly", target, LOW_LANE[0], cut + PAD, LOW_LANE[1])
        cell.rect("poly", cut - PAD, LOW_LANE[0], cut + PAD, LOW_PAD_TOP)
        cell.cut("pc", cut - HALF_CUT, LOW_CUT)
        cell.rect("m1", cut - HALF_WIRE, LOW_METAL, column + HALF_WIRE,
                  LOW_CUT + RULES["Cnt.a"] + RULES["M1.c1"])

    # WE over the NAND2 and the NAND3; ddb over everything left of its gate
    cell.rect("poly", nand2_gates[1], WE_LANE[0], gates[1] + devices[1][1], WE_LANE[1])
    ddb_column = placed[0][0][0]
    cell.rect("poly", ddb_column - PAD, DDB_LANE[0], gates[2] + devices[2][1], DDB_LANE[1])
    cell.rect("poly", ddb_column - PAD, TOP_PAD_BOTTOM, ddb_column + PAD, DDB_LANE[1])
    cell.cut("pc", ddb_column - HALF_CUT, TOP_CUT)

    # band contacts: the second inverter of each pair, WE, and the output stages
    band = []
    for row, (pair_columns, pair_gates) in pairs:
        band.append((pair_columns[0] + CLEAR, pair_gates[0], row[1][1]))
    we_cut = nand2_columns[1] + CLEAR
    band.append((we_cut, nand2_gates[1], RULES["Gat.a"]))
    pn0_cut = columns[3] + CLEAR // 2
    m_cut = pn_columns[0] + CLEAR // 2
    for centre in (pn0_cut, m_cut):
        band.append((centre, None, 0))
    for centre, left, length in band:
        cell.rect("poly", centre - PAD, BAND_CUT - RULES["Cnt.d"],
                  centre + PAD, BAND_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])
        if left is not None and not centre - PAD <= left <= centre + PAD:
            cell.rect("poly", min(left, centre), BAR[0], max(left + length, centre), BAR[1])
    cell.rect("poly", gates[3], BAR[0], gates[5] + devices[5][1], BAR[1])
    cell.rect("poly", pn_gates[0], BAR[0], pn_gates[1] + RULES["Gat.a"], BAR[1])
    for centre, _, _ in band:
        cell.cut("pc", centre - HALF_CUT, BAND_CUT)

    # diffusion contacts
    ends = {}
    for row, (row_columns, row_gates) in zip(rows, placed):
        row_devices = row[1::2]
        for index, (x, nets) in enumerate(zip(row_columns, row[0::2])):
            near = row_devices[max(index - 1, 0):index + 1]
            for slot, kind, net in ((2, "ndc", nets[0]), (3, "pdc", nets[1])):
                if net is None:
                    continue
                width = min(gate[slot] for gate in near)
                if kind == "ndc":
                    lower, upper = cell.column(kind, x - HALF_CUT, NMOS_TOP - width, NMOS_TOP)
                else:
                    lower, upper = cell.column(kind, x - HALF_CUT, PMOS_BOTTOM,
                                               PMOS_BOTTOM + width)
                ends[kind[0], x] = (lower - RULES["M1.c1"], upper + RULES["M1.c1"])

    # METAL1
    def wire(x, lower, upper):
        return cell.rect("m1", x - HALF_WIRE, lower, x + HALF_WIRE, upper)

    def track(x0, x1):
        return cell.rect("m1", x0 - HALF_WIRE, BAND_TRACK[0], x1 + HALF_WIRE, BAND_TRACK[1])

    def cut_pad(x0, x1):
        return cell.rect("m1", x0 - HALF_WIRE, CUT_PAD[0], x1 + HALF_WIRE, CUT_PAD[1])

    # rails and drains
    drains = {}
    for row, (row_columns, _) in zip(rows, placed):
        for x, (nmos, pmos) in zip(row_columns, row[0::2]):
            if nmos == "VSS":
                wire(x, 0, ends["n", x][1])
            if pmos == "VDD":
                wire(x, ends["p", x][0], cell.height)
            if nmos == pmos and nmos != "VSS":
                drains[nmos] = wire(x, ends["n", x][0], ends["p", x][1])
            elif nmos not in ("VSS", None):
                wire(x, ends["n", x][0], BAND_TRACK[1])
            elif pmos not in ("VDD", None):
                wire(x, BAND_TRACK[0], ends["p", x][1])

    # chain: each middle node back to its second gate; ddb up to its lane
    for row, (pair_columns, _) in pairs:
        cut = pair_columns[0] + CLEAR
        track(cut, pair_columns[2])
        cut_pad(cut, cut)
    for column in sources:
        wire(column, LOW_METAL, ends["n", column][1])
    wire(ddb_column, ends["p", ddb_column][0], TOP_METAL)

    # x1 across the NAND2; pn0 and m to their output gates
    track(nand2_columns[0], nand2_columns[1])
    track(columns[0], pn0_cut)
    cut_pad(pn0_cut, pn0_cut)
    track(columns[-1], m_cut)
    cut_pad(m_cut, m_cut)

    # input pins, each filling the room between its neighbours
    clk = cell.rect("m1", clk_cut - HALF_CUT, LOW_METAL,
                    nand2_columns[2] - CLEAR + HALF_WIRE, LOW_CUT + RULES["Cnt.a"] + RULES["M1.c1"])
    we = cell.rect("m1", nand2_columns[1] + CLEAR - HALF_WIRE, CUT_PAD[0],
                   columns[0] - CLEAR + HALF_WIRE, CUT_PAD[1])

    draw.frame(cell, ties=True)
    cell.port("CLK", "m1", clk, "input")
    cell.port("WE", "m1", we, "input")
    cell.port("P", "m1", drains["P"], "output")
    cell.port("PN", "m1", drains["PN"], "output")
    return cell


def reach(width, neighbour):
    """Activ beyond a gate: to the strip end, or towards the next gate of the strip."""
    if neighbour is None:
        return STRIP_END
    if width <= neighbour:
        return GAP
    # the wider device stops short of the narrower one's poly end (Gat.d)
    return GAP - RULES["Gat.d"]

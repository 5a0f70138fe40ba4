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
PIN_BAND = (1600, 1900)
PIN_WIDTH = 340                                                 # 0.10 um2 with PIN_BAND, M1.d

# x1 reaches the NOR over the PMOS and dd reaches it under the NMOS, both in
# poly, because each would otherwise cross the other's Metal1 in the band.
TOP_METAL = rules.ROW - rules.RAIL // 2 - RULES["M1.e"]         # 3340
TOP_CUT = TOP_METAL - RULES["M1.c1"] - RULES["Cnt.a"]           # 3130
TOP_LANE = (TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"] - RULES["Gat.a"],
            TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])          # 3230..3360
BOTTOM_METAL = rules.RAIL // 2 + RULES["M1.e"]                  # 440
BOTTOM_CUT = BOTTOM_METAL + RULES["M1.c1"]                      # 490
BOTTOM_LANE = (BOTTOM_CUT - RULES["Cnt.d"],
               BOTTOM_CUT - RULES["Cnt.d"] + RULES["Gat.a"])    # 420..550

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
KEYS = ("nand_wn", "nand_wp", "chain_stages", "chain_wn", "chain_wp", "chain_l", "nor_wn",
        "nor_wp", "mid_wn", "mid_wp", "out_wn", "out_wp")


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

    stages = section["chain_stages"]
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise rules.SizeError(f"pgen.chain_stages = {stages!r}: not a whole number of inverters")
    if stages % 2 == 0:
        raise rules.SizeError(f"pgen.chain_stages = {stages} is even; the NOR needs the delayed "
                              f"inverse of x1, so the chain must invert (odd chain)")

    size = {"chain_stages": stages, "chain_l": rules.length("pgen.chain_l", section["chain_l"])}
    nmos_room = NMOS_TOP - NMOS_BOTTOM
    pmos_room = PMOS_TOP - PMOS_BOTTOM
    rooms = {
        "nand_wn": (nmos_room, "NMOS half, pSD.j"),
        "nand_wp": (TOP_CUT - RULES["Cnt.d"] - RULES["Gat.b"] - RULES["Gat.c"] - PMOS_BOTTOM,
                    "x1 contact over the NAND, Gat.b"),
        "chain_wn": (NMOS_TOP - (BOTTOM_CUT + RULES["Cnt.a"] + RULES["Cnt.d"]
                                 + RULES["Gat.b"] + RULES["Gat.c"]),
                     "dd contact under the chain, Gat.b"),
        "chain_wp": (TOP_LANE[0] - RULES["Gat.b"] - RULES["Gat.c"] - PMOS_BOTTOM,
                     "x1 poly over the chain, Gat.b"),
        "nor_wn": (NMOS_TOP - (BOTTOM_LANE[1] + RULES["Gat.b"] + RULES["Gat.c"]),
                   "dd poly under the NOR, Gat.b"),
        "nor_wp": (TOP_LANE[0] - RULES["Gat.d"] - PMOS_BOTTOM, "x1 poly over the NOR, Gat.d"),
        "mid_wn": (nmos_room, "NMOS half, pSD.j"),
        "mid_wp": (pmos_room, "PMOS half, pSD.i"),
        "out_wn": (nmos_room, "NMOS half, pSD.j"),
        "out_wp": (pmos_room, "PMOS half, pSD.i"),
    }
    for key, (room, rule) in rooms.items():
        size[key] = rules.width(f"pgen.{key}", section[key])
        rules.budget(f"pgen.{key}", section[key], room, rule)

    limit = MAX_SITES * rules.SITE
    shortest = span(size, length=RULES["Gat.a"])
    if shortest > limit:
        raise rules.SizeError(f"pgen.chain_stages = {stages} does not fit the cell: even at the "
                              f"least chain_l it needs {shortest / 1000:g} um of "
                              f"{limit / 1000:g} um (pgen_width_um goal, {MAX_SITES} sites)")
    room = (limit - span(size, length=0)) / stages
    rules.budget("pgen.chain_l", section["chain_l"], room,
                 f"pgen_width_um goal, {MAX_SITES} sites with chain_stages = {stages}")
    return size


# PLACEMENT
# A strip is a run of shared diffusion: columns (NMOS net, PMOS net) between
# gates (name, length, NMOS width, PMOS width). None marks a series node.

def strips(size):
    length = size["chain_l"]
    chain = (length, size["chain_wn"], size["chain_wp"])
    nand = (RULES["Gat.a"], size["nand_wn"], size["nand_wp"])
    nor = (RULES["Gat.a"], size["nor_wn"], size["nor_wp"])
    mid = (RULES["Gat.a"], size["mid_wn"], size["mid_wp"])
    out = (RULES["Gat.a"], size["out_wn"], size["out_wp"])
    nodes = chain_nodes(size["chain_stages"])

    first = [("x1", "VDD"), ("CLK",) + nand, (None, "x1"), ("WE",) + nand, ("VSS", "VDD"),
             ("x1",) + chain, (nodes[0], nodes[0])]
    rows = [first]
    for index in range(1, len(nodes), 2):
        middle, last = nodes[index], nodes[index + 1]
        rows.append([(middle, middle), (nodes[index - 1],) + chain, ("VSS", "VDD"),
                     (middle,) + chain, (last, last)])
    rows.append([("VSS", "n1"), ("x1",) + nor, ("n1", None), ("dd",) + nor, ("VSS", "VDD"),
                 ("n1",) + out, ("PN", "PN"), ("n1",) + out, ("VSS", "VDD"),
                 ("n1",) + mid, ("m", "m"), ("n1",) + mid, ("VSS", "VDD"),
                 ("m",) + out, ("P", "P"), ("m",) + out, ("VSS", "VDD")])
    return rows


def chain_nodes(stages):
    return [f"chain{index}" for index in range(1, stages)] + ["dd"]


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
                       f"w={um(width)}u l={um(length)}u")

    # nand of CLK and WE
    device("n", "x1", "CLK", "nand_mid", size["nand_wn"])
    device("n", "nand_mid", "WE", "VSS", size["nand_wn"])
    device("p", "x1", "CLK", "VDD", size["nand_wp"])
    device("p", "x1", "WE", "VDD", size["nand_wp"])

    # delay chain
    previous = "x1"
    for node in chain_nodes(size["chain_stages"]):
        device("n", node, previous, "VSS", size["chain_wn"], size["chain_l"])
        device("p", node, previous, "VDD", size["chain_wp"], size["chain_l"])
        previous = node

    # pulse
    device("n", "n1", "x1", "VSS", size["nor_wn"])
    device("n", "n1", "dd", "VSS", size["nor_wn"])
    device("p", "n1", "x1", "nor_mid", size["nor_wp"])
    device("p", "nor_mid", "dd", "VDD", size["nor_wp"])

    # outputs, two fingers each
    device("n", "PN", "n1", "VSS", 2 * size["out_wn"])
    device("p", "PN", "n1", "VDD", 2 * size["out_wp"])
    device("n", "m", "n1", "VSS", 2 * size["mid_wn"])
    device("p", "m", "n1", "VDD", 2 * size["mid_wp"])
    device("n", "P", "m", "VSS", 2 * size["out_wn"])
    device("p", "P", "m", "VDD", 2 * size["out_wp"])

    return f".subckt {NAME} {PORTS}\n" + "\n".join(devices) + f"\n.ends {NAME}\n"


def um(value):
    text = f"{value / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


# LAYOUT

def layout(sizes):
    size = read(sizes)
    cell = draw.Layout(NAME, sites(sizes))
    start = (cell.width - span(size)) // 2 // rules.GRID * rules.GRID
    rows = strips(size)
    placed = place(rows, start + SIDE + RULES["Cnt.c"] + HALF_CUT)
    first_columns, first_gates = placed[0]
    last_columns, last_gates = placed[-1]
    last = rows[-1][1::2]
    chain_ends = [columns[-1] for columns, _ in placed[:-1]]
    x1_cut = first_columns[1]
    dd_cut = chain_ends[-1]

    # diffusion
    for row, (columns, gates) in zip(rows, placed):
        devices = row[1::2]
        for index, (gate, left) in enumerate(zip(devices, gates)):
            before = devices[index - 1] if index else None
            after = devices[index + 1] if index + 1 < len(devices) else None
            for slot, kind in ((2, "ndiff"), (3, "pdiff")):
                width = gate[slot]
                x0 = left - reach(width, before and before[slot])
                x1 = left + gate[1] + reach(width, after and after[slot])
                if kind == "ndiff":
                    cell.rect(kind, x0, NMOS_TOP - width, x1, NMOS_TOP)
                else:
                    cell.rect(kind, x0, PMOS_BOTTOM, x1, PMOS_BOTTOM + width)

    # gates
    for row, (columns, gates) in zip(rows, placed):
        for gate, left in zip(row[1::2], gates):
            bottom = NMOS_TOP - gate[2] - RULES["Gat.c"]
            top = PMOS_BOTTOM + gate[3] + RULES["Gat.c"]
            if gate[0] == "x1":
                top = TOP_LANE[1]
            if gate[0] == "dd":
                bottom = BOTTOM_LANE[0]
            cell.rect("poly", left, bottom, left + gate[1], top)

    # x1 over the PMOS, dd under the NMOS
    cell.rect("poly", x1_cut, TOP_LANE[0], last_gates[0] + last[0][1], TOP_LANE[1])
    cell.rect("poly", x1_cut - PAD, TOP_CUT - RULES["Cnt.d"], x1_cut + PAD, TOP_LANE[1])
    cell.rect("poly", dd_cut, BOTTOM_LANE[0], last_gates[1] + last[1][1], BOTTOM_LANE[1])
    cell.rect("poly", dd_cut - PAD, BOTTOM_LANE[0],
              dd_cut + PAD, BOTTOM_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])

    # n1 and m fingers joined in the band
    bar = (BAND_CUT + HALF_CUT - RULES["Gat.a"] // 2, BAND_CUT + HALF_CUT + RULES["Gat.a"] // 2)
    cell.rect("poly", last_gates[2], bar[0], last_gates[5] + last[5][1], bar[1])
    cell.rect("poly", last_gates[6], bar[0], last_gates[7] + last[7][1], bar[1])

    # band contacts, each kept a wire's clearance from the column beside it
    band = [("CLK", first_columns[1] - CLEAR, first_gates[0], RULES["Gat.a"]),
            ("WE", first_columns[1] + CLEAR, first_gates[1], RULES["Gat.a"])]
    for (columns, gates), row, end in zip(placed[1:-1], rows[1:-1], chain_ends):
        # the first gate reaches back under this strip's end column
        band.append((row[1][0], end - TO_GATE + RULES["Gat.b"] + PAD, gates[0], row[1][1]))
        centre = gates[1] + row[3][1] // 2
        band.append((row[3][0], min(centre, columns[2] - CLEAR), gates[1], row[3][1]))
    for index in (2, 6):
        centre = last_gates[index] + last[index][1] // 2
        band.append((last[index][0], min(centre, last_columns[index + 1] - CLEAR),
                     last_gates[index], last[index][1]))
    cuts = {}
    for net, centre, left, length in band:
        centre -= centre % rules.GRID
        cell.rect("poly", centre - PAD, BAND_CUT - RULES["Cnt.d"],
                  centre + PAD, BAND_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])
        middle = left + length // 2
        if abs(middle - centre) >= PAD:
            cell.rect("poly", min(middle, centre), bar[0], max(middle, centre), bar[1])
        cuts[net] = centre

    # contacts
    for centre in cuts.values():
        cell.cut("pc", centre - HALF_CUT, BAND_CUT)
    cell.cut("pc", x1_cut - HALF_CUT, TOP_CUT)
    cell.cut("pc", dd_cut - HALF_CUT, BOTTOM_CUT)
    ends = {}
    for row, (columns, gates) in zip(rows, placed):
        devices = row[1::2]
        for index, (x, nets) in enumerate(zip(columns, row[0::2])):
            near = devices[max(index - 1, 0):index + 1]
            for slot, kind, net in ((2, "ndc", nets[0]), (3, "pdc", nets[1])):
                if net is None:
                    continue
                width = min(gate[slot] for gate in near)
                if kind == "ndc":
                    low, high = cell.column(kind, x - HALF_CUT, NMOS_TOP - width, NMOS_TOP)
                else:
                    low, high = cell.column(kind, x - HALF_CUT, PMOS_BOTTOM, PMOS_BOTTOM + width)
                ends[kind[0], x] = (low - RULES["M1.c1"], high + RULES["M1.c1"])

    # METAL1
    def wire(x, low, high):
        return cell.rect("m1", x - HALF_WIRE, low, x + HALF_WIRE, high)

    def track(x0, x1):
        return cell.rect("m1", x0 - HALF_WIRE, BAND_TRACK[0], x1 + HALF_WIRE, BAND_TRACK[1])

    def cut_pad(x0, x1):
        return cell.rect("m1", x0 - HALF_WIRE, CUT_PAD[0], x1 + HALF_WIRE, CUT_PAD[1])

    # rails and drains
    drains = {}
    for row, (columns, _) in zip(rows, placed):
        for x, (nmos, pmos) in zip(columns, row[0::2]):
            if nmos == "VSS":
                wire(x, 0, ends["n", x][1])
            elif nmos:
                wire(x, *ends["n", x])
            if pmos == "VDD":
                wire(x, ends["p", x][0], cell.height)
            elif pmos:
                wire(x, *ends["p", x])
            if nmos == pmos and nmos not in ("VSS", None):
                drains[nmos] = wire(x, ends["n", x][0], ends["p", x][1])

    # x1: NAND drains to the lane contact
    left, link = first_columns[0], ends["n", first_columns[0]][1]
    cell.rect("m1", left - HALF_WIRE, link - RULES["Cnt.a"] - RULES["M1.c1"],
              x1_cut + HALF_WIRE, link)
    wire(x1_cut, link - RULES["Cnt.a"] - RULES["M1.c1"], TOP_METAL)

    # chain: each node to the next gate's band contact
    for (columns, _), row, end in zip(placed[1:-1], rows[1:-1], chain_ends):
        cut_pad(end, cuts[row[1][0]])
        track(columns[0], cuts[row[3][0]])
        cut_pad(cuts[row[3][0]], cuts[row[3][0]])
    wire(dd_cut, BOTTOM_METAL, ends["n", dd_cut][1])

    # n1: NOR drains to the output gates; m to the P gates
    c = last_columns
    wire(c[0], BAND_TRACK[0], ends["p", c[0]][1])
    wire(c[1], ends["n", c[1]][0], BAND_TRACK[1])
    track(c[0], cuts["n1"])
    track(c[5], cuts["m"])
    cut_pad(cuts["n1"], cuts["n1"])
    cut_pad(cuts["m"], cuts["m"])

    # input pins, reaching away from the x1 wire beside them
    clk = cell.rect("m1", cuts["CLK"] + HALF_CUT - PIN_WIDTH, PIN_BAND[0],
                    cuts["CLK"] + HALF_CUT, PIN_BAND[1])
    we = cell.rect("m1", cuts["WE"] - HALF_CUT, PIN_BAND[0],
                   cuts["WE"] - HALF_CUT + PIN_WIDTH, PIN_BAND[1])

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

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

# x1 runs in poly under the NMOS and en in poly over the PMOS, because CLK
# takes the band from the x1 NAND2 into the output NAND2s. The lower lane
# passes 0.07 um under full-height NMOS (Gat.d) and stays 0.07 um off the
# tie Activ that a neighbouring row puts under our rail.
LOW_LANE = (280, 280 + RULES["Gat.a"])                          # 280..410
LOW_METAL = rules.RAIL // 2 + RULES["M1.e"]                     # 440
LOW_CUT = LOW_METAL + RULES["M1.c1"]                            # 490
LOW_PAD_TOP = LOW_CUT + RULES["Cnt.a"] + RULES["Cnt.d"]         # 720
LOW_NMOS = LOW_CUT + RULES["Cnt.a"] + RULES["Cnt.e"]            # 790, NMOS bottom beside a low contact
STRAP = (LOW_METAL, LOW_METAL + RULES["M1.a"])                  # pn_mid under the PN NAND2
OVER_STRAP = STRAP[1] + RULES["M1.b"] + RULES["M1.c1"] - RULES["Cnt.c"]  # 760, contacts above it
TOP_METAL = rules.ROW - rules.RAIL // 2 - RULES["M1.e"]         # 3340
TOP_CUT = TOP_METAL - RULES["M1.c1"] - RULES["Cnt.a"]           # 3130
TOP_PAD_BOTTOM = TOP_CUT - RULES["Cnt.d"]                       # 3060
TOP_LANE = (TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"] - RULES["Gat.a"],
            TOP_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])          # 3230..3360
LINK = (PMOS_BOTTOM + RULES["Cnt.c"] - RULES["M1.c1"],
        PMOS_BOTTOM + RULES["Cnt.c"] - RULES["M1.c1"] + RULES["M1.a"])  # PN over the PMOS

# HORIZONTAL PLAN
PAD = RULES["Cnt.a"] // 2 + RULES["Cnt.d"]                      # poly around a contact, half width
HALF_CUT = RULES["Cnt.a"] // 2
HALF_WIRE = RULES["M1.a"] // 2
TO_GATE = HALF_CUT + RULES["Cnt.f"]                             # contact centre to gate edge
CLEAR = RULES["M1.a"] + RULES["M1.b"]                           # contact centre to a wire's centre
SIDE = RULES["Act.b"] // 2                                      # Activ to the cell side
ENCLOSED = HALF_CUT + RULES["Cnt.c"]                            # contact centre to the Activ end
STRIP_GAP = 2 * ENCLOSED + RULES["Act.b"]                       # between end contacts of two strips
PASS_GAP = RULES["Gat.d"] + ENCLOSED - TO_GATE                  # 30, poly climbing past a PMOS end
LOW_OFFSET = PAD + RULES["Gat.b"] - TO_GATE                     # low contact left of its column
KEYS = ("gate_wn", "gate_wp", "enable_wn", "enable_wp", "en_wn", "en_wp", "en_l", "clk_wp",
        "pulse_wn", "pulse_wp", "p_wn", "p_wp", "pn_wn", "pn_wp")
CLIMBING = ("pulse_en_p", "pn_en_left", "pn_en_right")          # gates that reach the en lane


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
    nmos = (NMOS_TOP - NMOS_BOTTOM, "NMOS half, pSD.j")
    pmos = (PMOS_TOP - PMOS_BOTTOM, "PMOS half, pSD.i")
    under_en = (TOP_LANE[0] - RULES["Gat.b"] - RULES["Gat.c"] - PMOS_BOTTOM,
                "en poly over the PMOS, Gat.b")
    beside_en = (TOP_LANE[0] - RULES["Gat.d"] - PMOS_BOTTOM, "en poly over its own PMOS, Gat.d")
    rooms = {
        "gate_wn": (NMOS_TOP - LOW_NMOS, "x1 contact under the NAND2 of CLK and WE, Cnt.e"),
        "gate_wp": under_en,
        "enable_wn": (NMOS_TOP - LOW_LANE[1] - RULES["Gat.b"] - RULES["Gat.c"],
                      "x1 poly under the NAND2 of x1 and WE, Gat.b"),
        "enable_wp": under_en,
        "en_wn": nmos,
        "en_wp": (TOP_PAD_BOTTOM - RULES["Gat.b"] - RULES["Gat.c"] - PMOS_BOTTOM,
                  "en contact over the inverter, Gat.b"),
        "clk_wp": under_en,
        "pulse_wn": nmos,
        "pulse_wp": beside_en,
        "p_wn": nmos,
        "p_wp": pmos,
        "pn_wn": nmos,
        "pn_wp": beside_en,
    }
    for key, (room, rule) in rooms.items():
        size[key] = rules.width(f"pgen.{key}", section[key])
        rules.budget(f"pgen.{key}", section[key], room, rule)

    limit = MAX_SITES * rules.SITE
    rules.budget("pgen.en_l", section["en_l"], limit - span(size, length=0),
                 f"pgen_width_um goal, {MAX_SITES} sites")
    return size


# PLACEMENT
# The row runs left to right: contact columns (name, NMOS net, PMOS net) and,
# between each pair, a gate (name, net, length, NMOS width, PMOS width) or
# None for a diffusion break. A net of "" is a series node, diffusion with no
# contact, and None no diffusion; a width of 0 leaves that half out.

def row(size):
    length = RULES["Gat.a"]
    return [
        # P inverter, two fingers
        ("p_vss", "VSS", "VDD"),
        ("p_left", "pn0", length, size["p_wn"], size["p_wp"]),
        ("p", "P", "P"),
        ("p_right", "pn0", length, size["p_wn"], size["p_wp"]),
        ("pulse_vss", "VSS", "VDD"),
        # pn0 NAND2, its en PMOS in the break so that pn0 is one column
        ("pulse_en_p", "en", length, 0, size["pulse_wp"]),
        ("pn0", "pn0", "pn0"),
        ("pulse_clk", "CLK", length, size["pulse_wn"], size["clk_wp"]),
        ("pulse_mid", "", "VDD"),
        ("pulse_en", "en", length, size["pulse_wn"], 0),
        ("pn_vss", "VSS", "VDD"),
        # PN NAND2, two fingers around PN
        ("pn_en_left", "en", length, size["pn_wn"], size["pn_wp"]),
        ("pn_mid_left", "pn_mid", "PN"),
        ("pn_clk_left", "CLK", length, size["pn_wn"], 0),
        ("pn", "PN", "PN"),
        ("pn_clk_right", "CLK", length, size["pn_wn"], size["clk_wp"]),
        ("pn_mid_right", "pn_mid", "VDD"),
        ("pn_en_right", "en", length, size["pn_wn"], 0),
        ("pn_vss_right", "VSS", None),
        None,
        # x1 and enb NAND2s, WE beside their shared VSS
        ("x1", "x1", "VDD"),
        ("gate_clk", "CLK", length, size["gate_wn"], size["gate_wp"]),
        ("x1_mid", "", "x1"),
        ("gate_we", "WE", length, size["gate_wn"], size["gate_wp"]),
        ("gate_vss", "VSS", "VDD"),
        ("enable_we", "WE", length, size["enable_wn"], size["enable_wp"]),
        ("enb_mid", "", "enb"),
        ("enable_x1", "x1", length, size["enable_wn"], size["enable_wp"]),
        ("enb", "enb", "VDD"),
        None,
        # en inverter, its length setting the pulse width
        ("en_vss", "VSS", "VDD"),
        ("en_gate", "enb", size["en_l"], size["en_wn"], size["en_wp"]),
        ("en", "en", "en"),
    ]


def is_gate(item):
    return item is not None and len(item) == 5


def place(items, start):
    """Centres of the contact columns and left edges of the gates, by name."""
    columns, gates = {}, {}
    x = start
    for index, item in enumerate(items):
        if item is None:
            x += STRIP_GAP
        elif not is_gate(item):
            columns[item[0]] = x
        else:
            name, _, length, _, wp = item
            before, after = items[index - 1], items[index + 1]
            climbs = name in CLIMBING and not wp
            left = x + TO_GATE + (PASS_GAP if climbs and before[2] is not None else 0)
            gates[name] = left
            x = left + length + TO_GATE + (PASS_GAP if climbs and after[2] is not None else 0)
    return columns, gates


def span(size, length=None):
    """Width in nm from the left side to the right side of the drawn parts."""
    if length is not None:
        size = dict(size, en_l=length)
    columns, _ = place(row(size), 0)
    return max(columns.values()) + 2 * (ENCLOSED + SIDE)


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
    items = row(size)
    column, gate = place(items, start + SIDE + ENCLOSED)
    item = {entry[0]: entry for entry in items if entry is not None}

    def right(name):
        return gate[name] + item[name][2]

    # diffusion, each gate from column to column; a wider device stops short
    # of a narrower neighbour's poly end (Gat.d)
    for index, entry in enumerate(items):
        if not is_gate(entry):
            continue
        name = entry[0]
        for slot, kind in ((3, "ndiff"), (4, "pdiff")):
            width = entry[slot]
            if not width:
                continue
            x0 = column[items[index - 1][0]] - ENCLOSED
            x1 = column[items[index + 1][0]] + ENCLOSED
            before = items[index - 2] if index >= 2 else None
            after = items[index + 2] if index + 2 < len(items) else None
            if is_gate(before) and 0 < before[slot] < width:
                x0 = right(before[0]) + RULES["Gat.d"]
            if is_gate(after) and 0 < after[slot] < width:
                x1 = gate[after[0]] - RULES["Gat.d"]
            if kind == "ndiff":
                cell.rect(kind, x0, NMOS_TOP - width, x1, NMOS_TOP)
            else:
                cell.rect(kind, x0, PMOS_BOTTOM, x1, PMOS_BOTTOM + width)

    # gates, each reaching the band, the x1 lane or the en lane as it needs
    reach = {"pulse_en": "band", "pn_clk_left": "band", "enable_x1": "low"}
    for name in CLIMBING:
        reach[name] = "top"
    for entry in filter(is_gate, items):
        name, _, length, wn, wp = entry
        bottom = NMOS_TOP - wn - RULES["Gat.c"] if wn else PMOS_BOTTOM - RULES["Gat.c"]
        top = PMOS_BOTTOM + wp + RULES["Gat.c"] if wp else NMOS_TOP + RULES["Gat.c"]
        if reach.get(name) == "band":
            top = BAR[1]
        if reach.get(name) == "low":
            bottom = LOW_LANE[0]
        if reach.get(name) == "top":
            top = TOP_LANE[1]
        cell.rect("poly", gate[name], bottom, gate[name] + length, top)

    def band_contact(x):
        cell.rect("poly", x - PAD, BAND_CUT - RULES["Cnt.d"],
                  x + PAD, BAND_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])
        cell.cut("pc", x - HALF_CUT, BAND_CUT)

    def bar(first, last):
        cell.rect("poly", gate[first], BAR[0], right(last), BAR[1])

    # band contacts, each a wire's clearance from the drain column beside its gate
    pn0_cut = column["p"] + CLEAR
    pulse_clk_cut = column["pn0"] + CLEAR
    pn_clk_left_cut = column["pn"] - CLEAR
    pn_clk_right_cut = column["pn"] + CLEAR
    gate_clk_cut = column["x1_mid"] - CLEAR
    enb_cut = column["en"] - CLEAR
    for x in (pn0_cut, pulse_clk_cut, pn_clk_left_cut, pn_clk_right_cut, gate_clk_cut, enb_cut):
        band_contact(x)
    bar("p_left", "p_right")
    bar("pulse_en", "pn_en_left")
    bar("pn_clk_left", "pn_clk_right")

    # WE's pad spans both its gates, which sit closer than Gat.b to it
    cell.rect("poly", gate["gate_we"], BAND_CUT - RULES["Cnt.d"],
              right("enable_we"), BAND_CUT + RULES["Cnt.a"] + RULES["Cnt.d"])
    cell.cut("pc", column["gate_vss"] - HALF_CUT, BAND_CUT)

    # x1 lane from the left of the x1 column to the enb NAND2
    x1_cut = column["x1"] - LOW_OFFSET
    cell.rect("poly", x1_cut - PAD, LOW_LANE[0], x1_cut + PAD, LOW_PAD_TOP)
    cell.rect("poly", x1_cut - PAD, LOW_LANE[0], right("enable_x1"), LOW_LANE[1])
    cell.cut("pc", x1_cut - HALF_CUT, LOW_CUT)

    # en lane from the inverter over everything right of the P inverter
    cell.rect("poly", column["en"] - PAD, TOP_PAD_BOTTOM, column["en"] + PAD, TOP_LANE[1])
    cell.rect("poly", gate["pulse_en_p"], TOP_LANE[0], column["en"] + PAD, TOP_LANE[1])
    cell.cut("pc", column["en"] - HALF_CUT, TOP_CUT)

    # diffusion contacts, clear of the pn_mid strap where it passes under PN
    ends = {}
    for index, entry in enumerate(items):
        if entry is None or is_gate(entry):
            continue
        name = entry[0]
        near = [items[at] for at in (index - 1, index + 1)
                if 0 <= at < len(items) and is_gate(items[at])]
        for slot, side, kind in ((1, "n", "ndc"), (2, "p", "pdc")):
            net = entry[slot]
            if not net:
                continue
            width = min(other[slot + 2] for other in near if other[slot + 2])
            x = column[name] - HALF_CUT
            if kind == "ndc":
                lower = OVER_STRAP if name == "pn" else 0
                ends[side, name] = cell.column(kind, x, max(NMOS_TOP - width, lower), NMOS_TOP)
            else:
                ends[side, name] = cell.column(kind, x, PMOS_BOTTOM, PMOS_BOTTOM + width)
            lower, upper = ends[side, name]
            ends[side, name] = (lower - RULES["M1.c1"], upper + RULES["M1.c1"])

    # METAL1
    def wire(x, lower, upper):
        return cell.rect("m1", x - HALF_WIRE, lower, x + HALF_WIRE, upper)

    def track(x0, x1):
        return cell.rect("m1", x0 - HALF_WIRE, BAND_TRACK[0], x1 + HALF_WIRE, BAND_TRACK[1])

    def cut_pad(x):
        return cell.rect("m1", x - HALF_WIRE, CUT_PAD[0], x + HALF_WIRE, CUT_PAD[1])

    # rails and drains
    drains = {}
    for entry in items:
        if entry is None or is_gate(entry):
            continue
        name, nmos, pmos = entry
        x = column[name]
        if nmos == "VSS":
            wire(x, 0, ends["n", name][1])
        if pmos == "VDD":
            wire(x, ends["p", name][0], cell.height)
        if nmos == pmos:
            drains[nmos] = wire(x, ends["n", name][0], ends["p", name][1])

    # pn0 to the P inverter, under the en PMOS in the break
    track(pn0_cut, column["pn0"])
    cut_pad(pn0_cut)

    # CLK from the x1 NAND2 over the PN NAND2's right en finger, and from its
    # left CLK finger over the en gates to the pn0 NAND2
    clk = track(pn_clk_right_cut, gate_clk_cut)
    track(pulse_clk_cut, pn_clk_left_cut)
    for x in (pulse_clk_cut, pn_clk_left_cut, pn_clk_right_cut, gate_clk_cut):
        cut_pad(x)

    # pn_mid under PN, and PN from the en PMOS over the left CLK finger
    for name in ("pn_mid_left", "pn_mid_right"):
        wire(column[name], STRAP[0], ends["n", name][1])
    cell.rect("m1", column["pn_mid_left"] - HALF_WIRE, STRAP[0],
              column["pn_mid_right"] + HALF_WIRE, STRAP[1])
    wire(column["pn_mid_left"], LINK[0], ends["p", "pn_mid_left"][1])
    cell.rect("m1", column["pn_mid_left"] - HALF_WIRE, LINK[0], column["pn"] + HALF_WIRE, LINK[1])

    # x1 under the NAND2 to its PMOS drain, which climbs through the band
    wire(column["x1"], LOW_METAL, ends["n", "x1"][1])
    cell.rect("m1", x1_cut - HALF_WIRE, LOW_METAL, column["x1_mid"] + HALF_WIRE,
              LOW_CUT + RULES["Cnt.a"] + RULES["M1.c1"])
    wire(column["x1_mid"], LOW_METAL, ends["p", "x1_mid"][1])

    # enb across the NAND2 and on to the inverter
    wire(column["enb_mid"], BAND_TRACK[0], ends["p", "enb_mid"][1])
    wire(column["enb"], ends["n", "enb"][0], BAND_TRACK[1])
    track(column["enb_mid"], enb_cut)
    cut_pad(enb_cut)

    # en up to its lane
    wire(column["en"], ends["p", "en"][0], TOP_METAL)

    # WE pin, filling the room between the x1 and enb wires
    we = cell.rect("m1", column["x1_mid"] + CLEAR - HALF_WIRE, CUT_PAD[0],
                   column["enb_mid"] - CLEAR + HALF_WIRE, CUT_PAD[1])

    draw.frame(cell, ties=True)
    cell.port("CLK", "m1", clk, "input")
    cell.port("WE", "m1", we, "input")
    cell.port("P", "m1", drains["P"], "output")
    cell.port("PN", "m1", drains["PN"], "output")
    return cell

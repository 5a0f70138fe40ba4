"""Layout rules of ihp-sg13g2 that the generators use, in nanometres."""

GRID = 5                # Offgrid rules: every edge on a 5 nm grid
SITE = 480              # CoreSite width
ROW = 3780              # CoreSite height
RAIL = 440              # Metal1 rail, centred on the top and bottom edges
NWELL_Y = 1750          # NWell edge of sg13g2_stdcell rows
PSD_BAND = (1760, 3600) # pSD band over the PMOS half of sg13g2_stdcell rows
PSD_OVERHANG = 70       # pSD band beyond the cell sides, as in sg13g2_stdcell

RULES = {
    "Act.a": 150,   # Activ width
    "Act.b": 210,   # Activ space
    "Act.c": 230,   # Activ drain/source extension
    "Gat.a": 130,   # GatPoly width, 1.2 V channel length
    "Gat.b": 180,   # GatPoly space
    "Gat.c": 180,   # GatPoly end cap over Activ
    "Gat.d": 70,    # GatPoly space to Activ
    "Cnt.a": 160,   # Cont size
    "Cnt.b": 180,   # Cont space
    "Cnt.c": 70,    # Activ enclosure of Cont
    "Cnt.d": 70,    # GatPoly enclosure of Cont
    "Cnt.e": 140,   # Cont on GatPoly space to Activ
    "Cnt.f": 110,   # Cont on Activ space to GatPoly
    "M1.a": 160,    # Metal1 width
    "M1.b": 180,    # Metal1 space
    "M1.c1": 50,    # Metal1 end cap over Cont
    "M1.d": 90000,  # Metal1 area, nm2
    "M1.e": 220,    # Metal1 space next to a wide line
    "NW.c": 310,    # NWell enclosure of P+Activ
    "NW.d": 310,    # NWell space to N+Activ
    "NW.e": 240,    # NWell enclosure of an NWell tie
    "pSD.c1": 30,   # pSD enclosure of a substrate tie
    "pSD.i": 300,   # pSD enclosure of a PFET gate
    "pSD.j": 300,   # pSD space to an NFET gate
    "LU.a": 20000,  # P+Activ in NWell to an NWell tie
    "LU.b": 20000,  # N+Activ in PWell to a substrate tie
}

# Strip of transistors with vertical gates: an end contact column, a gate
# and a contact column between gates, or a plain gap between series gates.
END = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
CONTACTED_GAP = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
SERIES_GAP = RULES["Gat.b"]
MIN_CONTACTED_W = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]


class SizeError(ValueError):
    """A size that the kit's rules or the cell's frame cannot take."""


def nm(name, microns):
    """Convert a size in um to nm, stopping on anything off the 5 nm grid."""
    if isinstance(microns, bool) or not isinstance(microns, (int, float)):
        raise SizeError(f"{name} = {microns!r}: not a number of um")
    value = microns * 1000.0
    rounded = round(value)
    if abs(value - rounded) > 1e-6 or rounded % GRID:
        raise SizeError(
            f"{name} = {microns} um is off the kit's 5 nm manufacturing grid (Offgrid)")
    return rounded


def width(name, microns, contacted=True):
    """A transistor width in nm, at least the kit's least Activ width."""
    value = nm(name, microns)
    if value < RULES["Act.a"]:
        raise SizeError(f"{name} = {microns} um is below the least Activ width "
                        f"{RULES['Act.a'] / 1000} um (Act.a)")
    if contacted and value < MIN_CONTACTED_W:
        raise SizeError(f"{name} = {microns} um is below {MIN_CONTACTED_W / 1000} um, "
                        f"the least width that holds a contact (Cnt.c)")
    return value


def length(name, microns):
    """A channel length in nm, at least the kit's least GatPoly width."""
    value = nm(name, microns)
    if value < RULES["Gat.a"]:
        raise SizeError(f"{name} = {microns} um is below the least channel length "
                        f"{RULES['Gat.a'] / 1000} um (Gat.a)")
    return value


def budget(name, microns, room, rule):
    """Stop when a size needs more room than the cell has."""
    if microns * 1000 > room + 1e-6:
        raise SizeError(f"{name} = {microns} um does not fit the cell: "
                        f"{room / 1000:g} um is left ({rule})")


def contacts(span):
    """Number of contacts that fit in a diffusion or poly span, in a column."""
    inner = span - 2 * RULES["Cnt.c"]
    if inner < RULES["Cnt.a"]:
        return 0
    return 1 + (inner - RULES["Cnt.a"]) // (RULES["Cnt.a"] + RULES["Cnt.b"])

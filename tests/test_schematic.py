import re

from enlat import bit, build

START = build.load_sizes("sizes/start.toml")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_bit_has_twelve_transistors_from_the_sizes():
    rows = devices(bit.schematic(START))
    assert len(rows) == 12
    assert sum(row[5] == "sg13_lv_nmos" for row in rows) == 6
    widths = {row[0]: row[6] for row in rows}
    assert widths["XMN4"] == f"w={START['bit']['wn_stack']:g}u"
    assert widths["XMP1"] == f"w={START['bit']['wp_pair']:g}u"


def test_bit_write_stacks_are_complementary():
    # QN falls through D and P, Q through DN and P; the pull-ups mirror them
    rows = {row[0]: row[1:5] for row in devices(bit.schematic(START))}
    assert rows["XMN3"][:2] == ["QN", "D"] and rows["XMN4"][1] == "P"
    assert rows["XMN5"][:2] == ["Q", "DN"] and rows["XMN6"][1] == "P"
    assert rows["XMP3"][:2] == ["QN", "D"] and rows["XMP4"][1] == "PN"
    assert rows["XMP5"][:2] == ["Q", "DN"] and rows["XMP6"][1] == "PN"


def test_every_cell_port_list_matches_its_subckt():
    for module in build.CELLS.values():
        first = module.schematic(START).splitlines()[0]
        assert re.fullmatch(rf"\.subckt {module.NAME} {module.PORTS}", first)

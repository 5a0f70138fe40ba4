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


def test_bit_write_stacks_put_the_pulse_next_to_the_node():
    # QN falls through P and D, Q through P and DN, and the data gate sits at
    # the rail, so a bit line that moves under an unwritten word only moves
    # the stack's inner node
    rows = {row[0]: row[1:5] for row in devices(bit.schematic(START))}
    assert rows["XMN3"] == ["QN", "P", "na", "VSS"] and rows["XMN4"][:3] == ["na", "D", "VSS"]
    assert rows["XMN5"] == ["Q", "P", "nb", "VSS"] and rows["XMN6"][:3] == ["nb", "DN", "VSS"]
    assert rows["XMP3"] == ["QN", "PN", "pa", "VDD"] and rows["XMP4"][:3] == ["pa", "D", "VDD"]
    assert rows["XMP5"] == ["Q", "PN", "pb", "VDD"] and rows["XMP6"][:3] == ["pb", "DN", "VDD"]


def test_every_cell_port_list_matches_its_subckt():
    for module in build.CELLS.values():
        first = module.schematic(START).splitlines()[0]
        assert re.fullmatch(rf"\.subckt {module.NAME} {module.PORTS}", first)

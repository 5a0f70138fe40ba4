import re
import tomllib

from enlat import bit, build

START = build.load_sizes("sizes/start.toml")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_bit_has_ten_transistors_from_the_sizes():
    rows = devices(bit.schematic(START))
    assert len(rows) == 10
    assert sum(row[5] == "sg13_lv_nmos" for row in rows) == 5
    widths = {row[0]: row[6] for row in rows}
    keys = {"XMN1": "wn_write", "XMN2": "wn_write", "XMP1": "wp_write", "XMP2": "wp_write",
            "XMN3": "wn_keep", "XMN4": "wn_keep", "XMP3": "wp_keep", "XMP4": "wp_keep",
            "XMN5": "wn_inv", "XMP5": "wp_inv"}
    assert set(widths) == set(keys)
    for name, key in keys.items():
        assert widths[name] == f"w={START['bit'][key]:g}u", name


def test_bit_write_stack_puts_the_pulse_next_to_q():
    # DN sits at the rail, so a bit line that moves under an unwritten word
    # only moves the stack's inner node
    rows = {row[0]: row[1:5] for row in devices(bit.schematic(START))}
    assert rows["XMN1"] == ["Q", "P", "n1", "VSS"] and rows["XMN2"][:3] == ["n1", "DN", "VSS"]
    assert rows["XMP1"] == ["Q", "PN", "p1", "VDD"] and rows["XMP2"][:3] == ["p1", "DN", "VDD"]


def test_bit_keeper_is_off_while_p_is_high():
    rows = {row[0]: row[1:5] for row in devices(bit.schematic(START))}
    assert rows["XMN3"] == ["Q", "PN", "n2", "VSS"] and rows["XMN4"][:3] == ["n2", "QN", "VSS"]
    assert rows["XMP3"] == ["Q", "P", "p2", "VDD"] and rows["XMP4"][:3] == ["p2", "QN", "VDD"]
    assert rows["XMN5"] == ["QN", "Q", "VSS", "VSS"] and rows["XMP5"] == ["QN", "Q", "VDD", "VDD"]


def test_every_cell_port_list_matches_its_subckt_and_the_configuration():
    with open("signoff/enlat.toml", "rb") as handle:
        configured = {cell["name"]: cell["ports"] for cell in tomllib.load(handle).get("cell", [])}
    for module in build.CELLS.values():
        first = module.schematic(START).splitlines()[0]
        assert re.fullmatch(rf"\.subckt {module.NAME} {module.PORTS}", first)
        if module.NAME in configured:
            assert configured[module.NAME] == module.PORTS, module.NAME
    assert configured["enlat_bit"] == "DN P PN Q VDD VSS"

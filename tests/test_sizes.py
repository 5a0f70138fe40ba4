import copy

import pytest

from enlat import bit, build, rules

START = build.load_sizes("sizes/start.toml")


def sizes_with(section, key, value):
    sizes = copy.deepcopy(START)
    sizes[section][key] = value
    return sizes


# GRID
def test_size_on_the_5nm_grid_passes():
    assert rules.nm("bit.wn_stack", 0.555) == 555


@pytest.mark.parametrize("value", [0.552, 0.5551, 0.3049])
def test_size_off_the_5nm_grid_stops(value):
    with pytest.raises(rules.SizeError, match=r"bit\.wn_stack .*5 nm.*Offgrid"):
        bit.schematic(sizes_with("bit", "wn_stack", value))


# LEAST WIDTH AND LENGTH
def test_least_contacted_width_passes():
    assert rules.width("bit.wn_pair", 0.30) == 300


def test_width_just_below_a_contact_stops():
    with pytest.raises(rules.SizeError, match=r"bit\.wn_pair .*Cnt\.c"):
        bit.schematic(sizes_with("bit", "wn_pair", 0.295))


def test_width_just_below_activ_minimum_stops():
    with pytest.raises(rules.SizeError, match=r"chain\.wn .*Act\.a"):
        rules.width("chain.wn", 0.145, contacted=False)
    assert rules.width("chain.wn", 0.15, contacted=False) == 150


def test_length_just_below_minimum_stops():
    with pytest.raises(rules.SizeError, match=r"pgen\.en_l .*Gat\.a"):
        rules.length("pgen.en_l", 0.125)
    assert rules.length("pgen.en_l", 0.13) == 130


# TOO LARGE FOR THE CELL
def test_bit_widths_at_the_budget_pass():
    room = bit.P_TOP - bit.N_BOTTOM - bit.MIDDLE
    sizes = sizes_with("bit", "wn_stack", 0.55)
    sizes["bit"]["wp_stack"] = (room - 550) / 1000
    assert len(bit.schematic(sizes).splitlines()) == 14


def test_bit_pmos_just_past_the_budget_stops():
    room = bit.P_TOP - bit.N_BOTTOM - bit.MIDDLE
    sizes = sizes_with("bit", "wn_stack", 0.55)
    sizes["bit"]["wp_stack"] = (room - 550 + 5) / 1000
    with pytest.raises(rules.SizeError, match=r"bit\.wp_stack .*does not fit.*Gat\.b"):
        bit.layout(sizes)


def test_bit_nmos_just_past_the_nwell_stops():
    room = bit.N_TOP_MAX - bit.N_BOTTOM
    with pytest.raises(rules.SizeError, match=r"bit\.wn_pair .*does not fit.*NW\.d"):
        bit.schematic(sizes_with("bit", "wn_pair", (room + 5) / 1000))


# GARBLED INPUT
def test_garbled_sizes_file_stops(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[bit]\nwn_stack = = 0.5\n")
    with pytest.raises(rules.SizeError, match="not a TOML file"):
        build.load_sizes(path)


def test_missing_sizes_file_stops(tmp_path):
    with pytest.raises(rules.SizeError, match="no such sizes file"):
        build.load_sizes(tmp_path / "none.toml")


def test_missing_size_stops():
    sizes = copy.deepcopy(START)
    del sizes["bit"]["wp_pair"]
    with pytest.raises(rules.SizeError, match=r"bit\.wp_pair is missing"):
        bit.schematic(sizes)


def test_size_that_is_text_stops():
    with pytest.raises(rules.SizeError, match="not a number"):
        bit.schematic(sizes_with("bit", "wp_pair", "0.3u"))


def test_build_reports_a_bad_size_and_exits(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text("[bit]\nwn_stack = 0.551\nwn_pair = 0.3\nwp_stack = 0.55\nwp_pair = 0.3\n")
    assert build.main(["--sizes", str(path), "--out", str(tmp_path / "out"), "enlat_bit"]) == 2
    assert "bit.wn_stack" in capsys.readouterr().err


def test_rport_widths_at_the_frame_pass():
    from enlat import rport
    sizes = sizes_with("rport", "wn", 0.74)
    sizes["rport"]["wp"] = 0.98
    assert rport.widths(sizes) == (740, 980)


@pytest.mark.parametrize("key, value, rule", [("wn", 0.745, "Gat.d"), ("wp", 0.985, "M1.b")])
def test_rport_width_just_past_the_frame_stops(key, value, rule):
    from enlat import rport
    with pytest.raises(rules.SizeError, match=rf"rport\.{key} .*does not fit.*{rule}"):
        rport.layout(sizes_with("rport", key, value))


# PULSE GENERATOR
@pytest.mark.parametrize("key, fits, rule", [
    ("gate_wn", 0.65, "Cnt.e"),
    ("gate_wp", 0.81, "Gat.b"),
    ("enable_wn", 0.67, "Gat.b"),
    ("enable_wp", 0.81, "Gat.b"),
    ("en_wn", 0.96, "pSD.j"),
    ("en_wp", 0.64, "Gat.b"),
    ("clk_wp", 0.81, "Gat.b"),
    ("pulse_wn", 0.96, "pSD.j"),
    ("pulse_wp", 1.10, "Gat.d"),
    ("p_wn", 0.96, "pSD.j"),
    ("p_wp", 1.24, "pSD.i"),
    ("pn_wn", 0.96, "pSD.j"),
    ("pn_wp", 1.10, "Gat.d"),
])
def test_pgen_width_just_past_its_room_stops(key, fits, rule):
    from enlat import pgen
    assert pgen.read(sizes_with("pgen", key, fits))[key] == round(fits * 1000)
    with pytest.raises(rules.SizeError, match=rf"pgen\.{key} .*does not fit.*{rule}"):
        pgen.layout(sizes_with("pgen", key, round(fits + 0.005, 3)))


def test_pgen_en_length_just_past_twenty_sites_stops():
    from enlat import pgen
    assert pgen.sites(sizes_with("pgen", "en_l", 1.03)) == pgen.MAX_SITES
    with pytest.raises(rules.SizeError, match=r"pgen\.en_l .*does not fit.*20 sites"):
        pgen.layout(sizes_with("pgen", "en_l", 1.035))


def test_pgen_missing_size_stops():
    from enlat import pgen
    sizes = copy.deepcopy(START)
    del sizes["pgen"]["en_l"]
    with pytest.raises(rules.SizeError, match=r"\[pgen\] lacks en_l"):
        pgen.schematic(sizes)


def test_pgen_unknown_size_stops():
    from enlat import pgen
    with pytest.raises(rules.SizeError, match=r"\[pgen\] has unknown sizes chain_l"):
        pgen.schematic(sizes_with("pgen", "chain_l", 0.13))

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
    assert rules.nm("bit.wn_write", 0.555) == 555


@pytest.mark.parametrize("value", [0.552, 0.5551, 0.3049])
def test_size_off_the_5nm_grid_stops(value):
    with pytest.raises(rules.SizeError, match=r"bit\.wn_write .*5 nm.*Offgrid"):
        bit.schematic(sizes_with("bit", "wn_write", value))


# LEAST WIDTH AND LENGTH
@pytest.mark.parametrize("key", ["wn_write", "wp_write", "wn_inv", "wp_inv"])
def test_least_contacted_width_passes(key):
    assert bit.widths(sizes_with("bit", key, 0.30))[key] == 300


@pytest.mark.parametrize("key", ["wn_write", "wp_write", "wn_inv", "wp_inv"])
def test_width_just_below_a_contact_stops(key):
    with pytest.raises(rules.SizeError, match=rf"bit\.{key} .*Cnt\.c"):
        bit.schematic(sizes_with("bit", key, 0.295))


@pytest.mark.parametrize("key", ["wn_keep", "wp_keep"])
def test_keeper_at_the_least_activ_width_passes(key):
    # the keeper has no contact of its own, so it may be narrower than one
    assert bit.widths(sizes_with("bit", key, 0.15))[key] == 150


@pytest.mark.parametrize("key", ["wn_keep", "wp_keep"])
def test_keeper_just_below_activ_minimum_stops(key):
    with pytest.raises(rules.SizeError, match=rf"bit\.{key} .*Act\.a"):
        bit.schematic(sizes_with("bit", key, 0.145))


def test_width_just_below_activ_minimum_stops():
    with pytest.raises(rules.SizeError, match=r"bit\.wn_keep .*Act\.a"):
        rules.width("bit.wn_keep", 0.145, contacted=False)
    assert rules.width("bit.wn_keep", 0.15, contacted=False) == 150


def test_length_just_below_minimum_stops():
    with pytest.raises(rules.SizeError, match=r"pgen\.en_l .*Gat\.a"):
        rules.length("pgen.en_l", 0.125)
    assert rules.length("pgen.en_l", 0.13) == 130


# TOO LARGE FOR THE CELL
@pytest.mark.parametrize("key, room, rule", [
    *((key, bit.N_ROOM, r"pSD\.j") for key in ("wn_write", "wn_keep", "wn_inv")),
    *((key, bit.P_ROOM, r"Cnt\.e") for key in ("wp_write", "wp_keep", "wp_inv")),
])
def test_bit_width_just_past_its_room_stops(key, room, rule):
    assert bit.widths(sizes_with("bit", key, room / 1000))[key] == room
    with pytest.raises(rules.SizeError, match=rf"bit\.{key} .*does not fit.*{rule}"):
        bit.layout(sizes_with("bit", key, (room + rules.GRID) / 1000))


# GARBLED INPUT
def test_garbled_sizes_file_stops(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[bit]\nwn_write = = 0.5\n")
    with pytest.raises(rules.SizeError, match="not a TOML file"):
        build.load_sizes(path)


def test_missing_sizes_file_stops(tmp_path):
    with pytest.raises(rules.SizeError, match="no such sizes file"):
        build.load_sizes(tmp_path / "none.toml")


def test_missing_size_stops():
    sizes = copy.deepcopy(START)
    del sizes["bit"]["wp_write"]
    with pytest.raises(rules.SizeError, match=r"bit\.wp_write is missing"):
        bit.schematic(sizes)


def test_unknown_size_stops():
    # a key of the previous bit, which would otherwise be read as a size and ignored
    with pytest.raises(rules.SizeError, match="bit has unknown sizes wn_stack"):
        bit.schematic(sizes_with("bit", "wn_stack", 0.55))


def test_size_that_is_text_stops():
    with pytest.raises(rules.SizeError, match="not a number"):
        bit.schematic(sizes_with("bit", "wp_write", "0.3u"))


def test_build_reports_a_bad_size_and_exits(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text("[bit]\nwn_write = 0.551\nwp_write = 0.55\nwn_keep = 0.3\nwp_keep = 0.3\n"
                    "wn_inv = 0.3\nwp_inv = 0.3\n")
    assert build.main(["--sizes", str(path), "--out", str(tmp_path / "out"), "enlat_bit"]) == 2
    assert "bit.wn_write" in capsys.readouterr().err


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

import subprocess

import numpy as np
import pytest

from enlat import study, word
from enlat.study import StudyError
from enlat.word import BenchError

VDD = 1.2

BENCH = """enlat word: a short stand-in
vword vdd_word 0 {vdd}
xgen clk we pg png vdd_word 0 enlat_pgen
xbit0 data_b p0 pn0 q0 vdd_word 0 enlat_bit
xbit1 data_a p1 pn1 q1 vdd_word 0 enlat_bit
xbitx datan_x px pnx qx vdd_aux 0 enlat_bit
.control
tran 19.7p 18.98n
wrdata word_1ghz.txt v(clk) i(vword)
tran 19.7p 9.48n
wrdata word_2ghz.txt v(clk)
.endc
.end
"""

INVERTER = """.subckt inv A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends inv
"""


def lines_of(text):
    return [line for line in text.split("\n") if line.strip()]


# BIT INSTANCES

def test_old_ports_get_the_complement_as_d():
    body = study.rewrite_bits(study.bench_body(BENCH), study.OLD_PORTS)
    bits = [line for line in lines_of(body) if line.startswith("xbit")]
    assert bits == [
        "xbit0 data_a data_b p0 pn0 q0 vdd_word 0 enlat_bit",
        "xbit1 data_b data_a p1 pn1 q1 vdd_word 0 enlat_bit",
        "xbitx data_x datan_x px pnx qx vdd_aux 0 enlat_bit",
    ]


DATA = "vdata_a data_a 0 0\nvdata_b data_b 0 0\nvdnx datan_x 0 {(1-x_data)*vdd}\nxbit0"


def test_an_undriven_complement_follows_its_net():
    # as in the word bench, data_a, data_b and datan_x are driven but data_x is not
    bench = BENCH.replace("xbit0", DATA, 1)
    body = study.rewrite_bits(study.bench_body(bench), study.OLD_PORTS)
    added = [line for line in lines_of(body) if line.startswith("bstudy_")]
    assert added == ["bstudy_data_x data_x 0 v = {vdd} - v(datan_x)"]


def test_a_driven_complement_gets_no_second_source():
    bench = BENCH.replace("xbit0", DATA.replace("vdnx", "vdx data_x 0 0\nvdnx"), 1)
    body = study.rewrite_bits(study.bench_body(bench), study.OLD_PORTS)
    assert not [line for line in lines_of(body) if line.startswith("bstudy_")]


def test_new_ports_leave_the_bench_alone():
    body = study.bench_body(BENCH)
    assert study.rewrite_bits(body, study.NEW_PORTS) == body


def test_other_ports_and_unknown_data_nets_stop():
    with pytest.raises(StudyError, match="ports"):
        study.rewrite_bits(study.bench_body(BENCH), ["D", "P", "Q", "VDD", "VSS"])
    odd = BENCH.replace("xbit1 data_a", "xbit1 data_c")
    with pytest.raises(StudyError, match="data_c"):
        study.rewrite_bits(study.bench_body(odd), study.OLD_PORTS)


def test_ports_are_read_from_the_bit():
    assert study.ports_of(study.start_bit(), "enlat_bit") == study.OLD_PORTS
    assert study.ports_of(study.qn_bit(), "enlat_bit") == study.OLD_PORTS


# GENERATOR SUPPLY

def test_generator_gets_its_own_source_and_wave():
    lines = lines_of(study.split_generator_supply(study.bench_body(BENCH)))
    assert "xgen clk we pg png vdd_gen 0 enlat_pgen" in lines
    assert "vgen vdd_gen vdd_word 0" in lines
    assert "vword vdd_word 0 {vdd}" in lines
    written = lines.index("wrdata word_1ghz.txt v(clk) i(vword)")
    assert lines[written + 1] == "wrdata word_generator.txt v(clk) i(vword) i(vgen)"
    assert lines[written + 2] == "tran 19.7p 9.48n"
    assert sum(line.startswith("wrdata word_generator.txt") for line in lines) == 1


def test_generator_rewrite_needs_one_generator_and_one_fast_wave():
    with pytest.raises(StudyError, match="xgen"):
        study.split_generator_supply(BENCH.replace("xgen ", "xgenx "))
    with pytest.raises(StudyError, match="word_1ghz"):
        study.split_generator_supply(BENCH.replace("word_1ghz.txt", "word_fast.txt"))


def test_fast_only_ends_after_the_first_writes():
    body = study.fast_only(study.split_generator_supply(study.bench_body(BENCH)))
    lines = lines_of(body)
    assert lines[-4:] == ["wrdata word_1ghz.txt v(clk) i(vword)",
                          "wrdata word_generator.txt v(clk) i(vword) i(vgen)", ".endc", ".end"]
    assert "word_2ghz.txt" not in body


def test_deck_has_the_corner_header_and_cells_in_front():
    corner = {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125}
    variant = study.Variant("A", "A", study.SCHEMATIC, "start point")
    deck = study.word_deck(variant, corner, study.start_bit(), study.start_generator(), BENCH)
    lines = lines_of(deck)
    assert lines[1:4] == [".lib cornerMOSlv.lib mos_ss", ".temp 125", ".param vdd=1.08"]
    # the bench drives CLK, WE and DN through the kit's buffers
    assert lines[4].startswith(".include ") and lines[4].endswith("sg13g2_stdcell.spice")
    assert lines[5] == ".subckt enlat_bit D DN P PN Q VDD VSS"
    assert "enlat word: a short stand-in" not in deck
    assert "xbit0 data_a data_b p0 pn0 q0 vdd_word 0 enlat_bit" in lines


# ESTIMATED PARASITICS

def test_diffusion_and_wiring_are_added():
    lines = lines_of(study.wired(INVERTER, {"A": 0.7}))
    assert lines[1] == ("XMN1 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0 "
                        "ad=0.1p as=0.1p pd=0.9u ps=0.9u")
    assert lines[2] == ("XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u pre_layout=0 "
                        "ad=0.2p as=0.2p pd=1.3u ps=1.3u")
    assert lines[3:] == ["Cwire_A A VSS 0.7f", "Cwire_Y Y VSS 0.5f", ".ends inv"]


def test_extracted_devices_keep_their_diffusion():
    line = "X0 Y A VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1p ps=1.28u w=0.3u l=0.13u"
    assert study.with_diffusion(line) == line


def test_fingers_count_once():
    fingers = INVERTER.replace(".ends inv", "XMP2 VDD A Y VDD sg13_lv_pmos w=0.8u l=0.13u\n.ends inv")
    assert study.transistors(fingers, "inv") == 2


def test_start_point_cells_match_their_commit():
    def devices(text):
        return sorted((found[3], found[1], tuple(sorted((found[0], found[2]))), found[4]["w"])
                      for found in map(study.mos, text.split("\n")) if found)

    for path, ours in (("cells/enlat_bit.spice", study.start_bit()),
                       ("cells/enlat_pgen.spice", study.start_generator())):
        shown = subprocess.run(["git", "show", f"05f922c:{path}"], capture_output=True, text=True)
        if shown.returncode:
            pytest.skip("commit 05f922c is not in this clone")
        assert devices(ours) == devices(shown.stdout)


# PULSE END

SHAPE = {"p_rise": 10.10e-9, "pn_fall": 10.12e-9, "p_up": 30e-12, "p_down": 30e-12,
         "pn_down": 30e-12, "pn_up": 30e-12}


@pytest.mark.parametrize("p_fall, pn_rise, end_ps", [
    (10.30e-9, 10.32e-9, -180),        # before CLK falls, PN last
    (10.33e-9, 10.31e-9, -170),        # before CLK falls, P last
    (10.52e-9, 10.54e-9, 40),          # after CLK falls, PN last
    (10.56e-9, 10.53e-9, 60),          # after CLK falls, P last
])
def test_pulse_end(p_fall, pn_rise, end_ps):
    shape = dict(SHAPE, p_fall=p_fall, pn_rise=pn_rise)
    assert study.pulse_end(shape, 10.5e-9) * 1e12 == pytest.approx(end_ps)


def clock_wave(period=1e-9, edges=18, ramp=30e-12):
    points = [(0, 0)]
    for index in range(edges):
        rise = period * (index + 1)
        fall = rise + period / 2
        points += [(rise - ramp / 2, 0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0)]
    points.append((period * (edges + 1), 0))
    return np.array(points)


def test_clk_fall_of_the_pulsed_write():
    wave = clock_wave()
    assert study.clk_fall_after(wave[:, 0], wave[:, 1], VDD, 10.1e-9) == pytest.approx(10.5e-9)
    with pytest.raises(BenchError):
        study.clk_fall_after(wave[:, 0], wave[:, 1], VDD, 0.5e-9)


def write_fast_wave(folder):
    wave = clock_wave()
    names = word.WAVES["word_1ghz.txt"]
    rows = [[time, level] + [0.0] * (len(names) - 1) for time, level in wave]
    text = "\n".join([" ".join(["time"] + names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows])
    (folder / "word_1ghz.txt").write_text(text + "\n")


def write_shape(folder, kind="measured", p_fall="10.33e-9", pn_rise="10.35e-9"):
    values = [kind, "10.10e-9", p_fall, "10.12e-9", pn_rise, "3e-11", "3e-11", "3e-11", "3e-11"]
    (folder / "word_shape.txt").write_text(" ".join(word.SHAPE) + "\n" + " ".join(values) + "\n")


def test_pulse_end_from_the_bench_files(tmp_path):
    write_fast_wave(tmp_path)
    write_shape(tmp_path)
    assert study.pulse_end_of(tmp_path, VDD) * 1e12 == pytest.approx(-150)
    write_shape(tmp_path, kind="nominal")
    assert study.pulse_end_of(tmp_path, VDD) is None


# FAILED ROWS

@pytest.mark.parametrize("shape", ["", "shape p_rise\nmeasured 1e-9\n",
                                   " ".join(word.SHAPE) + "\nmeasured 1 2 3 4 5 6 7 nan\n"])
def test_garbled_shape_fails_with_a_message(tmp_path, shape):
    write_fast_wave(tmp_path)
    (tmp_path / "word_shape.txt").write_text(shape)
    with pytest.raises(BenchError, match="word_shape.txt"):
        study.pulse_end_of(tmp_path, VDD)


def test_missing_or_garbled_waves_fail_with_a_message(tmp_path):
    with pytest.raises(BenchError, match="word_1ghz.txt"):
        study.measure(tmp_path, VDD, whole_bench=False)
    with pytest.raises(BenchError, match="word_generator.txt"):
        study.generator_share(tmp_path, VDD)
    (tmp_path / "word_generator.txt").write_text("time v(clk) i(vword) i(vgen)\n0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(BenchError, match="word_generator.txt"):
        study.generator_share(tmp_path, VDD)


def test_a_failed_run_gives_a_reason_and_no_figures(tmp_path, monkeypatch):
    def prepare(folder):
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def run(folder, deck):
        (folder / "word_1ghz.txt").write_text("time v(clk)\n0 0\n")
        return ""

    monkeypatch.setattr(study.spice, "prepare", prepare)
    monkeypatch.setattr(study.spice, "run", run)
    variant = study.Variant("A", "A", study.SCHEMATIC, "start point",
                            cells=lambda sizes: (study.start_bit(), study.start_generator()))
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    row = study.study_row(variant, corner, {}, BENCH, "0" * 40, build=tmp_path)
    assert "failed:" in row["note"] and "word_1ghz.txt" in row["note"]
    assert not set(row) & (set(study.FIGURES) - {"bit_transistors", "pgen_transistors"})

    out = tmp_path / "word.csv"
    study.write_csv(out, [row])
    cells = out.read_text().split("\n")[2].split(",")
    figures = cells[3:3 + len(study.FIGURES) - 2]
    assert figures == [""] * len(figures)


def test_missing_extraction_is_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    variant = next(variant for variant in study.VARIANTS if variant.key == "F-extracted")
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    row = study.study_row(variant, corner, {}, BENCH, "0" * 40, build=tmp_path)
    assert row["note"].startswith("not run: ")
    assert "enlat_pgen.spice" in row["note"]


def test_an_old_extraction_is_not_taken_for_the_chosen_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    (tmp_path / "enlat_bit.spice").write_text(study.start_bit())
    (tmp_path / "enlat_pgen.spice").write_text(study.start_generator())
    with pytest.raises(StudyError, match="chosen bit"):
        study.extracted_pair({})


# TABLE

def full_row(**changes):
    row = {"variant": "F", "source": study.SCHEMATIC, "corner": "tt", "run": "0" * 40, "note": ""}
    row.update({column: 1.0 for column in study.FIGURES})
    row.update(changes)
    return row


def test_csv_refuses_a_missing_figure_without_a_reason(tmp_path):
    out = tmp_path / "word.csv"
    with pytest.raises(StudyError, match="clk_q_ps"):
        study.write_csv(out, [full_row(clk_q_ps=None)])
    with pytest.raises(StudyError, match="pulse_margin"):
        study.write_csv(out, [full_row(pulse_margin="")])
    study.write_csv(out, [full_row(clk_q_ps=None, note="bit 7 missed a write")])
    lines = out.read_text().split("\n")
    assert lines[0] == "# generated by python3 -m enlat.study"
    assert lines[1].split(",") == study.COLUMNS
    assert ",1.0,1.0,,1.00," in lines[2]


def test_csv_refuses_a_figure_that_is_not_finite(tmp_path):
    with pytest.raises(StudyError, match="e_write_fj"):
        study.write_csv(tmp_path / "word.csv", [full_row(e_write_fj=float("nan"), note="any")])


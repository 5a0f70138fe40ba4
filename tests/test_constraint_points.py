from pathlib import Path

import numpy
import pytest

from enlat import constraint_points as points
from enlat import word
from enlat.constraint_points import PointError, Run
from enlat.spice import SpiceError

VDD = 1.2
SETUP = points.Table("enlat_bit", "DN", "P", "setup_falling", "rise_constraint")
HOLD = points.Table("enlat_bit", "DN", "P", "hold_falling", "rise_constraint")
WIDTH = points.Table("enlat_bit", "P", "P", "min_pulse_width", "rise_constraint")
WE_SETUP = points.Table("enlat_pgen", "WE", "CLK", "setup_rising", "rise_constraint")
WE_QUIET = points.Table("enlat_pgen", "WE", "CLK", "setup_rising", "fall_constraint")
HIGH = points.Table("enlat_pgen", "CLK", "CLK", "min_pulse_width", "rise_constraint")


def library(setup='"0.06, 0.09, 0.17", "0.10, 0.12, 0.19", "0.17, 0.19, 0.25"', first="constrained_pin_transition",
            second="related_pin_transition", lower="20", upper_fall="80", loads="0.0005, 0.002, 0.03"):
    return f"""library (test) {{
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : {lower};
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : {upper_fall};
  lu_table_template (constraint_template) {{
    variable_1 : {first};
    variable_2 : {second};
  }}
  lu_table_template (width_template) {{
    variable_1 : constrained_pin_transition;
  }}
  cell (enlat_bit) {{
    pin (DN) {{
      timing () {{
        related_pin : "P";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {{
          index_1 ("0.01, 0.1, 0.4");
          index_2 ("0.01, 0.1, 0.4");
          values ( {setup} );
        }}
      }}
    }}
    pin (P) {{
      timing () {{
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {{
          index_1 ("0.01, 0.1, 0.4");
          values ( "0.07, 0.13, 0.22" );
        }}
      }}
    }}
    pin (Q) {{
      timing () {{
        related_pin : "P";
        timing_type : rising_edge;
        cell_rise (delay_template) {{
          index_1 ("0.01, 0.6");
          index_2 ("{loads}");
          values ( "1, 2, 3", "4, 5, 6" );
        }}
      }}
    }}
  }}
}}
"""


# WORKING AND DISTURBED VALUES

@pytest.mark.parametrize("stated, expected", [
    (0.041, 0.041 * 1.05), (0.039, 0.041), (-0.041, -0.041 * 0.95), (-0.039, -0.037), (0.0, 0.002)])
def test_working_value_is_the_larger_of_5_percent_and_2_ps_past_the_table(stated, expected):
    assert points.working(stated) == pytest.approx(expected)


@pytest.mark.parametrize("stated, expected", [
    (0.0067, 0.0067 * 0.7), (0.0066, 0.0046), (-0.1, -0.13), (-0.006, -0.008)])
def test_disturbed_value_is_the_larger_of_30_percent_and_2_ps_short_of_the_table(stated, expected):
    assert points.disturbed(stated) == pytest.approx(expected)


# LIBERTY

def test_every_point_of_a_table_is_read_with_its_constrained_slew_first():
    found = points.read_points(library(), SETUP)
    assert len(found) == 9
    assert found[1].index == (0.01, 0.1) and found[1].stated == 0.09
    assert found[3].index == (0.1, 0.01) and found[3].stated == 0.10


def test_a_template_with_the_related_slew_first_swaps_the_indices():
    found = points.read_points(library(first="related_pin_transition", second="constrained_pin_transition"), SETUP)
    assert found[1].index == (0.1, 0.01) and found[1].stated == 0.09


def test_a_width_table_has_one_index():
    found = points.read_points(library(), WIDTH)
    assert [(point.index, point.stated) for point in found] == [((0.01,), 0.07), ((0.1,), 0.13), ((0.4,), 0.22)]


@pytest.mark.parametrize("text, table", [
    (library(), HOLD),
    (library(setup='"0.06, 0.09, 0.17", "0.10, 0.12, 0.19", "0.17, 0.19"'), SETUP),
    (library(setup='"0.06, 0.09, 0.17", "0.10, x, 0.19", "0.17, 0.19, 0.25"'), SETUP),
    (library().replace('index_2 ("0.01, 0.1, 0.4")', 'index_2 ("0.01, 0.1, fast")', 1), SETUP),
    (library().replace('index_2 ("0.01, 0.1, 0.4")', 'index_2 ("0.01, 0.1, 0.1")', 1), SETUP),
    (library(second="total_output_net_capacitance"), SETUP),
    (library().replace("lu_table_template (constraint_template)", "lu_table_template (other)"), SETUP),
    (library().replace("timing_type : setup_falling;", "timing_type : setup_falling;\n}"), SETUP),
    ("", SETUP)])
def test_a_missing_or_garbled_table_fails(text, table):
    with pytest.raises(PointError):
        points.read_points(text, table)


def test_slews_are_taken_between_the_library_thresholds():
    assert points.slew_share(library()) == pytest.approx(0.6)


@pytest.mark.parametrize("text", [library(lower="10"), library(upper_fall="90"),
                                  library().replace("slew_upper_threshold_pct_rise : 80;", "")])
def test_thresholds_that_differ_between_edges_or_are_missing_fail(text):
    with pytest.raises(PointError):
        points.slew_share(text)


@pytest.mark.parametrize("loads", ["0.0005, 0.002, 0.03", "0.03, 0.002, 0.0005"])
def test_q_takes_the_lightest_load_of_the_p_to_q_table(loads):
    assert points.q_load(library(loads=loads)) == pytest.approx(0.5e-15)


@pytest.mark.parametrize("text", [library(loads="0, 0.002, 0.03"), library().replace("rising_edge", "falling_edge")])
def test_a_q_load_that_is_missing_or_not_positive_fails(text):
    with pytest.raises(PointError):
        points.q_load(text)


# LEAST PULSE

def write_least(folder, one, zero):
    """A bracketing record of the word bench's least-pulse bisection, with the given least pulses in s."""
    path = folder / "characterise" / "tt" / "word" / "word_least.txt"
    path.parent.mkdir(parents=True)
    lines = ["data overlap start written"]
    for level, least in ((1, one), (0, zero)):
        halvings = word.LEAST_STEPS - 3
        tried = [(1e-12, 0), (4e-10, 1)] + [(least - (halvings - step) * 1e-13, 0) for step in range(halvings)]
        # the spare bit starts at the complement of the level it is written to
        lines += [f"{level} {width:.6g} {1 - level} {wrote}" for width, wrote in tried + [(least, 1)]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("one, zero", [(1.2e-10, 1.0e-10), (1.0e-10, 1.2e-10)])
def test_the_least_pulse_is_the_longer_of_both_levels(tmp_path, one, zero):
    write_least(tmp_path, one, zero)
    assert points.least_pulse(tmp_path, "tt") == pytest.approx(1.2e-10)


def test_a_missing_least_pulse_fails(tmp_path):
    with pytest.raises(PointError, match="missing"):
        points.least_pulse(tmp_path, "tt")


def test_a_garbled_least_pulse_fails(tmp_path):
    write_least(tmp_path, 1.2e-10, 1.0e-10)
    path = tmp_path / "characterise" / "tt" / "word" / "word_least.txt"
    path.write_text(path.read_text().replace("4e-10 1", "4e-10 yes", 1))
    with pytest.raises(PointError):
        points.least_pulse(tmp_path, "tt")


# SOURCES

def crossings(wave, level, edge):
    time = numpy.linspace(0, 3e-9, 300001)
    times, levels = zip(*wave)
    return points.spice.crossings(time, numpy.interp(time, times, levels), level, edge)


@pytest.mark.parametrize("width", [0.2e-9, 1.0e-9])
def test_a_pulse_keeps_its_50_percent_points_width_apart_shorter_or_longer_than_its_ramp(width):
    wave = points.p_wave(1.5e-9, width, 0.667e-9)
    assert crossings(wave, 0.5, "rise")[-1] == pytest.approx(1.5e-9, abs=1e-14)
    assert crossings(wave, 0.5, "fall")[-1] == pytest.approx(1.5e-9 + width, abs=1e-14)


def test_a_clk_phase_shorter_than_its_ramp_stops_short_of_the_rail():
    wave = points.clk_phase(0, 1e-9, 0.3e-9, 0.4e-9)
    assert max(level for _, level in wave) == pytest.approx(0.75)
    assert crossings(wave, 0.5, "fall")[-1] - crossings(wave, 0.5, "rise")[-1] == pytest.approx(0.3e-9, abs=1e-14)


@pytest.mark.parametrize("make", [lambda: points.p_wave(1e-9, 0.0, 0.1e-9), lambda: points.clk_phase(0, 1e-9, -1e-12, 0.1e-9)])
def test_a_width_of_zero_or_less_cannot_be_run(make):
    with pytest.raises(PointError):
        make()


def test_equal_times_merge_only_where_their_levels_agree():
    assert points.pwl_values([(0.0, 0), (1e-9, 1), (1e-9, 1), (2e-9, 0)], VDD) == "0 0 1e-09 1.2 2e-09 0"
    with pytest.raises(PointError):
        points.pwl_values([(0.0, 0), (1e-9, 1), (1e-9, 0)], VDD)
    with pytest.raises(PointError):
        points.pwl_values([(1e-10, 0), (1e-9, 1)], VDD)


@pytest.mark.parametrize("miss, passes", [(0.005 * VDD - 1e-4, True), (0.005 * VDD + 1e-4, False)])
def test_a_source_may_miss_its_waveform_by_half_a_percent_of_the_supply(miss, passes):
    time = numpy.linspace(0, 2e-9, 201)
    wave = [(0.0, 0), (1e-9, 0), (1.1e-9, 1)]
    values = numpy.interp(time, *zip(*wave)) * VDD
    values[150] += miss
    if passes:
        points.follows(time, values, wave, VDD, "v(p)")
    else:
        with pytest.raises(PointError, match="misses"):
            points.follows(time, values, wave, VDD, "v(p)")


# THE BIT'S JUDGE

def q_wave(end, dip_at=None, dip=VDD, start=VDD):
    time = numpy.linspace(0, 3e-9, 3001)
    q = numpy.where(time < 1e-9, start, end)
    if dip_at is not None:
        q = numpy.where(numpy.abs(time - dip_at) < 0.02e-9, dip, q)
    return {"time": time, "v(q)": q}


@pytest.mark.parametrize("end, works", [(0.1 * VDD - 1e-3, True), (0.1 * VDD + 1e-3, False)])
def test_q_must_end_within_a_tenth_of_its_rail(end, works):
    run = Run("a", {}, 3e-9, 0, None, None)
    assert points.bit_outcome([run], {"a": q_wave(end)}, VDD)[0] is works


@pytest.mark.parametrize("dip_at, dip, works", [
    (1.5e-9, VDD / 2 + 1e-3, True), (1.5e-9, VDD / 2 - 1e-3, False), (1.1e-9, 0.0, True)])
def test_a_hold_fails_where_q_crosses_half_after_p_falls(dip_at, dip, works):
    run = Run("a", {}, 3e-9, 1, 1.2e-9, None)
    found = points.bit_outcome([run], {"a": q_wave(VDD, dip_at, dip)}, VDD)
    assert found[0] is works


@pytest.mark.parametrize("ends", [(VDD, 0.5), (0.7, 0.0)])
def test_a_width_must_write_both_levels(ends):
    runs = [Run("one", {}, 3e-9, 1, None, None), Run("zero", {}, 3e-9, 0, None, None)]
    waves = {"one": q_wave(ends[0], start=0.0), "zero": q_wave(ends[1])}
    assert points.bit_outcome(runs, waves, VDD)[0] is False
    waves = {"one": q_wave(VDD, start=0.0), "zero": q_wave(0.0)}
    assert points.bit_outcome(runs, waves, VDD)[0] is True


# THE WORD'S JUDGES

def word_wave(delay=0.3e-9, ends=None, peak=None, overlap=None):
    """CLK rises at 1 ns, bit 7 falls delay later; even bits end at 1 and odd bits at 0 unless ends says otherwise."""
    time = numpy.linspace(0, 3e-9, 30001)
    wave = {"time": time, "v(clk)": numpy.where(time < 1e-9, 0.0, VDD)}
    for bit in range(word.BITS):
        start, end = (0.0, VDD) if bit % 2 == 0 else (VDD, 0.0)
        end = (ends or {}).get(bit, end)
        wave[f"v(q{bit})"] = numpy.interp(time, [0, 1e-9 + delay - 1e-11, 1e-9 + delay + 1e-11, 3e-9],
                                          [start, start, end, end])
    if peak is not None:
        wave["v(q0)"] = numpy.where(numpy.abs(time - 2e-9) < 1e-11, peak, 0.0)
    width = overlap or 0.2e-9
    wave["v(p7)"] = numpy.where((time > 1.1e-9) & (time < 1.1e-9 + width), VDD, 0.0)
    wave["v(pn7)"] = VDD - wave["v(p7)"]
    return wave


@pytest.mark.parametrize("growth, works", [(1.1 - 1e-3, True), (1.1 + 1e-3, False)])
def test_a_write_may_take_a_tenth_longer_than_far_from_the_edge(growth, works):
    run = Run("a", {}, 3e-9, None, None, 1e-9)
    found = points.word_outcome(WE_SETUP, [run], {"a": word_wave(0.3e-9 * growth)}, VDD, reference=0.3e-9)
    assert found[0] is works


@pytest.mark.parametrize("bit, end, works", [
    (0, 0.9 * VDD + 1e-3, True), (0, 0.9 * VDD - 1e-3, False), (7, 0.1 * VDD - 1e-3, True), (7, 0.1 * VDD + 1e-3, False)])
def test_every_bit_must_end_within_a_tenth_of_its_new_rail(bit, end, works):
    delay, _ = points.written(word_wave(ends={bit: end}), VDD, 1e-9)
    assert (delay is not None) is works


@pytest.mark.parametrize("peak, works", [(VDD / 2 - 1e-3, True), (VDD / 2 + 1e-3, False)])
def test_a_quiet_word_has_no_q_past_half(peak, works):
    wave = word_wave(ends={bit: (0.0 if bit % 2 == 0 else VDD) for bit in range(word.BITS)}, peak=peak)
    for bit in range(1, word.BITS):
        wave[f"v(q{bit})"] = numpy.full_like(wave["time"], 0.0 if bit % 2 == 0 else VDD)
    run = Run("a", {}, 3e-9, None, None, None)
    assert points.word_outcome(WE_QUIET, [run], {"a": wave}, VDD)[0] is works


@pytest.mark.parametrize("share, works", [(1.3 + 2e-3, True), (1.3 - 2e-3, False)])
def test_a_high_phase_must_keep_bit_7s_margin_over_the_least_pulse(share, works):
    least = 0.1e-9
    run = Run("a", {}, 3e-9, None, None, None)
    found = points.word_outcome(HIGH, [run], {"a": word_wave(overlap=share * least)}, VDD, least=least)
    assert found[0] is works


def test_a_reference_that_did_not_write_fails_its_point():
    point = points.Point(WE_SETUP, (0.01, 0.01), 0.1)
    runs = points.table_runs(point, 0, 0.6)
    waves = {run.name: word_wave() for role in runs.values() for run in role}
    waves["p0_reference"] = word_wave(ends={3: VDD})
    with pytest.raises(PointError, match="reference"):
        points.measure([point], [runs], waves, VDD, None)


# RUNS AND LOGS

def test_a_setup_run_moves_dn_the_value_before_p_falls():
    run, = points.bit_runs(SETUP, 0.15e-9, [0.1e-9 / 0.6, 0.4e-9 / 0.6], "a")
    dn = crossings(run.sources["vdn"], 0.5, "rise")[-1]
    p = crossings(run.sources["vp"], 0.5, "fall")[-1]
    assert p - dn == pytest.approx(0.15e-9, abs=1e-14)
    assert run.expect == 0


def test_a_hold_run_moves_dn_back_the_value_after_p_falls_and_watches_from_there():
    run, = points.bit_runs(HOLD, -0.3e-9, [0.4e-9 / 0.6, 0.01e-9 / 0.6], "a")
    dn = crossings(run.sources["vdn"], 0.5, "rise")[-1]
    assert dn - run.watch == pytest.approx(-0.3e-9, abs=1e-14)
    assert crossings(run.sources["vp"], 0.5, "fall")[-1] == pytest.approx(run.watch, abs=1e-14)


def test_a_we_setup_run_moves_we_the_value_before_clk_rises():
    run, = points.word_runs(WE_SETUP, 0.25e-9, [0.4e-9 / 0.6, 0.01e-9 / 0.6], "a")
    we = crossings(run.sources["vwe"], 0.5, "rise")[-1]
    assert run.edge - we == pytest.approx(0.25e-9, abs=1e-14)
    assert min(time for time, _ in run.sources["vwe"][1:]) >= points.WORD_START - 1e-15


def test_every_run_must_say_it_ran_once():
    points.finished("ran a\nran b\n", ["a", "b"])
    for log in ("ran a\n", "ran a\nran b\nran b\n", "ran a\nran\nran b\n", "ran a b\nran b\n"):
        with pytest.raises(PointError):
            points.finished(log, ["a", "b"])


def test_a_table_without_its_netlist_or_least_pulse_gives_error_rows(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    rows = points.check_table(corner, SETUP, library(), tmp_path, tmp_path / "run")
    assert len(rows) == 9 and all(row.result.startswith("error: no ") for row in rows)
    generator = ('cell (enlat_pgen) { pin (CLK) { timing () { related_pin : "CLK"; timing_type : min_pulse_width; '
                 'rise_constraint (width_template) { index_1 ("0.01, 0.1, 0.25"); values ("0.15, 0.16, 0.24"); } } } }')
    text = library().replace("cell (enlat_bit) {", generator + "\n  cell (enlat_bit) {")
    rows = points.check_table(corner, HIGH, text, tmp_path, tmp_path / "run")
    assert len(rows) == 3 and all("least pulse" in row.result for row in rows)


@pytest.mark.parametrize("log, raised", [("", SpiceError("ngspice did not finish")), (None, None)])
def test_a_run_that_times_out_or_writes_no_waveform_gives_error_rows(tmp_path, monkeypatch, log, raised):
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "enlat_bit.spice").write_text("")

    def run(folder, deck, limit):
        if raised:
            raise raised
        return "\n".join(line.split('"')[1] for line in deck.splitlines() if line.startswith('echo "ran '))

    monkeypatch.setattr(points.spice, "prepare", lambda folder: Path(folder))
    monkeypatch.setattr(points.spice, "run", run)
    rows = points.check_table(corner, SETUP, library(), tmp_path, tmp_path)
    assert len(rows) == 9 and all(row.result.startswith("error: ") for row in rows)
    assert ("did not finish" if raised else "p0_working.txt") in rows[0].result


def test_the_report_counts_every_point_that_did_not_pass():
    point = points.Point(SETUP, (0.01, 0.1), 0.1)
    rows = [points.Row("tt", point, 0.105, 0.07, "Q 0.00 V", "Q 1.20 V", result)
            for result in ("pass", "fail", "error: no run")]
    text = points.report(rows, ["ss no lib/enlat_ss.lib"], [("lib/enlat_tt.lib", "0" * 64)], "12 s")
    assert text.splitlines()[-1] == "3 points, 2 failed, 1 tables not read"
    assert "DN setup_falling rise  DN 0.01 P 0.1" in text


def test_the_check_fails_without_a_liberty(tmp_path):
    assert points.main(["--lib", str(tmp_path), "--build", str(tmp_path / "build"),
                        "--report", str(tmp_path / "report.txt")]) == 1
    assert (tmp_path / "report.txt").read_text().splitlines()[-1].endswith("tables not read")

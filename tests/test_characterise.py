import re

import numpy
import pytest

from enlat import liberty, spice, verilog
from enlat.characterise import bit, jobs, library, rport
from enlat.spice import SpiceError

VDD = 1.2


def write_wave(path, time, *columns, names=("v(p)", "v(q)", "i(vdd)")):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def ramp_wave(time, start, full, low=0.0, high=VDD):
    return low + (high - low) * numpy.clip((time - start) / full, 0, 1)


# CROSSINGS AND SLEWS

def test_crossing_interpolates_between_samples():
    time = numpy.array([0, 1, 2, 3]) * 1e-9
    value = numpy.array([0, 0, 1.2, 1.2])
    assert spice.crossing(time, value, 0.6, "rise") == pytest.approx(1.5e-9)


def test_crossing_just_short_of_the_level_is_not_a_crossing():
    time = numpy.linspace(0, 1e-9, 11)
    value = numpy.full(11, 0.599)
    with pytest.raises(SpiceError, match="no rise"):
        spice.crossing(time, value, 0.6, "rise")


def test_crossing_just_past_the_level_is_found():
    time = numpy.linspace(0, 1e-9, 11)
    value = numpy.where(time > 0.5e-9, 0.601, 0.0)
    assert spice.crossing(time, value, 0.6, "rise") == pytest.approx(0.55e-9, rel=0.2)


def test_crossing_takes_the_edge_asked_for():
    time = numpy.linspace(0, 4e-9, 4001)
    value = ramp_wave(time, 1e-9, 0.1e-9) - ramp_wave(time, 2e-9, 0.1e-9)
    assert spice.crossing(time, value, 0.6, "rise") == pytest.approx(1.05e-9, abs=1e-12)
    assert spice.crossing(time, value, 0.6, "fall") == pytest.approx(2.05e-9, abs=1e-12)


def test_slew_is_twenty_to_eighty_percent():
    time = numpy.linspace(0, 2e-9, 20001)
    value = ramp_wave(time, 0.5e-9, 0.5e-9)
    middle, slew = spice.edge_times(time, value, VDD, "rise")
    assert middle == pytest.approx(0.75e-9, abs=1e-13)
    assert slew == pytest.approx(0.3e-9, abs=1e-13)


def test_slew_of_a_fall_after_an_earlier_glitch():
    time = numpy.linspace(0, 3e-9, 30001)
    glitch = ramp_wave(time, 0.2e-9, 0.05e-9) - ramp_wave(time, 0.3e-9, 0.05e-9)
    value = VDD - glitch - ramp_wave(time, 1e-9, 1e-9)
    middle, slew = spice.edge_times(time, value, VDD, "fall", after=0.5e-9)
    assert middle == pytest.approx(1.5e-9, abs=1e-12)
    assert slew == pytest.approx(0.6e-9, abs=1e-12)


# WAVE FILES

def test_read_wave_rejects_a_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="no "):
        spice.read_wave(tmp_path / "point_0.txt", ["v(q)"])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time v(q)\n0 0\n1e-9 1\n", "header"),
    ("time v(p) v(q) i(vdd)\n0 0 0 0\n", "samples"),
    ("time v(p) v(q) i(vdd)\n0 0 0 0\n1e-9 0 x 0\n2e-9 0 0 0\n3e-9 0 0 0\n", "not numbers"),
    ("time v(p) v(q) i(vdd)\n0 0 0 0\n1e-9 0 nan 0\n2e-9 0 0 0\n3e-9 0 0 0\n", "not finite"),
    ("time v(p) v(q) i(vdd)\n0 0 0 0\n2e-9 0 0 0\n1e-9 0 0 0\n3e-9 0 0 0\n", "backwards"),
    ("time v(p) v(q) i(vdd)\n0 0 0 0\n1e-9 0 0\n2e-9 0 0 0\n3e-9 0 0 0\n", "not numbers|unequal"),
])
def test_read_wave_rejects_garbled_output(tmp_path, text, message):
    path = tmp_path / "point_0.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_wave(path, ["v(p)", "v(q)", "i(vdd)"])


# ARC POINTS

def arc_case(tmp_path, q_edge, delay=50e-12, leak=1e-9):
    time = numpy.linspace(0, 3e-9, 30001)
    p = ramp_wave(time, 1e-9, 0.05e-9)
    q_start = 1e-9 + 0.025e-9 + delay - 0.05e-9
    q = ramp_wave(time, q_start, 0.1e-9)
    if q_edge == "fall":
        q = VDD - q
    # 2 fJ drawn as a 0.1 ns square of current, plus a steady leakage
    current = -numpy.where((time > 1e-9) & (time < 1.1e-9), 2e-15 / VDD / 0.1e-9, 0.0) - leak
    path = tmp_path / "point_0.txt"
    write_wave(path, time, p, q, current)
    return path


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arc_point_delay_slew_and_energy(tmp_path, edge):
    path = arc_case(tmp_path, edge)
    delay, slew, energy = jobs.arc_point(path, ["v(p)", "v(q)", "i(vdd)"], VDD, "rise", edge, 0.0, 1200.0)
    assert delay == pytest.approx(0.05, abs=1e-4)
    assert slew == pytest.approx(0.06, abs=1e-4)
    assert energy == pytest.approx(0.002, rel=1e-2)


def test_arc_point_takes_the_load_charge_off_a_rising_output_only(tmp_path):
    rise = jobs.arc_point(arc_case(tmp_path, "rise"), ["v(p)", "v(q)", "i(vdd)"], VDD,
                                  "rise", "rise", 0.001, 1200.0)[2]
    fall = jobs.arc_point(arc_case(tmp_path, "fall"), ["v(p)", "v(q)", "i(vdd)"], VDD,
                                  "rise", "fall", 0.001, 1200.0)[2]
    assert fall - rise == pytest.approx(0.001 * VDD * VDD, rel=1e-3)


def test_arc_point_with_the_wrong_output_edge_fails(tmp_path):
    with pytest.raises(SpiceError, match="no fall"):
        jobs.arc_point(arc_case(tmp_path, "rise"), ["v(p)", "v(q)", "i(vdd)"], VDD, "rise", "fall", 0.0, 0.0)


def test_arc_point_with_an_output_ahead_of_its_input_fails(tmp_path):
    with pytest.raises(SpiceError, match="before its input"):
        jobs.arc_point(arc_case(tmp_path, "rise", delay=-0.06e-9), ["v(p)", "v(q)", "i(vdd)"],
                               VDD, "rise", "rise", 0.0, 0.0)


@pytest.mark.parametrize("end, settled", [(0.979 * VDD, False), (0.981 * VDD, True)])
def test_arc_point_needs_the_output_within_two_percent_of_its_rail(tmp_path, end, settled):
    path = arc_case(tmp_path, "rise")
    time, wave = spice.read_wave(path, ["v(p)", "v(q)", "i(vdd)"])
    output = numpy.minimum(wave["v(q)"], end)
    write_wave(path, time, wave["v(p)"], output, wave["i(vdd)"])
    if settled:
        jobs.arc_point(path, ["v(p)", "v(q)", "i(vdd)"], VDD, "rise", "rise", 0.001, 1200.0)
    else:
        with pytest.raises(SpiceError, match="still moving"):
            jobs.arc_point(path, ["v(p)", "v(q)", "i(vdd)"], VDD, "rise", "rise", 0.001, 1200.0)


def test_tables_keep_slew_rows_and_load_columns(tmp_path):
    points = []
    for index, (slew, load) in enumerate([(0.01, 0.002), (0.01, 0.001), (0.04, 0.002), (0.04, 0.001)]):
        points.append({"slew": slew, "cl": f"{load}p", "dv": 1})
        delay = 20e-12 + 10e-12 * (slew == 0.04) + 5e-12 * (load == 0.002)
        folder = tmp_path / f"case_{index}"
        folder.mkdir()
        arc_case(folder, "rise", delay=delay).rename(tmp_path / f"point_{index}.txt")
    sweep = jobs.Sweep("p_q", [], ["v(p)", "v(q)", "i(vdd)"], "dv", {1: ("rise", "rise")}, 3.0)
    table = jobs.to_tables(sweep.measure(tmp_path, points, VDD, 0.0))["rise"]["delay"]
    assert table["index_1"] == [0.01, 0.04] and table["index_2"] == [0.001, 0.002]
    assert numpy.allclose(table["values"], [[0.020, 0.025], [0.030, 0.035]], atol=1e-4)


def bent_entries(middle):
    """A 3 by 3 delay table, straight along loads, whose middle slew row sits at `middle` ns."""
    entries = {}
    for slew, delay in ((0.01, 0.1), (0.1, middle), (0.4, 0.4)):
        for load in (0.001, 0.002, 0.004):
            entries[(slew, load)] = {"delay": delay + 10 * load, "slew": 0.05}
    return {"rise": entries}


def test_a_bend_just_past_the_limit_adds_both_midpoints():
    # at 1 fF the chord through its neighbours gives 0.1792 ns, and 0.170 ns is 5.4% under it
    slews, loads = jobs.bends(bent_entries(0.160))
    assert slews == [0.055, 0.25] and loads == []


def test_a_bend_just_short_of_the_limit_adds_nothing():
    # 0.1712 ns at 1 fF is 4.7% under the same chord, and the other loads are nearer theirs
    assert jobs.bends(bent_entries(0.1612)) == ([], [])


def test_a_bend_of_under_two_picoseconds_adds_nothing():
    entries = {"rise": {(slew, load): {"delay": value, "slew": 0.01}
                        for slew, value in ((0.01, 0.010), (0.1, 0.0115), (0.4, 0.010))
                        for load in (0.001, 0.002, 0.004)}}
    assert jobs.bends(entries) == ([], [])


def test_a_bend_along_the_loads_adds_load_midpoints_in_either_table():
    for kind, other in (("delay", "slew"), ("slew", "delay")):
        entries = {"fall": {(slew, load): {kind: value, other: 0.05}
                            for slew in (0.01, 0.1) for load, value in ((0.001, 0.05), (0.002, 0.2), (0.004, 0.25))}}
        assert jobs.bends(entries) == ([], [0.0015, 0.003])


def test_a_table_with_a_missing_point_fails():
    with pytest.raises(SpiceError, match="not 2 by 2"):
        jobs.grid({(0.01, 0.001): 1.0, (0.01, 0.002): 1.0, (0.04, 0.001): 1.0})


def test_capacitance_of_a_falling_pin_is_positive():
    time = numpy.linspace(0, 1e-9, 1001)
    current = numpy.where((time > 0.2e-9) & (time < 0.3e-9), 1.2e-15 / 0.1e-9, 0.0)
    assert jobs.capacitance(time, current, VDD, 0.1e-9, 0.9e-9, rising=False) == pytest.approx(0.001, rel=1e-2)
    with pytest.raises(SpiceError, match="capacitance"):
        jobs.capacitance(time, current, VDD, 0.1e-9, 0.9e-9, rising=True)


# SEARCHES AND LEAKAGE

def test_search_takes_the_passing_end():
    log = "end setup_rise_0_0 low 0\nend setup_rise_0_0 high 1\nresult setup_rise_0_0 4.0e-11 4.01e-11\n"
    assert jobs.parse_searches(log, ["setup_rise_0_0"]) == {"setup_rise_0_0": pytest.approx(0.0401)}


@pytest.mark.parametrize("log, message", [
    ("end s low 1\nend s high 1\nresult s 1e-11 2e-11\n", "did not bracket"),
    ("end s low 0\nend s high 0\nresult s 1e-11 2e-11\n", "did not bracket"),
    ("end s low 0\nend s high 1\n", "no result"),
    ("end s low 0\nend s high 1\nresult s 2e-11 1e-11\n", "not below"),
    ("end s low 0\nend s high 1\nresult s 1e-11 nan\n", "finite"),
    ("end s low 0\nend s high 1\nresult s 1e-11 2e-11\nresult s 1e-11 2e-11\n", "twice"),
    ("", "did not bracket"),
])
def test_search_output_that_can_not_be_trusted_fails(log, message):
    with pytest.raises(SpiceError, match=message):
        jobs.parse_searches(log, ["s"])


def test_leakage_of_each_state():
    log = "leak 0 5e-11\nleak 1 7.5e-11\n"
    found = jobs.parse_leakage(log, ["!P&!DN&!Q", "!P&DN&!Q"], VDD)
    assert found == {"!P&!DN&!Q": pytest.approx(60.0), "!P&DN&!Q": pytest.approx(90.0)}


@pytest.mark.parametrize("log, message", [
    ("leak 0 5e-11\n", "no leakage"),
    ("leak 0 5e-11\nleak 1 -1e-15\n", "pW"),
    ("leak 0 5e-11\nleak 0 5e-11\nleak 1 5e-11\n", "repeated"),
    ("leak 0 5e-11\nleak 2 5e-11\n", "out of range"),
    ("leak 0 5e-11\nleak 1 inf\n", "finite"),
])
def test_leakage_output_that_can_not_be_trusted_fails(log, message):
    with pytest.raises(SpiceError, match=message):
        jobs.parse_leakage(log, ["!P&!DN&!Q", "!P&DN&!Q"], VDD)


def test_states_are_products_of_distinct_pins():
    assert jobs.levels("!RWL&A") == {"RWL": 0, "A": 1}
    with pytest.raises(SpiceError):
        jobs.levels("A&!A")
    with pytest.raises(SpiceError):
        jobs.levels("A|B")


# BIT DECKS

CORNER = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}


def bit_decks(tmp_path):
    netlist = tmp_path / "enlat_bit.spice"
    decks = {sweep.name: "\n".join(sweep.lines) for sweep in bit.sweeps(CORNER, netlist)}
    for job in bit.search_jobs(CORNER, netlist, bit.CONSTRAINT_SLEWS):
        decks[job.name] = job.deck
    decks["pins"] = bit.pin_job(CORNER, netlist).deck
    decks["leakage"] = bit.leakage(CORNER, netlist).deck
    return decks


def test_every_bit_deck_drives_dn_and_no_d(tmp_path):
    decks = bit_decks(tmp_path)
    assert len(decks) == 9
    for name, deck in decks.items():
        lines = deck.lower().splitlines()
        assert "xdut dn p pn q vdd vss enlat_bit" in lines, name
        assert not [line for line in lines if line.split()[1:2] == ["d"]], name


def test_dn_to_q_is_negative_unate_and_p_to_q_follows_the_data(tmp_path):
    sweeps = {sweep.name: sweep for sweep in bit.sweeps(CORNER, tmp_path / "bit.spice")}
    assert set(sweeps) == {"p_q", "dn_q"}
    for value, dn, q in ((1, "fall", "rise"), (0, "rise", "fall")):
        assert sweeps["dn_q"].edges[value] == (dn, q)
        assert sweeps["p_q"].edges[value] == ("rise", q)


def test_each_search_judges_q_against_the_dn_it_wrote(tmp_path, monkeypatch):
    found = []
    real = bit.search_control

    def record(searches, *arguments):
        found.extend(searches)
        return real(searches, *arguments)

    monkeypatch.setattr(bit, "search_control", record)
    bit.search_jobs(CORNER, tmp_path / "bit.spice", bit.CONSTRAINT_SLEWS)
    kinds = {}
    for search in found:
        kind, edge = search.name.split("_")[:2]
        point = {words[1]: float(words[3]) for words in map(str.split, search.point)}
        measure, decision = search.judge[0], search.judge[-1]
        # a hold is judged from P's fall on, the others at the end
        if kind == "hold":
            assert "from=$&watch" in measure, search.name
            watch = next(line for line in search.apply if line.startswith("let watch"))
            fall = next(line for line in search.apply if line.startswith("let p_at")).split()[-1]
            assert float(watch.split()[-1]) == pytest.approx(float(fall) + point["wp"]), search.name
        else:
            assert "v(q)[length(v(q)) - 1]" in measure, search.name
        kinds[(kind, edge)] = kinds.get((kind, edge), 0) + 1
        # Q ends as the complement of the DN that the pulse saw
        written_high = " gt " in decision
        assert written_high == (point["n1"] == 0), search.name
        moved = {"setup": (point["n0"], point["n1"]), "hold": (point["n1"], point["n2"])}.get(kind)
        if moved:
            assert moved == ((0, 1) if edge == "rise" else (1, 0)), search.name
        searched = {"setup": "dn_at", "hold": "dn_back", "width": "wp"}[kind]
        assert any(line.startswith(f"let {searched} =") and "value" in line for line in search.apply), search.name
    count = len(bit.CONSTRAINT_SLEWS)
    assert kinds == {("setup", "rise"): count ** 2, ("setup", "fall"): count ** 2, ("hold", "rise"): count ** 2,
                     ("hold", "fall"): count ** 2, ("width", "rise"): count, ("width", "fall"): count}


def test_bit_leakage_states_with_p_high_hold_q_at_not_dn():
    states = [jobs.levels(when) for when in bit.LEAKAGE]
    assert all(set(state) == {"P", "DN", "Q"} for state in states)
    assert len({tuple(sorted(state.items())) for state in states}) == len(states)
    assert all(state["Q"] != state["DN"] for state in states if state["P"])


# LIBERTY AND VERILOG

def small_library():
    table = {"index_1": [0.01, 0.04, 0.1, 0.25, 0.6], "index_2": [0.0005, 0.002, 0.005, 0.012, 0.03],
             "values": [[0.01 * (row + 1) + 0.001 * column for column in range(5)] for row in range(5)]}
    energy = dict(table, values=[[0.001] * 5] * 5)
    arcs = {"rise": {"delay": table, "slew": table, "energy": energy},
            "fall": {"delay": dict(table, values=[[value / 2 for value in row] for row in table["values"]]),
                     "slew": table, "energy": energy}}
    square = {"index_1": [0.01, 0.1, 0.4], "index_2": [0.01, 0.1, 0.4],
              "values": [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]]}
    caps = {"rise": 0.0015, "fall": 0.0017}
    bit = {"cell": "enlat_bit", "area": 12.7, "p_q": arcs, "dn_q": arcs,
           "setup": {"rise": square, "fall": dict(square, values=[[value + 0.05 for value in row]
                                                                    for row in square["values"]])},
           "hold": {"rise": square, "fall": square},
           "width": {"index_1": [0.01, 0.1, 0.4], "values": [0.05, 0.13, 0.35]},
           "leakage": {"!P&DN&!Q": 50.0, "!P&!DN&Q": 70.0},
           "capacitance": {pin: caps for pin in ("DN", "P", "PN")},
           "pin_energy": {"DN": {"rise": 0.0003, "fall": 0.0001}}, "max_capacitance": 0.0043}
    rport = {"cell": "enlat_rport", "area": 5.4, "a_rbl": arcs, "rwl_rbl": arcs, "rwl_rbl_off": arcs,
             "leakage": {"RWL&A": 40.0}, "capacitance": {pin: caps for pin in ("A", "RWL", "RWLN", "RBL")}}
    return {"corner": {"name": "tt", "vdd": 1.2, "temp": 25}, "thresholds": {"lower": 20, "upper": 80},
            "cells": [bit, rport]}


def test_liberty_round_trip_of_the_values_verilog_uses():
    text = liberty.library(small_library())
    group = liberty.timing(text, "enlat_bit", "Q", "P", "rising_edge")
    assert liberty.entry(group, "cell_rise", 0.04, 0.002) == pytest.approx(0.021)
    assert liberty.entry(group, "cell_fall", 0.04, 0.002) == pytest.approx(0.0105)
    assert "cell_leakage_power : 60;" in text


def test_verilog_takes_the_worse_of_rise_and_fall_in_both_orders():
    data = small_library()
    text = liberty.library(data)
    assert verilog.check(text, "enlat_bit", "DN", "P", "setup_falling") == pytest.approx(0.55)
    setup = data["cells"][0]["setup"]
    setup["rise"], setup["fall"] = setup["fall"], setup["rise"]
    text = liberty.library(data)
    assert verilog.check(text, "enlat_bit", "DN", "P", "setup_falling") == pytest.approx(0.55)


def test_liberty_latch_takes_the_complement_of_dn():
    text = liberty.library(small_library())
    body = liberty.cell_text(text, "enlat_bit")
    assert re.search(r'data_in\s*:\s*"!DN"', body) and re.search(r'enable\s*:\s*"P"', body)
    assert not liberty.groups(body, r"pin\s*\(\s*D\s*\)")
    arc = liberty.timing(text, "enlat_bit", "Q", "DN", "combinational")
    assert re.search(r"timing_sense\s*:\s*negative_unate\s*;", arc)
    for kind in ("setup_falling", "hold_falling"):
        liberty.timing(text, "enlat_bit", "DN", "P", kind)


def test_liberty_of_a_bit_without_its_dn_arc_fails():
    data = small_library()
    del data["cells"][0]["dn_q"]
    with pytest.raises(KeyError):
        liberty.library(data)


def test_liberty_states_the_largest_load_on_q_and_fails_without_it():
    data = small_library()
    body = liberty.groups(liberty.cell_text(liberty.library(data), "enlat_bit"), r"pin\s*\(\s*Q\s*\)")[0]
    assert re.search(r"max_capacitance\s*:\s*0\.0043\s*;", body)
    del data["cells"][0]["max_capacitance"]
    with pytest.raises(KeyError):
        liberty.library(data)


def test_verilog_keeps_rise_and_fall_apart():
    model = verilog.bit(liberty.library(small_library()), "lib/enlat_tt.lib")
    assert "(P => Q) = (0.0210, 0.0105);" in model


def test_verilog_of_a_library_without_the_arc_fails():
    text = liberty.library(small_library()).replace("rising_edge", "falling_edge")
    with pytest.raises(liberty.LibertyError, match="no rising_edge arc"):
        verilog.bit(text, "lib/enlat_tt.lib")


def test_verilog_of_a_missing_library_fails(tmp_path):
    assert verilog.main(["--lib", str(tmp_path / "nokit.lib"), "--out", str(tmp_path)]) == 1


def test_an_entry_off_the_grid_fails():
    group = liberty.timing(liberty.library(small_library()), "enlat_bit", "Q", "P", "rising_edge")
    with pytest.raises(liberty.LibertyError, match="index_1 point 0.05"):
        liberty.entry(group, "cell_rise", 0.05, 0.002)
    with pytest.raises(liberty.LibertyError, match="index_2 point 0.003"):
        liberty.entry(group, "cell_rise", 0.04, 0.003)


def test_an_entry_of_a_table_with_too_few_values_fails():
    body = 'cell_rise (delay) { index_1 ("0.01, 0.04"); index_2 ("0.001, 0.002"); values ("1, 2", "3"); }'
    with pytest.raises(liberty.LibertyError, match="3 values for 2 by 2"):
        liberty.entry(body, "cell_rise", 0.04, 0.002)


def test_a_table_without_values_fails():
    with pytest.raises(liberty.LibertyError, match="no values"):
        liberty.values("cell_rise (delay_5x5) { index_1 (\"1\"); }", "cell_rise")


# RUNS

def test_a_run_without_ngspice_fails(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(folder, "title\n.end\n", ngspice="nokit-ngspice")


def test_a_run_folder_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.prepare(tmp_path / "run")


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    with pytest.raises(SpiceError, match="see"):
        spice.run(folder, "broken deck\nxnokit a b nokit_cell\n.control\nrun\n.endc\n.end\n")


def test_a_job_whose_points_wrote_nothing_fails(tmp_path):
    job = jobs.Job("p_q", "empty deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n", count=2)
    with pytest.raises(SpiceError, match=r"points \[0, 1\] wrote no data"):
        jobs.run_job(job, tmp_path / "p_q")


def test_release_before_rwl_is_half_way_is_a_negative_delay(tmp_path):
    time = numpy.linspace(0, 6e-9, 6001)
    rwl = VDD * numpy.clip((2e-9 - time) / 1e-9, 0, 1)
    # RBL leaves 0 V at 1.2 ns at 0.4 V/ns, so it is 0.12 V up at 1.5 ns, before RWL's 50% point at 1.5 ns
    rbl = numpy.clip((time - 1.2e-9) * 0.4e9, 0, VDD)
    write_wave(tmp_path / "point_0.txt", time, rwl, rbl, numpy.full_like(time, -1e-11),
               names=("v(rwl)", "v(rbl)", "i(vdd)"))
    assert rport.release_point(tmp_path / "point_0.txt", VDD, "rise") == pytest.approx(0.0, abs=0.002)
    rbl = numpy.clip((time - 1.0e-9) * 0.4e9, 0, VDD)
    write_wave(tmp_path / "point_0.txt", time, rwl, rbl, numpy.full_like(time, -1e-11),
               names=("v(rwl)", "v(rbl)", "i(vdd)"))
    assert rport.release_point(tmp_path / "point_0.txt", VDD, "rise") == pytest.approx(-0.2, abs=0.002)


def test_a_watched_search_judges_the_extreme_after_its_start():
    assert jobs.level_judge("q", 1.2, True, "watch") == [
        "meas tran qend min v(q) from=$&watch", "let ok = qend gt 0.6"]
    assert jobs.level_judge("q", 1.2, False, "watch") == [
        "meas tran qend max v(q) from=$&watch", "let ok = qend lt 0.6"]


def test_an_unwatched_search_judges_the_last_sample():
    assert jobs.level_judge("q", 1.2, True) == ["let qend = v(q)[length(v(q)) - 1]", "let ok = qend gt 0.6"]


# LARGEST LOAD ON Q OVER THE CORNERS

@pytest.mark.parametrize("loads", [{"tt": 4.3e-15, "ss": 4.2e-15, "ff": 4.7e-15},
                                   {"tt": 4.2e-15, "ss": 4.7e-15, "ff": 4.3e-15}])
def test_the_bit_takes_the_least_load_over_every_corner(tmp_path, monkeypatch, loads):
    import json
    monkeypatch.setitem(library.CELLS, "enlat_bit", lambda corner, build: {"cell": "enlat_bit"})
    monkeypatch.setitem(library.CELLS, "enlat_rport", lambda corner, build: {"cell": "enlat_rport"})
    monkeypatch.setitem(library.CELLS, "enlat_pgen", lambda corner, build, run: {"cell": "enlat_pgen"})
    monkeypatch.setattr(library, "word_run", lambda corner, build, parts: corner["name"])
    monkeypatch.setattr(bit, "q_load_limit", lambda folder, corner: loads[folder])
    known = jobs.corners()
    assert set(known) == set(loads)
    written = library.characterise([known["tt"], known["ss"]], tmp_path, workers=1)
    for path in written:
        cells = json.loads(path.read_text())["cells"]
        assert cells[0]["max_capacitance"] == pytest.approx(4.2e-3)


# BISECTIONS WITH AND WITHOUT A GUESS
# A toy whose run passes once the searched param tx is above 290 ps.

TOY = ["toy search", ".param tx=0", "bq q 0 v = {tx > 2.9e-10 ? 1.2 : 0}", "rq q 0 1k"]


def toy_search(tmp_path, searches, tolerance=(1.0, 0.0)):
    deck = TOY + jobs.search_control(searches, ["v(q)"], ["tran 10p 0.1n"], tolerance)
    folder, found = jobs.run_job(jobs.Job("toy", "\n".join(deck), searches=[one.name for one in searches]),
                                 tmp_path / "toy")
    runs = (folder / "run.log").read_text().count("Initial Transient Solution")
    return found, runs


def toy(name, span=(0.0, 0.6), guess=None, window=None):
    return jobs.Search(name, [], ["alterparam tx = $&value", "reset"], span, jobs.level_judge("q", 1.2, True),
                       guess, window)


def test_a_search_without_a_guess_ends_within_a_picosecond_above_the_boundary(tmp_path):
    found, _ = toy_search(tmp_path, [toy("plain")])
    assert 0.29 <= found["plain"] <= 0.291


@pytest.mark.parametrize("guess", ["2.8e-10", "1e-10", "5e-10", "7e-10", "-1e-9"],
                         ids=["close", "below", "above", "past_the_high_end", "past_the_low_end"])
def test_a_guess_close_or_far_finds_the_same_boundary(tmp_path, guess):
    found, _ = toy_search(tmp_path, [toy("guessed", guess=guess, window=0.05)])
    assert 0.29 <= found["guessed"] <= 0.291


def test_a_close_guess_takes_fewer_runs_than_none(tmp_path):
    _, plain = toy_search(tmp_path / "plain", [toy("plain")])
    _, close = toy_search(tmp_path / "close", [toy("close", guess="2.85e-10", window=0.02)])
    assert close < plain - 2


def test_a_guess_from_an_earlier_result(tmp_path):
    found, _ = toy_search(tmp_path, [toy("first"), toy("second", guess="r_first", window=0.01)])
    assert found["second"] == pytest.approx(found["first"], abs=0.001)


@pytest.mark.parametrize("guess", [None, "2e-10"])
def test_a_boundary_beyond_the_range_is_no_result(tmp_path, guess):
    with pytest.raises(SpiceError, match="did not bracket"):
        toy_search(tmp_path, [toy("short", span=(0.0, 0.25), guess=guess, window=None if guess is None else 0.02)])


@pytest.mark.parametrize("share, room", [(0.0, 1e-3), (0.05, 0.0145)])
def test_a_bisection_stops_once_its_bracket_is_within_the_larger_tolerance(tmp_path, share, room):
    deck = TOY + jobs.search_control([toy("plain")], ["v(q)"], ["tran 10p 0.1n"], (1.0, share))
    folder = jobs.spice.prepare(tmp_path / "toy")
    log = jobs.spice.run(folder, "\n".join(deck))
    low, high = (float(word) * 1e9 for word in next(line for line in log.splitlines()
                                                    if line.startswith("result")).split()[2:])
    # one halving more would have been within half the room
    assert room / 2 < high - low <= room * 1.0001


def test_guesses_follow_the_rows_and_columns_of_a_table():
    names = [["a0", "a1"], ["b0", "b1"]]
    found = jobs.guesses(names, 0.15, 0.03)
    assert found["a0"] == (None, None)
    assert found["a1"] == ("r_a0", 0.15) and found["b0"] == ("r_a0", 0.15)
    assert found["b1"] == ("r_a1 + r_b0 - r_a0", 0.03)
    assert jobs.guesses(names, 0.15, 0.03, fresh=("a1",))["a1"] == (None, None)


# CPU TIME OF THE RUNS

def test_a_run_records_its_own_cpu_time(tmp_path):
    folder = spice.prepare(tmp_path / "run")
    spice.run(folder, "cpu\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert 0 <= spice.cpu_seconds(tmp_path) < 60


def test_cpu_time_adds_up_every_run_below_a_folder(tmp_path):
    for name, seconds in (("one", "1.5"), ("two/deep", "2.25")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "deck.sp").write_text("title\n.end\n")
        (tmp_path / name / "cpu_seconds").write_text(seconds + "\n")
    assert spice.cpu_seconds(tmp_path) == pytest.approx(3.75)


@pytest.mark.parametrize("written", [None, "1.5 s", "nan"], ids=["missing", "garbled", "not_finite"])
def test_cpu_time_of_an_unfinished_or_garbled_run_fails(tmp_path, written):
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    if written is not None:
        (tmp_path / "cpu_seconds").write_text(written)
    with pytest.raises(SpiceError):
        spice.cpu_seconds(tmp_path)


def test_cpu_time_of_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SpiceError, match="no ngspice run"):
        spice.cpu_seconds(tmp_path)


def test_a_run_past_its_limit_is_stopped_and_fails(tmp_path):
    script = tmp_path / "slow-ngspice"
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    folder = spice.prepare(tmp_path / "run")
    with pytest.raises(SpiceError, match="did not finish"):
        spice.run(folder, "title\n.end\n", ngspice=str(script), limit=0.5)

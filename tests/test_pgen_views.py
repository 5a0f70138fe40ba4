import re
import subprocess
from pathlib import Path

import pytest

from enlat import liberty, verilog
from enlat.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
SLEWS, LOADS = [0.01, 0.04, 0.1, 0.25], [0.004, 0.008, 0.012, 0.018, 0.02]
EDGE = 10.0  # ns, the judged rising CLK of every Verilog case


def flat(value, rows=SLEWS, columns=LOADS):
    return {"index_1": rows, "index_2": columns, "values": [[value] * len(columns) for _ in rows]}


def square(value):
    return flat(value, [0.01, 0.1, 0.4], [0.01, 0.1, 0.25])


def pgen_data(setup=(0.14, 0.02), hold=(-0.1, 0.03), high=0.16, low=0.2):
    def edge(delay):
        return {"delay": flat(delay), "slew": flat(0.03), "energy": flat(0.007)}
    return {"cell": "enlat_pgen", "area": 34.47,
            "arcs": {"p_rise": edge(0.08), "p_fall": edge(0.28), "pn_fall": edge(0.05), "pn_rise": edge(0.27)},
            "setup": {"rise": square(setup[0]), "fall": square(setup[1])},
            "hold": {"rise": square(hold[0]), "fall": square(hold[1])},
            "width": {"high": {"index_1": [0.01, 0.1, 0.25], "values": [high] * 3},
                      "low": {"index_1": [0.01, 0.1, 0.25], "values": [low] * 3}},
            "leakage": {"!CLK&WE": 300.0, "CLK&!WE": 250.0},
            "capacitance": {"CLK": {"rise": 0.0046, "fall": 0.0045}, "WE": {"rise": 0.002, "fall": 0.0019}},
            "pin_energy": {"CLK": {"WE": {"rise": 0.0, "fall": 0.015}, "!WE": {"rise": -0.001, "fall": 0.004}},
                           "WE": {"rise": 0.008, "fall": 0.008}}}


def library_text(**changes):
    bit = {"cell": "enlat_bit", "area": 12.7,
           "p_q": {edge: {"delay": flat(0.07), "slew": flat(0.05), "energy": flat(0.001)} for edge in ("rise", "fall")},
           "dn_q": {edge: {"delay": flat(0.08), "slew": flat(0.05), "energy": flat(0.001)} for edge in ("rise", "fall")},
           "setup": {"rise": square(0.1), "fall": square(0.1)}, "hold": {"rise": square(-0.1), "fall": square(-0.1)},
           "width": {"index_1": [0.01, 0.1, 0.4], "values": [0.05, 0.13, 0.33]}, "leakage": {"!P&DN&!Q": 50.0},
           "capacitance": {pin: {"rise": 0.0014, "fall": 0.0014} for pin in ("DN", "P", "PN")},
           "max_capacitance": 0.0043}
    return liberty.library({"corner": {"name": "tt", "vdd": 1.2, "temp": 25},
                            "thresholds": {"lower": 20, "upper": 80}, "cells": [bit, pgen_data(**changes)]})


# LIBERTY

def test_each_line_is_a_pulse_clock_with_both_edges_from_clk_rising():
    body = liberty.cell_text(library_text(), "enlat_pgen")
    for pin, kind, leading, trailing in (("P", "rise_triggered_high_pulse", "rise", "fall"),
                                         ("PN", "rise_triggered_low_pulse", "fall", "rise")):
        group = liberty.groups(body, r"pin\s*\(\s*" + pin + r"\s*\)")[0]
        assert f"pulse_clock : {kind};" in group
        assert "max_capacitance : 0.02;" in group
        for edge in (leading, trailing):
            sense = "positive_unate" if edge == "rise" else "negative_unate"
            arc = liberty.timing(library_text(), "enlat_pgen", pin, "CLK", "combinational", sense)
            assert f"cell_{edge}" in arc and f"{edge}_transition" in arc
            other = "fall" if edge == "rise" else "rise"
            assert f"cell_{other}" not in arc


def test_clk_carries_both_widths_and_its_slew_limit():
    text = library_text(high=0.17, low=0.21)
    widths = liberty.timing(text, "enlat_pgen", "CLK", "CLK", "min_pulse_width")
    assert liberty.entry(widths, "rise_constraint", 0.1) == 0.17
    assert liberty.entry(widths, "fall_constraint", 0.1) == 0.21
    clock = liberty.groups(liberty.cell_text(text, "enlat_pgen"), r"pin\s*\(\s*CLK\s*\)")[0]
    assert "max_transition : 0.25;" in clock
    assert 'when : "WE";' in clock and 'when : "!WE";' in clock


def test_we_has_setup_and_hold_against_clk_rising():
    text = library_text()
    setup = liberty.timing(text, "enlat_pgen", "WE", "CLK", "setup_rising")
    assert liberty.entry(setup, "rise_constraint", 0.4, 0.25) == 0.14
    assert liberty.entry(setup, "fall_constraint", 0.4, 0.25) == 0.02
    liberty.timing(text, "enlat_pgen", "WE", "CLK", "hold_rising")


def test_an_arc_of_the_wrong_sense_is_not_found():
    with pytest.raises(LibertyError, match="positive_unate"):
        liberty.timing(library_text(), "enlat_pgen", "P", "CLK", "min_pulse_width", "positive_unate")


# VERILOG VALUES

def test_verilog_takes_each_edge_from_its_own_arc():
    model = verilog.pgen(library_text(), "lib/enlat_tt.lib")
    assert "(CLK => P) = (0.0800, 0.2800);" in model
    assert "(CLK => PN) = (0.2700, 0.0500);" in model
    assert "$width(posedge CLK, 0.1600);" in model and "$width(negedge CLK, 0.2000);" in model


@pytest.mark.parametrize("setup, hold, expected", [
    ((0.14, 0.02), (-0.1, 0.03), "0.1400, 0.0300"), ((0.02, 0.14), (0.03, -0.1), "0.1400, 0.0300")])
def test_verilog_window_takes_the_worse_of_rise_and_fall_in_both_orders(setup, hold, expected):
    model = verilog.pgen(library_text(setup=setup, hold=hold), "lib/enlat_tt.lib")
    assert f"$setuphold(posedge CLK, WE, {expected});" in model


def test_a_pulse_that_ends_before_it_starts_fails():
    text = library_text().replace("0.28, 0.28", "0.07, 0.07")
    with pytest.raises(LibertyError, match="ends before it starts"):
        verilog.pgen(text, "lib/enlat_tt.lib")


def test_committed_verilog_values_are_the_entries_they_claim():
    text = (ROOT / "lib" / "enlat_tt.lib").read_text()
    model = (ROOT / "verilog" / "enlat_pgen.v").read_text()
    load = verilog.LOADS["enlat_pgen"]
    for pin in ("P", "PN"):
        rise = liberty.timing(text, "enlat_pgen", pin, "CLK", "combinational", "positive_unate")
        fall = liberty.timing(text, "enlat_pgen", pin, "CLK", "combinational", "negative_unate")
        values = (liberty.entry(rise, "cell_rise", verilog.SLEW, load),
                  liberty.entry(fall, "cell_fall", verilog.SLEW, load))
        assert f"(CLK => {pin}) = ({values[0]:.4f}, {values[1]:.4f});" in model
    # the 2 by 2 tables have no point at the bit's constraint slew, so the model takes their largest entry
    checks = []
    for kind in ("setup_rising", "hold_rising"):
        group = liberty.timing(text, "enlat_pgen", "WE", "CLK", kind)
        checks.append(max(liberty.values(group, "rise_constraint") + liberty.values(group, "fall_constraint")))
    assert f"$setuphold(posedge CLK, WE, {checks[0]:.4f}, {checks[1]:.4f});" in model


# VERILOG BEHAVIOUR

def simulate(tmp_path, model, steps, probes, specify=False):
    """Run (time, CLK, WE) steps from the bench's 0 ns and print P and PN at each probe time."""
    (tmp_path / "enlat_pgen.v").write_text(model)
    drive = "\n".join(f"    #({time} - $realtime) CLK = 1'b{clk}; WE = 1'b{we};" for time, clk, we in steps)
    look = "\n".join(f"    #({time} - $realtime) $display(\"%0.3f %b %b\", $realtime, P, PN);" for time in probes)
    (tmp_path / "bench.v").write_text(
        "`timescale 1ns / 1ps\nmodule bench;\n  reg CLK = 1'b0, WE = 1'b0;\n  wire P, PN;\n"
        "  enlat_pgen dut (.CLK(CLK), .WE(WE), .P(P), .PN(PN));\n"
        f"  initial begin\n{drive}\n  end\n  initial begin\n{look}\n    $finish;\n  end\nendmodule\n")
    flags = ["-gspecify"] if specify else []
    built = subprocess.run(["iverilog", "-g2012", *flags, "-o", "bench.vvp", "bench.v", "enlat_pgen.v"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return [tuple(line.split()[1:]) for line in ran.stdout.splitlines() if re.match(r"^\d+\.\d+ ", line)]


def case(tmp_path, we_steps, clk_high=0.5, probes=(EDGE + 0.01, EDGE + 0.19, EDGE + 0.21, EDGE + 0.4),
         **changes):
    steps = sorted([(1.0, 0, 0), (EDGE, 1, None), (EDGE + clk_high, 0, None)] + we_steps)
    level, clk, rows = 0, 0, []
    for time, new_clk, new_we in steps:
        clk = clk if new_clk is None else new_clk
        level = level if new_we is None else new_we
        rows.append((time, clk, "x" if level == "x" else level))
    return simulate(tmp_path, verilog.pgen(library_text(**changes), "lib/enlat_tt.lib"), rows, probes)


def test_a_rising_clk_with_we_high_pulses_for_the_width(tmp_path):
    # P lasts 0.20 ns and PN 0.22 ns after the edge
    assert case(tmp_path, [(5.0, None, 1)]) == [("1", "0"), ("1", "0"), ("0", "0"), ("0", "1")]


def test_a_rising_clk_with_we_low_does_not_pulse(tmp_path):
    assert case(tmp_path, []) == [("0", "1")] * 4


@pytest.mark.parametrize("before, pulses", [(0.141, "1"), (0.139, "x")])
def test_we_just_inside_its_setup_gives_an_unknown_pulse(tmp_path, before, pulses):
    found = case(tmp_path, [(EDGE - before, None, 1)])
    assert found[0] == (pulses, pulses if pulses == "x" else "0")
    assert found[-1] == ("0", "1")


@pytest.mark.parametrize("after, spoiled", [(0.029, True), (0.031, False)])
def test_we_falling_inside_its_hold_spoils_the_pulse(tmp_path, after, spoiled):
    found = case(tmp_path, [(5.0, None, 1), (EDGE + after, None, 0)], probes=(EDGE + 0.1, EDGE + 0.4))
    assert found == ([("x", "x")] if spoiled else [("1", "0")]) + [("0", "1")]


@pytest.mark.parametrize("before, expected", [(0.03, ("0", "1")), (0.12, ("x", "x")), (0.2, ("1", "0"))])
def test_a_negative_hold_takes_we_at_its_old_level_after_the_window(tmp_path, before, expected):
    # WE may rise up to 0.05 ns before the edge and still be taken as low
    found = case(tmp_path, [(EDGE - before, None, 1)], hold=(-0.1, -0.05), probes=(EDGE + 0.1,))
    assert found == [expected]


@pytest.mark.parametrize("high, spoiled", [(0.159, True), (0.161, False)])
def test_a_short_high_phase_spoils_the_pulse(tmp_path, high, spoiled):
    found = case(tmp_path, [(5.0, None, 1)], clk_high=high, probes=(EDGE + 0.17, EDGE + 0.4))
    assert found == ([("x", "x")] if spoiled else [("1", "0")]) + [("0", "1")]


@pytest.mark.parametrize("low, pulses", [(0.199, "x"), (0.201, "1")])
def test_a_short_low_phase_before_the_edge_spoils_the_pulse(tmp_path, low, pulses):
    found = case(tmp_path, [(5.0, None, 1), (EDGE - 1.0, 1, None), (EDGE - low, 0, None)],
                 probes=(EDGE + 0.1,))
    assert found[0][0] == pulses


def test_an_unknown_we_gives_an_unknown_pulse(tmp_path):
    assert case(tmp_path, [(5.0, None, "x")], probes=(EDGE + 0.1, EDGE + 0.4)) == [("x", "x"), ("0", "1")]


def test_specify_places_both_edges_of_both_lines_after_clk(tmp_path):
    rows = [(1.0, 0, 0), (5.0, 0, 1), (EDGE, 1, 1), (EDGE + 0.5, 0, 1)]
    probes = [EDGE + offset for offset in (0.04, 0.06, 0.075, 0.085, 0.265, 0.275, 0.285)]
    found = simulate(tmp_path, verilog.pgen(library_text(), "lib/enlat_tt.lib"), rows, probes, specify=True)
    # PN falls at 0.05 and rises at 0.27, P rises at 0.08 and falls at 0.28
    assert found == [("0", "1"), ("0", "0"), ("0", "0"), ("1", "0"), ("1", "0"), ("1", "1"), ("0", "1")]


# LARGEST ENTRY OF A SMALL CONSTRAINT TABLE

def setup_tables(rise, fall):
    def table(kind, values):
        rows = ", ".join(f'"{row}"' for row in values)
        return (f'{kind} (constraint_template) {{ index_1 ("0.01, 0.4"); index_2 ("0.01, 0.25"); '
                f'values ({rows}); }}')
    body = " ".join(table(kind, values) for kind, values in (("rise_constraint", rise), ("fall_constraint", fall))
                    if values)
    return ('library (small) { cell (enlat_pgen) { pin (WE) { direction : input; timing () { related_pin : "CLK"; '
            f'timing_type : setup_rising; {body} }} }} }} }}')


@pytest.mark.parametrize("rise, fall, largest", [
    (["0.1, 0.2", "0.3, 0.4"], ["0.5, 0.1", "0.1, 0.1"], 0.5),
    (["0.5, 0.1", "0.1, 0.1"], ["0.1, 0.2", "0.3, 0.4"], 0.5),
    (["-0.3, -0.2", "-0.1, -0.4"], ["-0.5, -0.6", "-0.7, -0.8"], -0.1)])
def test_the_generator_model_takes_the_largest_entry_of_either_table(rise, fall, largest):
    text = setup_tables(rise, fall)
    assert verilog.worst_check(text, "enlat_pgen", "WE", "CLK", "setup_rising") == pytest.approx(largest)


def test_a_missing_constraint_table_fails():
    with pytest.raises(liberty.LibertyError):
        verilog.worst_check(setup_tables(["0.1, 0.2", "0.3, 0.4"], None), "enlat_pgen", "WE", "CLK",
                            "setup_rising")

import re
import subprocess
from pathlib import Path

import numpy
import pytest

from enlat import liberty, spice, verilog
from enlat.characterise import jobs, rport
from enlat.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def write_wave(path, time, columns, names):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def power_groups(text, cell, pin, related):
    body = liberty.groups(liberty.cell_text(text, cell), r"pin\s*\(\s*" + pin + r"\s*\)")[0]
    return [group for group in liberty.groups(body, r"internal_power\s*\(\s*\)")
            if re.search(r'related_pin\s*:\s*"' + related + '"', group)]


def index(body, kind, name):
    match = re.search(re.escape(kind) + r"\s*\([^)]*\)\s*\{", body)
    inner = liberty._group(body, match.end())
    return [float(word) for word in re.search(name + r'\s*\(\s*"([^"]*)"', inner).group(1).split(",")]


# UNSETTLED OUTPUTS

def test_arc_point_refuses_an_output_still_moving_at_the_end(tmp_path):
    time = numpy.linspace(0, 8e-9, 16001)
    source = VDD * numpy.clip((time - 1e-9) / 0.05e-9, 0, 1)
    # 0.1 pF charging over 2 ns
    load = 0.1e-12
    moving = time > 1.05e-9
    output = numpy.where(moving, VDD * (1 - numpy.exp(-(time - 1.05e-9) / 2e-9)), 0.0)
    current = -numpy.where(moving, load * VDD / 2e-9 * numpy.exp(-(time - 1.05e-9) / 2e-9), 0.0) - 1e-11
    names = ["v(a)", "v(rbl)", "i(vdd)"]
    path = tmp_path / "point_0.txt"
    write_wave(path, time, [source, output, current], names)
    with pytest.raises(SpiceError):
        jobs.arc_point(path, names, VDD, "rise", "rise", 0.1, 12.0)


@pytest.mark.parametrize("related", ["A", "RWL"])
def test_committed_rbl_rise_energy_at_the_largest_load(related):
    text = (ROOT / "lib" / "enlat_ss.lib").read_text()
    groups = power_groups(text, "enlat_rport", "RBL", related)
    assert len(groups) == 1
    slews = index(groups[0], "rise_power", "index_1")
    loads = index(groups[0], "rise_power", "index_2")
    for slew in slews:
        largest = liberty.entry(groups[0], "rise_power", slew, loads[-1])
        next_largest = liberty.entry(groups[0], "rise_power", slew, loads[-2])
        assert largest > 0.5 * next_largest, (slew, largest, next_largest)


# DISABLE DELAY

def test_release_counts_from_the_driven_level(tmp_path):
    time = numpy.linspace(0, 6e-9, 6001)
    rwl = VDD * numpy.clip((2e-9 - time) / 1e-9, 0, 1)
    # driven at 0 V until 1.2 ns, then drifting up at 0.2 V/ns
    rbl = numpy.clip((time - 1.2e-9) * 0.2e9, 0, VDD)
    current = numpy.full_like(time, -1e-11)
    path = tmp_path / "point_0.txt"
    write_wave(path, time, [rwl, rbl, current], ["v(rwl)", "v(rbl)", "i(vdd)"])
    # 0.12 V above the driven level at 1.8 ns, 0.3 ns after RWL's 50% point
    assert rport.release_point(path, VDD, "rise") == pytest.approx(0.3, abs=0.005)


# WAVE FILE HEADERS

def test_read_wave_refuses_columns_in_another_order(tmp_path):
    path = tmp_path / "point_0.txt"
    path.write_text("time v(q) v(p) i(vdd)\n0 0 0 0\n1e-9 0 1.2 0\n2e-9 1.2 1.2 0\n3e-9 1.2 1.2 0\n")
    with pytest.raises(SpiceError):
        spice.read_wave(path, ["v(p)", "v(q)", "i(vdd)"])


def test_read_wave_takes_columns_in_the_order_written(tmp_path):
    path = tmp_path / "point_0.txt"
    path.write_text("time v(p) v(q) i(vdd)\n0 0 0 0\n1e-9 1.2 0 0\n2e-9 1.2 1.2 0\n3e-9 1.2 1.2 0\n")
    time, wave = spice.read_wave(path, ["v(p)", "v(q)", "i(vdd)"])
    assert list(wave["v(p)"]) == [0, 1.2, 1.2, 1.2]
    assert list(wave["v(q)"]) == [0, 0, 1.2, 1.2]


# LIBERTY READER

def test_entry_refuses_rows_that_do_not_match_index_1():
    # transposed two by three
    body = ('cell_rise (delay_template) { index_1 ("0.01, 0.04"); index_2 ("0.001, 0.002, 0.004"); '
            'values ("1, 2", "3, 4", "5, 6"); }')
    with pytest.raises(liberty.LibertyError):
        liberty.entry(body, "cell_rise", 0.04, 0.001)


def test_committed_tables_match_their_index_lines():
    for name in ("enlat_tt.lib", "enlat_ss.lib"):
        text = (ROOT / "lib" / name).read_text()
        found = 0
        for match in re.finditer(r"(\w+)\s*\((delay|power|constraint|width)_template\)\s*\{", text):
            if match.group(1).endswith("template"):
                continue
            inner = liberty._group(text, match.end())
            rows = re.search(r'index_1\s*\(\s*"([^"]*)"', inner).group(1).split(",")
            second = re.search(r'index_2\s*\(\s*"([^"]*)"', inner)
            columns = second.group(1).split(",") if second else None
            block = re.search(r"values\s*\((.*?)\)\s*;", inner, re.S).group(1)
            lines = re.findall(r'"([^"]*)"', block)
            if columns is None:
                assert len(lines) == 1 and len(lines[0].split(",")) == len(rows)
            else:
                assert len(lines) == len(rows)
                assert all(len(line.split(",")) == len(columns) for line in lines)
            found += 1
        assert found >= 30


# VERILOG

def square(values):
    return {"index_1": [0.01, 0.1, 0.4], "index_2": [0.01, 0.1, 0.4], "values": values}


def arcs(rise, fall):
    slews, loads = [0.01, 0.04, 0.1], [0.002, 0.015, 0.03]
    def table(base):
        return {"index_1": slews, "index_2": loads,
                "values": [[base + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)]}
    return {"rise": {"delay": table(rise), "slew": table(rise), "energy": table(0.001)},
            "fall": {"delay": table(fall), "slew": table(fall), "energy": table(0.001)}}


def library_data():
    capacitance = {"rise": 0.0015, "fall": 0.0016}
    bit = {"cell": "enlat_bit", "area": 12.7, "p_q": arcs(0.08, 0.06), "dn_q": arcs(0.09, 0.07),
           "setup": {"rise": square([[0.1] * 3] * 3), "fall": square([[0.12] * 3] * 3)},
           "hold": {"rise": square([[-0.1] * 3] * 3), "fall": square([[-0.11] * 3] * 3)},
           "width": {"index_1": [0.01, 0.1, 0.4], "values": [0.05, 0.13, 0.33]},
           "leakage": {"!P&DN&!Q": 50.0}, "capacitance": {pin: capacitance for pin in ("DN", "P", "PN")},
           "max_capacitance": 0.0043}
    rport = {"cell": "enlat_rport", "area": 5.4, "a_rbl": arcs(0.16, 0.11), "rwl_rbl": arcs(0.14, 0.09),
             "rwl_rbl_off": arcs(0.2, 0.25), "leakage": {"RWL&A": 40.0},
             "capacitance": {pin: capacitance for pin in ("A", "RWL", "RWLN", "RBL")}}
    return {"corner": {"name": "tt", "vdd": 1.2, "temp": 25}, "thresholds": {"lower": 20, "upper": 80},
            "cells": [bit, rport]}


def test_rport_verilog_turns_off_with_the_disable_entries():
    text = liberty.library(library_data())
    group = liberty.timing(text, "enlat_rport", "RBL", "RWL", "three_state_disable")
    to_z_from_low = liberty.entry(group, "cell_rise", verilog.SLEW, verilog.LOADS["enlat_rport"])
    to_z_from_high = liberty.entry(group, "cell_fall", verilog.SLEW, verilog.LOADS["enlat_rport"])
    specify = verilog.rport(text, "lib/enlat_tt.lib").split("specify")[1]
    assert f"{to_z_from_low:.4f}" in specify and f"{to_z_from_high:.4f}" in specify


def test_committed_verilog_values_are_the_entries_they_claim():
    text = (ROOT / "lib" / "enlat_tt.lib").read_text()
    bit = (ROOT / "verilog" / "enlat_bit.v").read_text()
    rport = (ROOT / "verilog" / "enlat_rport.v").read_text()
    slew, constraint = verilog.SLEW, verilog.CONSTRAINT_SLEW
    expected = []
    for related, kind in (("P", "rising_edge"), ("DN", "combinational")):
        group = liberty.timing(text, "enlat_bit", "Q", related, kind)
        values = [liberty.entry(group, table, slew, verilog.LOADS["enlat_bit"])
                  for table in ("cell_rise", "cell_fall")]
        expected.append((bit, f"({related} => Q) = ({values[0]:.4f}, {values[1]:.4f});"))
    checks = []
    for kind in ("setup_falling", "hold_falling"):
        group = liberty.timing(text, "enlat_bit", "DN", "P", kind)
        checks.append(max(liberty.entry(group, table, constraint, constraint)
                          for table in ("rise_constraint", "fall_constraint")))
    expected.append((bit, f"$setuphold(negedge P, DN, {checks[0]:.4f}, {checks[1]:.4f});"))
    width = liberty.entry(liberty.timing(text, "enlat_bit", "P", "P", "min_pulse_width"), "rise_constraint", constraint)
    expected.append((bit, f"$width(posedge P, {width:.4f});"))
    entries = {}
    for related, kind in (("A", "combinational"), ("RWL", "three_state_enable"), ("RWL", "three_state_disable")):
        group = liberty.timing(text, "enlat_rport", "RBL", related, kind)
        entries[kind] = [liberty.entry(group, table, slew, verilog.LOADS["enlat_rport"])
                         for table in ("cell_rise", "cell_fall")]
    rise, fall = entries["combinational"]
    expected.append((rport, f"(A => RBL) = ({rise:.4f}, {fall:.4f});"))
    (on_rise, on_fall), (off_rise, off_fall) = entries["three_state_enable"], entries["three_state_disable"]
    expected.append((rport, f"(RWL => RBL) = ({on_rise:.4f}, {on_fall:.4f}, {off_rise:.4f}, "
                            f"{on_rise:.4f}, {off_fall:.4f}, {on_fall:.4f});"))
    for model, line in expected:
        assert line in model


def test_bit_verilog_follows_the_stacks_and_gives_x_on_an_unknown_line(tmp_path):
    (tmp_path / "enlat_bit.v").write_text(verilog.bit(liberty.library(library_data()), "lib/enlat_tt.lib"))
    # each step sets DN, P and PN, waits 1 ns and prints Q
    steps = [("0", "1", "0"), ("1", "1", "0"), ("0", "0", "1"), ("1", "0", "1"), ("0", "1", "0"),
             ("0", "0", "1"), ("0", "1", "1"), ("1", "1", "1"), ("1", "0", "0"), ("0", "0", "0"),
             ("0", "1", "1"), ("1", "0", "1"), ("1", "x", "1"), ("0", "0", "1"), ("0", "0", "x"),
             ("1", "1", "0"), ("x", "1", "0")]
    body = "\n".join(f"    DN = 1'b{dn}; P = 1'b{p}; PN = 1'b{pn}; #1 $display(\"%b\", Q);"
                     for dn, p, pn in steps)
    (tmp_path / "bench.v").write_text(
        "`timescale 1ns / 1ps\nmodule bench;\n  reg DN, P, PN;\n  wire Q;\n"
        "  enlat_bit dut (.DN(DN), .P(P), .PN(PN), .Q(Q));\n"
        f"  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    built = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "enlat_bit.v"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    printed = [line.strip() for line in ran.stdout.splitlines() if line.strip() in ("0", "1", "x", "z")]
    # transparent and held through DN moving; with P equal to PN only the stack
    # that DN opens acts (P and PN both high write a 0, both low a 1, else hold);
    # an X on P or PN that could open a stack against Q, or an X on DN, gives X
    assert printed == ["1", "0", "0", "0", "1", "1", "1", "0", "0", "1", "1", "1", "x", "x", "x",
                       "0", "x"]

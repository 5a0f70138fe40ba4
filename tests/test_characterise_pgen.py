import re

import numpy
import pytest

from enlat import word
from enlat.characterise import jobs, pgen
from enlat.spice import SpiceError

VDD = 1.2
NAMES = ("v(clk)", "v(p)", "v(pn)", "i(vdd)")


def write_wave(path, time, columns, names=NAMES):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def ramp(time, start, full, low=0.0, high=VDD):
    return low + (high - low) * numpy.clip((time - start) / full, 0, 1)


def pulse_wave(path, p_peak=VDD, pn_least=0.0, p_end=0.0, pn_lead=1.03e-9, current=-1e-5):
    """CLK at 50% at 1.01 ns; P up at 1.06 and down at 1.26 ns; PN down and up 20 ns later than its lead."""
    time = numpy.linspace(0, 3e-9, 30001)
    clk = ramp(time, 1.0e-9, 0.02e-9)
    p = ramp(time, 1.05e-9, 0.02e-9, high=p_peak) - ramp(time, 1.25e-9, 0.02e-9, high=p_peak - p_end)
    pn = VDD - ramp(time, pn_lead - 0.01e-9, 0.02e-9, high=VDD - pn_least) + ramp(
        time, 1.23e-9, 0.02e-9, high=VDD - pn_least)
    supply = numpy.where((time > 1e-9) & (time < 1.1e-9), current, 0.0)
    write_wave(path, time, (clk, p, pn, supply))


# ONE POINT OF THE ARC TABLES

def test_pulse_point_times_both_edges_of_both_lines(tmp_path):
    pulse_wave(tmp_path / "point.txt")
    found = pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)
    assert found["p_rise"]["delay"] == pytest.approx(0.05, abs=1e-4)
    assert found["p_fall"]["delay"] == pytest.approx(0.25, abs=1e-4)
    assert found["pn_fall"]["delay"] == pytest.approx(0.02, abs=1e-4)
    assert found["pn_rise"]["delay"] == pytest.approx(0.23, abs=1e-4)
    assert found["p_rise"]["slew"] == pytest.approx(0.012, abs=1e-4)


def test_pulse_energy_is_split_over_four_edges_less_both_lines(tmp_path):
    pulse_wave(tmp_path / "point.txt", current=-4e-4)
    found = pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)
    # 400 uA for 0.1 ns at 1.2 V is 48 fJ; two lines of 10 fF take 28.8 fJ from VDD
    whole = 48e-3 - 2 * 0.01 * VDD ** 2
    for edge in ("p_rise", "p_fall", "pn_fall", "pn_rise"):
        assert found[edge]["energy"] == pytest.approx(whole / 4, rel=0.01)


@pytest.mark.parametrize("p_peak, pn_least, passes", [
    (0.9 * VDD + 0.002, 0.0, True), (0.9 * VDD - 0.002, 0.0, False),
    (VDD, 0.1 * VDD - 0.002, True), (VDD, 0.1 * VDD + 0.002, False)])
def test_a_line_must_swing_within_a_tenth_of_its_far_rail(tmp_path, p_peak, pn_least, passes):
    pulse_wave(tmp_path / "point.txt", p_peak=p_peak, pn_least=pn_least)
    if passes:
        pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)
    else:
        with pytest.raises(SpiceError, match="not within 10%"):
            pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)


@pytest.mark.parametrize("end, passes", [(0.02 * VDD - 0.002, True), (0.02 * VDD + 0.002, False)])
def test_a_line_must_be_back_at_its_rail_by_the_end(tmp_path, end, passes):
    pulse_wave(tmp_path / "point.txt", p_end=end)
    if passes:
        pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)
    else:
        with pytest.raises(SpiceError, match="not back at its rail"):
            pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)


def test_a_line_that_moves_before_clk_fails(tmp_path):
    pulse_wave(tmp_path / "point.txt", pn_lead=0.99e-9)
    with pytest.raises(SpiceError, match="before CLK"):
        pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)


def test_a_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(SpiceError):
        pgen.pulse_point(tmp_path / "absent.txt", VDD, 0.01, 0.0)
    (tmp_path / "point.txt").write_text("time v(clk) v(p) v(pn) i(vdd)\n0 0 0 1.2 nan\n1 0 0 1.2 0\n")
    with pytest.raises(SpiceError):
        pgen.pulse_point(tmp_path / "point.txt", VDD, 0.01, 0.0)


# PIN FIGURES

def pin_wave(path, first, second):
    """CLK charge of `first` fF at the 1 ns edge and `second` fF at the 4 ns edge, both rises."""
    time = numpy.linspace(0, 7e-9, 70001)
    clk = numpy.zeros_like(time)
    for at, charge in ((1e-9, first), (2e-9, -1.0), (4e-9, second), (5e-9, -1.0)):
        clk -= numpy.where((time > at) & (time < at + 0.1e-9), charge * 1e-15 * VDD / 0.1e-9, 0.0)
    we = numpy.zeros_like(time)
    for at, charge in ((3e-9, -1.0), (6e-9, 1.0)):
        we -= numpy.where((time > at) & (time < at + 0.1e-9), charge * 1e-15 * VDD / 0.1e-9, 0.0)
    write_wave(path, time, (numpy.zeros_like(time), numpy.zeros_like(time), clk, we),
               names=("v(p)", "i(vdd)", "i(vclk)", "i(vwe)"))


@pytest.mark.parametrize("first, second", [(4.0, 3.0), (3.0, 4.0)])
def test_clk_capacitance_is_the_larger_of_its_two_states(tmp_path, first, second):
    pin_wave(tmp_path / "pins.txt", first, second)
    leakage = dict.fromkeys(pgen.STATES, 0.0)
    caps, _ = pgen.pin_figures(tmp_path / "pins.txt", VDD, leakage)
    assert caps["CLK"]["rise"] == pytest.approx(0.004, rel=1e-3)
    assert caps["CLK"]["fall"] == pytest.approx(0.001, rel=1e-3)
    assert caps["WE"]["rise"] == pytest.approx(0.001, rel=1e-3)


# TABLES

def test_a_constraint_table_with_a_missing_search_fails():
    found = {f"setup_rise_{i}_{j}": 0.1 for i in range(2) for j in range(2)}
    assert jobs.constraint(found, "setup", "rise", pgen.WE_SLEWS, pgen.CLK_SLEWS)["values"][1][1] == 0.1
    del found["setup_rise_1_0"]
    with pytest.raises(SpiceError, match="setup_rise_1_0"):
        jobs.constraint(found, "setup", "rise", pgen.WE_SLEWS, pgen.CLK_SLEWS)


def test_the_word_comes_from_the_bench_and_fails_without_its_sections(tmp_path):
    lines = "\n".join(pgen.word_netlist())
    assert "xgen clk we pg png vdd_word 0 enlat_pgen" in lines
    assert len(re.findall(r"^xbit\d ", lines, re.M)) == 8
    # odd bits hold 1 and take DN high, so every bit flips
    assert "v(q7)={1*vdd}" in lines and "v(q0)={0*vdd}" in lines
    assert "vdn7 dn7 0 {1*vdd}" in lines and "vdn0 dn0 0 {0*vdd}" in lines
    assert "xdn_drive" not in lines and "vclk" not in lines
    (tmp_path / "word.sp").write_text("title\n.param m3_sheet=0.088\n* WORD LINE\n")
    with pytest.raises(SpiceError, match="SPARE BIT"):
        pgen.word_netlist(tmp_path / "word.sp")
    with pytest.raises(SpiceError, match="no "):
        pgen.word_netlist(tmp_path / "absent.sp")


def test_least_pulse_fails_without_the_bench_output(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        pgen.read_least_pulse(tmp_path)


def test_least_pulse_takes_the_harder_write(tmp_path):
    rows = ["data overlap start written"]
    for level, least in ((1, 1.2e-10), (0, 1.5e-10)):
        rows += [f"{level} 1e-12 {1 - level} 0", f"{level} 4e-10 {1 - level} 1"] + [
            f"{level} {least + step * 1e-12} {1 - level} 1" for step in range(word.LEAST_STEPS - 2)]
    (tmp_path / "word_least.txt").write_text("\n".join(rows) + "\n")
    assert pgen.read_least_pulse(tmp_path) == pytest.approx(1.5e-10)


def test_an_unknown_judge_fails():
    with pytest.raises(ValueError):
        pgen.judge("loose", VDD)


# THE JUDGES IN NGSPICE
# Sources stand in for the word, their timing set by the searched param tx. A
# B-source takes a braced expression as text, so each one is put in parentheses.

def clk_source():
    return ["bclk clk 0 v = {vdd} * max(0, min(1, (time - 1e-9) / 1e-11 + 0.5))"]


def rail_bits(skip=(), last_even=VDD, last_odd=0.0):
    """Bits other than skip flip at 1.1 ns, even ones up to last_even, odd ones down to last_odd."""
    lines = []
    for bit in range(8):
        if bit in skip:
            continue
        if bit % 2 == 0:
            lines.append(f"bq{bit} q{bit} 0 v = {last_even} * max(0, min(1, (time - 1.1e-9) / 1e-11 + 0.5))")
        else:
            lines.append(f"bq{bit} q{bit} 0 v = {{vdd}} - ({{vdd}} - {last_odd}) * "
                         "max(0, min(1, (time - 1.1e-9) / 1e-11 + 0.5))")
    return lines


def lines_p(lead_p=1.05e-9, lead_pn=1.06e-9, tail_p=0.02e-9, tail_pn=0.03e-9):
    return [f"bp7 p7 0 v = {{vdd}} * (max(0, min(1, (time - {lead_p}) / 1e-11 + 0.5))"
            f" - max(0, min(1, (time - ({{{lead_p} + tx + {tail_p}}})) / 1e-11 + 0.5)))",
            f"bpn7 pn7 0 v = {{vdd}} * (1 - max(0, min(1, (time - {lead_pn}) / 1e-11 + 0.5))"
            f" + max(0, min(1, (time - ({{{lead_pn} + tx + {tail_pn}}})) / 1e-11 + 0.5)))"]


def search(tmp_path, sources, judged, low=0.0, high=0.6):
    deck = ["judge test", ".param vdd=1.2 tx=0"] + sources
    toy = jobs.Search("toy", ["let ref = 0"], ["alterparam tx = $&value", "reset"], (low, high), judged)
    deck += jobs.search_control([toy], pgen.PROBES, ["tran 10p 3.0n"], (1.0, 0.0))
    job = jobs.Job("toy", "\n".join(deck), searches=["toy"])
    return jobs.run_job(job, tmp_path / "toy")[1]["toy"]


# bit 7 falls 100 ps after CLK, and 300 ps less tx later than that
LATE_BIT = ["bq7 q7 0 v = {vdd} * (1 - max(0, min(1, (time - ({1.1e-9 + max(0, 3e-10 - tx)})) / 1e-11 + 0.5)))"]


def test_write_judge_finds_where_clk_to_q_has_grown_by_a_tenth(tmp_path):
    sources = clk_source() + rail_bits(skip=(7,)) + lines_p() + LATE_BIT
    found = search(tmp_path, sources, pgen.judge("write", VDD))
    assert found == pytest.approx(0.29, abs=0.0015)


@pytest.mark.parametrize("last_even, passes", [(0.9 * VDD + 0.005, True), (0.9 * VDD - 0.005, False)])
def test_write_judge_needs_every_bit_within_a_tenth_of_its_rail(tmp_path, last_even, passes):
    sources = clk_source() + rail_bits(skip=(7,), last_even=last_even) + lines_p() + LATE_BIT
    if passes:
        assert search(tmp_path, sources, pgen.judge("write", VDD)) == pytest.approx(0.29, abs=0.0015)
    else:
        with pytest.raises(SpiceError, match="did not bracket"):
            search(tmp_path, sources, pgen.judge("write", VDD))


@pytest.mark.parametrize("dip, crosses", [(0.5 * VDD - 0.01, False), (0.5 * VDD + 0.01, True)])
def test_quiet_judge_fails_once_a_bit_crosses_half(tmp_path, dip, crosses):
    # bit 7 dips by `dip` while tx is under 200 ps, and by a tenth of that after
    quiet = [f"bq{bit} q{bit} 0 v = {bit % 2}*{{vdd}}" for bit in range(7)]
    sources = clk_source() + quiet + lines_p() + [
        f"bq7 q7 0 v = {{vdd}} - ({{tx < 2e-10 ? {dip} : {dip / 10}}}) * "
        "max(0, min(1, (time - 1.1e-9) / 1e-11 + 0.5)) * max(0, min(1, (1.3e-9 - time) / 1e-11 + 0.5))"]
    if crosses:
        assert search(tmp_path, sources, pgen.judge("quiet", VDD)) == pytest.approx(0.2, abs=0.0015)
    else:
        # every run is quiet, so the low end passes too
        with pytest.raises(SpiceError, match="did not bracket"):
            search(tmp_path, sources, pgen.judge("quiet", VDD))


@pytest.mark.parametrize("shape", [
    # P leads PN and falls first: the overlap runs from PN falling to P falling
    {"lead_p": 1.05e-9, "lead_pn": 1.06e-9, "tail_p": 0.02e-9, "tail_pn": 0.03e-9},
    # PN leads P and rises first: from P rising to PN rising
    {"lead_p": 1.06e-9, "lead_pn": 1.05e-9, "tail_p": 0.03e-9, "tail_pn": 0.02e-9}])
def test_margin_judge_takes_the_overlap_in_either_order(tmp_path, shape):
    # the overlap is tx + 10 ps either way, and must reach 1.3 x 100 ps
    sources = clk_source() + rail_bits() + lines_p(**shape)
    found = search(tmp_path, sources, pgen.judge("margin", VDD, least=1e-10))
    assert found == pytest.approx(0.12, abs=0.0015)

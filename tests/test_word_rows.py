import re
from pathlib import Path

import numpy as np
import pytest

import built
from enlat import liberty, spice, word
from test_pgen_second_sim import CORNERS, bench_run, committed, lookup, pin_capacitance

ROOT = Path(__file__).resolve().parent.parent


# SETUP AND HOLD OF WE AGAINST THE GENERATOR'S LIBERTY

WE_RUNS = {}


def we_bench(corner):
    """The bench's WE setup and hold at a corner, in ps, with its CLK and WE slews at the pins, in ns."""
    if corner not in WE_RUNS:
        folder = built.word_run(corner, "word_we.txt", "word_slews.txt")
        vdd = CORNERS[corner][1]
        runs = word.read_we(folder / "word_we.txt")
        slews = word.read_slews(folder / "word_slews.txt")
        found = {kind: word.we_boundary(runs[kind], vdd) for kind in ("setup", "hold")}
        if None in found.values():
            # not an assertion, which the listed miss would take for its own
            pytest.fail(f"the bench's WE search did not bracket at {corner}: {found}")
        WE_RUNS[corner] = {"setup": found["setup"] * 1e12, "hold": found["hold"] * 1e12,
                           "clk": slews["clk_rise"] * 1e9, "we_rise": slews["we_rise"] * 1e9,
                           "we_fall": slews["we_fall"] * 1e9}
    return WE_RUNS[corner]


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("listed miss: at the bench's slews the generator's Liberty reads a WE setup of 145.7 ps against the "
            "bench's 146.1 ps at tt and 234.3 ps against 238.6 ps at ss, and a hold of 5.9 ps against 8.4 ps at tt "
            "and 14.4 ps against 21.0 ps at ss (the hold is pending row enlat_pgen:we_hold_table); with straight "
            "18 ps ramps on CLK and WE the bench still gives a setup of 148 ps and 241 ps, so the setup's difference "
            "is not the buffers' edges, and it has not been traced further"))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_we_setup_and_hold_are_no_smaller_than_the_bench(corner):
    bench = we_bench(corner)
    text = committed(corner)
    setup = liberty.timing(text, "enlat_pgen", "WE", "CLK", "setup_rising")
    hold = liberty.timing(text, "enlat_pgen", "WE", "CLK", "hold_rising")
    # WE's slew runs along index_1 and CLK's along index_2
    table = {"setup": lookup(setup, "rise_constraint", bench["we_rise"], bench["clk"]) * 1000,
             "hold": lookup(hold, "fall_constraint", bench["we_fall"], bench["clk"]) * 1000}
    short = {kind: (table[kind], bench[kind]) for kind in table if table[kind] < bench[kind]}
    assert not short, f"Liberty against the bench at {corner}, ps: {short}"


# FILE ENERGY AGAINST A HAND CALCULATION

def test_file_energy_over_the_write_energy_is_fifteen_clk_pins():
    folder = built.word_run("tt", "word_idle.txt")
    waves = word.read_waves(folder / "word_idle.txt", word.WAVES["word_idle.txt"])
    edges, period = word.clock_edges(waves, 1.2)
    start, stop = word.window(edges, period)
    difference = word.IDLE_WORDS * word.word_energy(waves, 1.2, start, stop) * 1e15

    # each idle word charges its CLK pin once a cycle, shared by its eight bits
    pin_ff = pin_capacitance(committed("tt"), "enlat_pgen", "CLK") * 1000
    hand = 15 * pin_ff * 1.2 ** 2 / 8
    assert difference == pytest.approx(hand, rel=0.2), (difference, hand)


# LARGEST LOAD ON Q AGAINST A SECOND SIMULATION

def max_capacitance(text):
    body = liberty.groups(liberty.cell_text(text, "enlat_bit"), r"pin\s*\(\s*Q\s*\)")[0]
    values = [float(line.split(":")[1].strip(" ;")) for line in body.split("\n") if "max_capacitance" in line]
    assert len(values) == 1, "the bit's Q has no single max_capacitance"
    return values[0] * 1000


def test_liberty_q_load_is_the_same_at_every_corner():
    assert max_capacitance(committed("tt")) == max_capacitance(committed("ss"))


def test_q_max_load_agrees_with_a_lone_bit_at_ss(tmp_path):
    # ss sets the least load, which the Liberty states at every corner
    bench = bench_run("ss")
    stated = max_capacitance(committed("ss"))
    width = min(bench["widths"]) / word.MARGIN

    # bit 7's leading edges and skews, with the trailing edges moved in to leave the shortened overlap
    times = bench["times"]
    lead = max(times["p_rise"], times["pn_fall"])
    end = min(times["p_fall"], times["pn_rise"])
    start = 0.5e-9
    values = {"pr": start + times["p_rise"] - lead, "nf": start + times["pn_fall"] - lead,
              "pf": start + width + times["p_fall"] - end, "nr": start + width + times["pn_rise"] - end,
              "up": times["p_up"], "down": times["p_down"], "fall": times["pn_down"], "rise": times["pn_up"]}
    # Four of 41 loads in 2.5% steps from half to one and a half of the stated load give the verdict of all
    # 41: within 25% means that the step at 0.75 writes and the step at 1.25, which rounds just past it, does not.
    loads = stated * np.arange(0.5, 1.51, 0.025)[[0, 10, 30, 40]]

    # the bit alone, written to 1 at each load
    process, vdd, temp = CORNERS["ss"]
    control = [".control", "set wr_singlescale"]
    for index, load in enumerate(loads):
        control += [f"alterparam cq = {load:.4f}f", "reset", "tran 5p 2.5n",
                    "let end = v(q)[length(v(q)) - 1]", f'echo "end_{index} = $&end"', "destroy all"]
    deck = (ROOT / "tests" / "cases" / "bit_load.sp").read_text().split("\n")
    deck[1:1] = [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]
    text = "\n".join(deck)
    def chosen(item):
        name = item.split("=")[0]
        return f"{name}={values[name] * 1e12:.2f}p" if name in values else item
    text = re.sub(r"(?m)^\.param pr=.*$", lambda line: " ".join(map(chosen, line.group(0).split())), text, count=1)
    built.extracted("enlat_bit")
    folder = spice.prepare(tmp_path / "run")
    (folder / "extracted").symlink_to((ROOT / "build" / "extracted").resolve())
    log = spice.run(folder, text + "\n".join(control + [".endc", ".end", ""]))
    ends = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("end_") and words[1] == "=":
            ends[int(words[0][4:])] = spice.number(words[2])
    assert len(ends) == len(loads), log[-2000:]
    written = [loads[index] for index, end in ends.items() if end > vdd / 2]
    assert written and max(written) < loads[-1], (stated, ends)
    assert max(written) == pytest.approx(stated, rel=0.25), (max(written), stated)

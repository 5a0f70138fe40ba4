import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import simulated
import built
from enlat import liberty, spice, word
from test_liberty_second_sim import figures

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125)}
LINE = 39 * 0.183e-3              # pF, the bench's Metal3 on each of P and PN


def run_deck(folder, text):
    built.extracted("enlat_bit", "enlat_pgen")
    folder = spice.prepare(folder)
    (folder / "extracted").symlink_to((ROOT / "build" / "extracted").resolve())
    (folder / "benches").symlink_to(ROOT / "benches")
    return spice.run(folder, text)


# THE WORD BENCH

def bench_deck(corner, parts=("WRITES AT 1 GHZ",)):
    """Parts of the word bench at a corner on the extracted cells."""
    process, vdd, temp = CORNERS[corner]
    netlists = built.extracted("enlat_bit", "enlat_pgen")
    return word.bench_deck(f"word bench at {corner}", {"process": process, "vdd": vdd, "temp": temp}, netlists,
                           list(parts), [ROOT / "benches" / "word.sp", ROOT / "benches" / "word_timing.sp"])


BUFFERED_CLK = "xclk_drive clk clk_in vdd_clk 0 sg13g2_buf_2"
WHOLE_RUN = "tran 19.7p 19.38n"
WRITE_9 = 9                       # index of the edge whose pulse the bench measures
RUNS = {}


def straight_clock(deck):
    """The deck with the CLK buffer replaced by a copy of its ideal 30 ps ramp, as the Liberty's arcs assume."""
    assert deck.count(BUFFERED_CLK) == 1, "the bench no longer buffers CLK as this test expects"
    return deck.replace(BUFFERED_CLK, "eclk_drive clk 0 clk_in 0 1")


def through_write_9(deck):
    """The deck with the 1 GHz run ending 0.38 ns after write 9's cycle, as the whole run ends after its last."""
    assert deck.count(WHOLE_RUN) == 1, "the bench's 1 GHz run no longer ends as this test expects"
    return deck.replace(WHOLE_RUN, "tran 19.7p 11.38n")


def measured(corner, folder, waves, edges, slew):
    vdd = CORNERS[corner][1]
    shape, times = word.read_shape(folder / "word_shape.txt")
    assert shape == "measured"
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    edge = edges[(edges > 9.9e-9) & (edges < 10.2e-9)][0]
    return {"corner": corner, "vdd": vdd, "waves": waves, "edges": edges, "period": period, "edge": edge,
            "times": times, "slew": slew, "widths": word.pulse_widths(waves, edges, period, vdd)}


def bench_run(corner):
    """The bench's figures at a corner, from make's run."""
    if corner not in RUNS:
        folder = built.word_run(corner, "word_1ghz.txt", "word_shape.txt", "word_slews.txt")
        waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
        edges, _ = word.clock_edges(waves, CORNERS[corner][1])
        slew = word.read_slews(folder / "word_slews.txt")["clk_rise"] * 1e9
        RUNS[corner] = measured(corner, folder, waves, edges, slew)
    return RUNS[corner]


def straight_run(folder, corner):
    """The bench's writes up to write 9 at a corner with a straight CLK ramp, a second simulation.

    Writes 2 to 9 hold every kind of write of the pattern, so the narrowest
    pulse is among them. The source's corners are time points of the run, so
    the run gives the straight ramp's slew exactly.
    """
    run_deck(folder, through_write_9(straight_clock(bench_deck(corner))))
    waves = word.read_waves(folder / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    edges, slew = edges_to_write_9(waves, CORNERS[corner][1])
    return measured(corner, folder, waves, edges, slew)


def edges_to_write_9(waves, vdd):
    """The CLK edges of writes 0 to 9, and the 20% to 80% slew of write 9's edge, in ns."""
    # the run reaches the edge of write 10, whose pulse it cuts short
    edges = word.crossings(waves["time"], waves["v(clk)"], vdd / 2, rising=True)[:WRITE_9 + 1]
    assert len(edges) == WRITE_9 + 1, f"CLK rises {len(edges)} times up to write 9"
    _, slew = spice.edge_times(waves["time"], waves["v(clk)"], vdd, "rise", after=9.9e-9)
    return edges, slew * 1e9


def clock_wave(rises):
    """CLK at 1 GHz from 0 to 1.2 V in 30 ps ramps, with the given number of rises from 1 ns on."""
    time = np.arange(0, 11.38e-9, 1e-12)
    clock = np.zeros_like(time)
    for index in range(rises):
        edge = (index + 1) * 1e-9
        clock += np.clip((time - edge + 15e-12) / 30e-12, 0, 1) - np.clip((time - edge - 485e-12) / 30e-12, 0, 1)
    return {"time": time, "v(clk)": 1.2 * clock}


def test_the_straight_run_takes_writes_0_to_9_and_the_ramp_of_30_ps():
    edges, slew = edges_to_write_9(clock_wave(11), 1.2)
    assert edges == pytest.approx(np.arange(1, 11) * 1e-9, abs=1e-13)
    assert slew == pytest.approx(0.018, abs=1e-6)


def test_a_straight_run_short_of_write_9_fails():
    with pytest.raises(AssertionError, match="9 times"):
        edges_to_write_9(clock_wave(9), 1.2)


def test_a_bench_whose_1_ghz_run_ends_elsewhere_fails():
    assert through_write_9("tran 19.7p 19.38n\n") == "tran 19.7p 11.38n\n"
    with pytest.raises(AssertionError, match="no longer ends"):
        through_write_9("tran 19.7p 20n\n")


@pytest.fixture(scope="module", params=["tt", "ss"])
def bench(request):
    # the buffer's edge has tails that a straight ramp of the same slew lacks, 9% in PN's fall
    return simulated.result(straight_run, request.param)


@pytest.fixture(scope="module")
def bench_tt():
    return bench_run("tt")


def committed(corner):
    return (ROOT / "lib" / f"enlat_{corner}.lib").read_text()


def pin_capacitance(text, cell, pin):
    body = liberty.groups(liberty.cell_text(text, cell), r"pin\s*\(\s*" + pin + r"\s*\)")[0]
    return float(re.search(r"\bcapacitance\s*:\s*(\S+);", body).group(1))


def lookup(group, kind, slew, load):
    """Bilinear in the table, as OpenSTA reads it between grid points."""
    match = re.search(re.escape(kind) + r"\s*\([^)]*\)\s*\{", group)
    inner = liberty._group(group, match.end())
    rows, columns = ([float(word) for word in re.search(name + r'\s*\(\s*"([^"]*)"', inner).group(1).split(",")]
                     for name in ("index_1", "index_2"))
    values = np.array(liberty.values(group, kind)).reshape(len(rows), len(columns))
    along = [np.interp(load, columns, row) for row in values]
    return float(np.interp(slew, rows, along))


def line_edges(text, pin, slew):
    """Delay and slew of both edges of a line at a CLK slew in ns and the load of an 8-bit line, in ps."""
    load = LINE + 8 * pin_capacitance(text, "enlat_bit", pin)
    found = {}
    for edge, sense in (("rise", "positive_unate"), ("fall", "negative_unate")):
        group = liberty.timing(text, "enlat_pgen", pin, "CLK", "combinational", sense)
        found[edge] = (lookup(group, f"cell_{edge}", slew, load) * 1000,
                       lookup(group, f"{edge}_transition", slew, load) * 1000)
    return found


def close(table, measured, percent=5, ps=2):
    return abs(table - measured) <= max(percent / 100 * abs(measured), ps)


def test_line_edges_agree_with_the_word_bench_at_bit_7(bench):
    text = committed(bench["corner"])
    times, edge = bench["times"], bench["edge"]
    p, pn = line_edges(text, "P", bench["slew"]), line_edges(text, "PN", bench["slew"])
    pairs = {"P rise": (p["rise"][0], (times["p_rise"] - edge) * 1e12),
             "P fall": (p["fall"][0], (times["p_fall"] - edge) * 1e12),
             "PN fall": (pn["fall"][0], (times["pn_fall"] - edge) * 1e12),
             "PN rise": (pn["rise"][0], (times["pn_rise"] - edge) * 1e12)}
    # the bench gives whole-swing ramps, which are the 20-80% slew over 0.6
    slews = {"P rise": (p["rise"][1], times["p_up"] * 0.6e12),
             "P fall": (p["fall"][1], times["p_down"] * 0.6e12),
             "PN fall": (pn["fall"][1], times["pn_down"] * 0.6e12),
             "PN rise": (pn["rise"][1], times["pn_up"] * 0.6e12)}
    wrong = {name: pair for name, pair in pairs.items() if not close(*pair)}
    wrong.update({f"{name} slew": pair for name, pair in slews.items() if not close(*pair, percent=10)})
    assert not wrong, f"Liberty against the bench, ps: {wrong}"


def test_pulse_width_agrees_with_the_word_bench_at_bit_7(bench):
    text = committed(bench["corner"])
    p, pn = line_edges(text, "P", bench["slew"]), line_edges(text, "PN", bench["slew"])
    table = min(p["fall"][0], pn["rise"][0]) - max(p["rise"][0], pn["fall"][0])
    assert close(table, min(bench["widths"]) * 1e12), (table, min(bench["widths"]) * 1e12)


def sta_report(library):
    done = subprocess.run(["sta", "-no_init", "-exit", "benches/word_sta.tcl"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, ENLAT_LIB=str(library)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_opensta_clk_to_q_of_bit_7_agrees_with_the_word_bench(bench_tt):
    bench = bench_tt
    report = sta_report(ROOT / "lib" / "enlat_tt.lib")
    found = re.findall(r"^clk_to_q7_ps (\S+)$", report, re.M)
    assert len(found) == 1, report[-2000:]
    rises, falls = word.clk_to_q(bench["waves"], bench["edges"], bench["period"], bench["vdd"])
    assert None not in rises + falls
    measured = max(rises + falls) * 1e12
    assert float(found[0]) == pytest.approx(measured, rel=0.1)


def test_opensta_lists_no_pulse_width_check_in_the_word():
    report = sta_report(ROOT / "lib" / "enlat_tt.lib")
    section = report.split("min_pulse_width checks:")[1].split("end of min_pulse_width checks")[0]
    # a pulse clock closes on the opposite edge of CLK, which no arc reaches, and the generator has no register
    assert section.strip() == ""


def test_the_opensta_script_fails_on_a_missing_library(tmp_path):
    done = subprocess.run(["sta", "-no_init", "-exit", "benches/word_sta.tcl"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, ENLAT_LIB=str(tmp_path / "absent.lib")))
    assert "clk_to_q7_ps" not in done.stdout


# CONSTRAINTS AND WIDTHS IN A WORD OF OUR OWN

def word_runs(folder, runs):
    """Each run is a dict of params for tests/cases/pgen_word.sp; returns its waves."""
    names = ["v(clk)", "v(p7)", "v(pn7)"] + [f"v(q{bit})" for bit in range(8)]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, params in enumerate(runs):
        control += [f"alterparam {name} = {value}" for name, value in params.items()]
        control += ["reset", "tran 1p 4n 0 5p", f"wrdata run_{index}.txt {' '.join(names)}", "destroy all"]
    deck = (ROOT / "tests" / "cases" / "pgen_word.sp").read_text()
    run_deck(folder, deck + "\n".join(control + [".endc", ".end", ""]))
    waves = []
    for index in range(len(runs)):
        time, columns = spice.read_wave(folder / f"run_{index}.txt", names)
        waves.append({"time": time, **columns})
    return waves


def written(wave, vdd=1.2):
    """Every bit flipped to within 10% of its rail, and CLK-to-Q of bit 7 in s, or None."""
    ends = [wave[f"v(q{bit})"][-1] for bit in range(8)]
    if not all(end > 0.9 * vdd if bit % 2 == 0 else end < 0.1 * vdd for bit, end in enumerate(ends)):
        return None
    clock = spice.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")[-1]
    return spice.crossing(wave["time"], wave["v(q7)"], vdd / 2, "fall") - clock


def ramp(slew):
    return f"{slew / 0.6}n"


def above(value):
    """A constraint or width plus the arcs check's tolerance of 5% or 2 ps, in ns."""
    return value + max(0.05 * abs(value), 0.002)


def constraint(text, timing_type, table, we_slew, clk_slew):
    return liberty.entry(liberty.timing(text, "enlat_pgen", "WE", "CLK", timing_type), table, we_slew, clk_slew)


# Our word differs from the characteriser's in its wire and time step, so each
# figure must hold within the arcs check's tolerance above the table, and fail
# 30% short of it.

def we_table():
    """The WE setup and hold at tt, each at the largest entry of its tables, which the Verilog model checks."""
    text = committed("tt")
    return (constraint(text, "setup_rising", "rise_constraint", 0.4, 0.01),
            constraint(text, "hold_rising", "fall_constraint", 0.01, 0.25))


def we_runs(folder):
    """Far from the edge, at the table and 30% short, for the setup and then the hold, a second simulation."""
    setup, hold = we_table()
    rising = {"w0": 0, "w1": 1, "rw": ramp(0.4), "rc": ramp(0.01)}
    falling = {"w0": 1, "w1": 0, "rw": ramp(0.01), "rc": ramp(0.25)}
    runs = [dict(rising, tw=f"{2 - 1.0}n"), dict(rising, tw=f"{2 - above(setup)}n"),
            dict(rising, tw=f"{2 - 0.7 * setup}n"), dict(falling, tw=f"{2 + 1.0}n"),
            dict(falling, tw=f"{2 + above(hold)}n"), dict(falling, tw=f"{2 + 0.7 * hold}n")]
    return word_runs(folder, runs)


def test_we_setup_and_hold_hold_at_the_table_and_fail_30_percent_short():
    setup, hold = we_table()
    assert setup > 0.05 and hold > 0.05
    delays = [written(wave) for wave in simulated.result(we_runs)]
    for reference, at, short in (delays[0:3], delays[3:6]):
        assert reference is not None and at is not None and at <= 1.1 * reference
        assert short is None or short > 1.1 * reference


@pytest.fixture(scope="module")
def least_tt():
    """The word bench's least pulse at bit 7 at tt, in s, from make's run."""
    folder = built.word_run("tt", "word_least.txt")
    return max(word.least_pulse(word.read_least(folder / "word_least.txt")).values())


def widths_tt():
    widths = liberty.timing(committed("tt"), "enlat_pgen", "CLK", "CLK", "min_pulse_width")
    return [liberty.entry(widths, table, 0.1) for table in ("rise_constraint", "fall_constraint")]


def margin(wave, least):
    return word.overlap(wave["time"], wave["v(p7)"], wave["v(pn7)"], 0.6, 1.9e-9, 4e-9) / least


def width_runs(folder):
    """The high width at the table and 30% short, and the low width far, at the table and 30% short, a second
    simulation."""
    high, low = widths_tt()
    high_runs = [{"c0": 0, "c1": 1, "c2": 0, "t1": "2n", "t2": f"{2 + width}n", "rc": ramp(0.1)}
                 for width in (above(high), 0.7 * high)]
    low_runs = [{"c0": 1, "c1": 0, "c2": 1, "t1": "2n", "t2": f"{2 + width}n", "rc": ramp(0.1)}
                for width in (1.0, above(low), 0.7 * low)]
    return word_runs(folder, high_runs + low_runs)


def test_clk_widths_hold_at_the_table_and_fail_30_percent_short(least_tt):
    # the high width keeps bit 7's margin over the bench's least pulse, the low width writes in full
    waves = simulated.result(width_runs)
    margins = [margin(wave, least_tt) for wave in waves[:2]]
    assert margins[0] >= 1.3 > margins[1]
    reference, at, short = (written(wave) for wave in waves[2:])
    assert reference is not None and at is not None and at <= 1.1 * reference
    assert short is None or short > 1.1 * reference


def high_width_run(folder):
    """The high width at the table, a second simulation."""
    high, _ = widths_tt()
    return word_runs(folder, [{"c0": 0, "c1": 1, "c2": 0, "t1": "2n", "t2": f"{2 + high}n", "rc": ramp(0.1)}])[0]


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("listed miss: at the Liberty's least high phase at tt (164 ps at a 0.1 ns CLK slew) our own word, "
            "with its line as one pi section and a 5 ps step, keeps a margin of 1.295, not 1.3; the "
            "characteriser's word has the bench's eight segments and a 10 ps step; 5% more of high phase "
            "gives 1.34 in our word"))
def test_high_width_at_the_table_keeps_the_margin_in_our_own_word(least_tt):
    assert margin(simulated.result(high_width_run), least_tt) >= 1.3


# A 16-BIT WORD'S LINE

def line_of_16_bits(folder, corner):
    """A pulse into the line of a 16-bit word, a second simulation: its folder, corner and load."""
    from enlat.characterise import jobs, pgen
    known = jobs.corners(str(ROOT / jobs.LIMITS))[corner]
    sweep = pgen.PulseSweep(known, built.extracted("enlat_pgen")[0])
    # the Metal3 of 16 bit pitches and the bits' P pins
    load = 2 * LINE + 16 * pin_capacitance(committed(corner), "enlat_bit", "P")
    job = sweep.job([{"slew": 0.01, "cl": f"{load:.5f}p", "we": 1}])
    return jobs.run_job(job, folder / "run")[0], known, load


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("pending row enlat_pgen:drive_16bit: into the P line of a 16-bit word, 36.3 fF at tt and 35.8 fF at ss, PN comes down "
            "only to 0.30 V at tt and 0.26 V at ss, so the tables stop at 20 fF"))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_pulse_swings_into_the_line_of_a_16_bit_word(corner):
    from enlat.characterise import pgen
    folder, known, load = simulated.result(line_of_16_bits, corner)
    try:
        pgen.pulse_point(folder / "point_0.txt", known["vdd"], load, 0.0)
    except spice.SpiceError as error:
        assert "not within 10%" not in str(error), str(error)
        raise


# PIN FIGURES OF THE GENERATOR ALONE

def generator_alone(folder):
    """The generator's pin figures from a hand-written deck, a second simulation."""
    return run_deck(folder, (ROOT / "tests" / "cases" / "pgen_second_sim.sp").read_text())


@pytest.fixture(scope="module")
def alone():
    found = figures(simulated.result(generator_alone))
    for name in ("leak_w", "pulse_j", "clk_fall_j", "clk_rise_c"):
        assert name in found, f"the second simulation printed no {name}"
    return found


def test_leakage_of_a_state_agrees_with_a_second_simulation(alone):
    body = liberty.cell_text(committed("tt"), "enlat_pgen")
    states = {re.search(r'when\s*:\s*"([^"]+)"', group).group(1): float(re.search(r"value\s*:\s*(\S+);", group).group(1))
              for group in liberty.groups(body, r"leakage_power\s*\(\s*\)")}
    assert states["!CLK&WE"] == pytest.approx(alone["leak_w"] * 1e12, rel=0.1)


def test_clk_capacitance_agrees_with_a_second_simulation(alone):
    assert pin_capacitance(committed("tt"), "enlat_pgen", "CLK") == pytest.approx(alone["clk_rise_c"] / 1.2 * 1e12,
                                                                                   rel=0.1)


def test_pulse_and_clk_energy_agree_with_a_second_simulation(alone):
    text = committed("tt")
    leak = alone["leak_w"]
    pulse_fj = (alone["pulse_j"] - leak * 1.05e-9) * 1e15 - 2 * 18 * 1.2 ** 2
    table_fj = 0.0
    for pin in ("P", "PN"):
        body = liberty.groups(liberty.cell_text(text, "enlat_pgen"), r"pin\s*\(\s*" + pin + r"\s*\)")[0]
        power = liberty.groups(body, r"internal_power\s*\(\s*\)")
        assert len(power) == 1
        table_fj += sum(lookup(power[0], f"{edge}_power", 0.04, 0.018) for edge in ("rise", "fall")) * 1000
    assert table_fj == pytest.approx(pulse_fj, rel=0.1)

    clock = liberty.groups(liberty.cell_text(text, "enlat_pgen"), r"pin\s*\(\s*CLK\s*\)")[0]
    written_we = [group for group in liberty.groups(clock, r"internal_power\s*\(\s*\)") if 'when : "WE"' in group]
    assert len(written_we) == 1
    fall_fj = liberty.values(written_we[0], "fall_power")[0] * 1000
    # the leakage after CLK falls is that of !CLK&WE, the state of the op
    assert fall_fj == pytest.approx((alone["clk_fall_j"] - leak * 0.95e-9) * 1e15, rel=0.1)

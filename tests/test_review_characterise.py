import hashlib
import json
import re
from pathlib import Path

import pytest

import test_packages
import test_word_rows
from enlat import constraint_points, liberty, spice, word
from enlat.characterise import bit, jobs, library, pgen
from test_pgen_second_sim import committed, lookup

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CHARACTERISED = BUILD / "characterise"
CORE_MINUTES = 4                 # a characterised cell at tt and ss, Sign-off and CI section of the plan

# The generator's 3 by 3 WE tables at tt in lib/enlat_tt.lib of b4987ed, on the same extracted cells. Each
# entry is the passing end of a bisection to 1.2 ps, keyed by (WE slew, CLK slew) in ns, in ps.
SEARCHED_TT = {
    ("setup_rising", "rise_constraint"): {(0.01, 0.1): 110.156, (0.1, 0.01): 174.609, (0.1, 0.1): 141.797,
                                          (0.1, 0.25): 135.938, (0.4, 0.1): 216.797},
    ("setup_rising", "fall_constraint"): {(0.01, 0.1): -16.4063, (0.1, 0.01): 57.4219, (0.1, 0.1): 23.4375,
                                          (0.1, 0.25): -15.2344, (0.4, 0.1): 117.188},
    ("hold_rising", "rise_constraint"): {(0.01, 0.1): -69.1406, (0.1, 0.01): -127.734, (0.1, 0.1): -100.781,
                                         (0.1, 0.25): -83.2031, (0.4, 0.1): -165.234},
    ("hold_rising", "fall_constraint"): {(0.01, 0.1): 39.8438, (0.1, 0.01): -35.1563, (0.1, 0.1): 0.0,
                                         (0.1, 0.25): 52.7344, (0.4, 0.1): -92.5781},
}


def needs_build(*paths):
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        # not an assertion, which a listed miss would take for its own
        pytest.fail(f"no {', '.join(missing)}: run make first")


class Simulated(Exception):
    pass


# GENERATOR'S WE TABLES BETWEEN THEIR POINTS

@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("listed miss C1: the generator's WE tables shrank to 2 by 2 and lost the 0.1 ns slews. Read "
            "between their points as OpenSTA reads them, they are short of the 3 by 3 search of b4987ed on "
            "the same cells by more than 5% and 2 ps at tt: a falling WE's setup reads -26.4 ps at WE 0.1 ns "
            "and CLK 0.25 ns against -15.2 ps searched, a rising WE's setup 127.4 ps against 135.9 ps there, "
            "and a rising WE's hold -76.6 ps at WE 0.01 ns and CLK 0.1 ns against -69.1 ps. The lookups of the "
            "0.1 ns entries in tests/test_pgen_views.py and tests/test_pgen_second_sim.py fail for the same loss"))
def test_we_tables_between_their_points_are_no_shorter_than_the_search():
    text = committed("tt")
    short = []
    for (timing_type, kind), points in SEARCHED_TT.items():
        group = liberty.timing(text, "enlat_pgen", "WE", "CLK", timing_type)
        for (we_slew, clk_slew), searched in points.items():
            read = lookup(group, kind, we_slew, clk_slew) * 1000
            if read < searched - max(0.05 * abs(searched), 2.0):
                short.append(f"{timing_type} {kind} at WE {we_slew} ns, CLK {clk_slew} ns: "
                             f"{read:.1f} ps against {searched:.1f} ps")
    assert not short, "; ".join(short)


# WRITE JUDGE OF THE GENERATOR'S WORD

@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("listed miss C2: the write judge of the generator's word holds only bit 7's CLK to Q to 1.1 times "
            "the reference and takes the other bits' level when the run stops, 1 ns after CLK. At ss a falling "
            "WE's hold at 0.01 ns slews (11.1 ps) is where the even bits, after crossing half the supply at "
            "209 ps, hang between 50% and 61% of it until 800 ps and reach 90% just before the run ends. A "
            "toy word with such a bit 0 and a prompt bit 7 passes the judge"))
def test_a_bit_that_hangs_near_half_the_supply_is_not_written(tmp_path):
    vdd = 1.08
    prompt_fall = f"pwl(0 {vdd} 0.2n {vdd} 0.34n 0)"
    prompt_rise = f"pwl(0 0 0.18n 0 0.36n {vdd})"
    hanging = "pwl(0 0 0.18n 0 0.36n 0.66 0.56n 0.54 0.76n 0.58 0.9n 0.8 1.05n 1.06)"
    sources = [f"vclk clk 0 pwl(0 0 50p 0 66.7p {vdd})", f"vq0 q0 0 {hanging}"]
    sources += [f"vq{bit} q{bit} 0 {prompt_rise if bit % 2 == 0 else prompt_fall}" for bit in range(1, word.BITS)]

    # The judge is ngspice control code, so it runs on a toy word of PWL sources, well under a second. CLK
    # is at half the supply at 58 ps and bit 7 falls 212 ps later, as in the reference run.
    control = [".control", "let ref = 2.12e-10", "tran 10p 1.058n"] + pgen.judge("write", vdd) + [
        'echo "judged $&ok"', ".endc", ".end", ""]
    log = spice.run(spice.prepare(tmp_path / "run"), "\n".join(["hanging bit"] + sources + control))
    judged = re.search(r"^judged (\S+)$", log, re.M)
    assert judged, log[-500:]
    assert float(judged.group(1)) == 0, "bit 0 at half the supply from 250 ps to 800 ps was taken as written"


# THE PROBE OF MAKE'S STEPS

def test_the_characteriser_that_make_runs_names_numpy_when_it_is_missing(tmp_path):
    python = test_packages.venv_without_pip(tmp_path / "venv") / "python"
    assert test_packages.missing_package(python, "enlat.characterise") == "numpy"


# LEAST PULSE OF THE EVERY-POINT CHECK

def least_record(folder, one, zero):
    """A record of the word bench's least-pulse bisection as make now writes it, with the given least pulses."""
    path = folder / "characterise" / "tt" / "word" / "word_least.txt"
    path.parent.mkdir(parents=True)
    lines = ["data overlap start written"]
    for level, least in ((1, one), (0, zero)):
        tried = [(1e-12, 0), (4e-10, 1)] + [(least - step * 1e-13, 0) for step in range(9, 0, -1)] + [(least, 1)]
        lines += [f"{level} {width:.6g} {1 - level} {wrote}" for width, wrote in tried]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_every_point_check_reads_the_least_pulse_where_make_writes_it(tmp_path):
    least_record(tmp_path, 1.2e-10, 1.0e-10)
    assert pgen.read_least_pulse(tmp_path / "characterise" / "tt" / "word") == pytest.approx(1.2e-10)
    try:
        found = constraint_points.least_pulse(tmp_path, "tt")
    except constraint_points.PointError as error:
        found = str(error)
    assert found == pytest.approx(1.2e-10), found


def test_the_committed_every_point_report_is_of_the_committed_liberty():
    header = (ROOT / "runs" / "constraint_points" / "report.txt").read_text().split("\n")[0]
    stated = dict(re.findall(r"(lib/enlat_\w+\.lib) \(sha256 (\w+)\)", header))
    actual = {name: hashlib.sha256((ROOT / name).read_text().encode()).hexdigest()[:12]
              for name in ("lib/enlat_tt.lib", "lib/enlat_ss.lib")}
    assert stated == actual


# ACCEPTANCE CONSTANTS OF THE BENCHES

def test_a_bench_that_restates_a_constant_in_capitals_is_refused(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("\n".join(["constants", ".csparam margin=1.3 growth=1.1 full=0.1", ".csparam GROWTH=1.5",
                                "r1 a 0 1k", "v1 a 0 1", ".control", "op", 'echo "growth $&growth"', ".endc",
                                ".end", ""]))

    # what the bench's simulator judges with, from an operating point of two elements
    log = spice.run(spice.prepare(tmp_path / "run"), bench.read_text())
    assert re.search(r"^growth 1\.5$", log, re.M), log[-500:]

    try:
        word.check_constants(bench)
        refused = False
    except word.BenchError:
        refused = True
    assert refused, "the post script passed a bench that judges with a growth of 1.5"


# TIME STEP OF THE BIT'S ARCS

def test_the_fastest_bit_arc_is_within_one_percent_of_a_fine_step(tmp_path):
    needs_build(BUILD / "extracted" / "enlat_bit.spice")
    corner = jobs.corners()["tt"]
    point = [{"slew": 0.01, "cl": "0.0005p", "dv": 0}]

    # The step's error shows only in a run of the cell, so one point of the P to Q table runs twice, about a
    # second each.
    delays = {}
    own = bit.sweeps(corner, jobs.extracted(BUILD, "enlat_bit"))[0].step
    for step in (own, 0.5):
        sweep = bit.sweeps(corner, jobs.extracted(BUILD, "enlat_bit"))[0]
        sweep.step = step
        folder, _ = jobs.run_job(sweep.job(point), tmp_path / f"step_{step}")
        delays[step] = sweep.entry(folder / "point_0.txt", point[0], corner["vdd"], 0.0)[1]["delay"] * 1000
    assert delays[own] == pytest.approx(delays[0.5], rel=0.01), delays


# CORNERS OF THE CHARACTERISER

def test_a_corner_named_twice_is_refused(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(library, "characterise", lambda chosen, build, workers: asked.append(chosen) or [])
    monkeypatch.setattr(library, "cpu_times", lambda chosen, build: {})
    (tmp_path / "characterise").mkdir()
    status = library.main(["--corner", "tt", "--corner", "tt", "--out", str(tmp_path)])
    names = [corner["name"] for chosen in asked for corner in chosen]
    assert status != 0 or len(names) == len(set(names)), names


# BUDGETS

@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason=("listed miss C9: in the two-core CI run of commit bf0bf97 make's characterisation took 1,222 s of "
            "ngspice CPU time (build/characterise/cpu.json): 938 s for enlat_bit, enlat_rport and enlat_pgen at tt "
            "and ss, 5.2 core-minutes a cell, and 284 s for the word runs at tt, ss and ff that the bit's "
            "max_capacitance, the generator's high width and the tests read, 6.8 core-minutes a cell in all, "
            "against 4. The arc tables, kept at their 2 ps step, take 572 s of the cells' 938 s"))
def test_characterisation_takes_at_most_four_core_minutes_a_cell():
    path = CHARACTERISED / "cpu.json"
    needs_build(path)
    cpu = json.loads(path.read_text())
    cells = list(library.CELLS)
    total = sum(cpu[corner][cell] for corner in ("tt", "ss") for cell in cells)
    total += sum(seconds.get("word", 0.0) for seconds in cpu.values())
    assert total / len(cells) <= CORE_MINUTES * 60, f"{total / len(cells) / 60:.1f} core-minutes a cell"


def test_the_we_rows_case_reads_the_we_runs_that_make_wrote(monkeypatch):
    needs_build(CHARACTERISED / "tt" / "word" / "word_we.txt", CHARACTERISED / "tt" / "word" / "word_slews.txt")
    started = []

    def refuse(folder, text, *arguments, **options):
        started.append(folder)
        raise Simulated(folder)

    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(test_word_rows, "WE_RUNS", {})
    test_word_rows.we_bench("tt")
    assert not started, f"ngspice started in {started[0]}"

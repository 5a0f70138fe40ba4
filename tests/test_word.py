import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from enlat import liberty, word

VDD = 1.2
HALF = VDD / 2
PATTERN = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 0]
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


# SYNTHETIC RUNS
# Every wave is piecewise linear, sampled at its own corners, so that the
# post script sees exactly the edges written here.

def ramp(points, at, start, end, span):
    points += [(at - span / 2, start), (at + span / 2, end)]


def sample(waves):
    grid = np.concatenate([[time for time, _ in points] for points in waves.values()])
    grid = np.unique(np.round(grid[grid >= 0], 16))
    columns = [grid] + [np.interp(grid, *zip(*sorted(points))) for points in waves.values()]
    return np.column_stack(columns)


def write_waves(path, names, table):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def clock(period, edges):
    points = [(0, 0)]
    for index in range(edges):
        edge = period * (index + 1)
        ramp(points, edge, 0, VDD, 30e-12)
        ramp(points, edge + period / 2, VDD, 0, 30e-12)
    return points + [(period * (edges + 1), 0)]


def data(period, levels):
    points = [(0, levels[0] * VDD)]
    for index in range(1, len(levels)):
        change = period * (index + 0.5)
        points += [(change, levels[index - 1] * VDD), (change + 110e-12, levels[index] * VDD)]
    return points


def follower(period, levels, rise, fall, settle=None):
    """Q taking each level at rise or fall after its edge; settle overrides the level of a write."""
    settle = settle or {}
    points = [(0, levels[0] * VDD)]
    for index in range(1, len(levels)):
        edge = period * (index + 1)
        old, new = levels[index - 1] * VDD, settle.get(index, levels[index] * VDD)
        if old != new:
            at = edge + (rise if new > old else fall)
            points += [(at - 10e-12, old), (at + 10e-12, new)]
        if index in settle:
            points.append((edge + period * 0.99, new))
    return points + [(period * (len(levels) + 1), points[-1][1])]


def pulses(period, cycles, rise, fall, level=VDD, inverted=False):
    points = [(0, VDD if inverted else 0)]
    for index in range(cycles):
        edge = period * (index + 1)
        low, high = (VDD, VDD - level) if inverted else (0, level)
        if level:
            ramp(points, edge + rise, low, high, 40e-12)
            ramp(points, edge + fall, high, low, 40e-12)
    return points + [(period * (cycles + 1), VDD if inverted else 0)]


def bisection(threshold):
    rows, shortest, longest = [], 1e-12, 4e-10
    for step in range(word.LEAST_STEPS):
        width = shortest if step == 0 else longest if step == 1 else (shortest + longest) / 2
        wrote = width >= threshold
        rows.append((width, wrote))
        if step > 1:
            longest, shortest = (width, shortest) if wrote else (longest, width)
    return rows


def make_run(folder, clk_q=(120e-12, 100e-12), skew=(20e-12, 20e-12), least=(60e-12, 55e-12),
             idle_peak=0.0, q0_settle=None, slow_q0_droop=None):
    """Write the six files of a clean run; the keywords move one thing each."""
    levels_a = PATTERN
    levels_b = [1 - level for level in PATTERN]
    edges = len(PATTERN)
    runs = {"word_1ghz.txt": 1e-9, "word_2ghz.txt": 0.5e-9, "word_100mhz.txt": 10e-9}
    for name, period in runs.items():
        waves = {
            "v(clk)": clock(period, edges),
            "v(data_a)": data(period, levels_a),
            "v(data_b)": data(period, levels_b),
            "v(q0)": follower(period, levels_a, 100e-12, 90e-12, q0_settle if period == 1e-9 else None),
            "v(q7)": follower(period, levels_b, *clk_q),
        }
        if period > 1e-9 and slow_q0_droop is not None:
            index, volts = slow_q0_droop
            late = period * (index + 2) - word.GUARD
            waves["v(q0)"] += [(late - 100e-12, volts), (late + 10e-12, volts)]
        if name == "word_1ghz.txt":
            waves["v(p7)"] = pulses(period, edges, 90e-12, 210e-12)
            waves["v(pn7)"] = pulses(period, edges, 90e-12 + skew[0], 210e-12 + skew[1], inverted=True)
            waves["i(vword)"] = [(0, -100e-6), (period * (edges + 1), -100e-6)]
            waves["i(vsense_p)"] = [(0, 10e-6), (period * (edges + 1), 10e-6)]
            waves["i(vsense_pn)"] = [(0, -10e-6), (period * (edges + 1), -10e-6)]
        write_waves(folder / name, list(waves), sample(waves))

    idle = {
        "v(clk)": clock(1e-9, edges),
        "v(p7)": pulses(1e-9, edges, 90e-12, 210e-12, level=0) if not idle_peak
        else [(0, 0), (10.1e-9, 0), (10.15e-9, idle_peak), (10.2e-9, 0), (19e-9, 0)],
        "v(pn7)": [(0, VDD), (19e-9, VDD)],
        "i(vword)": [(0, -1e-6), (19e-9, -1e-6)],
    }
    write_waves(folder / "word_idle.txt", list(idle), sample(idle))
    (folder / "word_shape.txt").write_text(" ".join(word.SHAPE) + "\n"
                                           "measured 1.009e-08 1.0262e-08 1.0139e-08 1.0303e-08 9.8e-11 1.7e-10 7.7e-11 1.65e-10\n")
    rows = [f"{level} {width:.6e} {int(wrote)}" for level, threshold in zip((1, 0), least)
            for width, wrote in bisection(threshold)]
    (folder / "word_least.txt").write_text("data overlap written\n" + "\n".join(rows) + "\n")
    return folder


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "enlat.word"], env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


# A CLEAN RUN

def test_clean_run_gives_every_figure(tmp_path):
    result = post(make_run(tmp_path))
    assert result.returncode == 0, result.stderr
    found = printed(result)
    for name in ("pulse_margin", "missed_writes", "missed_writes_100mhz", "missed_writes_2ghz",
                 "unwanted_pulses", "clk_q_ps", "e_write_fj", "e_idle_fj", "pn_skew_ps", "line_share"):
        assert name in found
    assert found["missed_writes"] == found["missed_writes_100mhz"] == found["missed_writes_2ghz"] == 0
    assert found["unwanted_pulses"] == 0
    assert found["e_write_fj"] == pytest.approx(100e-6 * VDD * 16e-9 / 128 * 1e15, rel=1e-6)
    assert found["e_line_p_fj"] == pytest.approx(10e-6 * VDD * 16e-9 / 128 * 1e15, rel=1e-6)
    assert found["e_line_pn_fj"] == 0


# LIMITS

@pytest.mark.parametrize("peak, count", [(HALF + 0.002, 1), (HALF - 0.002, 0)])
def test_idle_pulse_counts_only_above_half_of_vdd(tmp_path, peak, count):
    assert printed(post(make_run(tmp_path, idle_peak=peak)))["unwanted_pulses"] == count


@pytest.mark.parametrize("volts, lost", [(HALF + 0.002, 0), (HALF - 0.002, 1)])
def test_written_q_just_either_side_of_half(tmp_path, volts, lost):
    # write 2 of bit 0 takes Q to 1; here Q stops just short of or just past half
    assert printed(post(make_run(tmp_path, q0_settle={2: volts})))["missed_writes"] == lost


@pytest.mark.parametrize("volts, lost", [(HALF + 0.002, 0), (HALF - 0.002, 1)])
def test_held_q_at_100mhz_checked_before_the_next_edge(tmp_path, volts, lost):
    # Q of bit 0 holds 1 after write 3, then sags before write 4's edge
    found = printed(post(make_run(tmp_path, slow_q0_droop=(3, volts))))
    assert found["missed_writes_100mhz"] == lost


# WORST OF TWO

@pytest.mark.parametrize("rise, fall", [(130e-12, 110e-12), (110e-12, 130e-12)])
def test_clk_q_takes_the_slower_edge(tmp_path, rise, fall):
    found = printed(post(make_run(tmp_path, clk_q=(rise, fall))))
    assert found["clk_q_ps"] == pytest.approx(130, abs=0.01)
    assert found["clk_q_rise_ps"] == pytest.approx(rise * 1e12, abs=0.01)
    assert found["clk_q_fall_ps"] == pytest.approx(fall * 1e12, abs=0.01)


@pytest.mark.parametrize("least", [(70e-12, 50e-12), (50e-12, 70e-12)])
def test_least_pulse_takes_the_harder_write(tmp_path, least):
    found = printed(post(make_run(tmp_path, least=least)))
    assert found["least_pulse_ps"] == pytest.approx(70, abs=0.1)


@pytest.mark.parametrize("skew, worst", [((30e-12, -10e-12), 30), ((-30e-12, 10e-12), -30)])
def test_skew_takes_the_larger_in_either_order(tmp_path, skew, worst):
    assert printed(post(make_run(tmp_path, skew=skew)))["pn_skew_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("pn_fall, pn_rise, width", [
    (110e-12, 230e-12, 100e-12),   # PN lags: from PN falling to P falling
    (70e-12, 190e-12, 100e-12),    # PN leads: from P rising to PN rising
    (110e-12, 190e-12, 80e-12),    # PN inside P
    (230e-12, 300e-12, 0.0),       # no overlap at all
])
def test_width_is_the_overlap_of_p_and_pn(pn_fall, pn_rise, width):
    time = np.array([0, 80e-12, 100e-12, 200e-12, 220e-12, 1e-9])
    p = np.array([0, 0, VDD, VDD, 0, 0])
    pn_time = np.array([0, pn_fall - 10e-12, pn_fall + 10e-12, pn_rise - 10e-12, pn_rise + 10e-12, 1e-9])
    grid = np.unique(np.concatenate([time, pn_time]))
    pn = np.interp(grid, pn_time, [VDD, VDD, 0, 0, VDD, VDD])
    found = word.overlap(grid, np.interp(grid, time, p), pn, HALF, 0, 1e-9)
    assert found == pytest.approx(width, abs=1e-15)


# BAD FILES

def cut(path):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "word_2ghz.txt").unlink(),
    lambda folder: (folder / "word_idle.txt").write_text(""),
    lambda folder: cut(folder / "word_1ghz.txt"),
    lambda folder: cut(folder / "word_100mhz.txt"),
    lambda folder: cut(folder / "word_least.txt"),
    lambda folder: (folder / "word_1ghz.txt").write_text(
        (folder / "word_1ghz.txt").read_text().replace("e-", "x-", 1)),
    lambda folder: (folder / "word_idle.txt").write_text(
        (folder / "word_idle.txt").read_text().replace("e+00", "e+00 ?", 3)),
    lambda folder: (folder / "word_1ghz.txt").write_text(
        re.sub(r"(?m)^(\S+ \S+ \S+ \S+) \S+", r"\1 nan", (folder / "word_1ghz.txt").read_text(), count=40)),
    lambda folder: (folder / "word_shape.txt").write_text("shape\n"),
], ids=["missing", "empty", "truncated", "truncated_100mhz", "truncated_bisection", "garbled",
        "extra_column", "nan", "shape"])
def test_bad_output_fails_and_prints_no_figure(tmp_path, damage):
    make_run(tmp_path)
    damage(tmp_path)
    result = post(tmp_path)
    assert result.returncode != 0
    assert not printed(result)


@pytest.mark.parametrize("least", [(0.5e-12, 60e-12), (60e-12, 500e-12)])
def test_bisection_that_did_not_bracket_fails(tmp_path, least):
    result = post(make_run(tmp_path, least=least))
    assert result.returncode != 0
    assert "did not bracket" in result.stderr
    assert not printed(result)


# LINE ENERGY AGAINST A HAND CALCULATION

def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def hand_bounds():
    """(least, most) C of P and PN together, from the kit and the extracted bit."""
    layers = (PDK / "libs.tech/librelane/config.tcl").read_text()
    metal3 = float(re.search(r'LAYERS_RC\) "\*" Metal3 cap (\S+)', layers)[1]) * 1e-12
    card = (PDK / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    oxide = {kind: float(re.search(rf"toxo\s*=\s*'(\S+?)\*sg13g2_lv_{kind}_toxo'", card)[1])
             for kind in ("nmos", "pmos")}
    permittivity = 3.9 * 8.854e-12

    wiring = gates = 0.0
    for line in Path("build/extracted/enlat_bit.spice").read_text().split("\n"):
        words = line.split()
        if line.startswith("C") and {"P", "PN"} & set(words[1:3]):
            wiring += si(words[3]) * len({"P", "PN"} & set(words[1:3]))
        elif line.startswith("X") and words[2] in ("P", "PN"):
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            kind = "nmos" if "nmos" in words[5] else "pmos"
            gates += permittivity / oxide[kind] * si(size["w"]) * si(size["l"])
    lines = 2 * 39 * metal3
    return lines + 8 * wiring, lines + 8 * (wiring + gates)


def run_bench_part(folder, title, more=""):
    """The bench's 1 GHz run at tt on the extracted cells, then the deck text `more`, in folder."""
    for cell in ("enlat_bit", "enlat_pgen"):
        assert Path(f"build/extracted/{cell}.spice").is_file(), "run make first"
    text = "\n".join(Path("benches/word.sp").read_text().split("\n")[1:])
    control = text.index(".control")
    first_run = text.index("destroy all", control) + len("destroy all")
    models = PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
    (folder / "deck.sp").write_text(
        f"{title}\n"
        f".lib {models} mos_tt\n.param vdd={VDD}\n.temp 25\n"
        f".include {Path('build/extracted/enlat_bit.spice').resolve()}\n"
        f".include {Path('build/extracted/enlat_pgen.spice').resolve()}\n"
        + text[:first_run] + "\n" + (more or ".endc\n.end\n"))
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=600, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]


def test_line_energy_against_hand_calculation(tmp_path):
    run_bench_part(tmp_path, "word line energy")

    waves = word.read_waves(tmp_path / "word_1ghz.txt", word.WAVES["word_1ghz.txt"])
    edges, period = word.clock_edges(waves, VDD)
    start, stop = word.window(edges, period)
    share = sum(word.line_energy(waves, column, VDD, start, stop)
                for column in ("i(vsense_p)", "i(vsense_pn)")) / (word.BITS * word.CYCLES)

    # One pulse a cycle charges P and PN once each, shared by eight bits. Every
    # gate draws less than its oxide capacitance and more than nothing.
    least, most = (capacitance * VDD ** 2 / word.BITS for capacitance in hand_bounds())
    assert least < share < most
    assert share / 2 < least and share * 2 > most


# LEAST PULSE AGAINST THE LIBERTY'S PULSE WIDTH

def test_least_pulse_against_the_liberty_pulse_width(tmp_path):
    # the bench's 1 GHz run, for the shape at bit 7, then its least-pulse bisection
    text = "\n".join(Path("benches/word.sp").read_text().split("\n")[1:])
    run_bench_part(tmp_path, "least pulse", text[text.index("* LEAST PULSE"):])
    shape, edges = word.read_shape(tmp_path / "word_shape.txt")
    assert shape == "measured"
    least = max(word.least_pulse(word.read_least(tmp_path / "word_least.txt")).values())

    # The bisection moves P's and PN's trailing edges together, so P itself is
    # high for the least overlap plus what P's width at bit 7 exceeds the overlap by.
    lead = max(edges["p_rise"], edges["pn_fall"])
    end = min(edges["p_fall"], edges["pn_rise"])
    bench_ps = (least + (edges["p_fall"] - edges["p_rise"]) - (end - lead)) * 1e12

    # The characteriser found the least P pulse apart, with PN moving with P and
    # 0.5 fF on Q. Taken at bit 7's P slew, it must agree within a third.
    slew_ns = (edges["p_up"] + edges["p_down"]) / 2 * 0.6 * 1e9
    text = Path("lib/enlat_tt.lib").read_text()
    group = liberty.timing(text, "enlat_bit", "P", "P", "min_pulse_width")
    index = [float(value) for value in re.search(r'index_1\s*\(\s*"([^"]*)"', group)[1].split(",")]
    widths = liberty.values(group, "rise_constraint")
    liberty_ps = float(np.interp(slew_ns, index, widths)) * 1000
    assert liberty_ps == pytest.approx(bench_ps, rel=0.35)
